# written by python -m ovtl.lef from build/gds/ovtl_crtl_maj3.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_maj3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_maj3 0 0 ;
  SIZE 64.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 1.925 4.21 2.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.67 1.925 10.93 2.275 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.39 1.925 17.65 2.275 ;
    END
  END C
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 9.2200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 24.11 1.925 24.37 2.275 ;
      LAYER Metal2 ;
        RECT 24.14 1.955 24.34 4.555 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9165 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 52 0.64 52.16 0.965 ;
        RECT 51.975 0.965 52.185 1.255 ;
        RECT 52 1.255 52.16 2.085 ;
        RECT 51.975 2.085 52.185 2.375 ;
        RECT 52 2.375 52.16 3.205 ;
        RECT 51.975 3.205 52.185 3.495 ;
        RECT 52 3.495 52.16 3.82 ;
      LAYER Metal2 ;
        RECT 51.98 1.745 52.18 2.465 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9165 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 54.4 1.025 54.56 1.16 ;
        RECT 54.375 1.16 54.585 1.45 ;
        RECT 54.4 1.45 54.56 2.085 ;
        RECT 54.375 2.085 54.585 2.375 ;
        RECT 54.4 2.375 54.56 3.005 ;
        RECT 54.375 3.005 54.585 3.295 ;
        RECT 54.4 3.295 54.56 3.435 ;
      LAYER Metal2 ;
        RECT 54.38 0.905 54.58 2.375 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.375 1.925 1.635 2.275 ;
        RECT 59.425 1.925 59.685 2.275 ;
        RECT 61.915 1.925 62.175 2.275 ;
        RECT 62.745 1.925 63.005 2.275 ;
        RECT 1.425 2.275 1.585 4.82 ;
        RECT 59.475 2.275 59.635 4.82 ;
        RECT 61.965 2.275 62.125 4.82 ;
        RECT 62.795 2.275 62.955 4.82 ;
        RECT 40.915 2.87 41.075 4.82 ;
        RECT 44.235 2.87 44.395 3.81 ;
        RECT 52.83 2.87 52.99 4.82 ;
        RECT 55.23 2.87 55.39 3.81 ;
        RECT 1.01 2.88 1.17 4.82 ;
        RECT 2.67 2.88 2.83 4.82 ;
        RECT 7.925 2.88 8.085 4.82 ;
        RECT 9.585 2.88 9.745 4.82 ;
        RECT 14.645 2.88 14.805 4.82 ;
        RECT 16.305 2.88 16.465 4.82 ;
        RECT 21.365 2.88 21.525 4.82 ;
        RECT 23.025 2.88 23.185 4.82 ;
        RECT 50.555 2.88 50.715 4.82 ;
        RECT 59.06 2.88 59.22 4.82 ;
        RECT 60.72 2.88 60.88 4.82 ;
        RECT 62.38 2.88 62.54 4.82 ;
        RECT 64.04 2.88 64.2 4.82 ;
        RECT 3.585 2.95 3.745 4.82 ;
        RECT 6.585 2.95 6.745 4.82 ;
        RECT 10.305 2.95 10.465 4.82 ;
        RECT 13.305 2.95 13.465 4.82 ;
        RECT 17.025 2.95 17.185 4.82 ;
        RECT 20.025 2.95 20.185 4.82 ;
        RECT 45.895 2.97 46.055 4.82 ;
        RECT 48.385 2.97 48.545 4.82 ;
        RECT 23.745 3.01 23.905 4.82 ;
        RECT 25.405 3.01 25.565 4.82 ;
        RECT 26.745 3.01 26.905 4.82 ;
        RECT 28.915 3.01 29.075 4.82 ;
        RECT 30.255 3.01 30.415 4.82 ;
        RECT 30.765 3.01 30.925 4.82 ;
        RECT 34.085 3.01 34.245 4.82 ;
        RECT 57.4 3.01 57.56 4.82 ;
        RECT 44.21 3.81 44.42 4.1 ;
        RECT 55.205 3.81 55.415 4.1 ;
        RECT 44.235 4.1 44.395 4.82 ;
        RECT 55.23 4.1 55.39 4.82 ;
        RECT 0 4.82 64.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 64.8 0.22 ;
        RECT 1.01 0.22 1.17 1.58 ;
        RECT 3.585 0.22 3.745 1.49 ;
        RECT 6.585 0.22 6.745 1.49 ;
        RECT 7.925 0.22 8.085 1.58 ;
        RECT 10.305 0.22 10.465 1.49 ;
        RECT 13.305 0.22 13.465 1.49 ;
        RECT 14.645 0.22 14.805 1.58 ;
        RECT 17.025 0.22 17.185 1.49 ;
        RECT 20.025 0.22 20.185 1.49 ;
        RECT 21.365 0.22 21.525 1.58 ;
        RECT 23.745 0.22 23.905 1.58 ;
        RECT 25.405 0.22 25.565 1.58 ;
        RECT 26.745 0.22 26.905 1.58 ;
        RECT 28.915 0.22 29.075 1.58 ;
        RECT 30.255 0.22 30.415 0.645 ;
        RECT 31.595 0.22 31.755 1.49 ;
        RECT 33.255 0.22 33.415 1.49 ;
        RECT 35.425 0.22 35.585 0.6 ;
        RECT 41.745 0.22 41.905 1.58 ;
        RECT 43.405 0.22 43.565 1.58 ;
        RECT 50.555 0.22 50.715 0.65 ;
        RECT 52.83 0.22 52.99 0.65 ;
        RECT 55.23 0.22 55.39 1.59 ;
        RECT 57.4 0.22 57.56 1.58 ;
        RECT 59.06 0.22 59.22 1.58 ;
        RECT 62.38 0.22 62.54 1.58 ;
        RECT 35.4 0.6 35.61 0.89 ;
        RECT 30.23 0.645 30.44 0.935 ;
        RECT 50.53 0.65 50.74 0.94 ;
        RECT 52.805 0.65 53.015 0.94 ;
        RECT 35.425 0.89 35.585 1.49 ;
        RECT 30.255 0.935 30.415 1.58 ;
        RECT 50.555 0.94 50.715 1.59 ;
        RECT 52.83 0.94 52.99 1.59 ;
    END
  END VSS
  OBS
    LAYER Metal1 DESIGNRULEWIDTH 0.26 ;
      RECT 0.155 0.64 24.55 1.745 ;
      RECT 24.55 0.64 51.82 0.785 ;
      RECT 52.34 0.64 64.225 0.785 ;
      RECT 24.55 0.785 51.795 2.455 ;
      RECT 52.365 0.785 64.225 0.845 ;
      RECT 52.365 0.845 54.22 0.98 ;
      RECT 54.74 0.845 64.225 0.98 ;
      RECT 52.365 0.98 54.195 1.435 ;
      RECT 54.765 0.98 64.225 3.475 ;
      RECT 51.795 1.435 51.82 1.905 ;
      RECT 52.34 1.435 54.195 1.63 ;
      RECT 52.34 1.63 54.22 1.905 ;
      RECT 54.74 1.63 54.765 1.905 ;
      RECT 0.155 1.745 3.77 2.455 ;
      RECT 4.39 1.745 10.49 2.455 ;
      RECT 11.11 1.745 17.21 2.455 ;
      RECT 17.83 1.745 23.93 2.455 ;
      RECT 52.365 1.905 54.195 3.475 ;
      RECT 0.155 2.455 51.795 3.675 ;
      RECT 51.795 2.555 51.82 3.025 ;
      RECT 52.34 2.555 52.365 3.025 ;
      RECT 54.195 2.555 54.22 2.825 ;
      RECT 54.74 2.555 54.765 2.825 ;
      RECT 52.365 3.475 54.22 3.615 ;
      RECT 54.74 3.475 64.225 3.615 ;
      RECT 52.365 3.615 64.225 3.675 ;
      RECT 0.155 3.675 51.82 4 ;
      RECT 52.34 3.675 64.225 4.29 ;
      RECT 0.155 4 52.34 4.29 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
      RECT 4.81 0.485 5.01 2.085 ;
      RECT 11.53 0.485 11.73 1.745 ;
      RECT 18.25 0.485 18.45 2.085 ;
      RECT 28.065 0.485 28.265 1.955 ;
      RECT 29.82 0.485 30.02 2.085 ;
      RECT 50.535 0.485 50.735 1.205 ;
      RECT 35.405 0.6 35.605 1.32 ;
      RECT 30.02 0.645 30.435 2.085 ;
      RECT 52.81 0.65 53.01 0.905 ;
      RECT 25.895 0.905 26.095 2.375 ;
      RECT 27.14 0.905 27.34 1.325 ;
      RECT 36.745 0.905 36.945 1.625 ;
      RECT 40.065 0.905 40.265 1.705 ;
      RECT 47.535 0.905 47.735 1.625 ;
      RECT 49.195 0.905 49.395 1.625 ;
      RECT 51.365 0.905 51.565 1.745 ;
      RECT 52.395 0.905 53.425 1.745 ;
      RECT 56.04 0.905 56.24 2.085 ;
      RECT 2.65 0.965 2.85 1.955 ;
      RECT 9.565 0.965 9.765 1.685 ;
      RECT 16.285 0.965 16.485 3.295 ;
      RECT 23.005 0.965 23.205 1.685 ;
      RECT 37.575 0.965 37.775 1.685 ;
      RECT 38.405 0.965 38.605 1.705 ;
      RECT 39.235 0.965 39.435 1.685 ;
      RECT 42.555 0.965 42.755 1.685 ;
      RECT 45.045 0.965 45.245 1.955 ;
      RECT 45.875 0.965 46.075 1.955 ;
      RECT 46.705 0.965 46.905 3.305 ;
      RECT 48.365 0.965 48.565 3.715 ;
      RECT 60.7 0.965 60.9 1.955 ;
      RECT 64.02 0.965 64.22 1.955 ;
      RECT 30.435 1.06 30.745 3.715 ;
      RECT 30.745 1.06 30.945 4.555 ;
      RECT 34.065 1.06 34.265 4.555 ;
      RECT 34.265 1.06 34.775 2.875 ;
      RECT 36.235 1.06 36.435 3.295 ;
      RECT 36.435 1.06 36.745 1.625 ;
      RECT 7.49 1.325 7.69 2.245 ;
      RECT 8.735 1.325 8.935 3.495 ;
      RECT 12.455 1.325 12.655 1.745 ;
      RECT 15.04 1.325 15.24 2.245 ;
      RECT 18.45 1.325 18.865 2.085 ;
      RECT 19.59 1.325 19.79 2.245 ;
      RECT 20.93 1.325 21.13 2.245 ;
      RECT 22.175 1.325 22.375 3.495 ;
      RECT 27.14 1.325 27.555 2.245 ;
      RECT 27.555 1.325 28.065 2.375 ;
      RECT 31.99 1.325 32.19 2.085 ;
      RECT 32.82 1.325 33.02 2.085 ;
      RECT 49.395 1.325 49.905 1.625 ;
      RECT 55.625 1.325 56.04 2.085 ;
      RECT 49.705 1.625 49.905 2.375 ;
      RECT 34.775 1.705 35.19 2.425 ;
      RECT 35.82 1.705 36.235 2.425 ;
      RECT 37.16 1.705 37.36 3.295 ;
      RECT 37.99 1.705 38.82 2.035 ;
      RECT 38.82 1.705 39.02 2.875 ;
      RECT 39.65 1.705 39.85 3.295 ;
      RECT 39.85 1.705 40.265 2.375 ;
      RECT 42.14 1.705 42.34 2.465 ;
      RECT 42.97 1.705 43.17 3.005 ;
      RECT 0.575 1.745 0.775 2.465 ;
      RECT 1.82 1.745 2.02 1.955 ;
      RECT 5.735 1.745 5.935 2.465 ;
      RECT 8.32 1.745 8.735 2.465 ;
      RECT 11.53 1.745 12.87 2.375 ;
      RECT 12.87 1.745 13.07 2.465 ;
      RECT 13.795 1.745 13.995 2.465 ;
      RECT 24.555 1.745 24.755 1.955 ;
      RECT 26.095 1.745 26.31 2.375 ;
      RECT 26.31 1.745 26.51 2.465 ;
      RECT 30.945 1.745 31.36 2.465 ;
      RECT 33.65 1.745 34.065 2.465 ;
      RECT 41.725 1.745 42.14 2.465 ;
      RECT 51.365 1.745 51.77 2.375 ;
      RECT 52.39 1.745 53.64 2.245 ;
      RECT 53.64 1.745 53.84 2.465 ;
      RECT 53.84 1.745 54.17 2.375 ;
      RECT 54.79 1.745 54.995 2.375 ;
      RECT 56.965 1.745 57.165 2.465 ;
      RECT 57.795 1.745 57.995 2.085 ;
      RECT 58.625 1.745 58.825 2.465 ;
      RECT 59.87 1.745 60.07 1.955 ;
      RECT 61.53 1.745 61.73 2.035 ;
      RECT 63.19 1.745 63.39 1.955 ;
      RECT 1.82 1.955 2.235 3.495 ;
      RECT 2.235 1.955 2.435 4.555 ;
      RECT 2.435 1.955 2.85 2.035 ;
      RECT 5.935 1.955 6.15 2.465 ;
      RECT 6.15 1.955 6.35 2.875 ;
      RECT 8.935 1.955 9.15 3.495 ;
      RECT 9.15 1.955 9.35 4.555 ;
      RECT 13.995 1.955 14.21 2.465 ;
      RECT 14.21 1.955 14.41 3.295 ;
      RECT 15.87 1.955 16.07 4.555 ;
      RECT 16.07 1.955 16.285 3.295 ;
      RECT 21.76 1.955 22.175 2.675 ;
      RECT 22.375 1.955 22.59 3.495 ;
      RECT 22.59 1.955 22.79 4.555 ;
      RECT 24.55 1.955 25.17 2.465 ;
      RECT 28.065 1.955 28.48 2.375 ;
      RECT 28.48 1.955 28.68 4.555 ;
      RECT 45.045 1.955 46.29 2.465 ;
      RECT 46.29 1.955 46.705 3.305 ;
      RECT 47.95 1.955 48.365 2.875 ;
      RECT 48.565 1.955 48.98 2.875 ;
      RECT 49.905 1.955 50.32 2.375 ;
      RECT 50.95 1.955 51.365 2.375 ;
      RECT 59.87 1.955 61.53 2.035 ;
      RECT 63.19 1.955 63.605 3.495 ;
      RECT 63.605 1.955 63.805 4.555 ;
      RECT 63.805 1.955 64.22 2.035 ;
      RECT 37.99 2.035 38.19 2.875 ;
      RECT 59.87 2.035 60.285 3.495 ;
      RECT 60.285 2.035 60.485 4.555 ;
      RECT 61.115 2.035 61.315 4.555 ;
      RECT 61.315 2.035 61.73 3.495 ;
      RECT 0.16 2.085 0.36 2.805 ;
      RECT 0.36 2.085 0.575 2.465 ;
      RECT 4.81 2.085 5.735 2.465 ;
      RECT 7.075 2.085 7.49 2.245 ;
      RECT 18.25 2.085 19.175 2.375 ;
      RECT 19.175 2.085 19.59 2.245 ;
      RECT 20.515 2.085 20.93 2.245 ;
      RECT 29.405 2.085 30.435 2.245 ;
      RECT 31.99 2.085 33.02 2.245 ;
      RECT 55.625 2.085 56.55 2.375 ;
      RECT 56.55 2.085 56.75 2.805 ;
      RECT 56.75 2.085 56.965 2.465 ;
      RECT 57.795 2.085 58.625 2.465 ;
      RECT 7.075 2.245 7.275 2.875 ;
      RECT 19.175 2.245 19.375 2.805 ;
      RECT 20.515 2.245 20.715 2.875 ;
      RECT 29.405 2.245 29.605 4.135 ;
      RECT 30.235 2.245 30.435 3.715 ;
      RECT 32.405 2.245 32.605 4.555 ;
      RECT 52.39 2.245 53.01 2.455 ;
      RECT 11.53 2.375 12.145 2.465 ;
      RECT 18.25 2.375 18.45 4.135 ;
      RECT 50.12 2.375 50.32 2.875 ;
      RECT 50.95 2.375 51.15 3.715 ;
      RECT 54.795 2.375 54.995 2.465 ;
      RECT 55.625 2.375 55.825 3.715 ;
      RECT 52.39 2.455 52.595 2.465 ;
      RECT 4.81 2.465 5.425 2.875 ;
      RECT 11.53 2.465 11.73 4.135 ;
      RECT 24.97 2.465 25.17 4.555 ;
      RECT 40.48 2.465 40.68 4.555 ;
      RECT 41.31 2.465 42.14 3.295 ;
      RECT 42.14 2.465 42.34 4.555 ;
      RECT 43.8 2.465 44 3.005 ;
      RECT 44.63 2.465 46.29 2.875 ;
      RECT 46.905 2.465 47.32 3.305 ;
      RECT 52.395 2.465 52.595 3.185 ;
      RECT 58.21 2.465 58.41 2.805 ;
      RECT 4.81 2.875 5.01 4.135 ;
      RECT 44.63 2.875 45.46 3.305 ;
      RECT 45.46 2.875 45.66 3.715 ;
      RECT 15.455 3.005 15.87 3.725 ;
      RECT 42.97 3.005 44.63 3.305 ;
      RECT 47.32 3.005 47.735 3.725 ;
      RECT 49.195 3.105 49.395 3.825 ;
      RECT 41.31 3.295 41.51 4.555 ;
      RECT 42.97 3.305 44.83 3.725 ;
      RECT 46.29 3.305 46.49 3.715 ;
      RECT 47.12 3.305 47.32 4.555 ;
      RECT 31.575 3.505 31.775 4.225 ;
      RECT 33.235 3.505 33.435 4.225 ;
      RECT 42.97 3.725 43.17 4.555 ;
      RECT 43.8 3.725 44.63 4.1 ;
      RECT 44.63 3.725 44.83 4.555 ;
      RECT 55.21 3.81 55.41 4.53 ;
      RECT 43.8 4.1 44 4.555 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.29 ;
      RECT 4.55 0.53 5.27 0.73 ;
      RECT 11.27 0.53 11.99 0.73 ;
      RECT 17.99 0.53 18.71 0.73 ;
      RECT 27.805 0.53 28.525 0.73 ;
      RECT 29.56 0.53 30.28 0.73 ;
      RECT 36.7 0.53 50.78 0.73 ;
      RECT 36.7 0.73 49.44 1.15 ;
      RECT 25.85 0.95 27.385 1.15 ;
      RECT 35.36 0.95 36.08 1.15 ;
      RECT 51.32 0.95 56.285 1.15 ;
      RECT 37.53 1.15 42.8 1.79 ;
      RECT 51.32 1.15 55.87 1.37 ;
      RECT 7.445 1.37 9.81 1.57 ;
      RECT 12.41 1.37 15.285 1.57 ;
      RECT 18.62 1.37 19.835 1.79 ;
      RECT 20.885 1.37 23.25 1.57 ;
      RECT 27.51 1.37 33.065 1.79 ;
      RECT 49.66 1.37 55.87 1.57 ;
      RECT 7.445 1.57 8.565 2.21 ;
      RECT 12.41 1.57 13.115 2.21 ;
      RECT 13.75 1.57 15.285 1.79 ;
      RECT 20.885 1.57 22.945 1.99 ;
      RECT 51.935 1.57 55.04 2.21 ;
      RECT 0.53 1.79 2.895 2.21 ;
      RECT 5.69 1.79 7.445 2.21 ;
      RECT 11.9 1.79 12.41 2.21 ;
      RECT 13.75 1.79 20.885 1.99 ;
      RECT 24.51 1.79 36.065 1.99 ;
      RECT 36.7 1.79 49.44 2.21 ;
      RECT 56.92 1.79 64.265 1.99 ;
      RECT 13.75 1.99 17.185 2.63 ;
      RECT 19.13 1.99 22.005 2.63 ;
      RECT 30.345 1.99 36.065 2.21 ;
      RECT 56.92 1.99 57.01 2.41 ;
      RECT 57.95 1.99 58.67 2.41 ;
      RECT 0.115 2.21 13.75 2.41 ;
      RECT 30.345 2.21 56.92 2.41 ;
      RECT 5.18 2.41 6.395 2.83 ;
      RECT 7.03 2.41 13.75 2.63 ;
      RECT 30.345 2.41 39.895 3.47 ;
      RECT 43.34 2.41 47.365 4.31 ;
      RECT 47.365 2.41 55.87 4.09 ;
      RECT 7.03 2.63 28.705 2.83 ;
      RECT 14.165 2.83 16.53 3.25 ;
      RECT 30.19 3.47 39.895 3.67 ;
      RECT 31.53 3.67 33.48 4.31 ;
      RECT 4.55 3.89 5.27 4.09 ;
      RECT 11.27 3.89 11.99 4.09 ;
      RECT 17.99 3.89 18.71 4.09 ;
      RECT 29.145 3.89 29.865 4.09 ;
      RECT 1.975 4.31 2.695 4.51 ;
      RECT 8.89 4.31 9.61 4.51 ;
      RECT 15.61 4.31 16.33 4.51 ;
      RECT 22.33 4.31 23.05 4.51 ;
      RECT 23.88 4.31 25.43 4.51 ;
      RECT 28.22 4.31 28.94 4.51 ;
      RECT 30.7 4.31 47.365 4.51 ;
      RECT 60.025 4.31 61.575 4.51 ;
      RECT 63.345 4.31 64.065 4.51 ;
    LAYER Metal4 DESIGNRULEWIDTH 0.29 ;
      RECT 2.19 0.53 63.85 4.51 ;
    LAYER Metal5 ;
      RECT 15.48 0.12 48.84 4.92 ;
    LAYER TopMetal1 ;
      RECT 16.2 0.84 48.12 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
