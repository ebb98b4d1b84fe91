# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CSP3L_PG_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CSP3L_PG_X1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.15 0.52 6.31 3.26 ;
        RECT 5.98 1.785 6.15 2.115 ;
    END
  END P
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.54 0.515 4.86 0.805 ;
        RECT 5.64 1.185 5.97 1.515 ;
        RECT 4.045 1.33 4.335 1.355 ;
        RECT 4.555 1.33 4.845 1.355 ;
        RECT 5.065 1.33 5.355 1.355 ;
        RECT 4.045 1.355 5.64 1.515 ;
        RECT 4.045 1.515 4.335 1.54 ;
        RECT 4.555 1.515 4.845 1.54 ;
        RECT 5.065 1.515 5.355 1.54 ;
        RECT 5.78 1.515 5.94 1.565 ;
        RECT 4.03 2.965 4.35 3.255 ;
        RECT 5.05 2.965 5.37 3.255 ;
        RECT 4.11 3.255 4.27 3.26 ;
        RECT 5.13 3.255 5.29 3.26 ;
    END
  END PN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 2.185 5.085 2.345 ;
        RECT 3.515 2.345 3.845 2.515 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 3 2.11 3.56 ;
        RECT 3.6 3 3.76 3.56 ;
        RECT 4.62 3 4.78 3.56 ;
        RECT 5.64 3 5.8 3.56 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 3.6 0.22 3.76 0.78 ;
        RECT 5.64 0.22 5.8 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.44 0.515 2.76 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 3.03 0.52 3.19 0.96 ;
      RECT 4.11 0.52 4.27 0.985 ;
      RECT 5.13 0.52 5.29 1.145 ;
      RECT 2.965 0.96 3.255 1.17 ;
      RECT 0.535 0.985 2.965 1.145 ;
      RECT 4.11 0.985 5.13 1.145 ;
      RECT 0.35 1.355 2.445 1.515 ;
      RECT 2.455 1.7 2.745 1.91 ;
      RECT 2.745 1.725 5.485 1.885 ;
      RECT 2.44 2.965 2.76 3.255 ;
      RECT 2.95 2.965 3.27 3.255 ;
      RECT 2.52 3.255 2.68 3.26 ;
      RECT 3.03 3.255 3.19 3.26 ;
    LAYER Metal2 ;
      RECT 2.5 0.515 2.7 3.255 ;
      RECT 4.6 0.515 4.8 1.58 ;
      RECT 3.01 0.92 3.21 3.255 ;
      RECT 4.09 1.29 4.29 3.255 ;
      RECT 5.11 1.29 5.31 3.255 ;
  END
END CSP3L_PG_X1

END LIBRARY
