VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npg_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN npg_or8_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END npg_or8_1

END LIBRARY
