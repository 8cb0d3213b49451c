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
        RECT 10.67 1.925 10.93 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9240 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 27.52 0.64 27.68 0.965 ;
        RECT 27.495 0.965 27.705 1.255 ;
        RECT 27.52 1.255 27.68 2.085 ;
        RECT 27.495 2.085 27.705 2.375 ;
        RECT 27.52 2.375 27.68 3.505 ;
        RECT 27.495 3.505 27.705 3.795 ;
        RECT 27.52 3.795 27.68 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2115 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.92 1.025 30.08 1.16 ;
        RECT 29.895 1.16 30.105 1.45 ;
        RECT 29.92 1.45 30.08 2.085 ;
        RECT 29.895 2.085 30.105 2.375 ;
        RECT 29.92 2.375 30.08 3.005 ;
        RECT 29.895 3.005 30.105 3.295 ;
        RECT 29.92 3.295 30.08 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 34.115 1.925 34.375 2.275 ;
        RECT 36.605 1.925 36.865 2.275 ;
        RECT 34.165 2.275 34.325 4.82 ;
        RECT 36.655 2.275 36.815 4.82 ;
        RECT 23.965 2.87 24.125 4.82 ;
        RECT 28.35 2.87 28.51 4.82 ;
        RECT 30.75 2.87 30.91 4.82 ;
        RECT 1.185 2.88 1.345 4.82 ;
        RECT 2.845 2.88 3.005 4.82 ;
        RECT 4.545 2.88 4.705 4.82 ;
        RECT 6.205 2.88 6.365 4.82 ;
        RECT 7.905 2.88 8.065 4.82 ;
        RECT 9.565 2.88 9.725 4.82 ;
        RECT 26.135 2.88 26.295 4.82 ;
        RECT 33.75 2.88 33.91 4.82 ;
        RECT 35.41 2.88 35.57 4.82 ;
        RECT 37.07 2.88 37.23 4.82 ;
        RECT 16.815 2.97 16.975 4.82 ;
        RECT 19.305 2.97 19.465 4.82 ;
        RECT 11.135 3.01 11.295 4.82 ;
        RECT 13.305 3.01 13.465 4.82 ;
        RECT 32.09 3.01 32.25 4.82 ;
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
        RECT 11.135 0.22 11.295 1.58 ;
        RECT 13.305 0.22 13.465 1.58 ;
        RECT 15.475 0.22 15.635 1.49 ;
        RECT 23.135 0.22 23.295 0.645 ;
        RECT 24.795 0.22 24.955 1.58 ;
        RECT 26.135 0.22 26.295 1.59 ;
        RECT 28.35 0.22 28.51 1.59 ;
        RECT 30.75 0.22 30.91 1.59 ;
        RECT 32.09 0.22 32.25 1.58 ;
        RECT 33.75 0.22 33.91 1.58 ;
        RECT 37.07 0.22 37.23 1.58 ;
        RECT 23.11 0.645 23.32 0.935 ;
        RECT 23.135 0.935 23.295 1.58 ;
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
      RECT 10.305 0.64 10.465 2.085 ;
      RECT 11.965 0.64 12.125 2.085 ;
      RECT 12.475 0.64 12.635 2.085 ;
      RECT 14.135 0.64 14.295 2.085 ;
      RECT 16.815 0.64 16.975 0.965 ;
      RECT 17.645 0.64 17.805 2.085 ;
      RECT 18.475 0.64 18.635 2.085 ;
      RECT 19.305 0.64 19.465 0.965 ;
      RECT 20.135 0.64 20.295 0.965 ;
      RECT 20.965 0.64 21.125 0.965 ;
      RECT 21.795 0.64 21.955 0.965 ;
      RECT 22.625 0.64 22.785 0.965 ;
      RECT 23.965 0.64 24.125 0.965 ;
      RECT 31.58 0.64 31.74 0.965 ;
      RECT 32.92 0.64 33.08 2.085 ;
      RECT 34.58 0.64 34.74 0.965 ;
      RECT 35.41 0.64 35.57 0.965 ;
      RECT 36.24 0.64 36.4 0.965 ;
      RECT 14.645 0.925 14.805 1.06 ;
      RECT 16.305 0.925 16.465 1.06 ;
      RECT 2.82 0.965 3.03 1.255 ;
      RECT 6.18 0.965 6.39 1.255 ;
      RECT 9.54 0.965 9.75 1.255 ;
      RECT 16.79 0.965 17 1.255 ;
      RECT 19.28 0.965 19.49 1.255 ;
      RECT 20.11 0.965 20.32 1.255 ;
      RECT 20.94 0.965 21.15 1.255 ;
      RECT 21.77 0.965 21.98 1.255 ;
      RECT 22.6 0.965 22.81 1.255 ;
      RECT 23.94 0.965 24.15 1.255 ;
      RECT 31.555 0.965 31.765 1.255 ;
      RECT 34.555 0.965 34.765 1.255 ;
      RECT 35.385 0.965 35.595 1.255 ;
      RECT 36.215 0.965 36.425 1.255 ;
      RECT 25.305 1.025 25.465 2.085 ;
      RECT 26.965 1.025 27.125 2.085 ;
      RECT 29.18 1.025 29.34 1.16 ;
      RECT 14.62 1.06 14.83 1.35 ;
      RECT 16.28 1.06 16.49 1.35 ;
      RECT 29.155 1.16 29.365 1.45 ;
      RECT 2.845 1.255 3.005 1.58 ;
      RECT 6.205 1.255 6.365 1.58 ;
      RECT 9.565 1.255 9.725 1.58 ;
      RECT 16.815 1.255 16.975 1.58 ;
      RECT 19.305 1.255 19.465 1.58 ;
      RECT 20.135 1.255 20.295 1.58 ;
      RECT 20.965 1.255 21.125 1.58 ;
      RECT 21.795 1.255 21.955 1.58 ;
      RECT 22.625 1.255 22.785 1.58 ;
      RECT 23.965 1.255 24.125 1.58 ;
      RECT 31.58 1.255 31.74 2.085 ;
      RECT 34.58 1.255 34.74 1.58 ;
      RECT 35.41 1.255 35.57 1.58 ;
      RECT 36.24 1.255 36.4 1.58 ;
      RECT 14.645 1.35 14.805 1.49 ;
      RECT 16.305 1.35 16.465 1.49 ;
      RECT 29.18 1.45 29.34 2.085 ;
      RECT 15.01 1.675 15.27 2.025 ;
      RECT 15.84 1.675 16.1 2.025 ;
      RECT 19.67 1.675 19.93 2.025 ;
      RECT 20.5 1.675 20.76 2.025 ;
      RECT 21.33 1.675 21.59 2.025 ;
      RECT 22.16 1.675 22.42 2.025 ;
      RECT 27.885 1.675 28.145 2.025 ;
      RECT 31.115 1.675 31.375 2.025 ;
      RECT 0.72 1.925 0.98 2.275 ;
      RECT 2.38 1.925 2.64 2.275 ;
      RECT 4.08 1.925 4.34 2.275 ;
      RECT 5.74 1.925 6 2.275 ;
      RECT 7.44 1.925 7.7 2.275 ;
      RECT 9.1 1.925 9.36 2.275 ;
      RECT 11.5 1.925 11.76 2.275 ;
      RECT 12.84 1.925 13.1 2.275 ;
      RECT 13.67 1.925 13.93 2.275 ;
      RECT 17.18 1.925 17.44 2.275 ;
      RECT 18.84 1.925 19.1 2.275 ;
      RECT 23.5 1.925 23.76 2.275 ;
      RECT 24.33 1.925 24.59 2.275 ;
      RECT 25.67 1.925 25.93 2.275 ;
      RECT 26.5 1.925 26.76 2.275 ;
      RECT 28.715 1.925 28.975 2.275 ;
      RECT 30.285 1.925 30.545 2.275 ;
      RECT 32.455 1.925 32.715 2.275 ;
      RECT 33.285 1.925 33.545 2.275 ;
      RECT 34.945 1.925 35.205 2.275 ;
      RECT 35.775 1.925 36.035 2.275 ;
      RECT 0.33 2.085 0.54 2.375 ;
      RECT 3.69 2.085 3.9 2.375 ;
      RECT 7.05 2.085 7.26 2.375 ;
      RECT 10.28 2.085 10.49 2.375 ;
      RECT 11.94 2.085 12.15 2.375 ;
      RECT 12.45 2.085 12.66 2.375 ;
      RECT 14.11 2.085 14.32 2.375 ;
      RECT 17.62 2.085 17.83 2.375 ;
      RECT 18.45 2.085 18.66 2.375 ;
      RECT 25.28 2.085 25.49 2.375 ;
      RECT 26.94 2.085 27.15 2.375 ;
      RECT 29.155 2.085 29.365 2.375 ;
      RECT 31.555 2.085 31.765 2.375 ;
      RECT 32.895 2.085 33.105 2.375 ;
      RECT 0.355 2.375 0.515 4.29 ;
      RECT 3.715 2.375 3.875 4.29 ;
      RECT 7.075 2.375 7.235 4.29 ;
      RECT 10.305 2.375 10.465 4.29 ;
      RECT 11.965 2.375 12.125 4.29 ;
      RECT 12.475 2.375 12.635 4.29 ;
      RECT 14.135 2.375 14.295 4.29 ;
      RECT 17.645 2.375 17.805 3.435 ;
      RECT 18.475 2.375 18.635 3.435 ;
      RECT 25.305 2.375 25.465 3.82 ;
      RECT 26.965 2.375 27.125 3.82 ;
      RECT 29.18 2.375 29.34 3.005 ;
      RECT 31.58 2.375 31.74 3.505 ;
      RECT 32.92 2.375 33.08 4.29 ;
      RECT 18.01 2.435 18.27 2.785 ;
      RECT 27.885 2.435 28.145 2.785 ;
      RECT 31.115 2.435 31.375 2.785 ;
      RECT 23.135 2.87 23.295 3.005 ;
      RECT 24.795 2.87 24.955 3.005 ;
      RECT 2.015 2.88 2.175 3.205 ;
      RECT 5.375 2.88 5.535 3.205 ;
      RECT 8.735 2.88 8.895 3.205 ;
      RECT 34.58 2.88 34.74 3.205 ;
      RECT 36.24 2.88 36.4 3.205 ;
      RECT 23.11 3.005 23.32 3.295 ;
      RECT 24.77 3.005 24.98 3.295 ;
      RECT 29.155 3.005 29.365 3.295 ;
      RECT 1.99 3.205 2.2 3.495 ;
      RECT 5.35 3.205 5.56 3.495 ;
      RECT 8.71 3.205 8.92 3.495 ;
      RECT 34.555 3.205 34.765 3.495 ;
      RECT 36.215 3.205 36.425 3.495 ;
      RECT 23.135 3.295 23.295 3.435 ;
      RECT 24.795 3.295 24.955 3.435 ;
      RECT 29.18 3.295 29.34 3.435 ;
      RECT 2.015 3.495 2.175 3.82 ;
      RECT 5.375 3.495 5.535 3.82 ;
      RECT 8.735 3.495 8.895 3.82 ;
      RECT 34.58 3.495 34.74 3.82 ;
      RECT 36.24 3.495 36.4 3.82 ;
      RECT 31.555 3.505 31.765 3.795 ;
      RECT 31.58 3.795 31.74 4.29 ;
    LAYER Metal2 ;
      RECT 14.115 0.485 14.315 2.375 ;
      RECT 18.04 0.485 18.24 2.755 ;
      RECT 23.53 0.485 23.73 2.245 ;
      RECT 24.36 0.485 24.56 2.245 ;
      RECT 23.115 0.645 23.315 2.455 ;
      RECT 10.285 0.905 10.485 2.375 ;
      RECT 11.53 0.905 11.73 2.245 ;
      RECT 15.04 0.905 15.24 1.995 ;
      RECT 15.87 0.905 16.07 1.995 ;
      RECT 19.285 0.905 19.485 1.625 ;
      RECT 22.605 0.905 22.805 1.625 ;
      RECT 26.945 0.905 27.145 2.375 ;
      RECT 27.915 0.905 28.115 1.995 ;
      RECT 34.56 0.905 34.76 1.625 ;
      RECT 36.22 0.905 36.42 1.625 ;
      RECT 2.825 0.965 3.025 2.035 ;
      RECT 6.185 0.965 6.385 2.035 ;
      RECT 9.545 0.965 9.745 2.035 ;
      RECT 16.795 0.965 16.995 4.135 ;
      RECT 20.115 0.965 20.315 3.295 ;
      RECT 20.945 0.965 21.145 4.135 ;
      RECT 21.775 0.965 21.975 3.295 ;
      RECT 23.945 0.965 24.145 3.295 ;
      RECT 35.39 0.965 35.59 2.455 ;
      RECT 14.625 1.06 14.825 2.035 ;
      RECT 16.285 1.06 16.485 1.78 ;
      RECT 3.695 1.325 3.895 2.375 ;
      RECT 19.7 1.325 19.9 2.045 ;
      RECT 22.19 1.325 22.39 2.045 ;
      RECT 25.285 1.325 25.485 2.375 ;
      RECT 31.145 1.325 31.345 2.045 ;
      RECT 20.53 1.705 20.73 2.425 ;
      RECT 21.36 1.705 21.56 2.425 ;
      RECT 0.75 1.745 0.95 2.465 ;
      RECT 1.995 1.745 2.195 3.495 ;
      RECT 4.11 1.745 4.31 2.465 ;
      RECT 5.355 1.745 5.555 3.495 ;
      RECT 7.47 1.745 7.67 2.465 ;
      RECT 8.715 1.745 8.915 3.495 ;
      RECT 11.945 1.745 12.145 2.465 ;
      RECT 12.87 1.745 13.07 2.465 ;
      RECT 28.745 1.745 28.945 2.465 ;
      RECT 29.9 1.745 30.1 2.465 ;
      RECT 31.56 1.745 31.76 2.465 ;
      RECT 2.41 1.955 2.61 2.875 ;
      RECT 5.77 1.955 5.97 2.875 ;
      RECT 9.13 1.955 9.33 2.875 ;
      RECT 10.7 1.955 10.9 2.875 ;
      RECT 13.7 1.955 13.9 2.675 ;
      RECT 17.21 1.955 17.41 3.715 ;
      RECT 18.87 1.955 19.07 4.555 ;
      RECT 25.7 1.955 25.9 4.555 ;
      RECT 26.53 1.955 26.73 3.715 ;
      RECT 30.315 1.955 30.515 2.675 ;
      RECT 32.485 1.955 32.685 2.675 ;
      RECT 33.315 1.955 33.515 2.675 ;
      RECT 34.975 1.955 35.175 2.875 ;
      RECT 35.805 1.955 36.005 2.875 ;
      RECT 0.335 2.085 0.535 2.805 ;
      RECT 7.055 2.085 7.255 3.295 ;
      RECT 12.455 2.085 12.655 2.805 ;
      RECT 17.625 2.085 17.825 4.555 ;
      RECT 18.455 2.085 18.655 3.715 ;
      RECT 27.5 2.085 27.7 2.805 ;
      RECT 29.16 2.085 29.36 2.805 ;
      RECT 32.9 2.085 33.1 3.295 ;
      RECT 34.56 2.165 34.76 3.495 ;
      RECT 36.22 2.165 36.42 3.495 ;
      RECT 27.915 2.465 28.115 4.555 ;
      RECT 31.145 2.465 31.345 3.715 ;
      RECT 23.115 3.005 23.315 4.555 ;
      RECT 24.775 3.005 24.975 3.725 ;
    LAYER Metal3 ;
      RECT 14.07 0.53 24.605 0.73 ;
      RECT 10.24 0.95 16.115 1.15 ;
      RECT 19.24 0.95 22.85 1.15 ;
      RECT 26.9 0.95 28.16 1.15 ;
      RECT 34.515 0.95 36.465 1.15 ;
      RECT 3.65 1.37 9.505 1.57 ;
      RECT 16.24 1.37 22.435 1.57 ;
      RECT 25.24 1.37 31.39 1.57 ;
      RECT 0.705 1.79 3.07 1.99 ;
      RECT 4.065 1.79 6.43 1.99 ;
      RECT 7.425 1.79 9.79 1.99 ;
      RECT 11.9 1.79 13.115 1.99 ;
      RECT 14.58 1.79 21.605 1.99 ;
      RECT 28.7 1.79 31.805 1.99 ;
      RECT 0.29 2.21 6.625 2.41 ;
      RECT 12.41 2.21 13.945 2.41 ;
      RECT 21.695 2.21 23.36 2.41 ;
      RECT 27.455 2.21 30.56 2.41 ;
      RECT 32.44 2.21 36.465 2.41 ;
      RECT 2.365 2.63 36.05 2.83 ;
      RECT 7.01 3.05 15.265 3.25 ;
      RECT 20.07 3.05 24.19 3.25 ;
      RECT 30.335 3.05 33.145 3.25 ;
      RECT 17.165 3.47 31.39 3.67 ;
      RECT 16.75 3.89 21.19 4.09 ;
      RECT 17.58 4.31 28.16 4.51 ;
    LAYER Metal4 ;
      RECT 9.26 1.325 9.46 2.27 ;
      RECT 19.87 1.325 20.07 2.27 ;
      RECT 16.89 1.745 17.09 2.27 ;
      RECT 6.38 2.165 6.58 2.885 ;
      RECT 21.74 2.165 21.94 2.885 ;
      RECT 6.335 2.27 6.38 2.77 ;
      RECT 6.58 2.27 6.625 2.77 ;
      RECT 9.215 2.27 9.505 2.77 ;
      RECT 14.975 2.27 15.265 2.77 ;
      RECT 16.845 2.27 17.135 2.77 ;
      RECT 19.825 2.27 20.115 2.77 ;
      RECT 21.695 2.27 21.74 2.77 ;
      RECT 21.94 2.27 21.985 2.77 ;
      RECT 30.335 2.27 30.625 2.77 ;
      RECT 15.02 2.77 15.22 3.295 ;
      RECT 30.38 2.77 30.58 3.295 ;
    LAYER Metal5 ;
      RECT 4.92 0.12 7.62 4.92 ;
      RECT 10.8 0.12 13.5 2.82 ;
      RECT 13.74 0.12 16.44 4.92 ;
      RECT 20.52 0.12 23.22 4.92 ;
      RECT 23.22 0.12 26.16 2.82 ;
      RECT 29.34 0.12 32.04 4.92 ;
      RECT 16.68 2.21 17.3 2.83 ;
      RECT 19.66 2.21 20.28 2.83 ;
      RECT 7.86 2.22 10.8 2.82 ;
      RECT 26.4 2.22 29.34 4.92 ;
      RECT 7.86 2.82 10.56 4.92 ;
    LAYER TopMetal1 ;
      RECT 5.64 0.84 17.62 4.2 ;
      RECT 19.34 0.84 31.32 4.2 ;
  END
END ovtl_crtl_maj3

END LIBRARY
