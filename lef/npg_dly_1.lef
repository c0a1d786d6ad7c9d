VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npg_dly_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN npg_dly_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.15 1.535 0.625 1.835 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.75 0.59 4.1 3.16 ;
        RECT 3.735 0.695 3.75 0.985 ;
        RECT 3.735 2.375 3.75 2.665 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 2.08 0.455 3.56 ;
        RECT 1.315 2.08 1.475 3.56 ;
        RECT 2.335 2.08 2.495 3.56 ;
        RECT 3.355 2.08 3.515 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.295 0.22 0.455 1.23 ;
        RECT 1.315 0.22 1.475 1.23 ;
        RECT 2.335 0.22 2.495 1.23 ;
        RECT 3.355 0.22 3.515 1.29 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.805 0.97 0.965 2.68 ;
      RECT 1.825 0.97 1.985 2.68 ;
      RECT 2.845 0.97 3.005 2.68 ;
      RECT 0.965 1.605 1.525 1.765 ;
      RECT 1.985 1.605 2.545 1.765 ;
      RECT 3.005 1.605 3.565 1.765 ;
  END
END npg_dly_1

END LIBRARY
