VERSION 5.8 ;

SITE PLAID_SITE
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END PLAID_SITE

MACRO INV_X1
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  SITE PLAID_SITE ;
END INV_X1

MACRO INV_X2
  CLASS CORE ;
  SIZE 2.88 BY 5.04 ;
  SITE PLAID_SITE ;
END INV_X2

END LIBRARY
