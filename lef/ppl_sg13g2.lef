# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CP3L_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CP3L_X1 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.7 0.4 12.08 0.73 ;
        RECT 12.08 0.4 12.13 0.78 ;
        RECT 12.13 0.42 12.34 0.78 ;
        RECT 12.66 0.96 12.95 1.17 ;
        RECT 12.95 0.985 13.335 1.145 ;
        RECT 11.48 3 11.8 3.29 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 2.185 1.98 3 ;
        RECT 1.98 2.185 8.215 2.345 ;
        RECT 1.735 3 2.065 3.33 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1430 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.725 1.47 3 ;
        RECT 1.47 1.725 8.785 1.885 ;
        RECT 1.225 3 1.555 3.33 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 3 2.42 3.56 ;
        RECT 3.91 3 4.07 3.56 ;
        RECT 4.99 3 5.15 3.56 ;
        RECT 6.13 3 6.29 3.56 ;
        RECT 7.495 3 7.655 3.56 ;
        RECT 8.86 3 9.02 3.56 ;
        RECT 10 3 10.16 3.56 ;
        RECT 11.02 3 11.18 3.56 ;
        RECT 12.67 3 12.83 3.56 ;
        RECT 13.69 3 13.85 3.56 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 3.91 0.22 4.07 0.78 ;
        RECT 4.99 0.22 5.15 0.78 ;
        RECT 9.985 0.22 10.145 0.78 ;
        RECT 11.02 0.22 11.18 0.78 ;
        RECT 12.655 0.22 12.815 0.78 ;
        RECT 13.69 0.22 13.85 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.78 0.42 3.04 0.78 ;
      RECT 3.29 0.42 3.55 0.78 ;
      RECT 7.7 0.42 7.96 0.78 ;
      RECT 10.46 0.42 10.72 0.78 ;
      RECT 13.13 0.42 13.39 0.78 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 4.48 0.52 4.64 1.33 ;
      RECT 7.24 0.52 7.4 0.96 ;
      RECT 14.26 0.52 14.42 3.26 ;
      RECT 3.34 0.78 3.5 0.96 ;
      RECT 3.275 0.96 3.565 1.17 ;
      RECT 7.175 0.96 7.465 1.17 ;
      RECT 0.535 0.985 3.275 1.145 ;
      RECT 7.465 0.985 10.605 1.145 ;
      RECT 4.415 1.33 4.705 1.54 ;
      RECT 0.35 1.355 2.755 1.515 ;
      RECT 4.705 1.355 5.485 1.515 ;
      RECT 5.795 1.355 14.26 1.515 ;
      RECT 9.365 1.7 9.655 1.91 ;
      RECT 9.655 1.725 11.515 1.885 ;
      RECT 10.445 2.16 10.735 2.37 ;
      RECT 9.615 2.185 9.875 2.345 ;
      RECT 10.735 2.185 12.695 2.345 ;
      RECT 9.665 2.345 9.825 2.635 ;
      RECT 2.765 2.61 3.055 2.82 ;
      RECT 13.115 2.61 13.405 2.82 ;
      RECT 3.055 2.635 9.355 2.795 ;
      RECT 9.665 2.635 13.115 2.795 ;
      RECT 13.405 2.635 14.08 2.795 ;
      RECT 2.75 3 3.07 3.29 ;
      RECT 3.26 3 3.58 3.29 ;
      RECT 4.4 3 4.72 3.29 ;
      RECT 5.48 3 5.8 3.29 ;
      RECT 6.62 3 6.94 3.29 ;
      RECT 8.21 3 8.53 3.29 ;
      RECT 9.35 3 9.67 3.29 ;
      RECT 10.43 3 10.75 3.29 ;
      RECT 13.1 3 13.42 3.29 ;
    LAYER Metal2 ;
      RECT 2.81 0.49 3.01 3.29 ;
      RECT 3.32 0.49 3.52 3.29 ;
      RECT 7.73 0.49 7.93 3.045 ;
      RECT 10.49 0.49 10.69 3.29 ;
      RECT 12.11 0.49 12.31 0.965 ;
      RECT 13.16 0.49 13.36 3.29 ;
      RECT 7.22 0.92 7.42 3.045 ;
      RECT 12.705 0.92 12.905 1.21 ;
      RECT 11.54 0.965 12.705 1.165 ;
      RECT 11.54 1.165 11.74 3.29 ;
      RECT 4.46 1.29 4.66 3.29 ;
      RECT 9.41 1.66 9.61 3.29 ;
      RECT 5.54 3 5.74 3.045 ;
      RECT 6.68 3 6.88 3.045 ;
      RECT 8.27 3 8.47 3.045 ;
      RECT 5.54 3.045 7.42 3.245 ;
      RECT 7.73 3.045 9.41 3.245 ;
      RECT 5.54 3.245 5.74 3.29 ;
      RECT 6.68 3.245 6.88 3.29 ;
      RECT 8.27 3.245 8.47 3.29 ;
  END
END CP3L_X1

END LIBRARY
