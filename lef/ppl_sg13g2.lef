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
        RECT 11.91 0.4 12.34 0.73 ;
        RECT 12.34 0.52 12.5 1.35 ;
        RECT 11.705 1.325 11.995 1.35 ;
        RECT 11.705 1.35 11.995 1.535 ;
        RECT 11.995 1.35 13.485 1.51 ;
        RECT 11.69 2.985 12.01 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.4 0.4 2.73 0.73 ;
        RECT 2.485 0.73 2.645 1.14 ;
        RECT 2.645 0.98 4.145 1.14 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.395 1.35 10.165 1.51 ;
        RECT 0.545 1.51 0.705 3.05 ;
        RECT 0.545 3.05 0.875 3.38 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 3 0.35 3.56 ;
        RECT 2.23 3 2.39 3.56 ;
        RECT 3.52 3 3.68 3.56 ;
        RECT 5.41 3 5.57 3.56 ;
        RECT 9.685 3 9.845 3.56 ;
        RECT 10.99 3 11.15 3.56 ;
        RECT 12.88 3 13.04 3.56 ;
        RECT 13.9 3 14.06 3.56 ;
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
        RECT 0.19 0.22 0.35 0.78 ;
        RECT 1.465 0.22 1.625 0.78 ;
        RECT 3.76 0.22 3.92 0.78 ;
        RECT 6.91 0.22 7.07 0.78 ;
        RECT 8.56 0.22 8.72 0.78 ;
        RECT 9.7 0.22 9.86 0.78 ;
        RECT 11.23 0.22 11.39 0.78 ;
        RECT 12.865 0.22 13.025 0.78 ;
        RECT 13.9 0.22 14.06 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 0.42 0.9 0.8 ;
      RECT 3.21 0.42 3.45 0.8 ;
      RECT 4.29 0.42 4.53 0.8 ;
      RECT 4.8 0.42 5.04 0.8 ;
      RECT 7.44 0.42 7.68 0.8 ;
      RECT 7.95 0.42 8.19 0.8 ;
      RECT 9.09 0.42 9.33 0.8 ;
      RECT 10.68 0.42 10.92 0.8 ;
      RECT 13.35 0.42 13.59 0.8 ;
      RECT 14.47 0.52 14.63 3.26 ;
      RECT 4.33 0.8 4.49 1.14 ;
      RECT 7.99 0.8 8.15 1.14 ;
      RECT 10.72 0.8 10.88 1.14 ;
      RECT 4.49 0.98 7.405 1.14 ;
      RECT 8.15 0.98 10.38 1.14 ;
      RECT 10.38 0.98 10.54 1.35 ;
      RECT 10.88 0.98 11.725 1.14 ;
      RECT 10.38 1.35 10.675 1.51 ;
      RECT 1.145 1.695 1.435 1.905 ;
      RECT 1.435 1.72 12.805 1.88 ;
      RECT 1.925 2.085 14.47 2.245 ;
      RECT 4.775 2.425 5.065 2.635 ;
      RECT 7.415 2.425 7.705 2.635 ;
      RECT 13.325 2.425 13.615 2.635 ;
      RECT 0.905 2.45 1.72 2.61 ;
      RECT 1.72 2.45 1.88 2.985 ;
      RECT 2.435 2.45 4.775 2.61 ;
      RECT 5.245 2.45 7.415 2.61 ;
      RECT 7.705 2.45 9.055 2.61 ;
      RECT 12.145 2.45 13.325 2.61 ;
      RECT 13.615 2.45 14.29 2.61 ;
      RECT 1.13 2.985 1.45 3.275 ;
      RECT 1.64 2.985 1.96 3.275 ;
      RECT 2.66 2.985 2.98 3.275 ;
      RECT 4.25 2.985 4.57 3.275 ;
      RECT 4.76 2.985 5.08 3.275 ;
      RECT 7.4 2.985 7.72 3.275 ;
      RECT 7.91 2.985 8.23 3.275 ;
      RECT 10.13 2.985 10.45 3.275 ;
      RECT 13.31 2.985 13.63 3.275 ;
    LAYER Metal2 ;
      RECT 0.68 0.505 0.88 0.75 ;
      RECT 3.23 0.505 3.43 3.03 ;
      RECT 4.31 0.505 4.51 3.275 ;
      RECT 4.82 0.505 5.02 3.275 ;
      RECT 7.46 0.505 7.66 3.275 ;
      RECT 7.97 0.505 8.17 0.55 ;
      RECT 9.11 0.505 9.31 0.795 ;
      RECT 10.7 0.505 10.9 3.03 ;
      RECT 13.37 0.505 13.57 3.275 ;
      RECT 0.88 0.55 1.39 0.75 ;
      RECT 7.97 0.55 9.11 0.75 ;
      RECT 0.68 0.75 0.88 0.795 ;
      RECT 1.19 0.75 1.39 3.275 ;
      RECT 7.97 0.75 8.17 3.275 ;
      RECT 11.75 1.285 11.95 3.275 ;
      RECT 1.7 2.985 1.9 3.03 ;
      RECT 2.72 2.985 2.92 3.03 ;
      RECT 10.19 2.985 10.39 3.03 ;
      RECT 1.7 3.03 3.43 3.23 ;
      RECT 10.19 3.03 10.39 3.275 ;
      RECT 10.39 3.03 10.9 3.23 ;
      RECT 1.7 3.23 1.9 3.275 ;
      RECT 2.72 3.23 2.92 3.275 ;
  END
END CP3L_X1

END LIBRARY
