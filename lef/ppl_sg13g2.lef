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

MACRO CSP3L_B4_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CSP3L_B4_X1 0 0 ;
  SIZE 47.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q[0]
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
  END Q[0]
  PIN Q[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.615 0.495 18.945 0.825 ;
        RECT 18.7 0.825 18.86 1.38 ;
        RECT 18.065 1.355 18.355 1.38 ;
        RECT 18.065 1.38 18.355 1.565 ;
        RECT 18.355 1.38 19.57 1.54 ;
        RECT 18.05 2.965 18.37 3.255 ;
        RECT 18.13 3.255 18.29 3.26 ;
    END
  END Q[1]
  PIN Q[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 35.415 0.495 35.745 0.825 ;
        RECT 35.5 0.825 35.66 1.38 ;
        RECT 34.865 1.355 35.155 1.38 ;
        RECT 34.865 1.38 35.155 1.565 ;
        RECT 35.155 1.38 36.37 1.54 ;
        RECT 34.85 2.965 35.17 3.255 ;
        RECT 34.93 3.255 35.09 3.26 ;
    END
  END Q[2]
  PIN Q[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 45.495 0.495 45.825 0.825 ;
        RECT 45.58 0.825 45.74 1.38 ;
        RECT 44.945 1.355 45.235 1.38 ;
        RECT 44.945 1.38 45.235 1.565 ;
        RECT 45.235 1.38 46.45 1.54 ;
        RECT 44.93 2.965 45.25 3.255 ;
        RECT 45.01 3.255 45.17 3.26 ;
    END
  END Q[3]
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.425 2.185 25.245 2.345 ;
        RECT 23.675 2.345 24.005 2.515 ;
    END
  END CLK
  PIN D[0]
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
  END D[0]
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.485 0.495 16.815 0.825 ;
        RECT 16.57 0.825 16.73 1.17 ;
        RECT 15.655 1.01 16.57 1.17 ;
    END
  END D[1]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 33.285 0.495 33.615 0.825 ;
        RECT 33.37 0.825 33.53 1.17 ;
        RECT 32.455 1.01 33.37 1.17 ;
    END
  END D[2]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 43.365 0.495 43.695 0.825 ;
        RECT 43.45 0.825 43.61 1.17 ;
        RECT 42.535 1.01 43.45 1.17 ;
    END
  END D[3]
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
        RECT 10.84 3 11 3.56 ;
        RECT 13.51 3 13.67 3.56 ;
        RECT 16.06 3 16.22 3.56 ;
        RECT 17.35 3 17.51 3.56 ;
        RECT 19.24 3 19.4 3.56 ;
        RECT 22.11 3 22.27 3.56 ;
        RECT 23.76 3 23.92 3.56 ;
        RECT 24.78 3 24.94 3.56 ;
        RECT 25.8 3 25.96 3.56 ;
        RECT 27.64 3 27.8 3.56 ;
        RECT 30.31 3 30.47 3.56 ;
        RECT 32.86 3 33.02 3.56 ;
        RECT 34.15 3 34.31 3.56 ;
        RECT 36.04 3 36.2 3.56 ;
        RECT 37.72 3 37.88 3.56 ;
        RECT 40.39 3 40.55 3.56 ;
        RECT 42.94 3 43.1 3.56 ;
        RECT 44.23 3 44.39 3.56 ;
        RECT 46.12 3 46.28 3.56 ;
        RECT 0 3.56 47.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 47.04 0.22 ;
        RECT 0.76 0.22 0.92 0.78 ;
        RECT 2.86 0.22 3.02 0.78 ;
        RECT 4.96 0.22 5.12 0.78 ;
        RECT 5.98 0.22 6.14 0.78 ;
        RECT 7.51 0.22 7.67 0.78 ;
        RECT 9.145 0.22 9.305 0.78 ;
        RECT 10.84 0.22 11 0.78 ;
        RECT 12.94 0.22 13.1 0.78 ;
        RECT 15.04 0.22 15.2 0.78 ;
        RECT 16.06 0.22 16.22 0.78 ;
        RECT 17.59 0.22 17.75 0.78 ;
        RECT 19.225 0.22 19.385 0.78 ;
        RECT 20.92 0.22 21.08 0.78 ;
        RECT 23.76 0.22 23.92 0.78 ;
        RECT 25.8 0.22 25.96 0.78 ;
        RECT 27.64 0.22 27.8 0.78 ;
        RECT 29.74 0.22 29.9 0.78 ;
        RECT 31.84 0.22 32 0.78 ;
        RECT 32.86 0.22 33.02 0.78 ;
        RECT 34.39 0.22 34.55 0.78 ;
        RECT 36.025 0.22 36.185 0.78 ;
        RECT 37.72 0.22 37.88 0.78 ;
        RECT 39.82 0.22 39.98 0.78 ;
        RECT 41.92 0.22 42.08 0.78 ;
        RECT 42.94 0.22 43.1 0.78 ;
        RECT 44.47 0.22 44.63 0.78 ;
        RECT 46.105 0.22 46.265 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.755 0.495 2.085 0.825 ;
      RECT 11.835 0.495 12.165 0.825 ;
      RECT 28.635 0.495 28.965 0.825 ;
      RECT 38.715 0.495 39.045 0.825 ;
      RECT 1.25 0.515 1.57 0.805 ;
      RECT 3.59 0.515 3.91 0.805 ;
      RECT 4.37 0.515 4.69 0.805 ;
      RECT 5.39 0.515 5.71 0.805 ;
      RECT 11.33 0.515 11.65 0.805 ;
      RECT 13.67 0.515 13.99 0.805 ;
      RECT 14.45 0.515 14.77 0.805 ;
      RECT 15.47 0.515 15.79 0.805 ;
      RECT 22.6 0.515 22.92 0.805 ;
      RECT 24.7 0.515 25.02 0.805 ;
      RECT 28.13 0.515 28.45 0.805 ;
      RECT 30.47 0.515 30.79 0.805 ;
      RECT 31.25 0.515 31.57 0.805 ;
      RECT 32.27 0.515 32.59 0.805 ;
      RECT 38.21 0.515 38.53 0.805 ;
      RECT 40.55 0.515 40.87 0.805 ;
      RECT 41.33 0.515 41.65 0.805 ;
      RECT 42.35 0.515 42.67 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 2.35 0.52 2.51 0.985 ;
      RECT 7 0.52 7.16 0.985 ;
      RECT 9.67 0.52 9.83 3.26 ;
      RECT 10.27 0.52 10.43 3.26 ;
      RECT 12.43 0.52 12.59 0.985 ;
      RECT 17.08 0.52 17.24 0.985 ;
      RECT 19.75 0.52 19.91 3.26 ;
      RECT 20.35 0.52 20.51 3.26 ;
      RECT 23.19 0.52 23.35 0.96 ;
      RECT 24.27 0.52 24.43 0.985 ;
      RECT 25.29 0.52 25.45 1.145 ;
      RECT 26.31 0.52 26.47 3.26 ;
      RECT 27.07 0.52 27.23 3.26 ;
      RECT 29.23 0.52 29.39 0.985 ;
      RECT 33.88 0.52 34.04 0.985 ;
      RECT 36.55 0.52 36.71 3.26 ;
      RECT 37.15 0.52 37.31 3.26 ;
      RECT 39.31 0.52 39.47 0.985 ;
      RECT 43.96 0.52 44.12 0.985 ;
      RECT 46.63 0.52 46.79 3.26 ;
      RECT 23.125 0.96 23.415 1.17 ;
      RECT 2.285 0.985 2.575 1.195 ;
      RECT 6.935 0.985 7.225 1.195 ;
      RECT 12.365 0.985 12.655 1.195 ;
      RECT 17.015 0.985 17.305 1.195 ;
      RECT 20.695 0.985 23.125 1.145 ;
      RECT 24.27 0.985 25.29 1.145 ;
      RECT 29.165 0.985 29.455 1.195 ;
      RECT 33.815 0.985 34.105 1.195 ;
      RECT 39.245 0.985 39.535 1.195 ;
      RECT 43.895 0.985 44.185 1.195 ;
      RECT 2.575 1.01 5.355 1.17 ;
      RECT 7.225 1.01 8.005 1.17 ;
      RECT 12.655 1.01 15.435 1.17 ;
      RECT 17.305 1.01 18.085 1.17 ;
      RECT 29.455 1.01 32.235 1.17 ;
      RECT 34.105 1.01 34.885 1.17 ;
      RECT 39.535 1.01 42.315 1.17 ;
      RECT 44.185 1.01 44.965 1.17 ;
      RECT 25.8 1.185 26.13 1.515 ;
      RECT 24.205 1.33 24.495 1.355 ;
      RECT 24.715 1.33 25.005 1.355 ;
      RECT 25.225 1.33 25.515 1.355 ;
      RECT 3.605 1.355 3.895 1.565 ;
      RECT 13.685 1.355 13.975 1.565 ;
      RECT 20.51 1.355 22.605 1.515 ;
      RECT 24.205 1.355 25.8 1.515 ;
      RECT 30.485 1.355 30.775 1.565 ;
      RECT 40.565 1.355 40.855 1.565 ;
      RECT 3.895 1.38 6.955 1.54 ;
      RECT 13.975 1.38 17.035 1.54 ;
      RECT 30.775 1.38 33.835 1.54 ;
      RECT 40.855 1.38 43.915 1.54 ;
      RECT 24.205 1.515 24.495 1.54 ;
      RECT 24.715 1.515 25.005 1.54 ;
      RECT 25.225 1.515 25.515 1.54 ;
      RECT 25.94 1.515 26.1 1.565 ;
      RECT 22.615 1.7 22.905 1.91 ;
      RECT 22.905 1.725 25.645 1.885 ;
      RECT 0.35 1.75 4.405 1.91 ;
      RECT 10.43 1.75 14.485 1.91 ;
      RECT 27.23 1.75 31.285 1.91 ;
      RECT 37.31 1.75 41.365 1.91 ;
      RECT 26.14 1.785 26.31 2.115 ;
      RECT 1.035 2.095 9.67 2.255 ;
      RECT 11.115 2.095 19.75 2.255 ;
      RECT 27.915 2.095 36.55 2.255 ;
      RECT 37.995 2.095 46.63 2.255 ;
      RECT 5.405 2.44 5.695 2.65 ;
      RECT 15.485 2.44 15.775 2.65 ;
      RECT 32.285 2.44 32.575 2.65 ;
      RECT 42.365 2.44 42.655 2.65 ;
      RECT 0.535 2.465 4.405 2.625 ;
      RECT 4.96 2.465 5.405 2.625 ;
      RECT 5.695 2.465 9.145 2.625 ;
      RECT 10.615 2.465 14.485 2.625 ;
      RECT 15.04 2.465 15.485 2.625 ;
      RECT 15.775 2.465 19.225 2.625 ;
      RECT 27.415 2.465 31.285 2.625 ;
      RECT 31.84 2.465 32.285 2.625 ;
      RECT 32.575 2.465 36.025 2.625 ;
      RECT 37.495 2.465 41.365 2.625 ;
      RECT 41.92 2.465 42.365 2.625 ;
      RECT 42.655 2.465 46.105 2.625 ;
      RECT 1.33 2.625 1.49 2.965 ;
      RECT 4.96 2.625 5.12 3.26 ;
      RECT 11.41 2.625 11.57 2.965 ;
      RECT 15.04 2.625 15.2 3.26 ;
      RECT 28.21 2.625 28.37 2.965 ;
      RECT 31.84 2.625 32 3.26 ;
      RECT 38.29 2.625 38.45 2.965 ;
      RECT 41.92 2.625 42.08 3.26 ;
      RECT 4.365 2.945 4.695 3.275 ;
      RECT 14.445 2.945 14.775 3.275 ;
      RECT 31.245 2.945 31.575 3.275 ;
      RECT 41.325 2.945 41.655 3.275 ;
      RECT 1.25 2.965 1.57 3.255 ;
      RECT 1.76 2.965 2.08 3.255 ;
      RECT 2.54 2.965 2.86 3.255 ;
      RECT 3.86 2.965 4.18 3.255 ;
      RECT 6.41 2.965 6.73 3.255 ;
      RECT 11.33 2.965 11.65 3.255 ;
      RECT 11.84 2.965 12.16 3.255 ;
      RECT 12.62 2.965 12.94 3.255 ;
      RECT 13.94 2.965 14.26 3.255 ;
      RECT 16.49 2.965 16.81 3.255 ;
      RECT 22.6 2.965 22.92 3.255 ;
      RECT 23.11 2.965 23.43 3.255 ;
      RECT 24.19 2.965 24.51 3.255 ;
      RECT 25.21 2.965 25.53 3.255 ;
      RECT 28.13 2.965 28.45 3.255 ;
      RECT 28.64 2.965 28.96 3.255 ;
      RECT 29.42 2.965 29.74 3.255 ;
      RECT 30.74 2.965 31.06 3.255 ;
      RECT 33.29 2.965 33.61 3.255 ;
      RECT 38.21 2.965 38.53 3.255 ;
      RECT 38.72 2.965 39.04 3.255 ;
      RECT 39.5 2.965 39.82 3.255 ;
      RECT 40.82 2.965 41.14 3.255 ;
      RECT 43.37 2.965 43.69 3.255 ;
      RECT 1.33 3.255 1.49 3.26 ;
      RECT 1.84 3.255 2 3.26 ;
      RECT 2.62 3.255 2.78 3.26 ;
      RECT 3.94 3.255 4.1 3.26 ;
      RECT 6.49 3.255 6.65 3.26 ;
      RECT 11.41 3.255 11.57 3.26 ;
      RECT 11.92 3.255 12.08 3.26 ;
      RECT 12.7 3.255 12.86 3.26 ;
      RECT 14.02 3.255 14.18 3.26 ;
      RECT 16.57 3.255 16.73 3.26 ;
      RECT 22.68 3.255 22.84 3.26 ;
      RECT 23.19 3.255 23.35 3.26 ;
      RECT 24.27 3.255 24.43 3.26 ;
      RECT 25.29 3.255 25.45 3.26 ;
      RECT 28.21 3.255 28.37 3.26 ;
      RECT 28.72 3.255 28.88 3.26 ;
      RECT 29.5 3.255 29.66 3.26 ;
      RECT 30.82 3.255 30.98 3.26 ;
      RECT 33.37 3.255 33.53 3.26 ;
      RECT 38.29 3.255 38.45 3.26 ;
      RECT 38.8 3.255 38.96 3.26 ;
      RECT 39.58 3.255 39.74 3.26 ;
      RECT 40.9 3.255 41.06 3.26 ;
      RECT 43.45 3.255 43.61 3.26 ;
    LAYER Metal2 ;
      RECT 0.105 0.105 46.935 0.305 ;
      RECT 1.82 0.305 2.02 3.255 ;
      RECT 11.9 0.305 12.1 3.255 ;
      RECT 25.865 0.305 26.065 1.495 ;
      RECT 28.7 0.305 28.9 3.255 ;
      RECT 38.78 0.305 38.98 3.255 ;
      RECT 1.31 0.515 1.51 3.255 ;
      RECT 3.65 0.515 3.85 1.73 ;
      RECT 4.43 0.515 4.63 3.465 ;
      RECT 5.45 0.515 5.65 2.69 ;
      RECT 11.39 0.515 11.59 3.255 ;
      RECT 13.73 0.515 13.93 1.73 ;
      RECT 14.51 0.515 14.71 3.465 ;
      RECT 15.53 0.515 15.73 2.69 ;
      RECT 22.66 0.515 22.86 3.255 ;
      RECT 24.76 0.515 24.96 1.58 ;
      RECT 28.19 0.515 28.39 3.255 ;
      RECT 30.53 0.515 30.73 1.73 ;
      RECT 31.31 0.515 31.51 3.465 ;
      RECT 32.33 0.515 32.53 2.69 ;
      RECT 38.27 0.515 38.47 3.255 ;
      RECT 40.61 0.515 40.81 1.73 ;
      RECT 41.39 0.515 41.59 3.465 ;
      RECT 42.41 0.515 42.61 2.69 ;
      RECT 23.17 0.92 23.37 3.255 ;
      RECT 2.33 0.945 2.53 1.73 ;
      RECT 6.98 0.945 7.18 1.93 ;
      RECT 12.41 0.945 12.61 1.73 ;
      RECT 17.06 0.945 17.26 1.93 ;
      RECT 29.21 0.945 29.41 1.73 ;
      RECT 33.86 0.945 34.06 1.93 ;
      RECT 39.29 0.945 39.49 1.73 ;
      RECT 43.94 0.945 44.14 1.93 ;
      RECT 24.25 1.29 24.45 3.255 ;
      RECT 25.27 1.29 25.47 3.255 ;
      RECT 8.03 1.315 8.23 3.255 ;
      RECT 18.11 1.315 18.31 3.255 ;
      RECT 34.91 1.315 35.11 3.255 ;
      RECT 44.99 1.315 45.19 3.255 ;
      RECT 2.33 1.73 2.8 1.93 ;
      RECT 3.65 1.73 4.12 1.93 ;
      RECT 6.47 1.73 6.98 1.93 ;
      RECT 12.41 1.73 12.88 1.93 ;
      RECT 13.73 1.73 14.2 1.93 ;
      RECT 16.55 1.73 17.06 1.93 ;
      RECT 29.21 1.73 29.68 1.93 ;
      RECT 30.53 1.73 31 1.93 ;
      RECT 33.35 1.73 33.86 1.93 ;
      RECT 39.29 1.73 39.76 1.93 ;
      RECT 40.61 1.73 41.08 1.93 ;
      RECT 43.43 1.73 43.94 1.93 ;
      RECT 26.205 1.805 26.405 3.465 ;
      RECT 2.6 1.93 2.8 3.255 ;
      RECT 3.92 1.93 4.12 3.255 ;
      RECT 6.47 1.93 6.67 3.255 ;
      RECT 12.68 1.93 12.88 3.255 ;
      RECT 14 1.93 14.2 3.255 ;
      RECT 16.55 1.93 16.75 3.255 ;
      RECT 29.48 1.93 29.68 3.255 ;
      RECT 30.8 1.93 31 3.255 ;
      RECT 33.35 1.93 33.55 3.255 ;
      RECT 39.56 1.93 39.76 3.255 ;
      RECT 40.88 1.93 41.08 3.255 ;
      RECT 43.43 1.93 43.63 3.255 ;
      RECT 0.105 3.465 46.935 3.665 ;
  END
END CSP3L_B4_X1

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
