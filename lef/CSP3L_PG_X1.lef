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
        RECT 6.08 0.52 6.24 3.26 ;
        RECT 5.91 1.785 6.08 2.115 ;
    END
  END P
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.35 0.515 4.67 0.805 ;
        RECT 5.57 1.185 5.9 1.515 ;
        RECT 3.795 1.33 4.085 1.355 ;
        RECT 4.365 1.33 4.655 1.355 ;
        RECT 4.935 1.33 5.225 1.355 ;
        RECT 3.795 1.355 5.57 1.515 ;
        RECT 3.795 1.515 4.085 1.54 ;
        RECT 4.365 1.515 4.655 1.54 ;
        RECT 4.935 1.515 5.225 1.54 ;
        RECT 3.78 2.965 4.1 3.255 ;
        RECT 4.92 2.965 5.24 3.255 ;
        RECT 3.86 3.255 4.02 3.26 ;
        RECT 5 3.255 5.16 3.26 ;
    END
  END PN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2340 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.955 2.185 4.925 2.345 ;
        RECT 3.205 2.345 3.535 2.515 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.64 3 1.8 3.56 ;
        RECT 3.29 3 3.45 3.56 ;
        RECT 4.43 3 4.59 3.56 ;
        RECT 5.57 3 5.73 3.56 ;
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
        RECT 3.29 0.22 3.45 0.78 ;
        RECT 5.555 0.22 5.715 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.13 0.515 2.45 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 2.72 0.52 2.88 0.96 ;
      RECT 3.86 0.52 4.02 0.985 ;
      RECT 5 0.52 5.16 1.145 ;
      RECT 2.655 0.96 2.945 1.17 ;
      RECT 0.535 0.985 2.655 1.145 ;
      RECT 3.86 0.985 5 1.145 ;
      RECT 0.35 1.355 2.135 1.515 ;
      RECT 2.145 1.7 2.435 1.91 ;
      RECT 2.435 1.725 5.42 1.885 ;
      RECT 2.13 2.965 2.45 3.255 ;
      RECT 2.64 2.965 2.96 3.255 ;
      RECT 2.21 3.255 2.37 3.26 ;
      RECT 2.72 3.255 2.88 3.26 ;
    LAYER Metal2 ;
      RECT 2.19 0.515 2.39 3.255 ;
      RECT 4.41 0.515 4.61 1.58 ;
      RECT 2.7 0.92 2.9 3.255 ;
      RECT 3.84 1.29 4.04 3.255 ;
      RECT 4.98 1.29 5.18 3.255 ;
  END
END CSP3L_PG_X1

END LIBRARY
