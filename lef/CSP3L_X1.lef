# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CSP3L_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CSP3L_X1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 0.495 8.865 0.825 ;
        RECT 8.62 0.825 8.78 1.38 ;
        RECT 7.985 1.355 8.275 1.38 ;
        RECT 7.985 1.38 8.275 1.565 ;
        RECT 8.275 1.38 9.49 1.54 ;
        RECT 7.97 2.965 8.29 3.255 ;
        RECT 8.05 3.255 8.21 3.26 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.405 0.495 6.735 0.825 ;
        RECT 6.49 0.825 6.65 1.17 ;
        RECT 5.575 1.01 6.49 1.17 ;
    END
  END D
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.37 0.515 4.69 0.805 ;
        RECT 4.365 2.945 4.695 3.275 ;
    END
  END P
  PIN PN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 0.495 2.085 0.825 ;
        RECT 1.76 2.965 2.08 3.255 ;
        RECT 1.84 3.255 2 3.26 ;
    END
  END PN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 3 0.92 3.56 ;
        RECT 3.43 3 3.59 3.56 ;
        RECT 5.98 3 6.14 3.56 ;
        RECT 7.27 3 7.43 3.56 ;
        RECT 9.16 3 9.32 3.56 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 2.86 0.22 3.02 0.78 ;
        RECT 4.96 0.22 5.12 0.78 ;
        RECT 5.98 0.22 6.14 0.78 ;
        RECT 7.51 0.22 7.67 0.78 ;
        RECT 9.145 0.22 9.305 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.25 0.515 1.57 0.805 ;
      RECT 3.59 0.515 3.91 0.805 ;
      RECT 5.39 0.515 5.71 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 2.35 0.52 2.51 0.985 ;
      RECT 7 0.52 7.16 0.985 ;
      RECT 9.67 0.52 9.83 3.26 ;
      RECT 2.285 0.985 2.575 1.195 ;
      RECT 6.935 0.985 7.225 1.195 ;
      RECT 2.575 1.01 5.355 1.17 ;
      RECT 7.225 1.01 8.005 1.17 ;
      RECT 3.605 1.355 3.895 1.565 ;
      RECT 3.895 1.38 6.955 1.54 ;
      RECT 0.35 1.75 4.405 1.91 ;
      RECT 1.035 2.095 9.67 2.255 ;
      RECT 5.405 2.44 5.695 2.65 ;
      RECT 0.535 2.465 4.405 2.625 ;
      RECT 4.96 2.465 5.405 2.625 ;
      RECT 5.695 2.465 9.145 2.625 ;
      RECT 1.33 2.625 1.49 2.965 ;
      RECT 4.96 2.625 5.12 3.26 ;
      RECT 1.25 2.965 1.57 3.255 ;
      RECT 2.54 2.965 2.86 3.255 ;
      RECT 3.86 2.965 4.18 3.255 ;
      RECT 6.41 2.965 6.73 3.255 ;
      RECT 1.33 3.255 1.49 3.26 ;
      RECT 2.62 3.255 2.78 3.26 ;
      RECT 3.94 3.255 4.1 3.26 ;
      RECT 6.49 3.255 6.65 3.26 ;
    LAYER Metal2 ;
      RECT 1.31 0.515 1.51 3.255 ;
      RECT 1.82 0.515 2.02 3.255 ;
      RECT 3.65 0.515 3.85 1.73 ;
      RECT 4.43 0.515 4.63 3.255 ;
      RECT 5.45 0.515 5.65 2.69 ;
      RECT 2.33 0.945 2.53 1.73 ;
      RECT 6.98 0.945 7.18 1.93 ;
      RECT 8.03 1.315 8.23 3.255 ;
      RECT 2.33 1.73 2.8 1.93 ;
      RECT 3.65 1.73 4.12 1.93 ;
      RECT 6.47 1.73 6.98 1.93 ;
      RECT 2.6 1.93 2.8 3.255 ;
      RECT 3.92 1.93 4.12 3.255 ;
      RECT 6.47 1.93 6.67 3.255 ;
  END
END CSP3L_X1

END LIBRARY
