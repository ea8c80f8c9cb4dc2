VERSION 5.7 ;
MACRO first
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END first
MACRO second
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.880 BY 3.780 ;
END second
MACRO garbled
  SIZE 2.88 3.78 ;
END garbled
END LIBRARY
