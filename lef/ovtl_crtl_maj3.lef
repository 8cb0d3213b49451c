# written by python -m ovtl.lef from build/gds/ovtl_crtl_maj3.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_maj3 0 0 ;
  SIZE 49.92 BY 5.04 ;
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
        RECT 37.12 0.64 37.28 0.965 ;
        RECT 37.095 0.965 37.305 1.255 ;
        RECT 37.12 1.255 37.28 2.085 ;
        RECT 37.095 2.085 37.305 2.375 ;
        RECT 37.12 2.375 37.28 3.505 ;
        RECT 37.095 3.505 37.305 3.795 ;
        RECT 37.12 3.795 37.28 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 39.52 1.025 39.68 1.16 ;
        RECT 39.495 1.16 39.705 1.45 ;
        RECT 39.52 1.45 39.68 2.085 ;
        RECT 39.495 2.085 39.705 2.375 ;
        RECT 39.52 2.375 39.68 3.005 ;
        RECT 39.495 3.005 39.705 3.295 ;
        RECT 39.52 3.295 39.68 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 1.925 1.635 2.275 ;
        RECT 44.545 1.925 44.805 2.275 ;
        RECT 47.035 1.925 47.295 2.275 ;
        RECT 47.865 1.925 48.125 2.275 ;
        RECT 1.425 2.275 1.585 4.82 ;
        RECT 44.595 2.275 44.755 4.82 ;
        RECT 47.085 2.275 47.245 4.82 ;
        RECT 47.915 2.275 48.075 4.82 ;
        RECT 26.845 2.87 27.005 4.82 ;
        RECT 30.165 2.87 30.325 3.81 ;
        RECT 37.95 2.87 38.11 4.82 ;
        RECT 40.35 2.87 40.51 3.81 ;
        RECT 1.01 2.88 1.17 4.82 ;
        RECT 2.67 2.88 2.83 4.82 ;
        RECT 4.065 2.88 4.225 4.82 ;
        RECT 5.725 2.88 5.885 4.82 ;
        RECT 7.425 2.88 7.585 4.82 ;
        RECT 9.085 2.88 9.245 4.82 ;
        RECT 10.785 2.88 10.945 4.82 ;
        RECT 12.445 2.88 12.605 4.82 ;
        RECT 16.695 2.88 16.855 4.82 ;
        RECT 20.015 2.88 20.175 4.82 ;
        RECT 35.335 2.88 35.495 4.82 ;
        RECT 44.18 2.88 44.34 4.82 ;
        RECT 45.84 2.88 46 4.82 ;
        RECT 47.5 2.88 47.66 4.82 ;
        RECT 49.16 2.88 49.32 4.82 ;
        RECT 31.505 2.97 31.665 4.82 ;
        RECT 33.995 2.97 34.155 4.82 ;
        RECT 14.015 3.01 14.175 4.82 ;
        RECT 16.185 3.01 16.345 4.82 ;
        RECT 42.52 3.01 42.68 4.82 ;
        RECT 30.14 3.81 30.35 4.1 ;
        RECT 40.325 3.81 40.535 4.1 ;
        RECT 30.165 4.1 30.325 4.82 ;
        RECT 40.35 4.1 40.51 4.82 ;
        RECT 0 4.82 49.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 49.92 0.22 ;
        RECT 1.01 0.22 1.17 1.58 ;
        RECT 4.065 0.22 4.225 1.58 ;
        RECT 7.425 0.22 7.585 1.58 ;
        RECT 10.785 0.22 10.945 1.58 ;
        RECT 14.015 0.22 14.175 1.58 ;
        RECT 16.185 0.22 16.345 0.645 ;
        RECT 17.525 0.22 17.685 1.49 ;
        RECT 19.185 0.22 19.345 1.49 ;
        RECT 21.355 0.22 21.515 0.6 ;
        RECT 27.675 0.22 27.835 1.58 ;
        RECT 29.335 0.22 29.495 1.58 ;
        RECT 35.335 0.22 35.495 0.65 ;
        RECT 37.95 0.22 38.11 0.65 ;
        RECT 40.35 0.22 40.51 1.59 ;
        RECT 42.52 0.22 42.68 1.58 ;
        RECT 44.18 0.22 44.34 1.58 ;
        RECT 47.5 0.22 47.66 1.58 ;
        RECT 21.33 0.6 21.54 0.89 ;
        RECT 16.16 0.645 16.37 0.935 ;
        RECT 35.31 0.65 35.52 0.94 ;
        RECT 37.925 0.65 38.135 0.94 ;
        RECT 21.355 0.89 21.515 1.49 ;
        RECT 16.185 0.935 16.345 1.58 ;
        RECT 35.335 0.94 35.495 1.59 ;
        RECT 37.95 0.94 38.11 1.59 ;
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
      RECT 22.695 0.64 22.855 0.965 ;
      RECT 23.525 0.64 23.685 0.965 ;
      RECT 24.355 0.64 24.515 0.965 ;
      RECT 25.185 0.64 25.345 0.965 ;
      RECT 26.015 0.64 26.175 2.085 ;
      RECT 28.505 0.64 28.665 0.965 ;
      RECT 31.505 0.64 31.665 0.965 ;
      RECT 32.335 0.64 32.495 2.085 ;
      RECT 33.165 0.64 33.325 2.085 ;
      RECT 33.995 0.64 34.155 0.965 ;
      RECT 41.18 0.64 41.34 0.965 ;
      RECT 41.69 0.64 41.85 2.085 ;
      RECT 43.35 0.64 43.51 2.085 ;
      RECT 45.01 0.64 45.17 0.965 ;
      RECT 45.84 0.64 46 0.965 ;
      RECT 46.67 0.64 46.83 0.965 ;
      RECT 48.33 0.64 48.49 0.965 ;
      RECT 49.16 0.64 49.32 0.965 ;
      RECT 16.695 0.925 16.855 1.06 ;
      RECT 18.355 0.925 18.515 2.085 ;
      RECT 20.015 0.925 20.175 1.06 ;
      RECT 20.525 0.925 20.685 1.06 ;
      RECT 22.185 0.925 22.345 1.06 ;
      RECT 2.645 0.965 2.855 1.255 ;
      RECT 5.7 0.965 5.91 1.255 ;
      RECT 9.06 0.965 9.27 1.255 ;
      RECT 12.42 0.965 12.63 1.255 ;
      RECT 22.67 0.965 22.88 1.255 ;
      RECT 23.5 0.965 23.71 1.255 ;
      RECT 24.33 0.965 24.54 1.255 ;
      RECT 25.16 0.965 25.37 1.255 ;
      RECT 28.48 0.965 28.69 1.255 ;
      RECT 31.48 0.965 31.69 1.255 ;
      RECT 33.97 0.965 34.18 1.255 ;
      RECT 41.155 0.965 41.365 1.255 ;
      RECT 44.985 0.965 45.195 1.255 ;
      RECT 45.815 0.965 46.025 1.255 ;
      RECT 46.645 0.965 46.855 1.255 ;
      RECT 48.305 0.965 48.515 1.255 ;
      RECT 49.135 0.965 49.345 1.255 ;
      RECT 34.505 1.025 34.665 2.085 ;
      RECT 36.165 1.025 36.325 2.085 ;
      RECT 38.78 1.025 38.94 1.16 ;
      RECT 16.67 1.06 16.88 1.35 ;
      RECT 19.99 1.06 20.2 1.35 ;
      RECT 20.5 1.06 20.71 1.35 ;
      RECT 22.16 1.06 22.37 1.35 ;
      RECT 38.755 1.16 38.965 1.45 ;
      RECT 2.67 1.255 2.83 1.58 ;
      RECT 5.725 1.255 5.885 1.58 ;
      RECT 9.085 1.255 9.245 1.58 ;
      RECT 12.445 1.255 12.605 1.58 ;
      RECT 22.695 1.255 22.855 1.58 ;
      RECT 23.525 1.255 23.685 1.58 ;
      RECT 24.355 1.255 24.515 1.58 ;
      RECT 25.185 1.255 25.345 1.58 ;
      RECT 28.505 1.255 28.665 1.58 ;
      RECT 31.505 1.255 31.665 1.58 ;
      RECT 33.995 1.255 34.155 1.58 ;
      RECT 41.18 1.255 41.34 2.085 ;
      RECT 45.01 1.255 45.17 1.58 ;
      RECT 45.84 1.255 46 1.58 ;
      RECT 46.67 1.255 46.83 1.58 ;
      RECT 48.33 1.255 48.49 1.58 ;
      RECT 49.16 1.255 49.32 1.58 ;
      RECT 16.695 1.35 16.855 1.49 ;
      RECT 20.015 1.35 20.175 1.49 ;
      RECT 20.525 1.35 20.685 1.49 ;
      RECT 22.185 1.35 22.345 1.49 ;
      RECT 38.78 1.45 38.94 2.085 ;
      RECT 20.89 1.675 21.15 2.025 ;
      RECT 21.72 1.675 21.98 2.025 ;
      RECT 23.06 1.675 23.32 2.025 ;
      RECT 23.89 1.675 24.15 2.025 ;
      RECT 24.72 1.675 24.98 2.025 ;
      RECT 25.55 1.675 25.81 2.025 ;
      RECT 28.04 1.675 28.3 2.025 ;
      RECT 28.87 1.675 29.13 2.025 ;
      RECT 37.485 1.675 37.745 2.025 ;
      RECT 40.715 1.675 40.975 2.025 ;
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
      RECT 17.06 1.925 17.32 2.275 ;
      RECT 17.89 1.925 18.15 2.275 ;
      RECT 18.72 1.925 18.98 2.275 ;
      RECT 19.55 1.925 19.81 2.275 ;
      RECT 31.87 1.925 32.13 2.275 ;
      RECT 33.53 1.925 33.79 2.275 ;
      RECT 34.87 1.925 35.13 2.275 ;
      RECT 35.7 1.925 35.96 2.275 ;
      RECT 38.315 1.925 38.575 2.275 ;
      RECT 39.885 1.925 40.145 2.275 ;
      RECT 42.055 1.925 42.315 2.275 ;
      RECT 42.885 1.925 43.145 2.275 ;
      RECT 43.715 1.925 43.975 2.275 ;
      RECT 45.375 1.925 45.635 2.275 ;
      RECT 46.205 1.925 46.465 2.275 ;
      RECT 48.695 1.925 48.955 2.275 ;
      RECT 0.155 2.085 0.365 2.375 ;
      RECT 3.21 2.085 3.42 2.375 ;
      RECT 6.57 2.085 6.78 2.375 ;
      RECT 9.93 2.085 10.14 2.375 ;
      RECT 13.16 2.085 13.37 2.375 ;
      RECT 14.82 2.085 15.03 2.375 ;
      RECT 15.33 2.085 15.54 2.375 ;
      RECT 18.33 2.085 18.54 2.375 ;
      RECT 25.99 2.085 26.2 2.375 ;
      RECT 32.31 2.085 32.52 2.375 ;
      RECT 33.14 2.085 33.35 2.375 ;
      RECT 34.48 2.085 34.69 2.375 ;
      RECT 36.14 2.085 36.35 2.375 ;
      RECT 38.755 2.085 38.965 2.375 ;
      RECT 41.155 2.085 41.365 2.375 ;
      RECT 41.665 2.085 41.875 2.375 ;
      RECT 43.325 2.085 43.535 2.375 ;
      RECT 0.18 2.375 0.34 4.29 ;
      RECT 3.235 2.375 3.395 4.29 ;
      RECT 6.595 2.375 6.755 4.29 ;
      RECT 9.955 2.375 10.115 4.29 ;
      RECT 13.185 2.375 13.345 4.29 ;
      RECT 14.845 2.375 15.005 4.29 ;
      RECT 15.355 2.375 15.515 4.29 ;
      RECT 18.355 2.375 18.515 3.82 ;
      RECT 26.015 2.375 26.175 3.435 ;
      RECT 32.335 2.375 32.495 3.435 ;
      RECT 33.165 2.375 33.325 3.435 ;
      RECT 34.505 2.375 34.665 3.82 ;
      RECT 36.165 2.375 36.325 3.82 ;
      RECT 38.78 2.375 38.94 3.005 ;
      RECT 41.18 2.375 41.34 3.505 ;
      RECT 41.69 2.375 41.85 4.29 ;
      RECT 43.35 2.375 43.51 4.29 ;
      RECT 26.38 2.435 26.64 2.785 ;
      RECT 27.21 2.435 27.47 2.785 ;
      RECT 29.7 2.435 29.96 2.785 ;
      RECT 30.53 2.435 30.79 2.785 ;
      RECT 32.7 2.435 32.96 2.785 ;
      RECT 37.485 2.435 37.745 2.785 ;
      RECT 40.715 2.435 40.975 2.785 ;
      RECT 27.675 2.87 27.835 3.005 ;
      RECT 29.335 2.87 29.495 3.005 ;
      RECT 30.995 2.87 31.155 3.005 ;
      RECT 1.84 2.88 2 3.205 ;
      RECT 4.895 2.88 5.055 3.205 ;
      RECT 8.255 2.88 8.415 3.205 ;
      RECT 11.615 2.88 11.775 3.205 ;
      RECT 17.525 2.88 17.685 3.205 ;
      RECT 19.185 2.88 19.345 3.205 ;
      RECT 45.01 2.88 45.17 3.205 ;
      RECT 46.67 2.88 46.83 3.205 ;
      RECT 48.33 2.88 48.49 3.205 ;
      RECT 27.65 3.005 27.86 3.295 ;
      RECT 29.31 3.005 29.52 3.295 ;
      RECT 30.97 3.005 31.18 3.295 ;
      RECT 38.755 3.005 38.965 3.295 ;
      RECT 1.815 3.205 2.025 3.495 ;
      RECT 4.87 3.205 5.08 3.495 ;
      RECT 8.23 3.205 8.44 3.495 ;
      RECT 11.59 3.205 11.8 3.495 ;
      RECT 17.5 3.205 17.71 3.495 ;
      RECT 19.16 3.205 19.37 3.495 ;
      RECT 44.985 3.205 45.195 3.495 ;
      RECT 46.645 3.205 46.855 3.495 ;
      RECT 48.305 3.205 48.515 3.495 ;
      RECT 27.675 3.295 27.835 3.435 ;
      RECT 29.335 3.295 29.495 3.435 ;
      RECT 30.995 3.295 31.155 3.435 ;
      RECT 38.78 3.295 38.94 3.435 ;
      RECT 1.84 3.495 2 3.82 ;
      RECT 4.895 3.495 5.055 3.82 ;
      RECT 8.255 3.495 8.415 3.82 ;
      RECT 11.615 3.495 11.775 3.82 ;
      RECT 17.525 3.495 17.685 3.82 ;
      RECT 19.185 3.495 19.345 3.82 ;
      RECT 45.01 3.495 45.17 3.82 ;
      RECT 46.67 3.495 46.83 3.82 ;
      RECT 48.33 3.495 48.49 3.82 ;
      RECT 41.155 3.505 41.365 3.795 ;
      RECT 41.18 3.795 41.34 4.29 ;
    LAYER Metal2 ;
      RECT 21.335 0.485 21.535 1.205 ;
      RECT 37.1 0.485 37.3 2.375 ;
      RECT 38.76 0.485 38.96 2.375 ;
      RECT 39.915 0.485 40.115 2.245 ;
      RECT 16.165 0.645 16.365 3.715 ;
      RECT 35.315 0.65 35.515 1.37 ;
      RECT 37.93 0.65 38.13 2.455 ;
      RECT 22.675 0.905 22.875 1.625 ;
      RECT 25.995 0.905 26.195 2.375 ;
      RECT 33.975 0.905 34.175 1.625 ;
      RECT 36.145 0.905 36.345 2.375 ;
      RECT 37.515 0.905 37.715 1.995 ;
      RECT 38.345 0.905 38.545 2.245 ;
      RECT 39.5 0.905 39.7 2.375 ;
      RECT 41.16 0.905 41.36 2.375 ;
      RECT 44.99 0.905 45.19 1.625 ;
      RECT 46.65 0.905 46.85 1.625 ;
      RECT 48.31 0.905 48.51 1.625 ;
      RECT 2.65 0.965 2.85 2.035 ;
      RECT 5.705 0.965 5.905 2.035 ;
      RECT 9.065 0.965 9.265 2.035 ;
      RECT 12.425 0.965 12.625 2.455 ;
      RECT 23.505 0.965 23.705 1.685 ;
      RECT 24.335 0.965 24.535 2.035 ;
      RECT 25.165 0.965 25.365 1.685 ;
      RECT 28.485 0.965 28.685 1.685 ;
      RECT 31.485 0.965 31.685 2.035 ;
      RECT 45.82 0.965 46.02 2.455 ;
      RECT 49.14 0.965 49.34 2.455 ;
      RECT 16.675 1.06 16.875 4.555 ;
      RECT 19.995 1.06 20.195 4.555 ;
      RECT 20.505 1.06 20.705 2.875 ;
      RECT 22.165 1.06 22.365 3.295 ;
      RECT 13.165 1.325 13.365 2.375 ;
      RECT 14.41 1.325 14.61 2.245 ;
      RECT 17.09 1.325 17.29 2.245 ;
      RECT 19.58 1.325 19.78 2.245 ;
      RECT 20.92 1.325 21.12 2.045 ;
      RECT 21.75 1.325 21.95 2.045 ;
      RECT 34.485 1.325 34.685 2.375 ;
      RECT 40.745 1.325 40.945 2.045 ;
      RECT 23.09 1.705 23.29 3.295 ;
      RECT 23.92 1.705 24.12 2.875 ;
      RECT 24.75 1.705 24.95 2.875 ;
      RECT 25.58 1.705 25.78 3.295 ;
      RECT 28.07 1.705 28.27 4.555 ;
      RECT 28.9 1.705 29.1 4.555 ;
      RECT 0.575 1.745 0.775 2.465 ;
      RECT 1.82 1.745 2.02 3.495 ;
      RECT 3.63 1.745 3.83 2.465 ;
      RECT 4.875 1.745 5.075 3.495 ;
      RECT 6.99 1.745 7.19 2.465 ;
      RECT 8.235 1.745 8.435 3.495 ;
      RECT 9.935 1.745 10.135 2.465 ;
      RECT 27.655 1.745 27.855 3.295 ;
      RECT 41.67 1.745 41.87 2.465 ;
      RECT 43.33 1.745 43.53 2.465 ;
      RECT 2.235 1.955 2.435 4.555 ;
      RECT 5.29 1.955 5.49 4.555 ;
      RECT 8.65 1.955 8.85 4.555 ;
      RECT 10.35 1.955 10.55 2.675 ;
      RECT 12.01 1.955 12.21 4.555 ;
      RECT 13.58 1.955 13.78 4.555 ;
      RECT 15.75 1.955 15.95 2.875 ;
      RECT 17.92 1.955 18.12 2.675 ;
      RECT 18.75 1.955 18.95 2.675 ;
      RECT 31.9 1.955 32.1 3.715 ;
      RECT 33.56 1.955 33.76 2.875 ;
      RECT 34.9 1.955 35.1 2.875 ;
      RECT 35.73 1.955 35.93 3.715 ;
      RECT 42.085 1.955 42.285 2.675 ;
      RECT 42.915 1.955 43.115 2.675 ;
      RECT 43.745 1.955 43.945 2.675 ;
      RECT 45.405 1.955 45.605 4.555 ;
      RECT 46.235 1.955 46.435 4.555 ;
      RECT 48.725 1.955 48.925 4.555 ;
      RECT 0.16 2.085 0.36 2.805 ;
      RECT 3.215 2.085 3.415 2.875 ;
      RECT 6.575 2.085 6.775 3.295 ;
      RECT 14.825 2.085 15.025 2.875 ;
      RECT 15.335 2.085 15.535 2.805 ;
      RECT 18.335 2.085 18.535 4.555 ;
      RECT 32.315 2.085 32.515 2.875 ;
      RECT 33.145 2.085 33.345 3.715 ;
      RECT 11.595 2.165 11.795 3.495 ;
      RECT 44.99 2.165 45.19 3.495 ;
      RECT 46.65 2.165 46.85 3.495 ;
      RECT 48.31 2.165 48.51 3.495 ;
      RECT 26.41 2.465 26.61 4.555 ;
      RECT 27.24 2.465 27.44 4.555 ;
      RECT 29.73 2.465 29.93 4.555 ;
      RECT 30.56 2.465 30.76 4.555 ;
      RECT 32.73 2.465 32.93 4.555 ;
      RECT 37.515 2.465 37.715 3.185 ;
      RECT 40.745 2.465 40.945 3.715 ;
      RECT 30.975 2.585 31.175 3.305 ;
      RECT 17.505 3.005 17.705 3.725 ;
      RECT 19.165 3.005 19.365 3.725 ;
      RECT 29.315 3.005 29.515 3.725 ;
      RECT 30.145 3.005 30.345 4.1 ;
      RECT 40.33 3.81 40.53 4.53 ;
    LAYER Metal3 ;
      RECT 21.29 0.53 34.22 0.73 ;
      RECT 37.055 0.53 40.16 0.73 ;
      RECT 22.63 0.95 34.22 1.15 ;
      RECT 35.055 0.95 35.775 1.15 ;
      RECT 36.1 0.95 37.76 1.15 ;
      RECT 38.3 0.95 41.405 1.15 ;
      RECT 44.945 0.95 48.555 1.15 ;
      RECT 13.12 1.37 21.995 1.57 ;
      RECT 23.46 1.37 28.73 1.57 ;
      RECT 34.44 1.37 40.99 1.57 ;
      RECT 0.53 1.79 2.895 1.99 ;
      RECT 3.585 1.79 5.95 1.99 ;
      RECT 6.945 1.79 9.31 1.99 ;
      RECT 9.89 1.79 21.505 1.99 ;
      RECT 22.63 1.79 34.22 1.99 ;
      RECT 37.055 1.79 43.575 1.99 ;
      RECT 0.115 2.21 9.985 2.41 ;
      RECT 10.305 2.21 12.67 2.41 ;
      RECT 15.29 2.21 18.995 2.41 ;
      RECT 20.46 2.21 40.99 2.41 ;
      RECT 42.04 2.21 49.385 2.41 ;
      RECT 3.17 2.63 12.865 2.83 ;
      RECT 14.78 2.63 15.995 2.83 ;
      RECT 20.46 2.63 26.775 2.83 ;
      RECT 29.27 2.63 40.99 2.83 ;
      RECT 6.53 3.05 15.745 3.25 ;
      RECT 17.46 3.05 19.41 3.25 ;
      RECT 20.46 3.05 26.775 3.25 ;
      RECT 29.27 3.05 40.99 3.25 ;
      RECT 16.12 3.47 26.775 3.67 ;
      RECT 29.27 3.47 40.99 3.67 ;
      RECT 29.27 3.89 40.99 4.09 ;
      RECT 1.975 4.31 2.695 4.51 ;
      RECT 5.03 4.31 5.75 4.51 ;
      RECT 8.39 4.31 9.11 4.51 ;
      RECT 11.75 4.31 12.47 4.51 ;
      RECT 13.32 4.31 14.04 4.51 ;
      RECT 16.63 4.31 32.975 4.51 ;
      RECT 45.145 4.31 46.695 4.51 ;
      RECT 48.465 4.31 49.185 4.51 ;
    LAYER Metal4 ;
      RECT 28.46 0.905 28.66 0.95 ;
      RECT 28.415 0.95 35.56 1.15 ;
      RECT 28.46 1.15 28.66 2.27 ;
      RECT 21.26 1.745 21.46 2.27 ;
      RECT 37.1 1.745 37.3 2.27 ;
      RECT 9.74 2.165 9.94 2.885 ;
      RECT 9.695 2.27 9.74 2.77 ;
      RECT 9.94 2.27 9.985 2.77 ;
      RECT 12.575 2.27 12.865 2.77 ;
      RECT 15.455 2.27 15.745 2.77 ;
      RECT 21.215 2.27 21.505 2.77 ;
      RECT 23.145 2.27 23.435 2.77 ;
      RECT 26.485 2.27 26.775 2.77 ;
      RECT 28.415 2.27 28.705 2.77 ;
      RECT 37.055 2.27 37.345 2.77 ;
      RECT 12.62 2.77 12.82 3.095 ;
      RECT 15.5 2.77 15.7 3.295 ;
      RECT 23.19 2.77 23.39 3.095 ;
      RECT 26.53 2.77 26.73 3.295 ;
      RECT 2.19 4.31 48.97 4.51 ;
    LAYER Metal5 ;
      RECT 8.28 0.12 10.98 4.92 ;
      RECT 11.22 0.12 13.92 4.92 ;
      RECT 17.1 0.12 19.8 2.82 ;
      RECT 20.04 0.12 22.74 4.92 ;
      RECT 27.18 0.12 29.88 4.92 ;
      RECT 29.88 0.12 32.82 2.82 ;
      RECT 36 0.12 41.64 2.22 ;
      RECT 22.98 2.21 23.6 2.83 ;
      RECT 26.32 2.21 26.94 2.83 ;
      RECT 14.16 2.22 17.1 2.82 ;
      RECT 33.06 2.22 41.64 4.92 ;
      RECT 14.16 2.82 16.86 4.92 ;
    LAYER TopMetal1 ;
      RECT 9 0.84 23.92 4.2 ;
      RECT 26 0.84 40.92 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
