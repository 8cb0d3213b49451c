# written by python -m ovtl.lef from build/gds/ovtl_crtl_maj3.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_maj3 0 0 ;
  SIZE 43.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.43 1.925 4.69 2.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.79 1.925 8.05 2.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.15 1.925 11.41 2.275 ;
    END
  END C
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 7.0400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.55 1.925 13.81 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 30.4 0.64 30.56 0.965 ;
        RECT 30.375 0.965 30.585 1.255 ;
        RECT 30.4 1.255 30.56 2.085 ;
        RECT 30.375 2.085 30.585 2.375 ;
        RECT 30.4 2.375 30.56 3.505 ;
        RECT 30.375 3.505 30.585 3.795 ;
        RECT 30.4 3.795 30.56 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 32.8 1.025 32.96 1.16 ;
        RECT 32.775 1.16 32.985 1.45 ;
        RECT 32.8 1.45 32.96 2.085 ;
        RECT 32.775 2.085 32.985 2.375 ;
        RECT 32.8 2.375 32.96 3.005 ;
        RECT 32.775 3.005 32.985 3.295 ;
        RECT 32.8 3.295 32.96 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 1.925 1.635 2.275 ;
        RECT 37.825 1.925 38.085 2.275 ;
        RECT 40.315 1.925 40.575 2.275 ;
        RECT 41.145 1.925 41.405 2.275 ;
        RECT 1.425 2.275 1.585 4.82 ;
        RECT 37.875 2.275 38.035 4.82 ;
        RECT 40.365 2.275 40.525 4.82 ;
        RECT 41.195 2.275 41.355 4.82 ;
        RECT 18.355 2.87 18.515 4.82 ;
        RECT 31.23 2.87 31.39 4.82 ;
        RECT 33.63 2.87 33.79 4.82 ;
        RECT 1.01 2.88 1.17 4.82 ;
        RECT 2.67 2.88 2.83 4.82 ;
        RECT 4.065 2.88 4.225 4.82 ;
        RECT 5.725 2.88 5.885 4.82 ;
        RECT 7.425 2.88 7.585 4.82 ;
        RECT 9.085 2.88 9.245 4.82 ;
        RECT 10.785 2.88 10.945 4.82 ;
        RECT 12.445 2.88 12.605 4.82 ;
        RECT 29.015 2.88 29.175 4.82 ;
        RECT 37.46 2.88 37.62 4.82 ;
        RECT 39.12 2.88 39.28 4.82 ;
        RECT 40.78 2.88 40.94 4.82 ;
        RECT 42.44 2.88 42.6 4.82 ;
        RECT 19.695 2.97 19.855 4.82 ;
        RECT 22.185 2.97 22.345 4.82 ;
        RECT 14.015 3.01 14.175 4.82 ;
        RECT 16.185 3.01 16.345 4.82 ;
        RECT 35.8 3.01 35.96 4.82 ;
        RECT 0 4.82 43.2 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 43.2 0.22 ;
        RECT 1.01 0.22 1.17 1.58 ;
        RECT 4.065 0.22 4.225 1.58 ;
        RECT 7.425 0.22 7.585 1.58 ;
        RECT 10.785 0.22 10.945 1.58 ;
        RECT 14.015 0.22 14.175 1.58 ;
        RECT 16.185 0.22 16.345 1.58 ;
        RECT 18.355 0.22 18.515 1.49 ;
        RECT 26.015 0.22 26.175 0.645 ;
        RECT 27.675 0.22 27.835 1.58 ;
        RECT 29.015 0.22 29.175 1.59 ;
        RECT 31.23 0.22 31.39 1.59 ;
        RECT 33.63 0.22 33.79 1.59 ;
        RECT 35.8 0.22 35.96 1.58 ;
        RECT 37.46 0.22 37.62 1.58 ;
        RECT 40.78 0.22 40.94 1.58 ;
        RECT 25.99 0.645 26.2 0.935 ;
        RECT 26.015 0.935 26.175 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.64 0.34 2.085 ;
      RECT 1.84 0.64 2 1.58 ;
      RECT 2.67 0.64 2.83 0.965 ;
      RECT 3.235 0.64 3.395 2.085 ;
      RECT 4.895 0.64 5.055 1.58 ;
      RECT 5.725 0.64 5.885 0.965 ;
      RECT 6.595 0.64 6.755 2.085 ;
      RECT 8.255 0.64 8.415 1.58 ;
      RECT 9.085 0.64 9.245 0.965 ;
      RECT 9.955 0.64 10.115 2.085 ;
      RECT 11.615 0.64 11.775 1.58 ;
      RECT 12.445 0.64 12.605 0.965 ;
      RECT 13.185 0.64 13.345 2.085 ;
      RECT 14.845 0.64 15.005 2.085 ;
      RECT 15.355 0.64 15.515 2.085 ;
      RECT 17.015 0.64 17.175 2.085 ;
      RECT 19.695 0.64 19.855 0.965 ;
      RECT 20.525 0.64 20.685 2.085 ;
      RECT 21.355 0.64 21.515 2.085 ;
      RECT 22.185 0.64 22.345 0.965 ;
      RECT 23.015 0.64 23.175 0.965 ;
      RECT 23.845 0.64 24.005 0.965 ;
      RECT 24.675 0.64 24.835 0.965 ;
      RECT 25.505 0.64 25.665 0.965 ;
      RECT 26.845 0.64 27.005 0.965 ;
      RECT 34.46 0.64 34.62 0.965 ;
      RECT 34.97 0.64 35.13 2.085 ;
      RECT 36.63 0.64 36.79 2.085 ;
      RECT 38.29 0.64 38.45 0.965 ;
      RECT 39.12 0.64 39.28 0.965 ;
      RECT 39.95 0.64 40.11 0.965 ;
      RECT 41.61 0.64 41.77 0.965 ;
      RECT 42.44 0.64 42.6 0.965 ;
      RECT 17.525 0.925 17.685 1.06 ;
      RECT 19.185 0.925 19.345 1.06 ;
      RECT 2.645 0.965 2.855 1.255 ;
      RECT 5.7 0.965 5.91 1.255 ;
      RECT 9.06 0.965 9.27 1.255 ;
      RECT 12.42 0.965 12.63 1.255 ;
      RECT 19.67 0.965 19.88 1.255 ;
      RECT 22.16 0.965 22.37 1.255 ;
      RECT 22.99 0.965 23.2 1.255 ;
      RECT 23.82 0.965 24.03 1.255 ;
      RECT 24.65 0.965 24.86 1.255 ;
      RECT 25.48 0.965 25.69 1.255 ;
      RECT 26.82 0.965 27.03 1.255 ;
      RECT 34.435 0.965 34.645 1.255 ;
      RECT 38.265 0.965 38.475 1.255 ;
      RECT 39.095 0.965 39.305 1.255 ;
      RECT 39.925 0.965 40.135 1.255 ;
      RECT 41.585 0.965 41.795 1.255 ;
      RECT 42.415 0.965 42.625 1.255 ;
      RECT 28.185 1.025 28.345 2.085 ;
      RECT 29.845 1.025 30.005 2.085 ;
      RECT 32.06 1.025 32.22 1.16 ;
      RECT 17.5 1.06 17.71 1.35 ;
      RECT 19.16 1.06 19.37 1.35 ;
      RECT 32.035 1.16 32.245 1.45 ;
      RECT 2.67 1.255 2.83 1.58 ;
      RECT 5.725 1.255 5.885 1.58 ;
      RECT 9.085 1.255 9.245 1.58 ;
      RECT 12.445 1.255 12.605 1.58 ;
      RECT 19.695 1.255 19.855 1.58 ;
      RECT 22.185 1.255 22.345 1.58 ;
      RECT 23.015 1.255 23.175 1.58 ;
      RECT 23.845 1.255 24.005 1.58 ;
      RECT 24.675 1.255 24.835 1.58 ;
      RECT 25.505 1.255 25.665 1.58 ;
      RECT 26.845 1.255 27.005 1.58 ;
      RECT 34.46 1.255 34.62 2.085 ;
      RECT 38.29 1.255 38.45 1.58 ;
      RECT 39.12 1.255 39.28 1.58 ;
      RECT 39.95 1.255 40.11 1.58 ;
      RECT 41.61 1.255 41.77 1.58 ;
      RECT 42.44 1.255 42.6 1.58 ;
      RECT 17.525 1.35 17.685 1.49 ;
      RECT 19.185 1.35 19.345 1.49 ;
      RECT 32.06 1.45 32.22 2.085 ;
      RECT 17.89 1.675 18.15 2.025 ;
      RECT 18.72 1.675 18.98 2.025 ;
      RECT 22.55 1.675 22.81 2.025 ;
      RECT 23.38 1.675 23.64 2.025 ;
      RECT 24.21 1.675 24.47 2.025 ;
      RECT 25.04 1.675 25.3 2.025 ;
      RECT 26.38 1.675 26.64 2.025 ;
      RECT 27.21 1.675 27.47 2.025 ;
      RECT 30.765 1.675 31.025 2.025 ;
      RECT 33.995 1.675 34.255 2.025 ;
      RECT 0.545 1.925 0.805 2.275 ;
      RECT 2.205 1.925 2.465 2.275 ;
      RECT 3.6 1.925 3.86 2.275 ;
      RECT 5.26 1.925 5.52 2.275 ;
      RECT 6.96 1.925 7.22 2.275 ;
      RECT 8.62 1.925 8.88 2.275 ;
      RECT 10.32 1.925 10.58 2.275 ;
      RECT 11.98 1.925 12.24 2.275 ;
      RECT 14.38 1.925 14.64 2.275 ;
      RECT 15.72 1.925 15.98 2.275 ;
      RECT 16.55 1.925 16.81 2.275 ;
      RECT 20.06 1.925 20.32 2.275 ;
      RECT 21.72 1.925 21.98 2.275 ;
      RECT 28.55 1.925 28.81 2.275 ;
      RECT 29.38 1.925 29.64 2.275 ;
      RECT 31.595 1.925 31.855 2.275 ;
      RECT 33.165 1.925 33.425 2.275 ;
      RECT 35.335 1.925 35.595 2.275 ;
      RECT 36.165 1.925 36.425 2.275 ;
      RECT 36.995 1.925 37.255 2.275 ;
      RECT 38.655 1.925 38.915 2.275 ;
      RECT 39.485 1.925 39.745 2.275 ;
      RECT 41.975 1.925 42.235 2.275 ;
      RECT 0.155 2.085 0.365 2.375 ;
      RECT 3.21 2.085 3.42 2.375 ;
      RECT 6.57 2.085 6.78 2.375 ;
      RECT 9.93 2.085 10.14 2.375 ;
      RECT 13.16 2.085 13.37 2.375 ;
      RECT 14.82 2.085 15.03 2.375 ;
      RECT 15.33 2.085 15.54 2.375 ;
      RECT 16.99 2.085 17.2 2.375 ;
      RECT 20.5 2.085 20.71 2.375 ;
      RECT 21.33 2.085 21.54 2.375 ;
      RECT 28.16 2.085 28.37 2.375 ;
      RECT 29.82 2.085 30.03 2.375 ;
      RECT 32.035 2.085 32.245 2.375 ;
      RECT 34.435 2.085 34.645 2.375 ;
      RECT 34.945 2.085 35.155 2.375 ;
      RECT 36.605 2.085 36.815 2.375 ;
      RECT 0.18 2.375 0.34 4.29 ;
      RECT 3.235 2.375 3.395 4.29 ;
      RECT 6.595 2.375 6.755 4.29 ;
      RECT 9.955 2.375 10.115 4.29 ;
      RECT 13.185 2.375 13.345 4.29 ;
      RECT 14.845 2.375 15.005 4.29 ;
      RECT 15.355 2.375 15.515 4.29 ;
      RECT 17.015 2.375 17.175 4.29 ;
      RECT 20.525 2.375 20.685 3.435 ;
      RECT 21.355 2.375 21.515 3.435 ;
      RECT 28.185 2.375 28.345 3.82 ;
      RECT 29.845 2.375 30.005 3.82 ;
      RECT 32.06 2.375 32.22 3.005 ;
      RECT 34.46 2.375 34.62 3.505 ;
      RECT 34.97 2.375 35.13 4.29 ;
      RECT 36.63 2.375 36.79 4.29 ;
      RECT 17.89 2.435 18.15 2.785 ;
      RECT 18.72 2.435 18.98 2.785 ;
      RECT 20.89 2.435 21.15 2.785 ;
      RECT 30.765 2.435 31.025 2.785 ;
      RECT 33.995 2.435 34.255 2.785 ;
      RECT 17.525 2.87 17.685 3.005 ;
      RECT 19.185 2.87 19.345 3.005 ;
      RECT 1.84 2.88 2 3.205 ;
      RECT 4.895 2.88 5.055 3.205 ;
      RECT 8.255 2.88 8.415 3.205 ;
      RECT 11.615 2.88 11.775 3.205 ;
      RECT 38.29 2.88 38.45 3.205 ;
      RECT 39.95 2.88 40.11 3.205 ;
      RECT 41.61 2.88 41.77 3.205 ;
      RECT 17.5 3.005 17.71 3.295 ;
      RECT 19.16 3.005 19.37 3.295 ;
      RECT 32.035 3.005 32.245 3.295 ;
      RECT 1.815 3.205 2.025 3.495 ;
      RECT 4.87 3.205 5.08 3.495 ;
      RECT 8.23 3.205 8.44 3.495 ;
      RECT 11.59 3.205 11.8 3.495 ;
      RECT 38.265 3.205 38.475 3.495 ;
      RECT 39.925 3.205 40.135 3.495 ;
      RECT 41.585 3.205 41.795 3.495 ;
      RECT 17.525 3.295 17.685 3.435 ;
      RECT 19.185 3.295 19.345 3.435 ;
      RECT 32.06 3.295 32.22 3.435 ;
      RECT 1.84 3.495 2 3.82 ;
      RECT 4.895 3.495 5.055 3.82 ;
      RECT 8.255 3.495 8.415 3.82 ;
      RECT 11.615 3.495 11.775 3.82 ;
      RECT 38.29 3.495 38.45 3.82 ;
      RECT 39.95 3.495 40.11 3.82 ;
      RECT 41.61 3.495 41.77 3.82 ;
      RECT 34.435 3.505 34.645 3.795 ;
      RECT 34.46 3.795 34.62 4.29 ;
    LAYER Metal2 ;
      RECT 2.235 0.485 2.435 2.245 ;
      RECT 5.29 0.485 5.49 2.245 ;
      RECT 8.65 0.485 8.85 2.245 ;
      RECT 12.01 0.485 12.21 2.245 ;
      RECT 13.58 0.485 13.78 2.245 ;
      RECT 38.685 0.485 38.885 2.245 ;
      RECT 39.515 0.485 39.715 2.245 ;
      RECT 42.005 0.485 42.205 2.245 ;
      RECT 25.995 0.645 26.195 2.455 ;
      RECT 13.165 0.905 13.365 2.375 ;
      RECT 14.41 0.905 14.61 2.245 ;
      RECT 17.92 0.905 18.12 1.995 ;
      RECT 18.75 0.905 18.95 1.995 ;
      RECT 22.165 0.905 22.365 1.625 ;
      RECT 25.485 0.905 25.685 1.625 ;
      RECT 29.825 0.905 30.025 2.375 ;
      RECT 30.795 0.905 30.995 1.995 ;
      RECT 38.27 0.905 38.47 1.625 ;
      RECT 39.93 0.905 40.13 1.625 ;
      RECT 41.59 0.905 41.79 1.625 ;
      RECT 2.65 0.965 2.85 2.035 ;
      RECT 5.705 0.965 5.905 2.035 ;
      RECT 9.065 0.965 9.265 2.455 ;
      RECT 12.425 0.965 12.625 2.455 ;
      RECT 19.675 0.965 19.875 3.295 ;
      RECT 22.995 0.965 23.195 4.135 ;
      RECT 23.825 0.965 24.025 3.295 ;
      RECT 24.655 0.965 24.855 4.135 ;
      RECT 26.825 0.965 27.025 4.135 ;
      RECT 39.1 0.965 39.3 2.455 ;
      RECT 42.42 0.965 42.62 2.455 ;
      RECT 17.505 1.06 17.705 2.035 ;
      RECT 19.165 1.06 19.365 1.78 ;
      RECT 22.58 1.325 22.78 2.045 ;
      RECT 25.07 1.325 25.27 2.045 ;
      RECT 28.165 1.325 28.365 2.375 ;
      RECT 34.025 1.325 34.225 2.045 ;
      RECT 23.41 1.705 23.61 2.425 ;
      RECT 24.24 1.705 24.44 2.425 ;
      RECT 26.41 1.705 26.61 2.875 ;
      RECT 27.24 1.705 27.44 2.875 ;
      RECT 0.575 1.745 0.775 2.465 ;
      RECT 1.82 1.745 2.02 3.495 ;
      RECT 3.63 1.745 3.83 2.465 ;
      RECT 4.875 1.745 5.075 3.495 ;
      RECT 6.575 1.745 6.775 2.465 ;
      RECT 14.825 1.745 15.025 2.465 ;
      RECT 15.75 1.745 15.95 2.465 ;
      RECT 31.625 1.745 31.825 2.465 ;
      RECT 32.78 1.745 32.98 2.465 ;
      RECT 34.44 1.745 34.64 2.465 ;
      RECT 6.99 1.955 7.19 2.675 ;
      RECT 10.35 1.955 10.55 2.675 ;
      RECT 16.58 1.955 16.78 2.675 ;
      RECT 20.09 1.955 20.29 3.715 ;
      RECT 21.75 1.955 21.95 4.555 ;
      RECT 28.58 1.955 28.78 4.555 ;
      RECT 29.41 1.955 29.61 3.715 ;
      RECT 33.195 1.955 33.395 2.675 ;
      RECT 35.365 1.955 35.565 2.675 ;
      RECT 36.195 1.955 36.395 2.675 ;
      RECT 37.025 1.955 37.225 2.675 ;
      RECT 0.16 2.085 0.36 2.805 ;
      RECT 3.215 2.085 3.415 2.875 ;
      RECT 9.935 2.085 10.135 3.295 ;
      RECT 15.335 2.085 15.535 2.805 ;
      RECT 16.995 2.085 17.195 2.875 ;
      RECT 20.505 2.085 20.705 4.555 ;
      RECT 21.335 2.085 21.535 3.715 ;
      RECT 30.38 2.085 30.58 2.805 ;
      RECT 32.04 2.085 32.24 2.805 ;
      RECT 34.95 2.085 35.15 2.875 ;
      RECT 36.61 2.085 36.81 2.875 ;
      RECT 8.235 2.165 8.435 3.495 ;
      RECT 11.595 2.165 11.795 3.495 ;
      RECT 38.27 2.165 38.47 3.495 ;
      RECT 39.93 2.165 40.13 3.495 ;
      RECT 41.59 2.165 41.79 3.495 ;
      RECT 17.92 2.465 18.12 3.185 ;
      RECT 18.75 2.465 18.95 3.185 ;
      RECT 20.92 2.465 21.12 3.185 ;
      RECT 30.795 2.465 30.995 4.555 ;
      RECT 34.025 2.465 34.225 3.715 ;
      RECT 17.505 3.005 17.705 4.555 ;
      RECT 19.165 3.005 19.365 3.725 ;
    LAYER Metal3 ;
      RECT 2.19 0.53 42.25 0.73 ;
      RECT 13.12 0.95 18.995 1.15 ;
      RECT 22.12 0.95 25.73 1.15 ;
      RECT 29.78 0.95 31.04 1.15 ;
      RECT 38.225 0.95 41.835 1.15 ;
      RECT 19.12 1.37 25.315 1.57 ;
      RECT 28.12 1.37 34.27 1.57 ;
      RECT 0.53 1.79 2.895 1.99 ;
      RECT 3.585 1.79 5.95 1.99 ;
      RECT 6.53 1.79 12.385 1.99 ;
      RECT 14.78 1.79 15.995 1.99 ;
      RECT 17.46 1.79 24.485 1.99 ;
      RECT 31.58 1.79 34.685 1.99 ;
      RECT 0.115 2.21 6.625 2.41 ;
      RECT 6.945 2.21 9.31 2.41 ;
      RECT 10.305 2.21 12.67 2.41 ;
      RECT 15.29 2.21 16.825 2.41 ;
      RECT 25.055 2.21 26.24 2.41 ;
      RECT 30.335 2.21 33.44 2.41 ;
      RECT 35.32 2.21 42.665 2.41 ;
      RECT 3.17 2.63 9.505 2.83 ;
      RECT 16.95 2.63 27.485 2.83 ;
      RECT 33.695 2.63 36.855 2.83 ;
      RECT 9.89 3.05 18.145 3.25 ;
      RECT 19.63 3.05 24.07 3.25 ;
      RECT 19.12 3.47 34.27 3.67 ;
      RECT 22.95 3.89 27.07 4.09 ;
      RECT 17.46 4.31 31.04 4.51 ;
    LAYER Metal4 ;
      RECT 23.17 1.325 23.37 2.27 ;
      RECT 12.14 1.745 12.34 2.27 ;
      RECT 19.83 1.745 20.03 2.27 ;
      RECT 6.38 2.165 6.58 2.885 ;
      RECT 25.1 2.165 25.3 2.885 ;
      RECT 6.335 2.27 6.38 2.77 ;
      RECT 6.58 2.27 6.625 2.77 ;
      RECT 9.215 2.27 9.505 2.77 ;
      RECT 12.095 2.27 12.385 2.77 ;
      RECT 17.855 2.27 18.145 2.77 ;
      RECT 19.785 2.27 20.075 2.77 ;
      RECT 23.125 2.27 23.415 2.77 ;
      RECT 25.055 2.27 25.1 2.77 ;
      RECT 25.3 2.27 25.345 2.77 ;
      RECT 33.695 2.27 33.985 2.77 ;
      RECT 9.26 2.77 9.46 3.095 ;
      RECT 17.9 2.77 18.1 3.295 ;
      RECT 33.74 2.77 33.94 3.095 ;
    LAYER Metal5 ;
      RECT 4.92 0.12 7.62 4.92 ;
      RECT 7.86 0.12 10.56 4.92 ;
      RECT 13.74 0.12 16.44 2.82 ;
      RECT 16.68 0.12 19.38 4.92 ;
      RECT 23.82 0.12 26.52 4.92 ;
      RECT 26.52 0.12 29.46 2.82 ;
      RECT 32.64 0.12 38.28 2.22 ;
      RECT 19.62 2.21 20.24 2.83 ;
      RECT 22.96 2.21 23.58 2.83 ;
      RECT 10.8 2.22 13.74 2.82 ;
      RECT 29.7 2.22 38.28 4.92 ;
      RECT 10.8 2.82 13.5 4.92 ;
    LAYER TopMetal1 ;
      RECT 5.64 0.84 20.56 4.2 ;
      RECT 22.64 0.84 37.56 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
