# written by python -m layout build
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CP3L_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CP3L_X1 0 0 ;
  SIZE 16.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 0.42 2.02 0.555 ;
        RECT 1.745 0.555 2.035 0.765 ;
        RECT 1.76 0.765 2.02 0.78 ;
        RECT 0.585 1.555 0.915 1.885 ;
        RECT 0.53 1.64 0.585 1.8 ;
        RECT 1.16 3 1.48 3.29 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.02 1.555 13.35 1.885 ;
        RECT 10.615 1.64 13.02 1.8 ;
        RECT 13.35 1.64 13.655 1.8 ;
        RECT 10.615 1.8 10.775 2.14 ;
        RECT 3.665 1.98 10.615 2.14 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1430 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.705 2.66 6.865 3 ;
        RECT 6.865 2.66 7.52 2.82 ;
        RECT 6.62 3 6.95 3.33 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 3 0.875 3.56 ;
        RECT 2.35 3 2.51 3.56 ;
        RECT 3.43 3 3.59 3.56 ;
        RECT 4.57 3 4.73 3.56 ;
        RECT 7.13 3 7.29 3.56 ;
        RECT 8.21 3 8.37 3.56 ;
        RECT 11 3 11.16 3.56 ;
        RECT 12.14 3 12.3 3.56 ;
        RECT 13.16 3 13.32 3.56 ;
        RECT 14.81 3 14.97 3.56 ;
        RECT 0 3.56 16.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.32 0.22 ;
        RECT 0.7 0.22 0.86 0.78 ;
        RECT 2.35 0.22 2.51 0.78 ;
        RECT 5.14 0.22 5.3 0.78 ;
        RECT 7.13 0.22 7.29 0.78 ;
        RECT 8.21 0.22 8.37 0.78 ;
        RECT 10.43 0.22 10.59 0.78 ;
        RECT 13.16 0.22 13.32 0.78 ;
        RECT 15.38 0.22 15.54 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.87 0.42 3.13 0.555 ;
      RECT 3.38 0.42 3.64 0.555 ;
      RECT 4.52 0.42 4.78 0.555 ;
      RECT 6.23 0.42 6.49 0.555 ;
      RECT 7.65 0.42 7.91 0.555 ;
      RECT 8.73 0.42 8.99 0.555 ;
      RECT 9.24 0.42 9.5 0.555 ;
      RECT 10.95 0.42 11.21 0.555 ;
      RECT 12.09 0.42 12.35 0.555 ;
      RECT 12.6 0.42 12.86 0.555 ;
      RECT 13.68 0.42 13.94 0.555 ;
      RECT 14.19 0.42 14.45 0.555 ;
      RECT 15.9 0.42 16.16 0.555 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 2.855 0.555 3.145 0.765 ;
      RECT 3.365 0.555 3.655 0.765 ;
      RECT 4.505 0.555 4.795 0.765 ;
      RECT 6.215 0.555 6.505 0.765 ;
      RECT 7.635 0.555 7.925 0.765 ;
      RECT 8.715 0.555 9.005 0.765 ;
      RECT 9.225 0.555 9.515 0.765 ;
      RECT 10.935 0.555 11.225 0.765 ;
      RECT 12.075 0.555 12.365 0.765 ;
      RECT 12.585 0.555 12.875 0.765 ;
      RECT 13.665 0.555 13.955 0.765 ;
      RECT 14.175 0.555 14.465 0.765 ;
      RECT 15.885 0.555 16.175 0.765 ;
      RECT 2.87 0.765 3.13 0.78 ;
      RECT 3.38 0.765 3.64 0.78 ;
      RECT 4.52 0.765 4.78 0.78 ;
      RECT 6.23 0.765 6.49 0.78 ;
      RECT 7.65 0.765 7.91 0.78 ;
      RECT 8.73 0.765 8.99 0.78 ;
      RECT 9.24 0.765 9.5 0.78 ;
      RECT 10.95 0.765 11.21 0.78 ;
      RECT 12.09 0.765 12.35 0.78 ;
      RECT 12.6 0.765 12.86 0.78 ;
      RECT 13.68 0.765 13.94 0.78 ;
      RECT 14.19 0.765 14.45 0.78 ;
      RECT 15.9 0.765 16.16 0.78 ;
      RECT 3.43 0.78 3.59 1.12 ;
      RECT 8.78 0.78 8.94 1.12 ;
      RECT 12.14 0.78 12.3 1.12 ;
      RECT 14.24 0.78 14.4 2.48 ;
      RECT 15.95 0.78 16.11 2.14 ;
      RECT 0.895 0.96 3.43 1.12 ;
      RECT 4.71 0.96 4.87 1.3 ;
      RECT 4.87 0.96 8.6 1.12 ;
      RECT 8.94 0.96 10.57 1.12 ;
      RECT 10.57 0.96 10.73 1.46 ;
      RECT 12.3 0.96 13.115 1.12 ;
      RECT 1.385 1.3 4.87 1.46 ;
      RECT 5.375 1.3 10.355 1.46 ;
      RECT 10.73 1.3 11.495 1.46 ;
      RECT 2.015 1.64 2.445 1.8 ;
      RECT 2.155 1.8 2.445 1.9 ;
      RECT 14.58 1.98 15.95 2.14 ;
      RECT 10.095 2.32 14.24 2.48 ;
      RECT 0.35 2.66 1.835 2.82 ;
      RECT 2.92 2.66 3.08 3 ;
      RECT 3.08 2.66 4.96 2.82 ;
      RECT 5.14 2.66 6.28 2.82 ;
      RECT 6.28 2.66 6.44 3.26 ;
      RECT 7.7 2.66 7.86 3 ;
      RECT 7.86 2.66 9.11 2.82 ;
      RECT 9.29 2.66 10.43 2.82 ;
      RECT 10.43 2.66 10.59 3.26 ;
      RECT 10.77 2.66 12.65 2.82 ;
      RECT 12.65 2.66 12.81 3 ;
      RECT 13.73 2.66 13.89 3 ;
      RECT 13.89 2.66 15.935 2.82 ;
      RECT 5.14 2.82 5.3 3.26 ;
      RECT 9.29 2.82 9.45 3.26 ;
      RECT 2.84 3 3.16 3.29 ;
      RECT 3.92 3 4.24 3.29 ;
      RECT 5.63 3 5.95 3.29 ;
      RECT 7.62 3 7.94 3.29 ;
      RECT 8.7 3 9.02 3.29 ;
      RECT 9.78 3 10.1 3.29 ;
      RECT 11.49 3 11.81 3.29 ;
      RECT 12.57 3 12.89 3.29 ;
      RECT 13.65 3 13.97 3.29 ;
      RECT 14.16 3 14.48 3.29 ;
      RECT 15.87 3 16.19 3.29 ;
    LAYER Metal2 ;
      RECT 2.2 0.105 12.63 0.305 ;
      RECT 12.63 0.105 12.83 3.29 ;
      RECT 2.2 0.305 2.4 1.89 ;
      RECT 1.79 0.515 1.99 1.82 ;
      RECT 2.9 0.515 3.1 3.29 ;
      RECT 3.41 0.515 3.61 3.045 ;
      RECT 4.55 0.515 4.75 0.56 ;
      RECT 6.26 0.515 6.46 0.805 ;
      RECT 7.68 0.515 7.88 3.29 ;
      RECT 8.76 0.515 8.96 3.29 ;
      RECT 9.27 0.515 9.47 0.56 ;
      RECT 10.98 0.515 11.18 0.805 ;
      RECT 12.12 0.515 12.32 3.045 ;
      RECT 13.71 0.515 13.91 3.29 ;
      RECT 14.22 0.515 14.42 3.29 ;
      RECT 15.93 0.515 16.13 3.29 ;
      RECT 4.55 0.56 6.26 0.76 ;
      RECT 9.27 0.56 10.98 0.76 ;
      RECT 4.55 0.76 4.75 0.805 ;
      RECT 9.27 0.76 9.47 0.805 ;
      RECT 0.65 1.575 0.85 1.62 ;
      RECT 0.65 1.62 1.79 1.82 ;
      RECT 0.65 1.82 0.85 1.865 ;
      RECT 1.22 1.82 1.42 3.29 ;
      RECT 3.98 3 4.18 3.045 ;
      RECT 5.69 3 5.89 3.29 ;
      RECT 9.84 3 10.04 3.045 ;
      RECT 11.55 3 11.75 3.045 ;
      RECT 3.41 3.045 5.69 3.245 ;
      RECT 9.84 3.045 12.32 3.245 ;
      RECT 3.98 3.245 4.18 3.29 ;
      RECT 9.84 3.245 10.04 3.29 ;
      RECT 11.55 3.245 11.75 3.29 ;
  END
END CP3L_X1

END LIBRARY
