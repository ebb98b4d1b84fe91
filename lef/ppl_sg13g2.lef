# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CP3L_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CP3L_X1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8892 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.65 0.42 10.89 0.8 ;
        RECT 12.34 0.57 12.5 1.325 ;
        RECT 11.4 1.21 11.73 1.35 ;
        RECT 10.625 1.325 10.915 1.35 ;
        RECT 12.275 1.325 12.565 1.535 ;
        RECT 10.625 1.35 12.275 1.51 ;
        RECT 12.565 1.35 13.255 1.51 ;
        RECT 10.625 1.51 10.915 1.535 ;
        RECT 11.4 1.51 11.73 1.54 ;
        RECT 10.665 2.8 10.875 3.275 ;
        RECT 12.315 2.8 12.525 3.275 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.265 0.86 1.595 ;
        RECT 0.86 1.35 2.15 1.51 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.905 1.21 9.575 1.35 ;
        RECT 8.855 1.35 9.625 1.51 ;
        RECT 8.905 1.51 9.575 1.54 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 3 0.905 3.56 ;
        RECT 1.78 3 1.94 3.56 ;
        RECT 3.37 3 3.53 3.56 ;
        RECT 7.63 3 7.79 3.56 ;
        RECT 9.16 3 9.32 3.56 ;
        RECT 10.18 3 10.34 3.56 ;
        RECT 11.23 3 11.39 3.56 ;
        RECT 13.375 3 13.535 3.56 ;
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
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 4.87 0.22 5.03 0.78 ;
        RECT 6.52 0.22 6.68 0.78 ;
        RECT 7.885 0.22 8.045 0.78 ;
        RECT 9.16 0.22 9.32 0.78 ;
        RECT 11.8 0.22 11.96 0.78 ;
        RECT 13.36 0.22 13.52 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.76 0.42 3 0.8 ;
      RECT 5.4 0.42 5.64 0.8 ;
      RECT 5.91 0.42 6.15 0.8 ;
      RECT 7.05 0.42 7.29 0.8 ;
      RECT 8.61 0.42 8.85 0.8 ;
      RECT 12.81 0.42 13.05 0.8 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 13.93 0.52 14.09 3.26 ;
      RECT 2.29 0.62 2.45 0.955 ;
      RECT 10.18 0.62 10.34 0.955 ;
      RECT 2.225 0.955 2.515 1.165 ;
      RECT 10.115 0.955 10.405 1.165 ;
      RECT 2.515 0.98 8.55 1.14 ;
      RECT 10.405 0.98 11.185 1.14 ;
      RECT 5.375 1.325 5.665 1.535 ;
      RECT 3.12 1.35 5.375 1.51 ;
      RECT 5.665 1.35 7.015 1.51 ;
      RECT 2.735 1.695 3.025 1.905 ;
      RECT 5.885 1.695 6.175 1.905 ;
      RECT 12.785 1.695 13.075 1.905 ;
      RECT 1.415 1.72 2.735 1.88 ;
      RECT 6.175 1.72 10.135 1.88 ;
      RECT 11.465 1.72 12.785 1.88 ;
      RECT 13.075 1.72 13.75 1.88 ;
      RECT 8.075 2.065 8.365 2.275 ;
      RECT 0.35 2.09 6.53 2.25 ;
      RECT 8.365 2.09 12.265 2.25 ;
      RECT 0.965 2.46 13.93 2.62 ;
      RECT 1.245 2.8 1.455 3.275 ;
      RECT 2.265 2.8 2.475 3.275 ;
      RECT 2.775 2.8 2.985 3.275 ;
      RECT 5.415 2.8 5.625 3.275 ;
      RECT 5.925 2.8 6.135 3.275 ;
      RECT 8.115 2.8 8.325 3.275 ;
      RECT 9.645 2.8 9.855 3.275 ;
      RECT 12.825 2.8 13.035 3.275 ;
    LAYER Metal2 ;
      RECT 2.78 0.505 2.98 3.275 ;
      RECT 5.42 0.505 5.62 3.275 ;
      RECT 5.93 0.505 6.13 0.55 ;
      RECT 7.07 0.505 7.27 0.795 ;
      RECT 8.63 0.505 8.83 0.795 ;
      RECT 10.67 0.505 10.87 3.275 ;
      RECT 12.83 0.505 13.03 3.275 ;
      RECT 5.93 0.55 7.07 0.75 ;
      RECT 8.12 0.55 8.63 0.75 ;
      RECT 5.93 0.75 6.13 3.275 ;
      RECT 8.12 0.75 8.32 3.275 ;
      RECT 2.27 0.915 2.47 3.275 ;
      RECT 10.16 0.915 10.36 2.44 ;
      RECT 12.32 1.285 12.52 3.275 ;
      RECT 9.65 2.44 10.36 2.64 ;
      RECT 9.65 2.64 9.85 3.275 ;
      RECT 1.25 2.985 1.45 3.03 ;
      RECT 1.25 3.03 2.27 3.23 ;
      RECT 1.25 3.23 1.45 3.275 ;
  END
END CP3L_X1

END LIBRARY
