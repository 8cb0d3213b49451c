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
      RECT 14.015 0.64 14.175 2.085 ;
      RECT 15.355 0.64 15.515 2.085 ;
      RECT 17.015 0.64 17.175 2.085 ;
      RECT 23.525 0.64 23.685 0.965 ;
      RECT 24.355 0.64 24.515 0.965 ;
      RECT 25.185 0.64 25.345 0.965 ;
      RECT 26.015 0.64 26.175 0.965 ;
      RECT 26.845 0.64 27.005 2.085 ;
      RECT 29.335 0.64 29.495 0.965 ;
      RECT 31.825 0.64 31.985 0.965 ;
      RECT 32.655 0.64 32.815 0.965 ;
      RECT 33.485 0.64 33.645 0.965 ;
      RECT 34.315 0.64 34.475 0.965 ;
      RECT 35.145 0.64 35.305 0.965 ;
      RECT 35.975 0.64 36.135 0.965 ;
      RECT 43.1 0.64 43.26 0.965 ;
      RECT 43.61 0.64 43.77 2.085 ;
      RECT 45.27 0.64 45.43 2.085 ;
      RECT 46.93 0.64 47.09 0.965 ;
      RECT 47.76 0.64 47.92 0.965 ;
      RECT 48.59 0.64 48.75 0.965 ;
      RECT 50.25 0.64 50.41 0.965 ;
      RECT 51.08 0.64 51.24 0.965 ;
      RECT 17.525 0.925 17.685 1.06 ;
      RECT 19.185 0.925 19.345 2.085 ;
      RECT 20.845 0.925 21.005 1.06 ;
      RECT 21.355 0.925 21.515 1.06 ;
      RECT 23.015 0.925 23.175 1.06 ;
      RECT 2.645 0.965 2.855 1.255 ;
      RECT 5.7 0.965 5.91 1.255 ;
      RECT 9.06 0.965 9.27 1.255 ;
      RECT 12.42 0.965 12.63 1.255 ;
      RECT 23.5 0.965 23.71 1.255 ;
      RECT 24.33 0.965 24.54 1.255 ;
      RECT 25.16 0.965 25.37 1.255 ;
      RECT 25.99 0.965 26.2 1.255 ;
      RECT 29.31 0.965 29.52 1.255 ;
      RECT 31.8 0.965 32.01 1.255 ;
      RECT 32.63 0.965 32.84 1.255 ;
      RECT 33.46 0.965 33.67 1.255 ;
      RECT 34.29 0.965 34.5 1.255 ;
      RECT 35.12 0.965 35.33 1.255 ;
      RECT 35.95 0.965 36.16 1.255 ;
      RECT 43.075 0.965 43.285 1.255 ;
      RECT 46.905 0.965 47.115 1.255 ;
      RECT 47.735 0.965 47.945 1.255 ;
      RECT 48.565 0.965 48.775 1.255 ;
      RECT 50.225 0.965 50.435 1.255 ;
      RECT 51.055 0.965 51.265 1.255 ;
      RECT 36.485 1.025 36.645 2.085 ;
      RECT 38.145 1.025 38.305 2.085 ;
      RECT 40.7 1.025 40.86 1.16 ;
      RECT 17.5 1.06 17.71 1.35 ;
      RECT 20.82 1.06 21.03 1.35 ;
      RECT 21.33 1.06 21.54 1.35 ;
      RECT 22.99 1.06 23.2 1.35 ;
      RECT 40.675 1.16 40.885 1.45 ;
      RECT 2.67 1.255 2.83 1.58 ;
      RECT 5.725 1.255 5.885 1.58 ;
      RECT 9.085 1.255 9.245 1.58 ;
      RECT 12.445 1.255 12.605 1.58 ;
      RECT 23.525 1.255 23.685 1.58 ;
      RECT 24.355 1.255 24.515 1.58 ;
      RECT 25.185 1.255 25.345 1.58 ;
      RECT 26.015 1.255 26.175 1.58 ;
      RECT 29.335 1.255 29.495 1.58 ;
      RECT 31.825 1.255 31.985 1.58 ;
      RECT 32.655 1.255 32.815 1.58 ;
      RECT 33.485 1.255 33.645 1.58 ;
      RECT 34.315 1.255 34.475 1.58 ;
      RECT 35.145 1.255 35.305 1.58 ;
      RECT 35.975 1.255 36.135 1.58 ;
      RECT 43.1 1.255 43.26 2.085 ;
      RECT 46.93 1.255 47.09 1.58 ;
      RECT 47.76 1.255 47.92 1.58 ;
      RECT 48.59 1.255 48.75 1.58 ;
      RECT 50.25 1.255 50.41 1.58 ;
      RECT 51.08 1.255 51.24 1.58 ;
      RECT 17.525 1.35 17.685 1.49 ;
      RECT 20.845 1.35 21.005 1.49 ;
      RECT 21.355 1.35 21.515 1.49 ;
      RECT 23.015 1.35 23.175 1.49 ;
      RECT 40.7 1.45 40.86 2.085 ;
      RECT 21.72 1.675 21.98 2.025 ;
      RECT 22.55 1.675 22.81 2.025 ;
      RECT 23.89 1.675 24.15 2.025 ;
      RECT 24.72 1.675 24.98 2.025 ;
      RECT 25.55 1.675 25.81 2.025 ;
      RECT 26.38 1.675 26.64 2.025 ;
      RECT 28.87 1.675 29.13 2.025 ;
      RECT 29.7 1.675 29.96 2.025 ;
      RECT 39.405 1.675 39.665 2.025 ;
      RECT 42.635 1.675 42.895 2.025 ;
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
      RECT 17.89 1.925 18.15 2.275 ;
      RECT 18.72 1.925 18.98 2.275 ;
      RECT 19.55 1.925 19.81 2.275 ;
      RECT 20.38 1.925 20.64 2.275 ;
      RECT 32.19 1.925 32.45 2.275 ;
      RECT 33.02 1.925 33.28 2.275 ;
      RECT 34.68 1.925 34.94 2.275 ;
      RECT 35.51 1.925 35.77 2.275 ;
      RECT 36.85 1.925 37.11 2.275 ;
      RECT 37.68 1.925 37.94 2.275 ;
      RECT 40.235 1.925 40.495 2.275 ;
      RECT 41.805 1.925 42.065 2.275 ;
      RECT 43.975 1.925 44.235 2.275 ;
      RECT 44.805 1.925 45.065 2.275 ;
      RECT 45.635 1.925 45.895 2.275 ;
      RECT 47.295 1.925 47.555 2.275 ;
      RECT 48.125 1.925 48.385 2.275 ;
      RECT 50.615 1.925 50.875 2.275 ;
      RECT 0.155 2.085 0.365 2.375 ;
      RECT 3.21 2.085 3.42 2.375 ;
      RECT 6.57 2.085 6.78 2.375 ;
      RECT 9.93 2.085 10.14 2.375 ;
      RECT 13.99 2.085 14.2 2.375 ;
      RECT 15.33 2.085 15.54 2.375 ;
      RECT 16.99 2.085 17.2 2.375 ;
      RECT 19.16 2.085 19.37 2.375 ;
      RECT 26.82 2.085 27.03 2.375 ;
      RECT 36.46 2.085 36.67 2.375 ;
      RECT 38.12 2.085 38.33 2.375 ;
      RECT 40.675 2.085 40.885 2.375 ;
      RECT 43.075 2.085 43.285 2.375 ;
      RECT 43.585 2.085 43.795 2.375 ;
      RECT 45.245 2.085 45.455 2.375 ;
      RECT 0.18 2.375 0.34 4.29 ;
      RECT 3.235 2.375 3.395 4.29 ;
      RECT 6.595 2.375 6.755 4.29 ;
      RECT 9.955 2.375 10.115 4.29 ;
      RECT 14.015 2.375 14.175 4.29 ;
      RECT 15.355 2.375 15.515 4.29 ;
      RECT 17.015 2.375 17.175 4.29 ;
      RECT 19.185 2.375 19.345 4.29 ;
      RECT 26.845 2.375 27.005 3.435 ;
      RECT 36.485 2.375 36.645 3.82 ;
      RECT 38.145 2.375 38.305 3.82 ;
      RECT 40.7 2.375 40.86 3.005 ;
      RECT 43.1 2.375 43.26 3.205 ;
      RECT 43.61 2.375 43.77 4.29 ;
      RECT 45.27 2.375 45.43 4.29 ;
      RECT 27.21 2.435 27.47 2.785 ;
      RECT 28.04 2.435 28.3 2.785 ;
      RECT 30.53 2.435 30.79 2.785 ;
      RECT 31.36 2.435 31.62 2.785 ;
      RECT 33.85 2.435 34.11 2.785 ;
      RECT 39.405 2.435 39.665 2.785 ;
      RECT 42.635 2.435 42.895 2.785 ;
      RECT 28.505 2.87 28.665 3.005 ;
      RECT 30.165 2.87 30.325 3.005 ;
      RECT 31.825 2.87 31.985 3.005 ;
      RECT 33.485 2.87 33.645 3.005 ;
      RECT 34.315 2.87 34.475 3.005 ;
      RECT 1.84 2.88 2 3.205 ;
      RECT 4.895 2.88 5.055 3.205 ;
      RECT 8.255 2.88 8.415 3.205 ;
      RECT 11.615 2.88 11.775 3.205 ;
      RECT 46.93 2.88 47.09 3.205 ;
      RECT 48.59 2.88 48.75 3.205 ;
      RECT 50.25 2.88 50.41 3.205 ;
      RECT 35.975 2.97 36.135 3.105 ;
      RECT 28.48 3.005 28.69 3.295 ;
      RECT 30.14 3.005 30.35 3.295 ;
      RECT 31.8 3.005 32.01 3.295 ;
      RECT 33.46 3.005 33.67 3.295 ;
      RECT 34.29 3.005 34.5 3.295 ;
      RECT 40.675 3.005 40.885 3.295 ;
      RECT 18.355 3.01 18.515 3.505 ;
      RECT 20.015 3.01 20.175 3.505 ;
      RECT 35.95 3.105 36.16 3.395 ;
      RECT 1.815 3.205 2.025 3.495 ;
      RECT 4.87 3.205 5.08 3.495 ;
      RECT 8.23 3.205 8.44 3.495 ;
      RECT 11.59 3.205 11.8 3.495 ;
      RECT 43.075 3.205 43.285 3.495 ;
      RECT 46.905 3.205 47.115 3.495 ;
      RECT 48.565 3.205 48.775 3.495 ;
      RECT 50.225 3.205 50.435 3.495 ;
      RECT 28.505 3.295 28.665 3.435 ;
      RECT 30.165 3.295 30.325 3.435 ;
      RECT 31.825 3.295 31.985 3.435 ;
      RECT 33.485 3.295 33.645 3.435 ;
      RECT 34.315 3.295 34.475 3.435 ;
      RECT 40.7 3.295 40.86 3.435 ;
      RECT 35.975 3.395 36.135 3.535 ;
      RECT 1.84 3.495 2 3.82 ;
      RECT 4.895 3.495 5.055 3.82 ;
      RECT 8.255 3.495 8.415 3.82 ;
      RECT 11.615 3.495 11.775 3.82 ;
      RECT 43.1 3.495 43.26 3.82 ;
      RECT 46.93 3.495 47.09 3.82 ;
      RECT 48.59 3.495 48.75 3.82 ;
      RECT 50.25 3.495 50.41 3.82 ;
      RECT 18.33 3.505 18.54 3.795 ;
      RECT 19.99 3.505 20.2 3.795 ;
      RECT 18.355 3.795 18.515 4.29 ;
      RECT 20.015 3.795 20.175 4.29 ;
    LAYER Metal2 ;
      RECT 15.335 0.485 15.535 2.375 ;
      RECT 16.58 0.485 16.78 2.245 ;
      RECT 22.165 0.485 22.365 1.205 ;
      RECT 37.295 0.485 37.495 1.205 ;
      RECT 39.02 0.485 39.22 2.375 ;
      RECT 40.68 0.485 40.88 2.375 ;
      RECT 41.835 0.485 42.035 2.245 ;
      RECT 16.165 0.645 16.365 3.715 ;
      RECT 39.85 0.65 40.05 2.455 ;
      RECT 13.995 0.905 14.195 2.375 ;
      RECT 15.75 0.905 15.95 2.245 ;
      RECT 17.92 0.905 18.12 2.245 ;
      RECT 20.41 0.905 20.61 2.245 ;
      RECT 21.75 0.905 21.95 1.995 ;
      RECT 22.58 0.905 22.78 1.995 ;
      RECT 23.505 0.905 23.705 1.625 ;
      RECT 26.825 0.905 27.025 2.375 ;
      RECT 34.295 0.905 34.495 1.625 ;
      RECT 35.955 0.905 36.155 1.625 ;
      RECT 38.125 0.905 38.325 2.375 ;
      RECT 39.435 0.905 39.635 1.995 ;
      RECT 40.265 0.905 40.465 2.245 ;
      RECT 41.42 0.905 41.62 2.375 ;
      RECT 43.08 0.905 43.28 2.375 ;
      RECT 46.91 0.905 47.11 1.625 ;
      RECT 48.57 0.905 48.77 1.625 ;
      RECT 50.23 0.905 50.43 1.625 ;
      RECT 2.65 0.965 2.85 2.035 ;
      RECT 5.705 0.965 5.905 2.035 ;
      RECT 9.065 0.965 9.265 2.035 ;
      RECT 12.425 0.965 12.625 1.685 ;
      RECT 24.335 0.965 24.535 1.685 ;
      RECT 25.165 0.965 25.365 2.035 ;
      RECT 25.995 0.965 26.195 1.685 ;
      RECT 29.315 0.965 29.515 1.685 ;
      RECT 31.805 0.965 32.005 2.035 ;
      RECT 32.635 0.965 32.835 2.875 ;
      RECT 33.465 0.965 33.665 2.035 ;
      RECT 35.125 0.965 35.325 3.715 ;
      RECT 47.74 0.965 47.94 2.455 ;
      RECT 51.06 0.965 51.26 2.455 ;
      RECT 17.505 1.06 17.705 4.555 ;
      RECT 20.825 1.06 21.025 4.555 ;
      RECT 21.335 1.06 21.535 2.875 ;
      RECT 22.995 1.06 23.195 3.295 ;
      RECT 10.35 1.325 10.55 2.245 ;
      RECT 11.595 1.325 11.795 3.495 ;
      RECT 36.465 1.325 36.665 2.375 ;
      RECT 42.665 1.325 42.865 2.045 ;
      RECT 23.92 1.705 24.12 3.295 ;
      RECT 24.75 1.705 24.95 2.875 ;
      RECT 25.58 1.705 25.78 2.875 ;
      RECT 26.41 1.705 26.61 3.295 ;
      RECT 28.9 1.705 29.1 4.555 ;
      RECT 29.73 1.705 29.93 4.555 ;
      RECT 0.575 1.745 0.775 2.465 ;
      RECT 1.82 1.745 2.02 3.495 ;
      RECT 3.63 1.745 3.83 2.465 ;
      RECT 4.875 1.745 5.075 3.495 ;
      RECT 6.99 1.745 7.19 2.465 ;
      RECT 8.235 1.745 8.435 3.495 ;
      RECT 9.935 1.745 10.135 2.465 ;
      RECT 28.485 1.745 28.685 3.295 ;
      RECT 43.59 1.745 43.79 2.465 ;
      RECT 45.25 1.745 45.45 2.465 ;
      RECT 2.235 1.955 2.435 4.555 ;
      RECT 5.29 1.955 5.49 4.555 ;
      RECT 8.65 1.955 8.85 4.555 ;
      RECT 12.01 1.955 12.21 4.555 ;
      RECT 13.58 1.955 13.78 4.555 ;
      RECT 14.41 1.955 14.61 4.555 ;
      RECT 18.75 1.955 18.95 2.875 ;
      RECT 19.58 1.955 19.78 2.875 ;
      RECT 32.22 1.955 32.42 3.715 ;
      RECT 33.05 1.955 33.25 3.715 ;
      RECT 34.71 1.955 34.91 2.875 ;
      RECT 35.54 1.955 35.74 2.875 ;
      RECT 36.88 1.955 37.08 2.875 ;
      RECT 37.71 1.955 37.91 3.715 ;
      RECT 44.005 1.955 44.205 2.675 ;
      RECT 44.835 1.955 45.035 2.675 ;
      RECT 45.665 1.955 45.865 2.675 ;
      RECT 47.325 1.955 47.525 4.555 ;
      RECT 48.155 1.955 48.355 4.555 ;
      RECT 50.645 1.955 50.845 4.555 ;
      RECT 0.16 2.085 0.36 2.805 ;
      RECT 3.215 2.085 3.415 2.875 ;
      RECT 6.575 2.085 6.775 3.295 ;
      RECT 16.995 2.085 17.195 2.875 ;
      RECT 19.165 2.085 19.365 4.555 ;
      RECT 46.91 2.165 47.11 3.495 ;
      RECT 48.57 2.165 48.77 3.495 ;
      RECT 50.23 2.165 50.43 3.495 ;
      RECT 27.24 2.465 27.44 4.555 ;
      RECT 28.07 2.465 28.27 4.555 ;
      RECT 30.56 2.465 30.76 4.555 ;
      RECT 31.39 2.465 31.59 4.555 ;
      RECT 33.88 2.465 34.08 4.555 ;
      RECT 39.435 2.465 39.635 3.185 ;
      RECT 42.665 2.465 42.865 3.715 ;
      RECT 31.805 2.585 32.005 3.305 ;
      RECT 33.465 2.585 33.665 3.305 ;
      RECT 30.145 3.005 30.345 3.725 ;
      RECT 30.975 3.005 31.175 4.1 ;
      RECT 34.295 3.005 34.495 3.725 ;
      RECT 35.955 3.105 36.155 3.825 ;
      RECT 18.335 3.505 18.535 4.225 ;
      RECT 19.995 3.505 20.195 4.225 ;
      RECT 42.25 3.81 42.45 4.53 ;
    LAYER Metal3 ;
      RECT 15.29 0.53 16.825 0.73 ;
      RECT 21.905 0.53 22.625 0.73 ;
      RECT 23.46 0.53 37.54 0.73 ;
      RECT 38.975 0.53 42.08 0.73 ;
      RECT 13.95 0.95 22.825 1.15 ;
      RECT 23.46 0.95 36.2 1.15 ;
      RECT 38.08 0.95 39.68 1.15 ;
      RECT 40.22 0.95 43.325 1.15 ;
      RECT 46.865 0.95 50.475 1.15 ;
      RECT 10.305 1.37 12.67 1.57 ;
      RECT 24.29 1.37 29.56 1.57 ;
      RECT 36.42 1.37 42.91 1.57 ;
      RECT 0.53 1.79 2.895 1.99 ;
      RECT 3.585 1.79 5.95 1.99 ;
      RECT 6.945 1.79 9.31 1.99 ;
      RECT 9.89 1.79 22.465 1.99 ;
      RECT 23.46 1.79 36.2 1.99 ;
      RECT 38.015 1.79 45.495 1.99 ;
      RECT 0.115 2.21 10.945 2.41 ;
      RECT 21.29 2.21 42.91 2.41 ;
      RECT 43.96 2.21 51.305 2.41 ;
      RECT 3.17 2.63 13.825 2.83 ;
      RECT 16.95 2.63 19.825 2.83 ;
      RECT 21.29 2.63 27.735 2.83 ;
      RECT 30.1 2.63 42.91 2.83 ;
      RECT 6.53 3.05 16.705 3.25 ;
      RECT 21.29 3.05 27.735 3.25 ;
      RECT 30.1 3.05 42.91 3.25 ;
      RECT 16.12 3.47 27.735 3.67 ;
      RECT 30.1 3.47 42.91 3.67 ;
      RECT 18.29 3.89 20.24 4.09 ;
      RECT 30.1 3.89 42.91 4.09 ;
      RECT 1.975 4.31 2.695 4.51 ;
      RECT 5.03 4.31 5.75 4.51 ;
      RECT 8.39 4.31 9.11 4.51 ;
      RECT 11.75 4.31 12.47 4.51 ;
      RECT 13.32 4.31 14.87 4.51 ;
      RECT 17.46 4.31 34.125 4.51 ;
      RECT 47.065 4.31 48.615 4.51 ;
      RECT 50.385 4.31 51.105 4.51 ;
    LAYER Metal4 ;
      RECT 29.42 0.485 29.62 2.27 ;
      RECT 22.12 0.53 29.42 0.73 ;
      RECT 29.62 0.53 29.665 0.73 ;
      RECT 22.22 1.745 22.42 2.27 ;
      RECT 38.06 1.745 38.26 2.27 ;
      RECT 10.7 2.165 10.9 2.885 ;
      RECT 10.655 2.27 10.7 2.77 ;
      RECT 10.9 2.27 10.945 2.77 ;
      RECT 13.535 2.27 13.825 2.77 ;
      RECT 16.415 2.27 16.705 2.77 ;
      RECT 22.175 2.27 22.465 2.77 ;
      RECT 24.105 2.27 24.395 2.77 ;
      RECT 27.445 2.27 27.735 2.77 ;
      RECT 29.375 2.27 29.665 2.77 ;
      RECT 38.015 2.27 38.305 2.77 ;
      RECT 13.58 2.77 13.78 3.095 ;
      RECT 16.46 2.77 16.66 3.295 ;
      RECT 24.15 2.77 24.35 3.095 ;
      RECT 27.49 2.77 27.69 3.295 ;
      RECT 2.19 4.31 50.89 4.51 ;
    LAYER Metal5 ;
      RECT 9.24 0.12 11.94 4.92 ;
      RECT 12.18 0.12 14.88 4.92 ;
      RECT 18.06 0.12 20.76 2.82 ;
      RECT 21 0.12 23.7 4.92 ;
      RECT 28.14 0.12 30.84 4.92 ;
      RECT 30.84 0.12 33.78 2.82 ;
      RECT 36.96 0.12 42.6 2.22 ;
      RECT 23.94 2.21 24.56 2.83 ;
      RECT 27.28 2.21 27.9 2.83 ;
      RECT 15.12 2.22 18.06 2.82 ;
      RECT 34.02 2.22 42.6 4.92 ;
      RECT 15.12 2.82 17.82 4.92 ;
    LAYER TopMetal1 ;
      RECT 9.96 0.84 24.88 4.2 ;
      RECT 26.96 0.84 41.88 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
