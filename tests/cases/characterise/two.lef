VERSION 5.8 ;
MACRO ONE
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
END ONE
MACRO TWO
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
END TWO
END LIBRARY
