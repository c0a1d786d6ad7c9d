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
        RECT 4.135 0.5 4.425 3.28 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 2.37 3.835 3.56 ;
        RECT 0.67 2.97 0.93 3.56 ;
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
        RECT 3.575 0.22 3.835 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.16 0.5 2.32 3.18 ;
      RECT 2.815 0.5 2.975 1.45 ;
      RECT 0.18 0.56 0.34 1.395 ;
      RECT 0.34 1.235 1.44 1.395 ;
      RECT 1.44 1.235 1.6 1.965 ;
      RECT 2.975 1.29 3.765 1.45 ;
      RECT 3.765 1.29 3.925 1.98 ;
      RECT 2.32 1.64 3.415 1.8 ;
      RECT 0.18 1.965 0.34 3.22 ;
      RECT 0.34 1.965 1.6 2.125 ;
      RECT 2.815 1.98 3.925 2.14 ;
      RECT 2.815 2.14 2.975 3.28 ;
  END
END dlyhf4_1

END LIBRARY
