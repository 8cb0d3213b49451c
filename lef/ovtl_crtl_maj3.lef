# written by python -m ovtl.lef from build/gds/ovtl_crtl_maj3.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_maj3 0 0 ;
  SIZE 37.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 1.925 1.81 2.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.91 1.925 5.17 2.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.27 1.925 8.53 2.275 ;
    END
  END C
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.95 1.925 16.21 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9240 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 32.8 0.64 32.96 2.085 ;
        RECT 32.775 2.085 32.985 2.375 ;
        RECT 32.8 2.375 32.96 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2115 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 35.2 1.025 35.36 2.085 ;
        RECT 35.175 2.085 35.385 2.375 ;
        RECT 35.2 2.375 35.36 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.1 1.925 12.36 2.275 ;
        RECT 14.59 1.925 14.85 2.275 ;
        RECT 12.15 2.275 12.31 4.82 ;
        RECT 14.64 2.275 14.8 4.82 ;
        RECT 29.245 2.87 29.405 4.82 ;
        RECT 33.63 2.87 33.79 4.82 ;
        RECT 36.03 2.87 36.19 4.82 ;
        RECT 1.185 2.88 1.345 4.82 ;
        RECT 2.845 2.88 3.005 4.82 ;
        RECT 4.545 2.88 4.705 4.82 ;
        RECT 6.205 2.88 6.365 4.82 ;
        RECT 7.905 2.88 8.065 4.82 ;
        RECT 9.565 2.88 9.725 4.82 ;
        RECT 11.735 2.88 11.895 4.82 ;
        RECT 13.395 2.88 13.555 4.82 ;
        RECT 15.055 2.88 15.215 4.82 ;
        RECT 31.415 2.88 31.575 4.82 ;
        RECT 22.095 2.97 22.255 4.82 ;
        RECT 24.585 2.97 24.745 4.82 ;
        RECT 10.075 3.01 10.235 4.82 ;
        RECT 16.415 3.01 16.575 4.82 ;
        RECT 18.585 3.01 18.745 4.82 ;
        RECT 0 4.82 37.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 37.44 0.22 ;
        RECT 1.185 0.22 1.345 1.58 ;
        RECT 4.545 0.22 4.705 1.58 ;
        RECT 7.905 0.22 8.065 1.58 ;
        RECT 10.075 0.22 10.235 1.58 ;
        RECT 11.735 0.22 11.895 1.58 ;
        RECT 15.055 0.22 15.215 1.58 ;
        RECT 16.415 0.22 16.575 1.58 ;
        RECT 18.585 0.22 18.745 1.58 ;
        RECT 20.755 0.22 20.915 0.6 ;
        RECT 28.415 0.22 28.575 1.58 ;
        RECT 30.075 0.22 30.235 1.58 ;
        RECT 31.415 0.22 31.575 1.59 ;
        RECT 33.63 0.22 33.79 1.59 ;
        RECT 36.03 0.22 36.19 1.59 ;
        RECT 20.73 0.6 20.94 0.89 ;
        RECT 20.755 0.89 20.915 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.64 0.515 2.085 ;
      RECT 2.015 0.64 2.175 1.58 ;
      RECT 2.845 0.64 3.005 0.965 ;
      RECT 3.715 0.64 3.875 2.085 ;
      RECT 5.375 0.64 5.535 1.58 ;
      RECT 6.205 0.64 6.365 0.965 ;
      RECT 7.075 0.64 7.235 2.085 ;
      RECT 8.735 0.64 8.895 1.58 ;
      RECT 9.565 0.64 9.725 0.965 ;
      RECT 10.905 0.64 11.065 2.085 ;
      RECT 12.565 0.64 12.725 0.965 ;
      RECT 13.395 0.64 13.555 0.965 ;
      RECT 14.225 0.64 14.385 0.965 ;
      RECT 15.585 0.64 15.745 2.085 ;
      RECT 17.245 0.64 17.405 2.085 ;
      RECT 17.755 0.64 17.915 2.085 ;
      RECT 19.415 0.64 19.575 2.085 ;
      RECT 22.095 0.64 22.255 0.965 ;
      RECT 22.925 0.64 23.085 2.085 ;
      RECT 23.755 0.64 23.915 2.085 ;
      RECT 24.585 0.64 24.745 0.965 ;
      RECT 25.415 0.64 25.575 0.965 ;
      RECT 26.245 0.64 26.405 0.965 ;
      RECT 27.075 0.64 27.235 0.965 ;
      RECT 27.905 0.64 28.065 0.965 ;
      RECT 29.245 0.64 29.405 0.965 ;
      RECT 36.86 0.64 37.02 2.085 ;
      RECT 19.925 0.925 20.085 1.06 ;
      RECT 21.585 0.925 21.745 1.06 ;
      RECT 2.82 0.965 3.03 1.255 ;
      RECT 6.18 0.965 6.39 1.255 ;
      RECT 9.54 0.965 9.75 1.255 ;
      RECT 12.54 0.965 12.75 1.255 ;
      RECT 13.37 0.965 13.58 1.255 ;
      RECT 14.2 0.965 14.41 1.255 ;
      RECT 22.07 0.965 22.28 1.255 ;
      RECT 24.56 0.965 24.77 1.255 ;
      RECT 25.39 0.965 25.6 1.255 ;
      RECT 26.22 0.965 26.43 1.255 ;
      RECT 27.05 0.965 27.26 1.255 ;
      RECT 27.88 0.965 28.09 1.255 ;
      RECT 29.22 0.965 29.43 1.255 ;
      RECT 30.585 1.025 30.745 2.085 ;
      RECT 32.245 1.025 32.405 2.085 ;
      RECT 34.46 1.025 34.62 2.085 ;
      RECT 19.9 1.06 20.11 1.35 ;
      RECT 21.56 1.06 21.77 1.35 ;
      RECT 2.845 1.255 3.005 1.58 ;
      RECT 6.205 1.255 6.365 1.58 ;
      RECT 9.565 1.255 9.725 1.58 ;
      RECT 12.565 1.255 12.725 1.58 ;
      RECT 13.395 1.255 13.555 1.58 ;
      RECT 14.225 1.255 14.385 1.58 ;
      RECT 22.095 1.255 22.255 1.58 ;
      RECT 24.585 1.255 24.745 1.58 ;
      RECT 25.415 1.255 25.575 1.58 ;
      RECT 26.245 1.255 26.405 1.58 ;
      RECT 27.075 1.255 27.235 1.58 ;
      RECT 27.905 1.255 28.065 1.58 ;
      RECT 29.245 1.255 29.405 1.58 ;
      RECT 19.925 1.35 20.085 1.49 ;
      RECT 21.585 1.35 21.745 1.49 ;
      RECT 20.29 1.675 20.55 2.025 ;
      RECT 21.12 1.675 21.38 2.025 ;
      RECT 24.95 1.675 25.21 2.025 ;
      RECT 25.78 1.675 26.04 2.025 ;
      RECT 26.61 1.675 26.87 2.025 ;
      RECT 27.44 1.675 27.7 2.025 ;
      RECT 33.165 1.675 33.425 2.025 ;
      RECT 36.395 1.675 36.655 2.025 ;
      RECT 0.72 1.925 0.98 2.275 ;
      RECT 2.38 1.925 2.64 2.275 ;
      RECT 4.08 1.925 4.34 2.275 ;
      RECT 5.74 1.925 6 2.275 ;
      RECT 7.44 1.925 7.7 2.275 ;
      RECT 9.1 1.925 9.36 2.275 ;
      RECT 10.44 1.925 10.7 2.275 ;
      RECT 11.27 1.925 11.53 2.275 ;
      RECT 12.93 1.925 13.19 2.275 ;
      RECT 13.76 1.925 14.02 2.275 ;
      RECT 16.78 1.925 17.04 2.275 ;
      RECT 18.12 1.925 18.38 2.275 ;
      RECT 18.95 1.925 19.21 2.275 ;
      RECT 22.46 1.925 22.72 2.275 ;
      RECT 24.12 1.925 24.38 2.275 ;
      RECT 28.78 1.925 29.04 2.275 ;
      RECT 29.61 1.925 29.87 2.275 ;
      RECT 30.95 1.925 31.21 2.275 ;
      RECT 31.78 1.925 32.04 2.275 ;
      RECT 33.995 1.925 34.255 2.275 ;
      RECT 35.565 1.925 35.825 2.275 ;
      RECT 0.33 2.085 0.54 2.375 ;
      RECT 3.69 2.085 3.9 2.375 ;
      RECT 7.05 2.085 7.26 2.375 ;
      RECT 10.88 2.085 11.09 2.375 ;
      RECT 15.56 2.085 15.77 2.375 ;
      RECT 17.22 2.085 17.43 2.375 ;
      RECT 17.73 2.085 17.94 2.375 ;
      RECT 19.39 2.085 19.6 2.375 ;
      RECT 22.9 2.085 23.11 2.375 ;
      RECT 23.73 2.085 23.94 2.375 ;
      RECT 30.56 2.085 30.77 2.375 ;
      RECT 32.22 2.085 32.43 2.375 ;
      RECT 34.435 2.085 34.645 2.375 ;
      RECT 36.835 2.085 37.045 2.375 ;
      RECT 0.355 2.375 0.515 4.29 ;
      RECT 3.715 2.375 3.875 4.29 ;
      RECT 7.075 2.375 7.235 4.29 ;
      RECT 10.905 2.375 11.065 4.29 ;
      RECT 15.585 2.375 15.745 4.29 ;
      RECT 17.245 2.375 17.405 4.29 ;
      RECT 17.755 2.375 17.915 4.29 ;
      RECT 19.415 2.375 19.575 4.29 ;
      RECT 22.925 2.375 23.085 3.435 ;
      RECT 23.755 2.375 23.915 3.435 ;
      RECT 30.585 2.375 30.745 3.82 ;
      RECT 32.245 2.375 32.405 3.82 ;
      RECT 34.46 2.375 34.62 3.435 ;
      RECT 36.86 2.375 37.02 4.29 ;
      RECT 23.29 2.435 23.55 2.785 ;
      RECT 33.165 2.435 33.425 2.785 ;
      RECT 36.395 2.435 36.655 2.785 ;
      RECT 28.415 2.87 28.575 3.005 ;
      RECT 30.075 2.87 30.235 3.005 ;
      RECT 2.015 2.88 2.175 3.205 ;
      RECT 5.375 2.88 5.535 3.205 ;
      RECT 8.735 2.88 8.895 3.205 ;
      RECT 12.565 2.88 12.725 3.205 ;
      RECT 14.225 2.88 14.385 3.205 ;
      RECT 28.39 3.005 28.6 3.295 ;
      RECT 30.05 3.005 30.26 3.295 ;
      RECT 1.99 3.205 2.2 3.495 ;
      RECT 5.35 3.205 5.56 3.495 ;
      RECT 8.71 3.205 8.92 3.495 ;
      RECT 12.54 3.205 12.75 3.495 ;
      RECT 14.2 3.205 14.41 3.495 ;
      RECT 28.415 3.295 28.575 3.435 ;
      RECT 30.075 3.295 30.235 3.435 ;
      RECT 2.015 3.495 2.175 3.82 ;
      RECT 5.375 3.495 5.535 3.82 ;
      RECT 8.735 3.495 8.895 3.82 ;
      RECT 12.565 3.495 12.725 3.82 ;
      RECT 14.225 3.495 14.385 3.82 ;
    LAYER Metal2 ;
      RECT 22.075 0.485 22.275 1.255 ;
      RECT 26.225 0.485 26.425 1.255 ;
      RECT 20.735 0.6 20.935 1.32 ;
      RECT 12.545 0.905 12.745 1.625 ;
      RECT 14.205 0.905 14.405 1.625 ;
      RECT 25.395 0.905 25.595 1.625 ;
      RECT 27.055 0.905 27.255 1.625 ;
      RECT 29.225 0.905 29.425 1.625 ;
      RECT 32.225 0.905 32.425 2.375 ;
      RECT 33.195 0.905 33.395 1.995 ;
      RECT 2.825 0.965 3.025 2.455 ;
      RECT 6.185 0.965 6.385 2.455 ;
      RECT 9.545 0.965 9.745 2.455 ;
      RECT 13.375 0.965 13.575 2.455 ;
      RECT 24.565 0.965 24.765 4.135 ;
      RECT 27.885 0.965 28.085 4.135 ;
      RECT 19.905 1.06 20.105 2.035 ;
      RECT 21.565 1.06 21.765 1.78 ;
      RECT 3.695 1.325 3.895 2.375 ;
      RECT 17.735 1.325 17.935 2.375 ;
      RECT 18.98 1.325 19.18 2.245 ;
      RECT 24.98 1.325 25.18 2.045 ;
      RECT 27.47 1.325 27.67 2.045 ;
      RECT 30.565 1.325 30.765 2.375 ;
      RECT 36.425 1.325 36.625 2.045 ;
      RECT 20.32 1.705 20.52 2.875 ;
      RECT 21.15 1.705 21.35 2.875 ;
      RECT 25.81 1.705 26.01 2.425 ;
      RECT 26.64 1.705 26.84 2.425 ;
      RECT 2.41 1.745 2.61 2.465 ;
      RECT 5.77 1.745 5.97 2.465 ;
      RECT 9.13 1.745 9.33 2.465 ;
      RECT 12.96 1.745 13.16 2.465 ;
      RECT 13.79 1.745 13.99 2.465 ;
      RECT 15.98 1.745 16.18 2.465 ;
      RECT 34.025 1.745 34.225 2.465 ;
      RECT 35.18 1.745 35.38 2.465 ;
      RECT 36.84 1.745 37.04 2.465 ;
      RECT 0.75 1.955 0.95 2.675 ;
      RECT 4.11 1.955 4.31 2.675 ;
      RECT 7.47 1.955 7.67 2.675 ;
      RECT 10.47 1.955 10.67 2.675 ;
      RECT 11.3 1.955 11.5 2.675 ;
      RECT 16.81 1.955 17.01 2.875 ;
      RECT 18.15 1.955 18.35 2.675 ;
      RECT 22.49 1.955 22.69 2.875 ;
      RECT 24.15 1.955 24.35 3.295 ;
      RECT 28.81 1.955 29.01 2.675 ;
      RECT 29.64 1.955 29.84 2.675 ;
      RECT 30.98 1.955 31.18 3.295 ;
      RECT 31.81 1.955 32.01 2.875 ;
      RECT 35.595 1.955 35.795 2.675 ;
      RECT 0.335 2.085 0.535 2.875 ;
      RECT 7.055 2.085 7.255 3.295 ;
      RECT 10.885 2.085 11.085 3.715 ;
      RECT 15.565 2.085 15.765 2.875 ;
      RECT 17.225 2.085 17.425 2.805 ;
      RECT 19.395 2.085 19.595 2.805 ;
      RECT 22.905 2.085 23.105 3.295 ;
      RECT 23.735 2.085 23.935 2.875 ;
      RECT 32.78 2.085 32.98 2.805 ;
      RECT 34.44 2.085 34.64 2.805 ;
      RECT 1.995 2.165 2.195 3.495 ;
      RECT 5.355 2.165 5.555 3.495 ;
      RECT 8.715 2.165 8.915 3.495 ;
      RECT 12.545 2.165 12.745 3.495 ;
      RECT 14.205 2.165 14.405 3.495 ;
      RECT 23.32 2.165 23.52 2.885 ;
      RECT 33.195 2.465 33.395 3.295 ;
      RECT 36.425 2.465 36.625 3.185 ;
      RECT 30.055 2.585 30.255 3.305 ;
      RECT 28.395 3.005 28.595 3.725 ;
    LAYER Metal3 ;
      RECT 22.03 0.53 26.47 0.73 ;
      RECT 12.5 0.95 14.45 1.15 ;
      RECT 20.69 0.95 21.985 1.15 ;
      RECT 25.35 0.95 29.47 1.15 ;
      RECT 32.18 0.95 33.44 1.15 ;
      RECT 3.65 1.37 10.465 1.57 ;
      RECT 17.69 1.37 19.225 1.57 ;
      RECT 20.125 1.37 27.715 1.57 ;
      RECT 30.52 1.37 36.67 1.57 ;
      RECT 2.365 1.79 16.225 1.99 ;
      RECT 17.025 1.79 26.885 1.99 ;
      RECT 33.98 1.79 37.085 1.99 ;
      RECT 0.705 2.21 3.07 2.41 ;
      RECT 4.065 2.21 6.43 2.41 ;
      RECT 7.425 2.21 9.79 2.41 ;
      RECT 10.425 2.21 14.45 2.41 ;
      RECT 17.18 2.21 18.395 2.41 ;
      RECT 19.35 2.21 29.885 2.41 ;
      RECT 32.735 2.21 35.84 2.41 ;
      RECT 0.29 2.63 8.065 2.83 ;
      RECT 15.52 2.63 21.395 2.83 ;
      RECT 22.445 2.63 36.67 2.83 ;
      RECT 7.01 3.05 15.745 3.25 ;
      RECT 22.86 3.05 33.44 3.25 ;
      RECT 10.84 3.47 29.665 3.67 ;
      RECT 24.52 3.89 28.13 4.09 ;
    LAYER Metal4 ;
      RECT 21.74 0.905 21.94 2.27 ;
      RECT 10.22 1.325 10.42 2.31 ;
      RECT 20.17 1.325 20.37 2.27 ;
      RECT 17.07 1.745 17.27 2.27 ;
      RECT 7.775 2.27 8.065 2.77 ;
      RECT 15.455 2.27 15.745 2.77 ;
      RECT 17.025 2.27 17.315 2.77 ;
      RECT 20.125 2.27 20.415 2.77 ;
      RECT 21.695 2.27 21.985 2.77 ;
      RECT 29.375 2.27 29.665 2.77 ;
      RECT 10.175 2.31 10.465 2.81 ;
      RECT 7.82 2.77 8.02 3.095 ;
      RECT 15.5 2.77 15.7 3.295 ;
      RECT 29.42 2.77 29.62 3.715 ;
    LAYER Metal5 ;
      RECT 6.52 0.28 8.865 4.76 ;
      RECT 11.69 0.28 14.035 2.625 ;
      RECT 14.275 0.28 16.62 4.76 ;
      RECT 20.82 0.28 23.165 4.76 ;
      RECT 23.165 0.28 25.75 2.625 ;
      RECT 28.575 0.28 30.92 4.76 ;
      RECT 16.86 2.21 17.48 2.83 ;
      RECT 19.96 2.21 20.58 2.83 ;
      RECT 9.105 2.415 11.69 2.625 ;
      RECT 25.99 2.415 28.575 4.76 ;
      RECT 9.105 2.625 11.45 4.76 ;
    LAYER TopMetal1 ;
      RECT 7.06 0.82 17.8 4.22 ;
      RECT 19.64 0.82 30.38 4.22 ;
  END
END ovtl_crtl_maj3

END LIBRARY
