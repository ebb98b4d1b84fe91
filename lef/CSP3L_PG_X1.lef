# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CSP3L_PG_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CSP3L_PG_X1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.7 0.52 6.86 3.26 ;
        RECT 6.53 1.785 6.7 2.115 ;
    END
  END P
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.97 0.515 5.29 0.805 ;
        RECT 6.19 1.185 6.52 1.515 ;
        RECT 4.415 1.33 4.705 1.355 ;
        RECT 4.985 1.33 5.275 1.355 ;
        RECT 5.555 1.33 5.845 1.355 ;
        RECT 4.415 1.355 6.19 1.515 ;
        RECT 4.415 1.515 4.705 1.54 ;
        RECT 4.985 1.515 5.275 1.54 ;
        RECT 5.555 1.515 5.845 1.54 ;
        RECT 4.4 2.965 4.72 3.255 ;
        RECT 5.54 2.965 5.86 3.255 ;
        RECT 4.48 3.255 4.64 3.26 ;
        RECT 5.62 3.255 5.78 3.26 ;
    END
  END PN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2340 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 2.185 5.545 2.345 ;
        RECT 3.825 2.345 4.155 2.515 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 3 2.42 3.56 ;
        RECT 3.91 3 4.07 3.56 ;
        RECT 5.05 3 5.21 3.56 ;
        RECT 6.19 3 6.35 3.56 ;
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
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 3.91 0.22 4.07 0.78 ;
        RECT 6.175 0.22 6.335 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.75 0.515 3.07 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 3.34 0.52 3.5 0.96 ;
      RECT 4.48 0.52 4.64 0.985 ;
      RECT 5.62 0.52 5.78 1.145 ;
      RECT 3.275 0.96 3.565 1.17 ;
      RECT 0.535 0.985 3.275 1.145 ;
      RECT 4.48 0.985 5.62 1.145 ;
      RECT 0.35 1.355 2.755 1.515 ;
      RECT 2.765 1.7 3.055 1.91 ;
      RECT 3.055 1.725 6.04 1.885 ;
      RECT 2.75 2.965 3.07 3.255 ;
      RECT 3.26 2.965 3.58 3.255 ;
      RECT 2.83 3.255 2.99 3.26 ;
      RECT 3.34 3.255 3.5 3.26 ;
    LAYER Metal2 ;
      RECT 2.81 0.515 3.01 3.255 ;
      RECT 5.03 0.515 5.23 1.58 ;
      RECT 3.32 0.92 3.52 3.255 ;
      RECT 4.46 1.29 4.66 3.255 ;
      RECT 5.6 1.29 5.8 3.255 ;
  END
END CSP3L_PG_X1

END LIBRARY
