VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dlyhf4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dlyhf4_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.77 1.785 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.16 0.5 4.425 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 2.37 0.93 3.56 ;
        RECT 3.6 2.37 3.86 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.67 0.22 0.93 0.77 ;
        RECT 3.6 0.22 3.86 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.93 0.53 2.09 3.28 ;
      RECT 0.18 0.56 0.34 1.395 ;
      RECT 2.44 0.56 2.6 1.45 ;
      RECT 0.34 1.235 1.34 1.395 ;
      RECT 1.34 1.235 1.5 1.965 ;
      RECT 2.6 1.29 3.79 1.45 ;
      RECT 3.79 1.29 3.95 1.98 ;
      RECT 2.09 1.64 3.24 1.8 ;
      RECT 0.18 1.965 0.34 3.22 ;
      RECT 0.34 1.965 1.5 2.125 ;
      RECT 2.44 1.98 2.6 3.28 ;
      RECT 2.6 1.98 3.95 2.14 ;
  END
END dlyhf4_1

END LIBRARY
