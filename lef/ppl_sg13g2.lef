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

MACRO CSP3L_B4_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CSP3L_B4_X1 0 0 ;
  SIZE 47.52 BY 3.78 ;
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
        RECT 35.895 0.495 36.225 0.825 ;
        RECT 35.98 0.825 36.14 1.38 ;
        RECT 35.345 1.355 35.635 1.38 ;
        RECT 35.345 1.38 35.635 1.565 ;
        RECT 35.635 1.38 36.85 1.54 ;
        RECT 35.33 2.965 35.65 3.255 ;
        RECT 35.41 3.255 35.57 3.26 ;
    END
  END Q[2]
  PIN Q[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 45.975 0.495 46.305 0.825 ;
        RECT 46.06 0.825 46.22 1.38 ;
        RECT 45.425 1.355 45.715 1.38 ;
        RECT 45.425 1.38 45.715 1.565 ;
        RECT 45.715 1.38 46.93 1.54 ;
        RECT 45.41 2.965 45.73 3.255 ;
        RECT 45.49 3.255 45.65 3.26 ;
    END
  END Q[3]
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2340 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.425 2.185 25.395 2.345 ;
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
        RECT 33.765 0.495 34.095 0.825 ;
        RECT 33.85 0.825 34.01 1.17 ;
        RECT 32.935 1.01 33.85 1.17 ;
    END
  END D[2]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 43.845 0.495 44.175 0.825 ;
        RECT 43.93 0.825 44.09 1.17 ;
        RECT 43.015 1.01 43.93 1.17 ;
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
        RECT 24.9 3 25.06 3.56 ;
        RECT 26.04 3 26.2 3.56 ;
        RECT 28.12 3 28.28 3.56 ;
        RECT 30.79 3 30.95 3.56 ;
        RECT 33.34 3 33.5 3.56 ;
        RECT 34.63 3 34.79 3.56 ;
        RECT 36.52 3 36.68 3.56 ;
        RECT 38.2 3 38.36 3.56 ;
        RECT 40.87 3 41.03 3.56 ;
        RECT 43.42 3 43.58 3.56 ;
        RECT 44.71 3 44.87 3.56 ;
        RECT 46.6 3 46.76 3.56 ;
        RECT 0 3.56 47.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 47.52 0.22 ;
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
        RECT 26.025 0.22 26.185 0.78 ;
        RECT 28.12 0.22 28.28 0.78 ;
        RECT 30.22 0.22 30.38 0.78 ;
        RECT 32.32 0.22 32.48 0.78 ;
        RECT 33.34 0.22 33.5 0.78 ;
        RECT 34.87 0.22 35.03 0.78 ;
        RECT 36.505 0.22 36.665 0.78 ;
        RECT 38.2 0.22 38.36 0.78 ;
        RECT 40.3 0.22 40.46 0.78 ;
        RECT 42.4 0.22 42.56 0.78 ;
        RECT 43.42 0.22 43.58 0.78 ;
        RECT 44.95 0.22 45.11 0.78 ;
        RECT 46.585 0.22 46.745 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.755 0.495 2.085 0.825 ;
      RECT 11.835 0.495 12.165 0.825 ;
      RECT 29.115 0.495 29.445 0.825 ;
      RECT 39.195 0.495 39.525 0.825 ;
      RECT 1.25 0.515 1.57 0.805 ;
      RECT 3.59 0.515 3.91 0.805 ;
      RECT 4.37 0.515 4.69 0.805 ;
      RECT 5.39 0.515 5.71 0.805 ;
      RECT 11.33 0.515 11.65 0.805 ;
      RECT 13.67 0.515 13.99 0.805 ;
      RECT 14.45 0.515 14.77 0.805 ;
      RECT 15.47 0.515 15.79 0.805 ;
      RECT 22.6 0.515 22.92 0.805 ;
      RECT 24.82 0.515 25.14 0.805 ;
      RECT 28.61 0.515 28.93 0.805 ;
      RECT 30.95 0.515 31.27 0.805 ;
      RECT 31.73 0.515 32.05 0.805 ;
      RECT 32.75 0.515 33.07 0.805 ;
      RECT 38.69 0.515 39.01 0.805 ;
      RECT 41.03 0.515 41.35 0.805 ;
      RECT 41.81 0.515 42.13 0.805 ;
      RECT 42.83 0.515 43.15 0.805 ;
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
      RECT 24.33 0.52 24.49 0.985 ;
      RECT 25.47 0.52 25.63 1.145 ;
      RECT 26.55 0.52 26.71 3.26 ;
      RECT 27.55 0.52 27.71 3.26 ;
      RECT 29.71 0.52 29.87 0.985 ;
      RECT 34.36 0.52 34.52 0.985 ;
      RECT 37.03 0.52 37.19 3.26 ;
      RECT 37.63 0.52 37.79 3.26 ;
      RECT 39.79 0.52 39.95 0.985 ;
      RECT 44.44 0.52 44.6 0.985 ;
      RECT 47.11 0.52 47.27 3.26 ;
      RECT 23.125 0.96 23.415 1.17 ;
      RECT 2.285 0.985 2.575 1.195 ;
      RECT 6.935 0.985 7.225 1.195 ;
      RECT 12.365 0.985 12.655 1.195 ;
      RECT 17.015 0.985 17.305 1.195 ;
      RECT 20.695 0.985 23.125 1.145 ;
      RECT 24.33 0.985 25.47 1.145 ;
      RECT 29.645 0.985 29.935 1.195 ;
      RECT 34.295 0.985 34.585 1.195 ;
      RECT 39.725 0.985 40.015 1.195 ;
      RECT 44.375 0.985 44.665 1.195 ;
      RECT 2.575 1.01 5.355 1.17 ;
      RECT 7.225 1.01 8.005 1.17 ;
      RECT 12.655 1.01 15.435 1.17 ;
      RECT 17.305 1.01 18.085 1.17 ;
      RECT 29.935 1.01 32.715 1.17 ;
      RECT 34.585 1.01 35.365 1.17 ;
      RECT 40.015 1.01 42.795 1.17 ;
      RECT 44.665 1.01 45.445 1.17 ;
      RECT 26.04 1.185 26.37 1.515 ;
      RECT 24.265 1.33 24.555 1.355 ;
      RECT 24.835 1.33 25.125 1.355 ;
      RECT 25.405 1.33 25.695 1.355 ;
      RECT 3.605 1.355 3.895 1.565 ;
      RECT 13.685 1.355 13.975 1.565 ;
      RECT 20.51 1.355 22.605 1.515 ;
      RECT 24.265 1.355 26.04 1.515 ;
      RECT 30.965 1.355 31.255 1.565 ;
      RECT 41.045 1.355 41.335 1.565 ;
      RECT 3.895 1.38 6.955 1.54 ;
      RECT 13.975 1.38 17.035 1.54 ;
      RECT 31.255 1.38 34.315 1.54 ;
      RECT 41.335 1.38 44.395 1.54 ;
      RECT 24.265 1.515 24.555 1.54 ;
      RECT 24.835 1.515 25.125 1.54 ;
      RECT 25.405 1.515 25.695 1.54 ;
      RECT 22.615 1.7 22.905 1.91 ;
      RECT 22.905 1.725 25.89 1.885 ;
      RECT 0.35 1.75 4.405 1.91 ;
      RECT 10.43 1.75 14.485 1.91 ;
      RECT 27.71 1.75 31.765 1.91 ;
      RECT 37.79 1.75 41.845 1.91 ;
      RECT 26.38 1.785 26.55 2.115 ;
      RECT 1.035 2.095 9.67 2.255 ;
      RECT 11.115 2.095 19.75 2.255 ;
      RECT 28.395 2.095 37.03 2.255 ;
      RECT 38.475 2.095 47.11 2.255 ;
      RECT 5.405 2.44 5.695 2.65 ;
      RECT 15.485 2.44 15.775 2.65 ;
      RECT 32.765 2.44 33.055 2.65 ;
      RECT 42.845 2.44 43.135 2.65 ;
      RECT 0.535 2.465 4.405 2.625 ;
      RECT 4.96 2.465 5.405 2.625 ;
      RECT 5.695 2.465 9.145 2.625 ;
      RECT 10.615 2.465 14.485 2.625 ;
      RECT 15.04 2.465 15.485 2.625 ;
      RECT 15.775 2.465 19.225 2.625 ;
      RECT 27.895 2.465 31.765 2.625 ;
      RECT 32.32 2.465 32.765 2.625 ;
      RECT 33.055 2.465 36.505 2.625 ;
      RECT 37.975 2.465 41.845 2.625 ;
      RECT 42.4 2.465 42.845 2.625 ;
      RECT 43.135 2.465 46.585 2.625 ;
      RECT 1.33 2.625 1.49 2.965 ;
      RECT 4.96 2.625 5.12 3.26 ;
      RECT 11.41 2.625 11.57 2.965 ;
      RECT 15.04 2.625 15.2 3.26 ;
      RECT 28.69 2.625 28.85 2.965 ;
      RECT 32.32 2.625 32.48 3.26 ;
      RECT 38.77 2.625 38.93 2.965 ;
      RECT 42.4 2.625 42.56 3.26 ;
      RECT 4.365 2.945 4.695 3.275 ;
      RECT 14.445 2.945 14.775 3.275 ;
      RECT 31.725 2.945 32.055 3.275 ;
      RECT 41.805 2.945 42.135 3.275 ;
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
      RECT 24.25 2.965 24.57 3.255 ;
      RECT 25.39 2.965 25.71 3.255 ;
      RECT 28.61 2.965 28.93 3.255 ;
      RECT 29.12 2.965 29.44 3.255 ;
      RECT 29.9 2.965 30.22 3.255 ;
      RECT 31.22 2.965 31.54 3.255 ;
      RECT 33.77 2.965 34.09 3.255 ;
      RECT 38.69 2.965 39.01 3.255 ;
      RECT 39.2 2.965 39.52 3.255 ;
      RECT 39.98 2.965 40.3 3.255 ;
      RECT 41.3 2.965 41.62 3.255 ;
      RECT 43.85 2.965 44.17 3.255 ;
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
      RECT 24.33 3.255 24.49 3.26 ;
      RECT 25.47 3.255 25.63 3.26 ;
      RECT 28.69 3.255 28.85 3.26 ;
      RECT 29.2 3.255 29.36 3.26 ;
      RECT 29.98 3.255 30.14 3.26 ;
      RECT 31.3 3.255 31.46 3.26 ;
      RECT 33.85 3.255 34.01 3.26 ;
      RECT 38.77 3.255 38.93 3.26 ;
      RECT 39.28 3.255 39.44 3.26 ;
      RECT 40.06 3.255 40.22 3.26 ;
      RECT 41.38 3.255 41.54 3.26 ;
      RECT 43.93 3.255 44.09 3.26 ;
    LAYER Metal2 ;
      RECT 0.105 0.105 47.415 0.305 ;
      RECT 1.82 0.305 2.02 3.255 ;
      RECT 11.9 0.305 12.1 3.255 ;
      RECT 26.105 0.305 26.305 1.495 ;
      RECT 29.18 0.305 29.38 3.255 ;
      RECT 39.26 0.305 39.46 3.255 ;
      RECT 1.31 0.515 1.51 3.255 ;
      RECT 3.65 0.515 3.85 1.73 ;
      RECT 4.43 0.515 4.63 3.465 ;
      RECT 5.45 0.515 5.65 2.69 ;
      RECT 11.39 0.515 11.59 3.255 ;
      RECT 13.73 0.515 13.93 1.73 ;
      RECT 14.51 0.515 14.71 3.465 ;
      RECT 15.53 0.515 15.73 2.69 ;
      RECT 22.66 0.515 22.86 3.255 ;
      RECT 24.88 0.515 25.08 1.58 ;
      RECT 28.67 0.515 28.87 3.255 ;
      RECT 31.01 0.515 31.21 1.73 ;
      RECT 31.79 0.515 31.99 3.465 ;
      RECT 32.81 0.515 33.01 2.69 ;
      RECT 38.75 0.515 38.95 3.255 ;
      RECT 41.09 0.515 41.29 1.73 ;
      RECT 41.87 0.515 42.07 3.465 ;
      RECT 42.89 0.515 43.09 2.69 ;
      RECT 23.17 0.92 23.37 3.255 ;
      RECT 2.33 0.945 2.53 1.73 ;
      RECT 6.98 0.945 7.18 1.93 ;
      RECT 12.41 0.945 12.61 1.73 ;
      RECT 17.06 0.945 17.26 1.93 ;
      RECT 29.69 0.945 29.89 1.73 ;
      RECT 34.34 0.945 34.54 1.93 ;
      RECT 39.77 0.945 39.97 1.73 ;
      RECT 44.42 0.945 44.62 1.93 ;
      RECT 24.31 1.29 24.51 3.255 ;
      RECT 25.45 1.29 25.65 3.255 ;
      RECT 8.03 1.315 8.23 3.255 ;
      RECT 18.11 1.315 18.31 3.255 ;
      RECT 35.39 1.315 35.59 3.255 ;
      RECT 45.47 1.315 45.67 3.255 ;
      RECT 2.33 1.73 2.8 1.93 ;
      RECT 3.65 1.73 4.12 1.93 ;
      RECT 6.47 1.73 6.98 1.93 ;
      RECT 12.41 1.73 12.88 1.93 ;
      RECT 13.73 1.73 14.2 1.93 ;
      RECT 16.55 1.73 17.06 1.93 ;
      RECT 29.69 1.73 30.16 1.93 ;
      RECT 31.01 1.73 31.48 1.93 ;
      RECT 33.83 1.73 34.34 1.93 ;
      RECT 39.77 1.73 40.24 1.93 ;
      RECT 41.09 1.73 41.56 1.93 ;
      RECT 43.91 1.73 44.42 1.93 ;
      RECT 26.445 1.805 26.645 3.465 ;
      RECT 2.6 1.93 2.8 3.255 ;
      RECT 3.92 1.93 4.12 3.255 ;
      RECT 6.47 1.93 6.67 3.255 ;
      RECT 12.68 1.93 12.88 3.255 ;
      RECT 14 1.93 14.2 3.255 ;
      RECT 16.55 1.93 16.75 3.255 ;
      RECT 29.96 1.93 30.16 3.255 ;
      RECT 31.28 1.93 31.48 3.255 ;
      RECT 33.83 1.93 34.03 3.255 ;
      RECT 40.04 1.93 40.24 3.255 ;
      RECT 41.36 1.93 41.56 3.255 ;
      RECT 43.91 1.93 44.11 3.255 ;
      RECT 0.105 3.465 47.415 3.665 ;
  END
END CSP3L_B4_X1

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
        RECT 6.39 0.52 6.55 3.26 ;
        RECT 6.22 1.785 6.39 2.115 ;
    END
  END P
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.66 0.515 4.98 0.805 ;
        RECT 5.88 1.185 6.21 1.515 ;
        RECT 4.105 1.33 4.395 1.355 ;
        RECT 4.675 1.33 4.965 1.355 ;
        RECT 5.245 1.33 5.535 1.355 ;
        RECT 4.105 1.355 5.88 1.515 ;
        RECT 4.105 1.515 4.395 1.54 ;
        RECT 4.675 1.515 4.965 1.54 ;
        RECT 5.245 1.515 5.535 1.54 ;
        RECT 4.09 2.965 4.41 3.255 ;
        RECT 5.23 2.965 5.55 3.255 ;
        RECT 4.17 3.255 4.33 3.26 ;
        RECT 5.31 3.255 5.47 3.26 ;
    END
  END PN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2340 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 2.185 5.235 2.345 ;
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
        RECT 4.74 3 4.9 3.56 ;
        RECT 5.88 3 6.04 3.56 ;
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
        RECT 3.6 0.22 3.76 0.78 ;
        RECT 5.865 0.22 6.025 0.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.44 0.515 2.76 0.805 ;
      RECT 0.19 0.52 0.35 3.26 ;
      RECT 3.03 0.52 3.19 0.96 ;
      RECT 4.17 0.52 4.33 0.985 ;
      RECT 5.31 0.52 5.47 1.145 ;
      RECT 2.965 0.96 3.255 1.17 ;
      RECT 0.535 0.985 2.965 1.145 ;
      RECT 4.17 0.985 5.31 1.145 ;
      RECT 0.35 1.355 2.445 1.515 ;
      RECT 2.455 1.7 2.745 1.91 ;
      RECT 2.745 1.725 5.73 1.885 ;
      RECT 2.44 2.965 2.76 3.255 ;
      RECT 2.95 2.965 3.27 3.255 ;
      RECT 2.52 3.255 2.68 3.26 ;
      RECT 3.03 3.255 3.19 3.26 ;
    LAYER Metal2 ;
      RECT 2.5 0.515 2.7 3.255 ;
      RECT 4.72 0.515 4.92 1.58 ;
      RECT 3.01 0.92 3.21 3.255 ;
      RECT 4.15 1.29 4.35 3.255 ;
      RECT 5.29 1.29 5.49 3.255 ;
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
