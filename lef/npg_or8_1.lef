VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npg_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN npg_or8_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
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
        RECT 0.95 2.35 5.545 2.51 ;
        RECT 1.335 2.51 1.545 2.665 ;
        RECT 5.135 2.51 5.425 2.625 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.79 0.5 13.95 2.05 ;
        RECT 13.95 1.115 14.025 1.405 ;
        RECT 13.39 2.05 13.95 2.21 ;
        RECT 13.39 2.21 13.55 3.11 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.1 2.73 7.36 3.56 ;
        RECT 8.66 2.73 8.92 3.56 ;
        RECT 0.95 2.9 1.21 3.56 ;
        RECT 12.83 2.9 13.09 3.56 ;
        RECT 13.85 2.9 14.11 3.56 ;
        RECT 5.54 3.07 5.8 3.56 ;
        RECT 11.27 3.07 11.53 3.56 ;
        RECT 10.19 3.08 10.45 3.56 ;
        RECT 0 3.56 14.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0.44 0.22 0.7 0.71 ;
        RECT 5.54 0.22 5.8 0.71 ;
        RECT 7.1 0.22 7.36 0.71 ;
        RECT 8.63 0.22 8.89 0.71 ;
        RECT 9.71 0.22 9.97 0.59 ;
        RECT 10.76 0.22 11.02 0.86 ;
        RECT 13.23 0.22 13.49 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.95 0.44 5.03 0.6 ;
      RECT 5.03 0.44 5.29 0.71 ;
      RECT 11.38 0.465 11.54 0.995 ;
      RECT 11.89 0.465 12.05 1.6 ;
      RECT 6.13 0.5 6.29 1.195 ;
      RECT 6.64 0.5 6.8 1.04 ;
      RECT 7.66 0.5 7.82 3.28 ;
      RECT 8.17 0.5 8.33 1.2 ;
      RECT 9.22 0.5 9.38 0.93 ;
      RECT 0.95 0.6 1.21 0.71 ;
      RECT 1.97 0.6 2.23 0.71 ;
      RECT 2.99 0.6 3.25 0.71 ;
      RECT 4.01 0.6 4.27 0.71 ;
      RECT 10.3 0.65 10.46 1.6 ;
      RECT 9.38 0.77 10.025 0.93 ;
      RECT 9.865 0.93 10.025 2.17 ;
      RECT 7.29 0.99 7.45 1.25 ;
      RECT 11.315 0.995 11.605 1.205 ;
      RECT 12.755 0.995 13.045 1.33 ;
      RECT 6.64 1.04 7.29 1.2 ;
      RECT 8.33 1.04 9.04 1.2 ;
      RECT 0.49 1.05 5.675 1.21 ;
      RECT 5.675 1.05 5.835 1.72 ;
      RECT 6.065 1.195 6.355 1.405 ;
      RECT 9.325 1.195 9.615 1.515 ;
      RECT 8.88 1.2 9.04 2.39 ;
      RECT 10.025 1.2 10.055 1.46 ;
      RECT 0.49 1.21 0.65 3.11 ;
      RECT 6.13 1.405 6.29 3.28 ;
      RECT 6.29 1.6 6.955 1.76 ;
      RECT 7.82 1.6 8.485 1.76 ;
      RECT 10.3 1.6 13.56 1.76 ;
      RECT 5.61 1.72 5.9 1.93 ;
      RECT 9.22 1.72 9.6 1.96 ;
      RECT 10.81 1.76 10.97 3.28 ;
      RECT 10.34 1.995 10.63 2.315 ;
      RECT 11.795 1.995 12.085 2.205 ;
      RECT 11.155 2.05 11.365 2.665 ;
      RECT 12.265 2.05 12.475 2.665 ;
      RECT 9.68 2.17 10.025 2.33 ;
      RECT 7.29 2.18 7.45 2.44 ;
      RECT 11.86 2.205 12.02 3.28 ;
      RECT 6.64 2.23 7.29 2.39 ;
      RECT 8.17 2.23 8.88 2.39 ;
      RECT 6.64 2.39 6.8 3.28 ;
      RECT 8.17 2.39 8.33 3.28 ;
    LAYER Metal2 ;
      RECT 11.315 1 13.045 1.2 ;
      RECT 6.065 1.2 9.615 1.4 ;
      RECT 11.36 1.2 11.56 2 ;
      RECT 5.61 1.725 9.6 1.925 ;
      RECT 10.34 2 12.085 2.2 ;
      RECT 5.135 2.42 12.515 2.62 ;
  END
END npg_or8_1

END LIBRARY
