# written by python -m ovtl.lef from build/gds/ovtl_crtl_cg4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_cg4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_cg4 0 0 ;
  SIZE 128.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.55 1.925 13.81 2.275 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.91 1.925 17.17 2.275 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.75 1.925 21.01 2.275 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 24.59 1.925 24.85 2.275 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 30.35 1.925 30.61 2.275 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 36.11 1.925 36.37 2.275 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 45.23 1.925 45.49 2.275 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 55.79 1.925 56.05 2.275 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 12.9900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 59.63 1.925 59.89 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 90.4 0.64 90.56 0.965 ;
        RECT 90.375 0.965 90.585 1.255 ;
        RECT 90.4 1.255 90.56 2.085 ;
        RECT 90.375 2.085 90.585 2.375 ;
        RECT 90.4 2.375 90.56 3.505 ;
        RECT 90.375 3.505 90.585 3.795 ;
        RECT 90.4 3.795 90.56 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 92.8 1.025 92.96 1.16 ;
        RECT 92.775 1.16 92.985 1.45 ;
        RECT 92.8 1.45 92.96 2.085 ;
        RECT 92.775 2.085 92.985 2.375 ;
        RECT 92.8 2.375 92.96 3.005 ;
        RECT 92.775 3.005 92.985 3.295 ;
        RECT 92.8 3.295 92.96 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 108.615 1.925 108.875 2.275 ;
        RECT 111.105 1.925 111.365 2.275 ;
        RECT 111.935 1.925 112.195 2.275 ;
        RECT 114.425 1.925 114.685 2.275 ;
        RECT 108.665 2.275 108.825 4.82 ;
        RECT 111.155 2.275 111.315 4.82 ;
        RECT 111.985 2.275 112.145 4.82 ;
        RECT 114.475 2.275 114.635 4.82 ;
        RECT 66.605 2.87 66.765 4.82 ;
        RECT 91.23 2.87 91.39 4.82 ;
        RECT 93.63 2.87 93.79 4.82 ;
        RECT 13.185 2.88 13.345 4.82 ;
        RECT 14.845 2.88 15.005 4.82 ;
        RECT 16.545 2.88 16.705 4.82 ;
        RECT 18.205 2.88 18.365 4.82 ;
        RECT 20.385 2.88 20.545 4.82 ;
        RECT 22.045 2.88 22.205 4.82 ;
        RECT 24.225 2.88 24.385 4.82 ;
        RECT 25.885 2.88 26.045 4.82 ;
        RECT 29.985 2.88 30.145 4.82 ;
        RECT 31.645 2.88 31.805 4.82 ;
        RECT 35.745 2.88 35.905 4.82 ;
        RECT 37.405 2.88 37.565 4.82 ;
        RECT 44.865 2.88 45.025 4.82 ;
        RECT 46.525 2.88 46.685 4.82 ;
        RECT 48.185 2.88 48.345 4.82 ;
        RECT 55.425 2.88 55.585 4.82 ;
        RECT 57.085 2.88 57.245 4.82 ;
        RECT 58.745 2.88 58.905 4.82 ;
        RECT 88.885 2.88 89.045 4.82 ;
        RECT 108.25 2.88 108.41 4.82 ;
        RECT 109.91 2.88 110.07 4.82 ;
        RECT 111.57 2.88 111.73 4.82 ;
        RECT 113.23 2.88 113.39 4.82 ;
        RECT 114.89 2.88 115.05 4.82 ;
        RECT 67.945 2.97 68.105 4.82 ;
        RECT 70.435 2.97 70.595 4.82 ;
        RECT 18.725 3.01 18.885 4.82 ;
        RECT 22.565 3.01 22.725 4.82 ;
        RECT 26.665 3.01 26.825 4.82 ;
        RECT 28.325 3.01 28.485 4.82 ;
        RECT 32.425 3.01 32.585 4.82 ;
        RECT 34.085 3.01 34.245 4.82 ;
        RECT 38.225 3.01 38.385 4.82 ;
        RECT 39.885 3.01 40.045 4.82 ;
        RECT 41.545 3.01 41.705 4.82 ;
        RECT 43.205 3.01 43.365 4.82 ;
        RECT 48.785 3.01 48.945 4.82 ;
        RECT 50.445 3.01 50.605 4.82 ;
        RECT 52.105 3.01 52.265 4.82 ;
        RECT 53.765 3.01 53.925 4.82 ;
        RECT 60.095 3.01 60.255 4.82 ;
        RECT 62.265 3.01 62.425 4.82 ;
        RECT 64.435 3.01 64.595 4.82 ;
        RECT 94.97 3.01 95.13 4.82 ;
        RECT 96.63 3.01 96.79 4.82 ;
        RECT 98.29 3.01 98.45 4.82 ;
        RECT 99.95 3.01 100.11 4.82 ;
        RECT 101.61 3.01 101.77 4.82 ;
        RECT 103.27 3.01 103.43 4.82 ;
        RECT 104.93 3.01 105.09 4.82 ;
        RECT 106.59 3.01 106.75 4.82 ;
        RECT 0 4.82 128.16 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 128.16 0.22 ;
        RECT 13.185 0.22 13.345 1.58 ;
        RECT 16.545 0.22 16.705 1.58 ;
        RECT 18.725 0.22 18.885 1.58 ;
        RECT 20.385 0.22 20.545 1.58 ;
        RECT 22.565 0.22 22.725 1.58 ;
        RECT 24.225 0.22 24.385 1.58 ;
        RECT 26.665 0.22 26.825 1.58 ;
        RECT 28.325 0.22 28.485 1.58 ;
        RECT 29.985 0.22 30.145 1.58 ;
        RECT 32.425 0.22 32.585 1.58 ;
        RECT 34.085 0.22 34.245 1.58 ;
        RECT 35.745 0.22 35.905 1.58 ;
        RECT 38.225 0.22 38.385 1.58 ;
        RECT 39.885 0.22 40.045 1.58 ;
        RECT 41.545 0.22 41.705 1.58 ;
        RECT 43.205 0.22 43.365 1.58 ;
        RECT 44.865 0.22 45.025 1.58 ;
        RECT 48.185 0.22 48.345 1.58 ;
        RECT 48.785 0.22 48.945 1.58 ;
        RECT 50.445 0.22 50.605 1.58 ;
        RECT 52.105 0.22 52.265 1.58 ;
        RECT 53.765 0.22 53.925 1.58 ;
        RECT 55.425 0.22 55.585 1.58 ;
        RECT 58.745 0.22 58.905 1.58 ;
        RECT 60.095 0.22 60.255 1.58 ;
        RECT 62.265 0.22 62.425 1.58 ;
        RECT 64.435 0.22 64.595 1.58 ;
        RECT 66.605 0.22 66.765 1.49 ;
        RECT 84.225 0.22 84.385 0.645 ;
        RECT 85.885 0.22 86.045 1.58 ;
        RECT 87.545 0.22 87.705 1.58 ;
        RECT 88.885 0.22 89.045 1.59 ;
        RECT 91.23 0.22 91.39 1.59 ;
        RECT 93.63 0.22 93.79 1.59 ;
        RECT 94.97 0.22 95.13 1.58 ;
        RECT 96.63 0.22 96.79 1.58 ;
        RECT 98.29 0.22 98.45 1.58 ;
        RECT 99.95 0.22 100.11 1.58 ;
        RECT 101.61 0.22 101.77 1.58 ;
        RECT 103.27 0.22 103.43 1.58 ;
        RECT 104.93 0.22 105.09 1.58 ;
        RECT 106.59 0.22 106.75 1.58 ;
        RECT 108.25 0.22 108.41 1.58 ;
        RECT 111.57 0.22 111.73 1.58 ;
        RECT 114.89 0.22 115.05 1.58 ;
        RECT 84.2 0.645 84.41 0.935 ;
        RECT 84.225 0.935 84.385 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 12.355 0.64 12.515 2.085 ;
      RECT 14.015 0.64 14.175 1.58 ;
      RECT 14.845 0.64 15.005 0.965 ;
      RECT 15.715 0.64 15.875 2.085 ;
      RECT 17.375 0.64 17.535 1.58 ;
      RECT 18.205 0.64 18.365 0.965 ;
      RECT 19.555 0.64 19.715 2.085 ;
      RECT 21.215 0.64 21.375 1.58 ;
      RECT 22.045 0.64 22.205 0.965 ;
      RECT 23.395 0.64 23.555 2.085 ;
      RECT 25.055 0.64 25.215 1.58 ;
      RECT 25.885 0.64 26.045 0.965 ;
      RECT 27.495 0.64 27.655 2.085 ;
      RECT 29.155 0.64 29.315 2.085 ;
      RECT 30.815 0.64 30.975 1.58 ;
      RECT 31.645 0.64 31.805 0.965 ;
      RECT 33.255 0.64 33.415 2.085 ;
      RECT 34.915 0.64 35.075 2.085 ;
      RECT 36.575 0.64 36.735 1.58 ;
      RECT 37.405 0.64 37.565 0.965 ;
      RECT 39.055 0.64 39.215 2.085 ;
      RECT 40.715 0.64 40.875 2.085 ;
      RECT 42.375 0.64 42.535 2.085 ;
      RECT 44.035 0.64 44.195 2.085 ;
      RECT 45.695 0.64 45.855 0.965 ;
      RECT 46.525 0.64 46.685 0.965 ;
      RECT 47.355 0.64 47.515 0.965 ;
      RECT 49.615 0.64 49.775 2.085 ;
      RECT 51.275 0.64 51.435 2.085 ;
      RECT 52.935 0.64 53.095 2.085 ;
      RECT 54.595 0.64 54.755 2.085 ;
      RECT 56.255 0.64 56.415 0.965 ;
      RECT 57.085 0.64 57.245 0.965 ;
      RECT 57.915 0.64 58.075 0.965 ;
      RECT 59.265 0.64 59.425 2.085 ;
      RECT 60.925 0.64 61.085 2.085 ;
      RECT 61.435 0.64 61.595 2.085 ;
      RECT 63.095 0.64 63.255 2.085 ;
      RECT 63.605 0.64 63.765 2.085 ;
      RECT 65.265 0.64 65.425 2.085 ;
      RECT 67.945 0.64 68.105 0.965 ;
      RECT 68.775 0.64 68.935 2.085 ;
      RECT 69.605 0.64 69.765 2.085 ;
      RECT 70.435 0.64 70.595 0.965 ;
      RECT 71.265 0.64 71.425 0.965 ;
      RECT 72.095 0.64 72.255 0.965 ;
      RECT 72.925 0.64 73.085 0.965 ;
      RECT 73.755 0.64 73.915 0.965 ;
      RECT 74.585 0.64 74.745 0.965 ;
      RECT 75.415 0.64 75.575 0.965 ;
      RECT 76.245 0.64 76.405 0.965 ;
      RECT 77.075 0.64 77.235 0.965 ;
      RECT 77.905 0.64 78.065 0.965 ;
      RECT 78.735 0.64 78.895 0.965 ;
      RECT 79.565 0.64 79.725 0.965 ;
      RECT 80.395 0.64 80.555 0.965 ;
      RECT 81.225 0.64 81.385 0.965 ;
      RECT 82.055 0.64 82.215 0.965 ;
      RECT 82.885 0.64 83.045 0.965 ;
      RECT 83.715 0.64 83.875 0.965 ;
      RECT 85.055 0.64 85.215 0.965 ;
      RECT 86.715 0.64 86.875 0.965 ;
      RECT 94.46 0.64 94.62 0.965 ;
      RECT 95.8 0.64 95.96 2.085 ;
      RECT 97.46 0.64 97.62 2.085 ;
      RECT 99.12 0.64 99.28 2.085 ;
      RECT 100.78 0.64 100.94 2.085 ;
      RECT 102.44 0.64 102.6 2.085 ;
      RECT 104.1 0.64 104.26 2.085 ;
      RECT 105.76 0.64 105.92 2.085 ;
      RECT 107.42 0.64 107.58 2.085 ;
      RECT 109.08 0.64 109.24 0.965 ;
      RECT 109.91 0.64 110.07 0.965 ;
      RECT 110.74 0.64 110.9 0.965 ;
      RECT 112.4 0.64 112.56 0.965 ;
      RECT 113.23 0.64 113.39 0.965 ;
      RECT 114.06 0.64 114.22 0.965 ;
      RECT 65.775 0.925 65.935 1.06 ;
      RECT 67.435 0.925 67.595 1.06 ;
      RECT 14.82 0.965 15.03 1.255 ;
      RECT 18.18 0.965 18.39 1.255 ;
      RECT 22.02 0.965 22.23 1.255 ;
      RECT 25.86 0.965 26.07 1.255 ;
      RECT 31.62 0.965 31.83 1.255 ;
      RECT 37.38 0.965 37.59 1.255 ;
      RECT 45.67 0.965 45.88 1.255 ;
      RECT 46.5 0.965 46.71 1.255 ;
      RECT 47.33 0.965 47.54 1.255 ;
      RECT 56.23 0.965 56.44 1.255 ;
      RECT 57.06 0.965 57.27 1.255 ;
      RECT 57.89 0.965 58.1 1.255 ;
      RECT 67.92 0.965 68.13 1.255 ;
      RECT 70.41 0.965 70.62 1.255 ;
      RECT 71.24 0.965 71.45 1.255 ;
      RECT 72.07 0.965 72.28 1.255 ;
      RECT 72.9 0.965 73.11 1.255 ;
      RECT 73.73 0.965 73.94 1.255 ;
      RECT 74.56 0.965 74.77 1.255 ;
      RECT 75.39 0.965 75.6 1.255 ;
      RECT 76.22 0.965 76.43 1.255 ;
      RECT 77.05 0.965 77.26 1.255 ;
      RECT 77.88 0.965 78.09 1.255 ;
      RECT 78.71 0.965 78.92 1.255 ;
      RECT 79.54 0.965 79.75 1.255 ;
      RECT 80.37 0.965 80.58 1.255 ;
      RECT 81.2 0.965 81.41 1.255 ;
      RECT 82.03 0.965 82.24 1.255 ;
      RECT 82.86 0.965 83.07 1.255 ;
      RECT 83.69 0.965 83.9 1.255 ;
      RECT 85.03 0.965 85.24 1.255 ;
      RECT 86.69 0.965 86.9 1.255 ;
      RECT 94.435 0.965 94.645 1.255 ;
      RECT 109.055 0.965 109.265 1.255 ;
      RECT 109.885 0.965 110.095 1.255 ;
      RECT 110.715 0.965 110.925 1.255 ;
      RECT 112.375 0.965 112.585 1.255 ;
      RECT 113.205 0.965 113.415 1.255 ;
      RECT 114.035 0.965 114.245 1.255 ;
      RECT 88.055 1.025 88.215 2.085 ;
      RECT 89.715 1.025 89.875 2.085 ;
      RECT 92.06 1.025 92.22 1.16 ;
      RECT 65.75 1.06 65.96 1.35 ;
      RECT 67.41 1.06 67.62 1.35 ;
      RECT 92.035 1.16 92.245 1.45 ;
      RECT 14.845 1.255 15.005 1.58 ;
      RECT 18.205 1.255 18.365 1.58 ;
      RECT 22.045 1.255 22.205 1.58 ;
      RECT 25.885 1.255 26.045 1.58 ;
      RECT 31.645 1.255 31.805 1.58 ;
      RECT 37.405 1.255 37.565 1.58 ;
      RECT 45.695 1.255 45.855 1.58 ;
      RECT 46.525 1.255 46.685 1.58 ;
      RECT 47.355 1.255 47.515 1.58 ;
      RECT 56.255 1.255 56.415 1.58 ;
      RECT 57.085 1.255 57.245 1.58 ;
      RECT 57.915 1.255 58.075 1.58 ;
      RECT 67.945 1.255 68.105 1.58 ;
      RECT 70.435 1.255 70.595 1.58 ;
      RECT 71.265 1.255 71.425 1.58 ;
      RECT 72.095 1.255 72.255 1.58 ;
      RECT 72.925 1.255 73.085 1.58 ;
      RECT 73.755 1.255 73.915 1.58 ;
      RECT 74.585 1.255 74.745 1.58 ;
      RECT 75.415 1.255 75.575 1.58 ;
      RECT 76.245 1.255 76.405 1.58 ;
      RECT 77.075 1.255 77.235 1.58 ;
      RECT 77.905 1.255 78.065 1.58 ;
      RECT 78.735 1.255 78.895 1.58 ;
      RECT 79.565 1.255 79.725 1.58 ;
      RECT 80.395 1.255 80.555 1.58 ;
      RECT 81.225 1.255 81.385 1.58 ;
      RECT 82.055 1.255 82.215 1.58 ;
      RECT 82.885 1.255 83.045 1.58 ;
      RECT 83.715 1.255 83.875 1.58 ;
      RECT 85.055 1.255 85.215 1.58 ;
      RECT 86.715 1.255 86.875 1.58 ;
      RECT 94.46 1.255 94.62 2.085 ;
      RECT 109.08 1.255 109.24 1.58 ;
      RECT 109.91 1.255 110.07 1.58 ;
      RECT 110.74 1.255 110.9 1.58 ;
      RECT 112.4 1.255 112.56 1.58 ;
      RECT 113.23 1.255 113.39 1.58 ;
      RECT 114.06 1.255 114.22 1.58 ;
      RECT 65.775 1.35 65.935 1.49 ;
      RECT 67.435 1.35 67.595 1.49 ;
      RECT 92.06 1.45 92.22 2.085 ;
      RECT 66.14 1.675 66.4 2.025 ;
      RECT 66.97 1.675 67.23 2.025 ;
      RECT 70.8 1.675 71.06 2.025 ;
      RECT 71.63 1.675 71.89 2.025 ;
      RECT 72.46 1.675 72.72 2.025 ;
      RECT 73.29 1.675 73.55 2.025 ;
      RECT 74.12 1.675 74.38 2.025 ;
      RECT 74.95 1.675 75.21 2.025 ;
      RECT 75.78 1.675 76.04 2.025 ;
      RECT 76.61 1.675 76.87 2.025 ;
      RECT 77.44 1.675 77.7 2.025 ;
      RECT 78.27 1.675 78.53 2.025 ;
      RECT 79.1 1.675 79.36 2.025 ;
      RECT 79.93 1.675 80.19 2.025 ;
      RECT 80.76 1.675 81.02 2.025 ;
      RECT 81.59 1.675 81.85 2.025 ;
      RECT 82.42 1.675 82.68 2.025 ;
      RECT 83.25 1.675 83.51 2.025 ;
      RECT 84.59 1.675 84.85 2.025 ;
      RECT 85.42 1.675 85.68 2.025 ;
      RECT 86.25 1.675 86.51 2.025 ;
      RECT 87.08 1.675 87.34 2.025 ;
      RECT 90.765 1.675 91.025 2.025 ;
      RECT 93.995 1.675 94.255 2.025 ;
      RECT 12.72 1.925 12.98 2.275 ;
      RECT 14.38 1.925 14.64 2.275 ;
      RECT 16.08 1.925 16.34 2.275 ;
      RECT 17.74 1.925 18 2.275 ;
      RECT 19.09 1.925 19.35 2.275 ;
      RECT 19.92 1.925 20.18 2.275 ;
      RECT 21.58 1.925 21.84 2.275 ;
      RECT 22.93 1.925 23.19 2.275 ;
      RECT 23.76 1.925 24.02 2.275 ;
      RECT 25.42 1.925 25.68 2.275 ;
      RECT 27.03 1.925 27.29 2.275 ;
      RECT 27.86 1.925 28.12 2.275 ;
      RECT 28.69 1.925 28.95 2.275 ;
      RECT 29.52 1.925 29.78 2.275 ;
      RECT 31.18 1.925 31.44 2.275 ;
      RECT 32.79 1.925 33.05 2.275 ;
      RECT 33.62 1.925 33.88 2.275 ;
      RECT 34.45 1.925 34.71 2.275 ;
      RECT 35.28 1.925 35.54 2.275 ;
      RECT 36.94 1.925 37.2 2.275 ;
      RECT 38.59 1.925 38.85 2.275 ;
      RECT 39.42 1.925 39.68 2.275 ;
      RECT 40.25 1.925 40.51 2.275 ;
      RECT 41.08 1.925 41.34 2.275 ;
      RECT 41.91 1.925 42.17 2.275 ;
      RECT 42.74 1.925 43 2.275 ;
      RECT 43.57 1.925 43.83 2.275 ;
      RECT 44.4 1.925 44.66 2.275 ;
      RECT 46.06 1.925 46.32 2.275 ;
      RECT 46.89 1.925 47.15 2.275 ;
      RECT 47.72 1.925 47.98 2.275 ;
      RECT 49.15 1.925 49.41 2.275 ;
      RECT 49.98 1.925 50.24 2.275 ;
      RECT 50.81 1.925 51.07 2.275 ;
      RECT 51.64 1.925 51.9 2.275 ;
      RECT 52.47 1.925 52.73 2.275 ;
      RECT 53.3 1.925 53.56 2.275 ;
      RECT 54.13 1.925 54.39 2.275 ;
      RECT 54.96 1.925 55.22 2.275 ;
      RECT 56.62 1.925 56.88 2.275 ;
      RECT 57.45 1.925 57.71 2.275 ;
      RECT 58.28 1.925 58.54 2.275 ;
      RECT 60.46 1.925 60.72 2.275 ;
      RECT 61.8 1.925 62.06 2.275 ;
      RECT 62.63 1.925 62.89 2.275 ;
      RECT 63.97 1.925 64.23 2.275 ;
      RECT 64.8 1.925 65.06 2.275 ;
      RECT 68.31 1.925 68.57 2.275 ;
      RECT 69.97 1.925 70.23 2.275 ;
      RECT 88.42 1.925 88.68 2.275 ;
      RECT 89.25 1.925 89.51 2.275 ;
      RECT 91.595 1.925 91.855 2.275 ;
      RECT 93.165 1.925 93.425 2.275 ;
      RECT 95.335 1.925 95.595 2.275 ;
      RECT 96.165 1.925 96.425 2.275 ;
      RECT 96.995 1.925 97.255 2.275 ;
      RECT 97.825 1.925 98.085 2.275 ;
      RECT 98.655 1.925 98.915 2.275 ;
      RECT 99.485 1.925 99.745 2.275 ;
      RECT 100.315 1.925 100.575 2.275 ;
      RECT 101.145 1.925 101.405 2.275 ;
      RECT 101.975 1.925 102.235 2.275 ;
      RECT 102.805 1.925 103.065 2.275 ;
      RECT 103.635 1.925 103.895 2.275 ;
      RECT 104.465 1.925 104.725 2.275 ;
      RECT 105.295 1.925 105.555 2.275 ;
      RECT 106.125 1.925 106.385 2.275 ;
      RECT 106.955 1.925 107.215 2.275 ;
      RECT 107.785 1.925 108.045 2.275 ;
      RECT 109.445 1.925 109.705 2.275 ;
      RECT 110.275 1.925 110.535 2.275 ;
      RECT 112.765 1.925 113.025 2.275 ;
      RECT 113.595 1.925 113.855 2.275 ;
      RECT 12.33 2.085 12.54 2.375 ;
      RECT 15.69 2.085 15.9 2.375 ;
      RECT 19.53 2.085 19.74 2.375 ;
      RECT 23.37 2.085 23.58 2.375 ;
      RECT 27.47 2.085 27.68 2.375 ;
      RECT 29.13 2.085 29.34 2.375 ;
      RECT 33.23 2.085 33.44 2.375 ;
      RECT 34.89 2.085 35.1 2.375 ;
      RECT 39.03 2.085 39.24 2.375 ;
      RECT 40.69 2.085 40.9 2.375 ;
      RECT 42.35 2.085 42.56 2.375 ;
      RECT 44.01 2.085 44.22 2.375 ;
      RECT 49.59 2.085 49.8 2.375 ;
      RECT 51.25 2.085 51.46 2.375 ;
      RECT 52.91 2.085 53.12 2.375 ;
      RECT 54.57 2.085 54.78 2.375 ;
      RECT 59.24 2.085 59.45 2.375 ;
      RECT 60.9 2.085 61.11 2.375 ;
      RECT 61.41 2.085 61.62 2.375 ;
      RECT 63.07 2.085 63.28 2.375 ;
      RECT 63.58 2.085 63.79 2.375 ;
      RECT 65.24 2.085 65.45 2.375 ;
      RECT 68.75 2.085 68.96 2.375 ;
      RECT 69.58 2.085 69.79 2.375 ;
      RECT 88.03 2.085 88.24 2.375 ;
      RECT 89.69 2.085 89.9 2.375 ;
      RECT 92.035 2.085 92.245 2.375 ;
      RECT 94.435 2.085 94.645 2.375 ;
      RECT 95.775 2.085 95.985 2.375 ;
      RECT 97.435 2.085 97.645 2.375 ;
      RECT 99.095 2.085 99.305 2.375 ;
      RECT 100.755 2.085 100.965 2.375 ;
      RECT 102.415 2.085 102.625 2.375 ;
      RECT 104.075 2.085 104.285 2.375 ;
      RECT 105.735 2.085 105.945 2.375 ;
      RECT 107.395 2.085 107.605 2.375 ;
      RECT 12.355 2.375 12.515 4.29 ;
      RECT 15.715 2.375 15.875 4.29 ;
      RECT 19.555 2.375 19.715 4.29 ;
      RECT 23.395 2.375 23.555 4.29 ;
      RECT 27.495 2.375 27.655 4.29 ;
      RECT 29.155 2.375 29.315 4.29 ;
      RECT 33.255 2.375 33.415 4.29 ;
      RECT 34.915 2.375 35.075 4.29 ;
      RECT 39.055 2.375 39.215 4.29 ;
      RECT 40.715 2.375 40.875 4.29 ;
      RECT 42.375 2.375 42.535 4.29 ;
      RECT 44.035 2.375 44.195 4.29 ;
      RECT 49.615 2.375 49.775 4.29 ;
      RECT 51.275 2.375 51.435 4.29 ;
      RECT 52.935 2.375 53.095 4.29 ;
      RECT 54.595 2.375 54.755 4.29 ;
      RECT 59.265 2.375 59.425 4.29 ;
      RECT 60.925 2.375 61.085 4.29 ;
      RECT 61.435 2.375 61.595 4.29 ;
      RECT 63.095 2.375 63.255 4.29 ;
      RECT 63.605 2.375 63.765 4.29 ;
      RECT 65.265 2.375 65.425 4.29 ;
      RECT 68.775 2.375 68.935 3.435 ;
      RECT 69.605 2.375 69.765 3.435 ;
      RECT 88.055 2.375 88.215 3.82 ;
      RECT 89.715 2.375 89.875 3.82 ;
      RECT 92.06 2.375 92.22 3.005 ;
      RECT 94.46 2.375 94.62 3.505 ;
      RECT 95.8 2.375 95.96 4.29 ;
      RECT 97.46 2.375 97.62 4.29 ;
      RECT 99.12 2.375 99.28 4.29 ;
      RECT 100.78 2.375 100.94 4.29 ;
      RECT 102.44 2.375 102.6 4.29 ;
      RECT 104.1 2.375 104.26 4.29 ;
      RECT 105.76 2.375 105.92 4.29 ;
      RECT 107.42 2.375 107.58 4.29 ;
      RECT 66.14 2.435 66.4 2.785 ;
      RECT 66.97 2.435 67.23 2.785 ;
      RECT 69.14 2.435 69.4 2.785 ;
      RECT 90.765 2.435 91.025 2.785 ;
      RECT 93.995 2.435 94.255 2.785 ;
      RECT 65.775 2.87 65.935 3.005 ;
      RECT 67.435 2.87 67.595 3.005 ;
      RECT 14.015 2.88 14.175 3.205 ;
      RECT 17.375 2.88 17.535 3.205 ;
      RECT 21.215 2.88 21.375 3.205 ;
      RECT 25.055 2.88 25.215 3.205 ;
      RECT 30.815 2.88 30.975 3.205 ;
      RECT 36.575 2.88 36.735 3.205 ;
      RECT 45.695 2.88 45.855 3.205 ;
      RECT 47.355 2.88 47.515 3.205 ;
      RECT 56.255 2.88 56.415 3.205 ;
      RECT 57.915 2.88 58.075 3.205 ;
      RECT 109.08 2.88 109.24 3.205 ;
      RECT 110.74 2.88 110.9 3.205 ;
      RECT 112.4 2.88 112.56 3.205 ;
      RECT 114.06 2.88 114.22 3.205 ;
      RECT 65.75 3.005 65.96 3.295 ;
      RECT 67.41 3.005 67.62 3.295 ;
      RECT 92.035 3.005 92.245 3.295 ;
      RECT 13.99 3.205 14.2 3.495 ;
      RECT 17.35 3.205 17.56 3.495 ;
      RECT 21.19 3.205 21.4 3.495 ;
      RECT 25.03 3.205 25.24 3.495 ;
      RECT 30.79 3.205 31 3.495 ;
      RECT 36.55 3.205 36.76 3.495 ;
      RECT 45.67 3.205 45.88 3.495 ;
      RECT 47.33 3.205 47.54 3.495 ;
      RECT 56.23 3.205 56.44 3.495 ;
      RECT 57.89 3.205 58.1 3.495 ;
      RECT 109.055 3.205 109.265 3.495 ;
      RECT 110.715 3.205 110.925 3.495 ;
      RECT 112.375 3.205 112.585 3.495 ;
      RECT 114.035 3.205 114.245 3.495 ;
      RECT 65.775 3.295 65.935 3.435 ;
      RECT 67.435 3.295 67.595 3.435 ;
      RECT 92.06 3.295 92.22 3.435 ;
      RECT 14.015 3.495 14.175 3.82 ;
      RECT 17.375 3.495 17.535 3.82 ;
      RECT 21.215 3.495 21.375 3.82 ;
      RECT 25.055 3.495 25.215 3.82 ;
      RECT 30.815 3.495 30.975 3.82 ;
      RECT 36.575 3.495 36.735 3.82 ;
      RECT 45.695 3.495 45.855 3.82 ;
      RECT 47.355 3.495 47.515 3.82 ;
      RECT 56.255 3.495 56.415 3.82 ;
      RECT 57.915 3.495 58.075 3.82 ;
      RECT 109.08 3.495 109.24 3.82 ;
      RECT 110.74 3.495 110.9 3.82 ;
      RECT 112.4 3.495 112.56 3.82 ;
      RECT 114.06 3.495 114.22 3.82 ;
      RECT 94.435 3.505 94.645 3.795 ;
      RECT 94.46 3.795 94.62 4.29 ;
    LAYER Metal2 ;
      RECT 65.755 0.485 65.955 1.35 ;
      RECT 71.66 0.485 71.86 1.995 ;
      RECT 72.49 0.485 72.69 1.995 ;
      RECT 74.98 0.485 75.18 1.995 ;
      RECT 75.81 0.485 76.01 1.995 ;
      RECT 78.3 0.485 78.5 1.995 ;
      RECT 79.13 0.485 79.33 1.995 ;
      RECT 81.62 0.485 81.82 1.995 ;
      RECT 82.45 0.485 82.65 1.995 ;
      RECT 84.205 0.645 84.405 3.295 ;
      RECT 45.675 0.905 45.875 1.625 ;
      RECT 47.335 0.905 47.535 1.625 ;
      RECT 56.235 0.905 56.435 1.625 ;
      RECT 57.895 0.905 58.095 1.625 ;
      RECT 67.925 0.905 68.125 1.625 ;
      RECT 72.075 0.905 72.275 1.625 ;
      RECT 75.395 0.905 75.595 1.625 ;
      RECT 78.715 0.905 78.915 1.625 ;
      RECT 82.035 0.905 82.235 1.625 ;
      RECT 89.695 0.905 89.895 2.375 ;
      RECT 90.795 0.905 90.995 1.995 ;
      RECT 109.06 0.905 109.26 1.625 ;
      RECT 110.72 0.905 110.92 1.625 ;
      RECT 112.38 0.905 112.58 1.625 ;
      RECT 114.04 0.905 114.24 1.625 ;
      RECT 14.825 0.965 15.025 1.685 ;
      RECT 18.185 0.965 18.385 1.685 ;
      RECT 22.025 0.965 22.225 1.685 ;
      RECT 25.865 0.965 26.065 1.685 ;
      RECT 31.625 0.965 31.825 1.685 ;
      RECT 37.385 0.965 37.585 2.035 ;
      RECT 46.505 0.965 46.705 2.455 ;
      RECT 57.065 0.965 57.265 2.455 ;
      RECT 70.415 0.965 70.615 2.035 ;
      RECT 71.245 0.965 71.445 1.685 ;
      RECT 72.905 0.965 73.105 1.685 ;
      RECT 73.735 0.965 73.935 2.035 ;
      RECT 74.565 0.965 74.765 1.685 ;
      RECT 76.225 0.965 76.425 1.685 ;
      RECT 77.055 0.965 77.255 2.035 ;
      RECT 77.885 0.965 78.085 1.685 ;
      RECT 79.545 0.965 79.745 1.685 ;
      RECT 80.375 0.965 80.575 2.035 ;
      RECT 81.205 0.965 81.405 1.685 ;
      RECT 82.865 0.965 83.065 1.685 ;
      RECT 83.695 0.965 83.895 2.035 ;
      RECT 85.035 0.965 85.235 1.685 ;
      RECT 86.695 0.965 86.895 1.685 ;
      RECT 109.89 0.965 110.09 2.455 ;
      RECT 113.21 0.965 113.41 2.455 ;
      RECT 67.415 1.06 67.615 2.455 ;
      RECT 12.75 1.325 12.95 2.245 ;
      RECT 13.995 1.325 14.195 3.495 ;
      RECT 16.11 1.325 16.31 2.245 ;
      RECT 17.355 1.325 17.555 3.495 ;
      RECT 19.12 1.325 19.32 2.245 ;
      RECT 19.95 1.325 20.15 2.245 ;
      RECT 21.195 1.325 21.395 3.495 ;
      RECT 22.96 1.325 23.16 2.245 ;
      RECT 23.79 1.325 23.99 2.245 ;
      RECT 25.035 1.325 25.235 3.495 ;
      RECT 27.06 1.325 27.26 2.245 ;
      RECT 27.89 1.325 28.09 2.245 ;
      RECT 28.72 1.325 28.92 2.245 ;
      RECT 29.55 1.325 29.75 2.245 ;
      RECT 30.795 1.325 30.995 3.495 ;
      RECT 59.245 1.325 59.445 2.375 ;
      RECT 60.49 1.325 60.69 2.245 ;
      RECT 66.17 1.325 66.37 2.045 ;
      RECT 67 1.325 67.2 2.045 ;
      RECT 88.035 1.325 88.235 2.375 ;
      RECT 94.025 1.325 94.225 2.045 ;
      RECT 70.83 1.705 71.03 2.455 ;
      RECT 73.32 1.705 73.52 2.455 ;
      RECT 74.15 1.705 74.35 2.455 ;
      RECT 76.64 1.705 76.84 2.455 ;
      RECT 77.47 1.705 77.67 2.455 ;
      RECT 79.96 1.705 80.16 2.455 ;
      RECT 80.79 1.705 80.99 2.455 ;
      RECT 83.28 1.705 83.48 2.455 ;
      RECT 84.62 1.705 84.82 4.135 ;
      RECT 85.45 1.705 85.65 4.135 ;
      RECT 86.28 1.705 86.48 4.135 ;
      RECT 87.11 1.705 87.31 4.135 ;
      RECT 15.695 1.745 15.895 2.465 ;
      RECT 27.475 1.745 27.675 2.465 ;
      RECT 29.135 1.745 29.335 2.465 ;
      RECT 32.82 1.745 33.02 2.465 ;
      RECT 33.65 1.745 33.85 2.465 ;
      RECT 34.48 1.745 34.68 2.465 ;
      RECT 35.31 1.745 35.51 2.465 ;
      RECT 36.555 1.745 36.755 3.495 ;
      RECT 39.035 1.745 39.235 2.465 ;
      RECT 40.695 1.745 40.895 2.465 ;
      RECT 42.355 1.745 42.555 2.465 ;
      RECT 44.015 1.745 44.215 2.465 ;
      RECT 45.26 1.745 45.46 2.465 ;
      RECT 47.75 1.745 47.95 2.465 ;
      RECT 49.595 1.745 49.795 2.465 ;
      RECT 51.255 1.745 51.455 2.465 ;
      RECT 52.915 1.745 53.115 2.465 ;
      RECT 54.575 1.745 54.775 2.465 ;
      RECT 55.82 1.745 56.02 2.465 ;
      RECT 58.31 1.745 58.51 2.465 ;
      RECT 60.905 1.745 61.105 2.465 ;
      RECT 61.83 1.745 62.03 2.465 ;
      RECT 63.075 1.745 63.275 2.465 ;
      RECT 64 1.745 64.2 2.465 ;
      RECT 91.625 1.745 91.825 2.465 ;
      RECT 92.78 1.745 92.98 2.465 ;
      RECT 94.44 1.745 94.64 2.465 ;
      RECT 95.78 1.745 95.98 2.465 ;
      RECT 97.44 1.745 97.64 2.465 ;
      RECT 99.1 1.745 99.3 2.465 ;
      RECT 100.76 1.745 100.96 2.465 ;
      RECT 102.42 1.745 102.62 2.465 ;
      RECT 104.08 1.745 104.28 2.465 ;
      RECT 105.74 1.745 105.94 2.465 ;
      RECT 107.4 1.745 107.6 2.465 ;
      RECT 14.41 1.955 14.61 4.135 ;
      RECT 17.77 1.955 17.97 4.135 ;
      RECT 21.61 1.955 21.81 4.135 ;
      RECT 25.45 1.955 25.65 4.135 ;
      RECT 31.21 1.955 31.41 4.135 ;
      RECT 36.97 1.955 37.17 4.135 ;
      RECT 38.62 1.955 38.82 2.675 ;
      RECT 39.45 1.955 39.65 2.675 ;
      RECT 40.28 1.955 40.48 2.675 ;
      RECT 41.11 1.955 41.31 2.675 ;
      RECT 41.94 1.955 42.14 2.675 ;
      RECT 42.77 1.955 42.97 2.675 ;
      RECT 43.6 1.955 43.8 2.675 ;
      RECT 44.43 1.955 44.63 2.675 ;
      RECT 46.09 1.955 46.29 4.135 ;
      RECT 46.92 1.955 47.12 4.135 ;
      RECT 49.18 1.955 49.38 2.675 ;
      RECT 50.01 1.955 50.21 2.675 ;
      RECT 50.84 1.955 51.04 2.675 ;
      RECT 51.67 1.955 51.87 2.675 ;
      RECT 52.5 1.955 52.7 2.675 ;
      RECT 53.33 1.955 53.53 2.675 ;
      RECT 54.16 1.955 54.36 2.675 ;
      RECT 54.99 1.955 55.19 2.675 ;
      RECT 56.65 1.955 56.85 4.135 ;
      RECT 57.48 1.955 57.68 4.135 ;
      RECT 59.66 1.955 59.86 4.135 ;
      RECT 62.66 1.955 62.86 2.675 ;
      RECT 64.83 1.955 65.03 2.675 ;
      RECT 68.34 1.955 68.54 4.555 ;
      RECT 70 1.955 70.2 3.715 ;
      RECT 88.45 1.955 88.65 3.715 ;
      RECT 89.28 1.955 89.48 4.555 ;
      RECT 93.195 1.955 93.395 2.675 ;
      RECT 95.365 1.955 95.565 2.675 ;
      RECT 96.195 1.955 96.395 2.675 ;
      RECT 97.025 1.955 97.225 2.675 ;
      RECT 97.855 1.955 98.055 2.675 ;
      RECT 98.685 1.955 98.885 2.675 ;
      RECT 99.515 1.955 99.715 2.675 ;
      RECT 100.345 1.955 100.545 2.675 ;
      RECT 101.175 1.955 101.375 2.675 ;
      RECT 102.005 1.955 102.205 2.675 ;
      RECT 102.835 1.955 103.035 2.675 ;
      RECT 103.665 1.955 103.865 2.675 ;
      RECT 104.495 1.955 104.695 2.675 ;
      RECT 105.325 1.955 105.525 2.675 ;
      RECT 106.155 1.955 106.355 2.675 ;
      RECT 106.985 1.955 107.185 2.675 ;
      RECT 107.815 1.955 108.015 2.675 ;
      RECT 109.475 1.955 109.675 4.135 ;
      RECT 110.305 1.955 110.505 4.135 ;
      RECT 112.795 1.955 112.995 4.135 ;
      RECT 113.625 1.955 113.825 4.135 ;
      RECT 12.335 2.085 12.535 3.295 ;
      RECT 19.535 2.085 19.735 2.805 ;
      RECT 23.375 2.085 23.575 2.875 ;
      RECT 33.235 2.085 33.435 2.805 ;
      RECT 34.895 2.085 35.095 2.805 ;
      RECT 61.415 2.085 61.615 2.805 ;
      RECT 63.585 2.085 63.785 2.805 ;
      RECT 65.245 2.085 65.445 4.135 ;
      RECT 68.755 2.085 68.955 3.715 ;
      RECT 69.585 2.085 69.785 4.555 ;
      RECT 90.38 2.085 90.58 2.805 ;
      RECT 92.04 2.085 92.24 2.805 ;
      RECT 45.675 2.165 45.875 3.495 ;
      RECT 47.335 2.165 47.535 3.495 ;
      RECT 56.235 2.165 56.435 3.495 ;
      RECT 57.895 2.165 58.095 3.495 ;
      RECT 109.06 2.165 109.26 3.495 ;
      RECT 110.72 2.165 110.92 3.495 ;
      RECT 112.38 2.165 112.58 3.495 ;
      RECT 114.04 2.165 114.24 3.495 ;
      RECT 66.17 2.465 66.37 4.135 ;
      RECT 67 2.465 67.2 4.135 ;
      RECT 69.17 2.465 69.37 4.135 ;
      RECT 90.795 2.465 90.995 3.715 ;
      RECT 94.025 2.465 94.225 4.555 ;
      RECT 65.755 3.005 65.955 3.725 ;
      RECT 67.415 3.005 67.615 4.555 ;
    LAYER Metal3 ;
      RECT 62.25 0.53 82.695 0.73 ;
      RECT 45.63 0.95 47.58 1.15 ;
      RECT 56.19 0.95 58.14 1.15 ;
      RECT 67.88 0.95 82.28 1.15 ;
      RECT 89.65 0.95 91.04 1.15 ;
      RECT 109.015 0.95 114.285 1.15 ;
      RECT 12.705 1.37 15.07 1.57 ;
      RECT 16.065 1.37 18.43 1.57 ;
      RECT 19.075 1.37 22.27 1.57 ;
      RECT 22.915 1.37 26.11 1.57 ;
      RECT 27.015 1.37 31.87 1.57 ;
      RECT 59.2 1.37 67.245 1.57 ;
      RECT 71.2 1.37 86.94 1.57 ;
      RECT 87.99 1.37 94.27 1.57 ;
      RECT 3.935 1.79 15.94 1.99 ;
      RECT 16.895 1.79 29.38 1.99 ;
      RECT 32.775 1.79 37.63 1.99 ;
      RECT 38.495 1.79 44.26 1.99 ;
      RECT 45.215 1.79 47.995 1.99 ;
      RECT 49.55 1.79 54.82 1.99 ;
      RECT 55.775 1.79 58.555 1.99 ;
      RECT 60.86 1.79 62.075 1.99 ;
      RECT 63.03 1.79 64.245 1.99 ;
      RECT 70.37 1.79 83.94 1.99 ;
      RECT 91.58 1.79 94.685 1.99 ;
      RECT 95.735 1.79 111.265 1.99 ;
      RECT 6.335 2.21 19.78 2.41 ;
      RECT 24.575 2.21 35.14 2.41 ;
      RECT 38.575 2.21 47.58 2.41 ;
      RECT 49.135 2.21 58.14 2.41 ;
      RECT 61.37 2.21 62.905 2.41 ;
      RECT 63.54 2.21 65.075 2.41 ;
      RECT 65.62 2.21 83.525 2.41 ;
      RECT 90.335 2.21 93.44 2.41 ;
      RECT 95.32 2.21 114.285 2.41 ;
      RECT 10.655 2.63 23.62 2.83 ;
      RECT 1.535 3.05 12.58 3.25 ;
      RECT 79.775 3.05 84.45 3.25 ;
      RECT 65.71 3.47 91.04 3.67 ;
      RECT 14.15 3.89 14.87 4.09 ;
      RECT 17.51 3.89 18.23 4.09 ;
      RECT 21.35 3.89 22.07 4.09 ;
      RECT 25.19 3.89 25.91 4.09 ;
      RECT 30.95 3.89 31.67 4.09 ;
      RECT 36.71 3.89 37.43 4.09 ;
      RECT 45.83 3.89 46.55 4.09 ;
      RECT 46.66 3.89 47.38 4.09 ;
      RECT 56.39 3.89 57.11 4.09 ;
      RECT 57.22 3.89 57.94 4.09 ;
      RECT 59.4 3.89 60.12 4.09 ;
      RECT 65.2 3.89 87.355 4.09 ;
      RECT 109.215 3.89 109.935 4.09 ;
      RECT 110.045 3.89 110.765 4.09 ;
      RECT 112.535 3.89 113.255 4.09 ;
      RECT 113.365 3.89 114.085 4.09 ;
      RECT 67.37 4.31 94.27 4.51 ;
    LAYER Metal4 ;
      RECT 62.295 0.485 62.495 2.27 ;
      RECT 3.98 1.745 4.18 2.27 ;
      RECT 16.94 1.745 17.14 2.27 ;
      RECT 38.54 1.745 38.74 2.27 ;
      RECT 53.42 1.745 53.62 2.27 ;
      RECT 111.02 1.745 111.22 2.27 ;
      RECT 6.38 2.165 6.58 2.885 ;
      RECT 24.62 2.165 24.82 2.885 ;
      RECT 65.665 2.165 65.865 2.885 ;
      RECT 1.535 2.27 1.825 2.77 ;
      RECT 3.935 2.27 4.225 2.77 ;
      RECT 6.335 2.27 6.38 2.77 ;
      RECT 6.58 2.27 6.625 2.77 ;
      RECT 10.655 2.27 10.945 2.77 ;
      RECT 16.895 2.27 17.185 2.77 ;
      RECT 24.575 2.27 24.62 2.77 ;
      RECT 24.82 2.27 24.865 2.77 ;
      RECT 38.495 2.27 38.785 2.77 ;
      RECT 53.375 2.27 53.665 2.77 ;
      RECT 62.25 2.27 62.54 2.77 ;
      RECT 65.62 2.27 65.665 2.77 ;
      RECT 65.865 2.27 65.91 2.77 ;
      RECT 79.775 2.27 80.065 2.77 ;
      RECT 110.975 2.27 111.265 2.77 ;
      RECT 1.58 2.77 1.78 3.295 ;
      RECT 10.7 2.77 10.9 3.095 ;
      RECT 79.82 2.77 80.02 3.295 ;
      RECT 14.365 3.89 113.87 4.09 ;
    LAYER Metal5 ;
      RECT 0.275 0.275 2.625 4.765 ;
      RECT 2.865 0.275 5.215 4.765 ;
      RECT 5.455 0.275 9.555 4.765 ;
      RECT 9.795 0.275 13.895 4.765 ;
      RECT 14.135 0.275 21.735 4.765 ;
      RECT 21.975 0.275 29.575 4.765 ;
      RECT 29.815 0.275 32.165 2.415 ;
      RECT 34.155 0.275 47.005 2.625 ;
      RECT 47.245 0.275 61.845 4.765 ;
      RECT 66.315 0.275 82.905 2.625 ;
      RECT 82.905 0.275 94.005 4.765 ;
      RECT 95.995 0.275 127.885 2.415 ;
      RECT 62.085 2.21 62.705 2.83 ;
      RECT 65.455 2.21 66.075 2.83 ;
      RECT 29.815 2.415 34.155 4.765 ;
      RECT 94.245 2.415 127.885 4.765 ;
      RECT 34.155 2.625 45.255 4.765 ;
      RECT 66.315 2.625 80.915 4.765 ;
    LAYER TopMetal1 ;
      RECT 0.82 0.82 63.025 4.22 ;
      RECT 65.135 0.82 127.34 4.22 ;
  END
END ovtl_crtl_cg4

END LIBRARY
