VERSION 5.7 ;
MACRO kumo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END kumo_inv_1
END LIBRARY
