VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fk_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fk_or8_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.735 1.44 2.025 1.965 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.245 1.44 2.505 1.965 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 1.44 2.985 1.965 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.44 3.465 1.965 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.44 3.945 1.965 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.44 4.445 1.965 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.44 4.955 1.965 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 1.44 5.465 1.965 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 1.47 5.945 1.73 ;
        RECT 5.72 1.52 5.785 2.375 ;
        RECT 5.655 1.535 5.72 1.825 ;
        RECT 5.785 1.73 5.88 2.375 ;
        RECT 5.675 2.375 5.785 2.665 ;
        RECT 5.785 2.375 5.885 2.665 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.58 0.5 6.74 1 ;
        RECT 6.58 1 6.765 1.1 ;
        RECT 6.605 1.1 6.765 2.07 ;
        RECT 6.765 1.535 6.825 1.825 ;
        RECT 6.07 1.91 6.605 2.07 ;
        RECT 6.07 2.07 6.23 3.28 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 2.17 3.31 3.56 ;
        RECT 6.53 2.69 6.79 3.56 ;
        RECT 0.92 3.07 1.18 3.56 ;
        RECT 5.51 3.07 5.77 3.56 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.92 0.22 1.18 0.71 ;
        RECT 6.02 0.22 6.28 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.43 0.44 5.51 0.6 ;
      RECT 5.51 0.44 5.77 0.71 ;
      RECT 0.4 0.5 0.56 2.65 ;
      RECT 1.43 0.6 1.69 0.71 ;
      RECT 2.45 0.6 2.71 0.71 ;
      RECT 3.47 0.6 3.73 0.71 ;
      RECT 4.49 0.6 4.75 0.71 ;
      RECT 0.75 1.05 6.24 1.21 ;
      RECT 6.24 1.05 6.4 1.47 ;
      RECT 0.75 1.21 0.91 2.305 ;
      RECT 1.175 1.47 1.465 1.8 ;
      RECT 6.24 1.47 6.425 1.73 ;
      RECT 0.91 2.145 2.22 2.305 ;
      RECT 2.22 2.145 2.48 3.28 ;
      RECT 1.85 2.6 2.01 2.86 ;
      RECT 0.4 2.65 1.85 2.81 ;
      RECT 0.4 2.81 0.56 3.28 ;
      RECT 1.43 3.07 2.22 3.23 ;
    LAYER Metal2 ;
      RECT 1.175 1.5 1.465 2.42 ;
      RECT 5.68 2.375 5.88 2.665 ;
      RECT 1.175 2.42 5.68 2.62 ;
  END
END fk_or8_1

END LIBRARY
