VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npg_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN npg_or8_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.255 1.535 1.545 1.965 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.535 2.025 1.965 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.275 1.535 2.505 1.965 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.535 2.985 1.965 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 1.965 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.535 3.965 1.965 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.535 4.475 1.965 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.535 4.985 1.965 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.955 1.065 2.245 ;
        RECT 0.905 2.245 1.065 2.38 ;
        RECT 0.905 2.38 1.225 2.625 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.83 0.5 14.99 3.11 ;
        RECT 14.775 1.115 14.83 1.405 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.66 2.67 10.92 3.56 ;
        RECT 7.58 2.73 7.84 3.56 ;
        RECT 8.6 2.73 8.86 3.56 ;
        RECT 0.95 2.9 1.21 3.56 ;
        RECT 14.27 2.9 14.53 3.56 ;
        RECT 15.29 2.9 15.55 3.56 ;
        RECT 5.54 2.94 5.8 3.56 ;
        RECT 6.56 2.94 6.82 3.56 ;
        RECT 11.74 3.07 12 3.56 ;
        RECT 12.82 3.08 13.08 3.56 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        RECT 0.44 0.22 0.7 0.71 ;
        RECT 5.54 0.22 5.8 0.71 ;
        RECT 6.56 0.22 6.82 1.05 ;
        RECT 7.58 0.22 7.84 0.71 ;
        RECT 8.6 0.22 8.86 0.71 ;
        RECT 9.64 0.22 9.9 0.71 ;
        RECT 10.69 0.22 10.95 0.59 ;
        RECT 11.74 0.22 12 0.86 ;
        RECT 12.82 0.22 13.08 0.675 ;
        RECT 14.27 0.22 14.53 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.95 0.44 5.03 0.6 ;
      RECT 5.03 0.44 5.29 0.71 ;
      RECT 12.36 0.465 12.52 1.02 ;
      RECT 13.81 0.465 13.97 3.29 ;
      RECT 6.1 0.5 6.26 1.7 ;
      RECT 7.12 0.5 7.28 1.36 ;
      RECT 8.14 0.5 8.3 1.2 ;
      RECT 9.18 0.5 9.34 1.04 ;
      RECT 10.2 0.5 10.36 0.93 ;
      RECT 0.95 0.6 1.21 0.71 ;
      RECT 1.97 0.6 2.23 0.71 ;
      RECT 2.99 0.6 3.25 0.71 ;
      RECT 4.01 0.6 4.27 0.71 ;
      RECT 11.28 0.65 11.44 1.6 ;
      RECT 10.36 0.77 11.005 0.93 ;
      RECT 12.52 0.86 13.55 1.02 ;
      RECT 10.845 0.93 11.005 2.29 ;
      RECT 7.475 1.04 8.14 1.2 ;
      RECT 8.48 1.04 10.005 1.2 ;
      RECT 0.49 1.05 4.505 1.21 ;
      RECT 4.505 1.05 4.78 1.145 ;
      RECT 4.505 1.145 4.795 1.355 ;
      RECT 11.005 1.2 11.035 1.46 ;
      RECT 0.49 1.21 0.65 3.11 ;
      RECT 6.455 1.36 7.28 1.52 ;
      RECT 7.63 1.38 7.79 1.7 ;
      RECT 7.79 1.38 10.565 1.54 ;
      RECT 11.28 1.6 13.81 1.76 ;
      RECT 13.97 1.6 14.6 1.76 ;
      RECT 6.1 1.7 6.26 3.15 ;
      RECT 6.26 1.7 7.79 1.86 ;
      RECT 8.72 1.72 9.15 1.93 ;
      RECT 9.64 1.72 10.07 1.93 ;
      RECT 11.28 1.76 11.44 3.28 ;
      RECT 6.455 2.04 7.28 2.2 ;
      RECT 9.64 2.13 10.845 2.29 ;
      RECT 7.12 2.2 7.28 3.28 ;
      RECT 7.475 2.23 8.3 2.39 ;
      RECT 8.48 2.23 9.34 2.39 ;
      RECT 5.27 2.29 5.56 2.625 ;
      RECT 11.62 2.29 11.91 2.625 ;
      RECT 8.14 2.39 8.3 3.28 ;
      RECT 9.18 2.39 9.34 3.28 ;
      RECT 12.36 2.7 12.52 3.28 ;
      RECT 12.52 2.7 13.55 2.86 ;
    LAYER Metal2 ;
      RECT 4.505 1.15 9.825 1.35 ;
      RECT 9.825 1.15 10.025 1.725 ;
      RECT 8.86 1.725 9.15 1.925 ;
      RECT 9.78 1.725 10.07 1.925 ;
      RECT 8.905 1.925 9.105 2.42 ;
      RECT 0.935 2.42 11.91 2.62 ;
  END
END npg_or8_1

END LIBRARY
