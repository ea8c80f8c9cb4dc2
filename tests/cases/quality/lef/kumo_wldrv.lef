VERSION 5.7 ;
MACRO kumo_wldrv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SITE CoreSite ;
END kumo_wldrv
END LIBRARY
