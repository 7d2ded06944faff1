VERSION 5.8 ;
MACRO ONE
  CLASS CORE ;
END ONE
END LIBRARY
