# written by python -m ovtl.lef from build/gds/ovtl_crtl_maj3.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_maj3 0 0 ;
  SIZE 51.84 BY 5.04 ;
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
    ANTENNAGATEAREA 8.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.55 1.925 13.81 2.275 ;
      LAYER Metal2 ;
        RECT 13.58 1.955 13.78 4.555 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9165 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 39.04 0.64 39.2 0.965 ;
        RECT 39.015 0.965 39.225 1.255 ;
        RECT 39.04 1.255 39.2 2.085 ;
        RECT 39.015 2.085 39.225 2.375 ;
        RECT 39.04 2.375 39.2 3.205 ;
        RECT 39.015 3.205 39.225 3.495 ;
        RECT 39.04 3.495 39.2 3.82 ;
      LAYER Metal2 ;
        RECT 39.02 0.485 39.22 2.375 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9165 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 41.44 1.025 41.6 1.16 ;
        RECT 41.415 1.16 41.625 1.45 ;
        RECT 41.44 1.45 41.6 2.085 ;
        RECT 41.415 2.085 41.625 2.375 ;
        RECT 41.44 2.375 41.6 3.005 ;
        RECT 41.415 3.005 41.625 3.295 ;
        RECT 41.44 3.295 41.6 3.435 ;
      LAYER Metal2 ;
        RECT 41.42 0.905 41.62 2.375 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 1.925 1.635 2.275 ;
        RECT 46.465 1.925 46.725 2.275 ;
        RECT 48.955 1.925 49.215 2.275 ;
        RECT 49.785 1.925 50.045 2.275 ;
        RECT 1.425 2.275 1.585 4.82 ;
        RECT 46.515 2.275 46.675 4.82 ;
        RECT 49.005 2.275 49.165 4.82 ;
        RECT 49.835 2.275 49.995 4.82 ;
        RECT 27.675 2.87 27.835 4.82 ;
        RECT 30.995 2.87 31.155 3.81 ;
        RECT 39.87 2.87 40.03 4.82 ;
        RECT 42.27 2.87 42.43 3.81 ;
        RECT 1.01 2.88 1.17 4.82 ;
        RECT 2.67 2.88 2.83 4.82 ;
        RECT 4.065 2.88 4.225 4.82 ;
        RECT 5.725 2.88 5.885 4.82 ;
        RECT 7.425 2.88 7.585 4.82 ;
        RECT 9.085 2.88 9.245 4.82 ;
        RECT 10.785 2.88 10.945 4.82 ;
        RECT 12.445 2.88 12.605 4.82 ;
        RECT 37.315 2.88 37.475 4.82 ;
        RECT 46.1 2.88 46.26 4.82 ;
        RECT 47.76 2.88 47.92 4.82 ;
        RECT 49.42 2.88 49.58 4.82 ;
        RECT 51.08 2.88 51.24 4.82 ;
        RECT 32.655 2.97 32.815 4.82 ;
        RECT 35.145 2.97 35.305 4.82 ;
        RECT 13.185 3.01 13.345 4.82 ;
        RECT 14.845 3.01 15.005 4.82 ;
        RECT 16.185 3.01 16.345 4.82 ;
        RECT 17.525 3.01 17.685 4.82 ;
        RECT 20.845 3.01 21.005 4.82 ;
        RECT 44.44 3.01 44.6 4.82 ;
        RECT 30.97 3.81 31.18 4.1 ;
        RECT 42.245 3.81 42.455 4.1 ;
        RECT 30.995 4.1 31.155 4.82 ;
        RECT 42.27 4.1 42.43 4.82 ;
        RECT 0 4.82 51.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 51.84 0.22 ;
        RECT 1.01 0.22 1.17 1.58 ;
        RECT 4.065 0.22 4.225 1.58 ;
        RECT 7.425 0.22 7.585 1.58 ;
        RECT 10.785 0.22 10.945 1.58 ;
        RECT 13.185 0.22 13.345 1.58 ;
        RECT 14.845 0.22 15.005 1.58 ;
        RECT 16.185 0.22 16.345 0.645 ;
        RECT 18.355 0.22 18.515 1.49 ;
        RECT 20.015 0.22 20.175 1.49 ;
        RECT 22.185 0.22 22.345 0.6 ;
        RECT 28.505 0.22 28.665 1.58 ;
        RECT 30.165 0.22 30.325 1.58 ;
        RECT 37.315 0.22 37.475 0.65 ;
        RECT 39.87 0.22 40.03 0.65 ;
        RECT 42.27 0.22 42.43 1.59 ;
        RECT 44.44 0.22 44.6 1.58 ;
        RECT 46.1 0.22 46.26 1.58 ;
        RECT 49.42 0.22 49.58 1.58 ;
        RECT 22.16 0.6 22.37 0.89 ;
        RECT 16.16 0.645 16.37 0.935 ;
        RECT 37.29 0.65 37.5 0.94 ;
        RECT 39.845 0.65 40.055 0.94 ;
        RECT 22.185 0.89 22.345 1.49 ;
        RECT 16.185 0.935 16.345 1.58 ;
        RECT 37.315 0.94 37.475 1.59 ;
        RECT 39.87 0.94 40.03 1.59 ;
    END
  END VSS
  OBS
    LAYER Metal1 DESIGNRULEWIDTH 0.26 ;
      RECT 0.155 0.64 38.86 0.785 ;
      RECT 39.38 0.64 51.265 0.785 ;
      RECT 0.155 0.785 38.835 1.745 ;
      RECT 39.405 0.785 51.265 0.845 ;
      RECT 39.405 0.845 41.26 0.98 ;
      RECT 41.78 0.845 51.265 0.98 ;
      RECT 39.405 0.98 41.235 1.435 ;
      RECT 41.805 0.98 51.265 3.475 ;
      RECT 38.835 1.435 38.86 1.905 ;
      RECT 39.38 1.435 41.235 1.63 ;
      RECT 39.38 1.63 41.26 1.905 ;
      RECT 41.78 1.63 41.805 1.905 ;
      RECT 0.155 1.745 4.25 2.455 ;
      RECT 4.87 1.745 7.61 2.455 ;
      RECT 8.23 1.745 10.97 2.455 ;
      RECT 11.59 1.745 13.37 2.455 ;
      RECT 13.99 1.745 38.835 2.455 ;
      RECT 39.405 1.905 41.235 3.475 ;
      RECT 0.155 2.455 38.835 3.675 ;
      RECT 38.835 2.555 38.86 3.025 ;
      RECT 39.38 2.555 39.405 3.025 ;
      RECT 41.235 2.555 41.26 2.825 ;
      RECT 41.78 2.555 41.805 2.825 ;
      RECT 39.405 3.475 41.26 3.615 ;
      RECT 41.78 3.475 51.265 3.615 ;
      RECT 39.405 3.615 51.265 3.675 ;
      RECT 0.155 3.675 38.86 4 ;
      RECT 39.38 3.675 51.265 4.29 ;
      RECT 0.155 4 39.38 4.29 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
      RECT 15.335 0.485 15.535 0.905 ;
      RECT 16.58 0.485 16.78 2.085 ;
      RECT 22.165 0.485 22.365 0.905 ;
      RECT 37.295 0.485 37.495 1.205 ;
      RECT 40.68 0.485 40.88 2.375 ;
      RECT 41.835 0.485 42.035 0.905 ;
      RECT 16.165 0.645 16.58 2.085 ;
      RECT 39.85 0.65 40.05 0.905 ;
      RECT 13.995 0.905 14.195 1.955 ;
      RECT 15.335 0.905 16.165 2.085 ;
      RECT 17.92 0.905 18.12 2.245 ;
      RECT 20.41 0.905 20.61 1.06 ;
      RECT 21.75 0.905 22.78 1.06 ;
      RECT 23.505 0.905 23.705 1.625 ;
      RECT 26.825 0.905 27.025 1.705 ;
      RECT 34.295 0.905 34.495 1.625 ;
      RECT 35.955 0.905 36.155 1.625 ;
      RECT 38.125 0.905 38.325 1.955 ;
      RECT 39.43 0.905 40.68 2.245 ;
      RECT 40.88 0.905 41.21 2.375 ;
      RECT 41.83 0.905 42.035 2.245 ;
      RECT 43.08 0.905 43.28 2.375 ;
      RECT 46.91 0.905 47.11 1.955 ;
      RECT 48.57 0.905 48.77 2.455 ;
      RECT 50.23 0.905 50.43 1.955 ;
      RECT 2.65 0.965 2.85 1.955 ;
      RECT 5.705 0.965 5.905 1.955 ;
      RECT 9.065 0.965 9.265 1.955 ;
      RECT 12.425 0.965 12.625 1.685 ;
      RECT 24.335 0.965 24.535 1.685 ;
      RECT 25.165 0.965 25.365 1.705 ;
      RECT 25.995 0.965 26.195 1.685 ;
      RECT 29.315 0.965 29.515 1.685 ;
      RECT 31.805 0.965 32.005 1.955 ;
      RECT 32.635 0.965 32.835 1.955 ;
      RECT 33.465 0.965 33.665 3.305 ;
      RECT 35.125 0.965 35.325 3.715 ;
      RECT 47.74 0.965 47.94 1.955 ;
      RECT 51.06 0.965 51.26 2.455 ;
      RECT 17.505 1.06 17.705 4.555 ;
      RECT 17.705 1.06 17.92 2.245 ;
      RECT 20.41 1.06 22.995 1.205 ;
      RECT 22.995 1.06 23.505 1.625 ;
      RECT 20.41 1.205 21.025 2.245 ;
      RECT 21.025 1.205 21.95 1.995 ;
      RECT 22.58 1.205 22.995 1.995 ;
      RECT 10.35 1.325 10.55 2.245 ;
      RECT 11.595 1.325 11.795 3.495 ;
      RECT 36.155 1.325 36.665 1.625 ;
      RECT 42.665 1.325 43.08 2.375 ;
      RECT 22.995 1.625 23.195 3.295 ;
      RECT 36.465 1.625 36.665 2.375 ;
      RECT 23.92 1.705 24.12 3.295 ;
      RECT 24.75 1.705 25.58 2.035 ;
      RECT 25.58 1.705 25.78 2.875 ;
      RECT 26.41 1.705 26.61 3.295 ;
      RECT 26.61 1.705 27.025 2.375 ;
      RECT 28.9 1.705 29.1 2.465 ;
      RECT 29.73 1.705 29.93 3.005 ;
      RECT 0.575 1.745 0.775 2.465 ;
      RECT 1.82 1.745 2.02 1.955 ;
      RECT 3.63 1.745 3.83 2.465 ;
      RECT 4.875 1.745 5.075 1.955 ;
      RECT 6.99 1.745 7.19 2.465 ;
      RECT 8.235 1.745 8.435 1.955 ;
      RECT 9.935 1.745 10.135 2.465 ;
      RECT 10.135 1.745 10.35 2.245 ;
      RECT 28.485 1.745 28.9 2.465 ;
      RECT 43.28 1.745 43.59 2.375 ;
      RECT 43.59 1.745 43.79 2.465 ;
      RECT 45.25 1.745 45.45 1.955 ;
      RECT 1.82 1.955 2.235 3.495 ;
      RECT 2.235 1.955 2.435 4.555 ;
      RECT 2.435 1.955 2.85 2.035 ;
      RECT 4.875 1.955 5.29 3.495 ;
      RECT 5.29 1.955 5.49 4.555 ;
      RECT 5.49 1.955 5.905 2.035 ;
      RECT 8.235 1.955 8.65 3.495 ;
      RECT 8.65 1.955 8.85 4.555 ;
      RECT 8.85 1.955 9.265 2.035 ;
      RECT 11.795 1.955 12.01 3.495 ;
      RECT 12.01 1.955 12.21 4.555 ;
      RECT 13.99 1.955 14.61 2.375 ;
      RECT 18.75 1.955 18.95 2.085 ;
      RECT 19.58 1.955 19.78 2.875 ;
      RECT 31.805 1.955 33.05 2.465 ;
      RECT 33.05 1.955 33.465 3.305 ;
      RECT 34.71 1.955 35.125 2.875 ;
      RECT 35.325 1.955 35.74 2.875 ;
      RECT 36.665 1.955 37.08 2.375 ;
      RECT 37.71 1.955 37.91 3.715 ;
      RECT 37.91 1.955 38.325 2.375 ;
      RECT 43.79 1.955 44.005 2.465 ;
      RECT 44.005 1.955 44.205 2.675 ;
      RECT 44.835 1.955 45.665 2.465 ;
      RECT 45.665 1.955 45.865 2.675 ;
      RECT 46.91 1.955 48.57 2.455 ;
      RECT 50.23 1.955 50.645 3.495 ;
      RECT 50.645 1.955 51.06 2.455 ;
      RECT 21.025 1.995 21.535 2.875 ;
      RECT 24.75 2.035 24.95 2.875 ;
      RECT 0.16 2.085 0.36 2.805 ;
      RECT 0.36 2.085 0.575 2.465 ;
      RECT 3.215 2.085 3.415 2.875 ;
      RECT 3.415 2.085 3.63 2.465 ;
      RECT 6.575 2.085 6.775 3.295 ;
      RECT 6.775 2.085 6.99 2.465 ;
      RECT 15.335 2.085 17.505 2.245 ;
      RECT 18.75 2.085 19.58 2.875 ;
      RECT 15.335 2.245 15.535 2.375 ;
      RECT 16.165 2.245 16.365 3.715 ;
      RECT 16.995 2.245 17.505 2.875 ;
      RECT 20.825 2.245 21.025 4.555 ;
      RECT 39.43 2.245 40.05 2.375 ;
      RECT 14.41 2.375 14.61 4.555 ;
      RECT 36.88 2.375 37.08 2.875 ;
      RECT 39.435 2.375 40.05 2.455 ;
      RECT 42.665 2.375 42.865 3.715 ;
      RECT 39.435 2.455 39.635 3.185 ;
      RECT 46.91 2.455 47.325 3.495 ;
      RECT 47.325 2.455 47.525 4.555 ;
      RECT 48.155 2.455 48.355 4.555 ;
      RECT 48.355 2.455 48.77 3.495 ;
      RECT 50.645 2.455 50.845 4.555 ;
      RECT 27.24 2.465 27.44 4.555 ;
      RECT 28.07 2.465 28.9 3.295 ;
      RECT 28.9 2.465 29.1 4.555 ;
      RECT 30.56 2.465 30.76 3.005 ;
      RECT 31.39 2.465 33.05 2.875 ;
      RECT 33.665 2.465 34.08 3.305 ;
      RECT 44.835 2.465 45.035 2.675 ;
      RECT 19.165 2.875 19.365 4.555 ;
      RECT 31.39 2.875 32.22 3.305 ;
      RECT 32.22 2.875 32.42 3.715 ;
      RECT 29.73 3.005 31.39 3.305 ;
      RECT 34.08 3.005 34.495 3.725 ;
      RECT 35.955 3.105 36.155 3.825 ;
      RECT 28.07 3.295 28.27 4.555 ;
      RECT 29.73 3.305 31.59 3.725 ;
      RECT 33.05 3.305 33.25 3.715 ;
      RECT 33.88 3.305 34.08 4.555 ;
      RECT 18.335 3.505 18.535 4.225 ;
      RECT 19.995 3.505 20.195 4.225 ;
      RECT 29.73 3.725 29.93 4.555 ;
      RECT 30.56 3.725 31.39 4.1 ;
      RECT 31.39 3.725 31.59 4.555 ;
      RECT 42.25 3.81 42.45 4.53 ;
      RECT 30.56 4.1 30.76 4.555 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.29 ;
      RECT 15.29 0.53 16.825 0.95 ;
      RECT 21.905 0.53 22.625 0.95 ;
      RECT 23.46 0.53 37.54 0.73 ;
      RECT 38.975 0.53 42.08 0.95 ;
      RECT 23.46 0.73 36.2 1.15 ;
      RECT 13.95 0.95 22.825 1.15 ;
      RECT 38.08 0.95 43.325 1.15 ;
      RECT 46.865 0.95 50.475 1.15 ;
      RECT 24.29 1.15 29.56 1.79 ;
      RECT 38.08 1.15 42.91 1.37 ;
      RECT 10.305 1.37 12.67 1.79 ;
      RECT 36.42 1.37 42.91 1.57 ;
      RECT 38.015 1.57 42.91 1.79 ;
      RECT 0.53 1.79 2.895 2.21 ;
      RECT 3.585 1.79 5.95 2.21 ;
      RECT 6.945 1.79 21.29 1.99 ;
      RECT 21.29 1.79 22.465 2.21 ;
      RECT 23.46 1.79 36.2 2.21 ;
      RECT 38.015 1.79 43.96 1.99 ;
      RECT 43.96 1.79 45.495 2.41 ;
      RECT 6.945 1.99 10.945 2.41 ;
      RECT 38.015 1.99 42.91 2.41 ;
      RECT 0.115 2.21 6.945 2.41 ;
      RECT 21.29 2.21 38.015 2.41 ;
      RECT 45.495 2.21 51.305 2.41 ;
      RECT 3.17 2.41 10.945 2.63 ;
      RECT 21.29 2.41 27.735 3.47 ;
      RECT 30.1 2.41 34.125 4.31 ;
      RECT 34.125 2.41 42.91 4.09 ;
      RECT 3.17 2.63 13.825 2.83 ;
      RECT 16.95 2.63 19.825 2.83 ;
      RECT 6.53 2.83 13.825 3.05 ;
      RECT 6.53 3.05 16.12 3.25 ;
      RECT 16.12 3.05 16.705 3.47 ;
      RECT 16.12 3.47 27.735 3.67 ;
      RECT 18.29 3.67 20.24 4.31 ;
      RECT 1.975 4.31 2.695 4.51 ;
      RECT 5.03 4.31 5.75 4.51 ;
      RECT 8.39 4.31 9.11 4.51 ;
      RECT 11.75 4.31 12.47 4.51 ;
      RECT 13.32 4.31 14.87 4.51 ;
      RECT 17.46 4.31 34.125 4.51 ;
      RECT 47.065 4.31 48.615 4.51 ;
      RECT 50.385 4.31 51.105 4.51 ;
    LAYER Metal4 DESIGNRULEWIDTH 0.29 ;
      RECT 2.19 0.485 50.89 4.51 ;
    LAYER Metal5 ;
      RECT 9.24 0.12 42.6 4.92 ;
    LAYER TopMetal1 ;
      RECT 9.96 0.84 41.88 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
