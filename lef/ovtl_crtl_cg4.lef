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
        RECT 2.99 1.925 3.25 2.275 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.35 1.925 6.61 2.275 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.19 1.925 10.45 2.275 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.03 1.925 14.29 2.275 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.79 1.925 20.05 2.275 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.99 1.925 27.25 2.275 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 37.55 1.925 37.81 2.275 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 51.47 1.925 51.73 2.275 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.4900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 58.67 1.925 58.93 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 94.72 0.64 94.88 0.965 ;
        RECT 94.695 0.965 94.905 1.255 ;
        RECT 94.72 1.255 94.88 2.085 ;
        RECT 94.695 2.085 94.905 2.375 ;
        RECT 94.72 2.375 94.88 3.505 ;
        RECT 94.695 3.505 94.905 3.795 ;
        RECT 94.72 3.795 94.88 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 97.12 1.025 97.28 1.16 ;
        RECT 97.095 1.16 97.305 1.45 ;
        RECT 97.12 1.45 97.28 2.085 ;
        RECT 97.095 2.085 97.305 2.375 ;
        RECT 97.12 2.375 97.28 3.005 ;
        RECT 97.095 3.005 97.305 3.295 ;
        RECT 97.12 3.295 97.28 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 112.935 1.925 113.195 2.275 ;
        RECT 115.425 1.925 115.685 2.275 ;
        RECT 116.255 1.925 116.515 2.275 ;
        RECT 118.745 1.925 119.005 2.275 ;
        RECT 119.575 1.925 119.835 2.275 ;
        RECT 122.065 1.925 122.325 2.275 ;
        RECT 122.895 1.925 123.155 2.275 ;
        RECT 125.385 1.925 125.645 2.275 ;
        RECT 112.985 2.275 113.145 4.82 ;
        RECT 115.475 2.275 115.635 4.82 ;
        RECT 116.305 2.275 116.465 4.82 ;
        RECT 118.795 2.275 118.955 4.82 ;
        RECT 119.625 2.275 119.785 4.82 ;
        RECT 122.115 2.275 122.275 4.82 ;
        RECT 122.945 2.275 123.105 4.82 ;
        RECT 125.435 2.275 125.595 4.82 ;
        RECT 95.55 2.87 95.71 4.82 ;
        RECT 97.95 2.87 98.11 4.82 ;
        RECT 2.625 2.88 2.785 4.82 ;
        RECT 4.285 2.88 4.445 4.82 ;
        RECT 5.985 2.88 6.145 4.82 ;
        RECT 7.645 2.88 7.805 4.82 ;
        RECT 9.825 2.88 9.985 4.82 ;
        RECT 11.485 2.88 11.645 4.82 ;
        RECT 13.665 2.88 13.825 4.82 ;
        RECT 15.325 2.88 15.485 4.82 ;
        RECT 19.425 2.88 19.585 4.82 ;
        RECT 21.085 2.88 21.245 4.82 ;
        RECT 22.745 2.88 22.905 4.82 ;
        RECT 26.625 2.88 26.785 4.82 ;
        RECT 28.285 2.88 28.445 4.82 ;
        RECT 29.945 2.88 30.105 4.82 ;
        RECT 37.185 2.88 37.345 4.82 ;
        RECT 38.845 2.88 39.005 4.82 ;
        RECT 40.505 2.88 40.665 4.82 ;
        RECT 42.165 2.88 42.325 4.82 ;
        RECT 43.825 2.88 43.985 4.82 ;
        RECT 51.105 2.88 51.265 4.82 ;
        RECT 52.765 2.88 52.925 4.82 ;
        RECT 54.425 2.88 54.585 4.82 ;
        RECT 56.085 2.88 56.245 4.82 ;
        RECT 57.745 2.88 57.905 4.82 ;
        RECT 65.645 2.88 65.805 4.82 ;
        RECT 92.905 2.88 93.065 4.82 ;
        RECT 112.57 2.88 112.73 4.82 ;
        RECT 114.23 2.88 114.39 4.82 ;
        RECT 115.89 2.88 116.05 4.82 ;
        RECT 117.55 2.88 117.71 4.82 ;
        RECT 119.21 2.88 119.37 4.82 ;
        RECT 120.87 2.88 121.03 4.82 ;
        RECT 122.53 2.88 122.69 4.82 ;
        RECT 124.19 2.88 124.35 4.82 ;
        RECT 125.85 2.88 126.01 4.82 ;
        RECT 67.815 2.97 67.975 4.82 ;
        RECT 69.475 2.97 69.635 4.82 ;
        RECT 71.965 2.97 72.125 4.82 ;
        RECT 73.625 2.97 73.785 4.82 ;
        RECT 8.165 3.01 8.325 4.82 ;
        RECT 12.005 3.01 12.165 4.82 ;
        RECT 16.105 3.01 16.265 4.82 ;
        RECT 17.765 3.01 17.925 4.82 ;
        RECT 23.305 3.01 23.465 4.82 ;
        RECT 24.965 3.01 25.125 4.82 ;
        RECT 30.545 3.01 30.705 4.82 ;
        RECT 32.205 3.01 32.365 4.82 ;
        RECT 33.865 3.01 34.025 4.82 ;
        RECT 35.525 3.01 35.685 4.82 ;
        RECT 44.465 3.01 44.625 4.82 ;
        RECT 46.125 3.01 46.285 4.82 ;
        RECT 47.785 3.01 47.945 4.82 ;
        RECT 49.445 3.01 49.605 4.82 ;
        RECT 59.135 3.01 59.295 4.82 ;
        RECT 61.305 3.01 61.465 4.82 ;
        RECT 63.475 3.01 63.635 4.82 ;
        RECT 99.29 3.01 99.45 4.82 ;
        RECT 100.95 3.01 101.11 4.82 ;
        RECT 102.61 3.01 102.77 4.82 ;
        RECT 104.27 3.01 104.43 4.82 ;
        RECT 105.93 3.01 106.09 4.82 ;
        RECT 107.59 3.01 107.75 4.82 ;
        RECT 109.25 3.01 109.41 4.82 ;
        RECT 110.91 3.01 111.07 4.82 ;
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
        RECT 2.625 0.22 2.785 1.58 ;
        RECT 5.985 0.22 6.145 1.58 ;
        RECT 8.165 0.22 8.325 1.58 ;
        RECT 9.825 0.22 9.985 1.58 ;
        RECT 12.005 0.22 12.165 1.58 ;
        RECT 13.665 0.22 13.825 1.58 ;
        RECT 16.105 0.22 16.265 1.58 ;
        RECT 17.765 0.22 17.925 1.58 ;
        RECT 19.425 0.22 19.585 1.58 ;
        RECT 22.745 0.22 22.905 1.58 ;
        RECT 23.305 0.22 23.465 1.58 ;
        RECT 24.965 0.22 25.125 1.58 ;
        RECT 26.625 0.22 26.785 1.58 ;
        RECT 29.945 0.22 30.105 1.58 ;
        RECT 30.545 0.22 30.705 1.58 ;
        RECT 32.205 0.22 32.365 1.58 ;
        RECT 33.865 0.22 34.025 1.58 ;
        RECT 35.525 0.22 35.685 1.58 ;
        RECT 37.185 0.22 37.345 1.58 ;
        RECT 40.505 0.22 40.665 1.58 ;
        RECT 43.825 0.22 43.985 1.58 ;
        RECT 44.465 0.22 44.625 1.58 ;
        RECT 46.125 0.22 46.285 1.58 ;
        RECT 47.785 0.22 47.945 1.58 ;
        RECT 49.445 0.22 49.605 1.58 ;
        RECT 51.105 0.22 51.265 1.58 ;
        RECT 54.425 0.22 54.585 1.58 ;
        RECT 57.745 0.22 57.905 1.58 ;
        RECT 59.135 0.22 59.295 1.58 ;
        RECT 61.305 0.22 61.465 1.58 ;
        RECT 63.475 0.22 63.635 1.58 ;
        RECT 65.645 0.22 65.805 1.58 ;
        RECT 88.245 0.22 88.405 0.645 ;
        RECT 89.905 0.22 90.065 1.58 ;
        RECT 91.565 0.22 91.725 1.58 ;
        RECT 92.905 0.22 93.065 1.59 ;
        RECT 95.55 0.22 95.71 1.59 ;
        RECT 97.95 0.22 98.11 1.59 ;
        RECT 99.29 0.22 99.45 1.58 ;
        RECT 100.95 0.22 101.11 1.58 ;
        RECT 102.61 0.22 102.77 1.58 ;
        RECT 104.27 0.22 104.43 1.58 ;
        RECT 105.93 0.22 106.09 1.58 ;
        RECT 107.59 0.22 107.75 1.58 ;
        RECT 109.25 0.22 109.41 1.58 ;
        RECT 110.91 0.22 111.07 1.58 ;
        RECT 112.57 0.22 112.73 1.58 ;
        RECT 115.89 0.22 116.05 1.58 ;
        RECT 119.21 0.22 119.37 1.58 ;
        RECT 122.53 0.22 122.69 1.58 ;
        RECT 125.85 0.22 126.01 1.58 ;
        RECT 88.22 0.645 88.43 0.935 ;
        RECT 88.245 0.935 88.405 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.795 0.64 1.955 2.085 ;
      RECT 3.455 0.64 3.615 1.58 ;
      RECT 4.285 0.64 4.445 0.965 ;
      RECT 5.155 0.64 5.315 2.085 ;
      RECT 6.815 0.64 6.975 1.58 ;
      RECT 7.645 0.64 7.805 0.965 ;
      RECT 8.995 0.64 9.155 2.085 ;
      RECT 10.655 0.64 10.815 1.58 ;
      RECT 11.485 0.64 11.645 0.965 ;
      RECT 12.835 0.64 12.995 2.085 ;
      RECT 14.495 0.64 14.655 1.58 ;
      RECT 15.325 0.64 15.485 0.965 ;
      RECT 16.935 0.64 17.095 2.085 ;
      RECT 18.595 0.64 18.755 2.085 ;
      RECT 20.255 0.64 20.415 0.965 ;
      RECT 21.085 0.64 21.245 0.965 ;
      RECT 21.915 0.64 22.075 0.965 ;
      RECT 24.135 0.64 24.295 2.085 ;
      RECT 25.795 0.64 25.955 2.085 ;
      RECT 27.455 0.64 27.615 0.965 ;
      RECT 28.285 0.64 28.445 0.965 ;
      RECT 29.115 0.64 29.275 0.965 ;
      RECT 31.375 0.64 31.535 2.085 ;
      RECT 33.035 0.64 33.195 2.085 ;
      RECT 34.695 0.64 34.855 2.085 ;
      RECT 36.355 0.64 36.515 2.085 ;
      RECT 38.015 0.64 38.175 0.965 ;
      RECT 38.845 0.64 39.005 0.965 ;
      RECT 39.675 0.64 39.835 0.965 ;
      RECT 41.335 0.64 41.495 0.965 ;
      RECT 42.165 0.64 42.325 0.965 ;
      RECT 42.995 0.64 43.155 0.965 ;
      RECT 45.295 0.64 45.455 2.085 ;
      RECT 46.955 0.64 47.115 2.085 ;
      RECT 48.615 0.64 48.775 2.085 ;
      RECT 50.275 0.64 50.435 2.085 ;
      RECT 51.935 0.64 52.095 0.965 ;
      RECT 52.765 0.64 52.925 0.965 ;
      RECT 53.595 0.64 53.755 0.965 ;
      RECT 55.255 0.64 55.415 0.965 ;
      RECT 56.085 0.64 56.245 0.965 ;
      RECT 56.915 0.64 57.075 0.965 ;
      RECT 58.305 0.64 58.465 2.085 ;
      RECT 59.965 0.64 60.125 2.085 ;
      RECT 60.475 0.64 60.635 2.085 ;
      RECT 62.135 0.64 62.295 2.085 ;
      RECT 62.645 0.64 62.805 2.085 ;
      RECT 64.305 0.64 64.465 2.085 ;
      RECT 64.815 0.64 64.975 0.965 ;
      RECT 66.475 0.64 66.635 0.965 ;
      RECT 66.985 0.64 67.145 0.965 ;
      RECT 67.815 0.64 67.975 0.965 ;
      RECT 68.645 0.64 68.805 0.965 ;
      RECT 69.475 0.64 69.635 0.965 ;
      RECT 70.305 0.64 70.465 0.965 ;
      RECT 71.135 0.64 71.295 0.965 ;
      RECT 71.965 0.64 72.125 0.965 ;
      RECT 72.795 0.64 72.955 0.965 ;
      RECT 73.625 0.64 73.785 0.965 ;
      RECT 74.455 0.64 74.615 0.965 ;
      RECT 75.285 0.64 75.445 0.965 ;
      RECT 76.115 0.64 76.275 0.965 ;
      RECT 76.945 0.64 77.105 0.965 ;
      RECT 77.775 0.64 77.935 0.965 ;
      RECT 78.605 0.64 78.765 0.965 ;
      RECT 79.435 0.64 79.595 0.965 ;
      RECT 80.265 0.64 80.425 0.965 ;
      RECT 81.095 0.64 81.255 0.965 ;
      RECT 81.925 0.64 82.085 0.965 ;
      RECT 82.755 0.64 82.915 0.965 ;
      RECT 83.585 0.64 83.745 0.965 ;
      RECT 84.415 0.64 84.575 0.965 ;
      RECT 85.245 0.64 85.405 0.965 ;
      RECT 86.075 0.64 86.235 0.965 ;
      RECT 86.905 0.64 87.065 0.965 ;
      RECT 87.735 0.64 87.895 0.965 ;
      RECT 89.075 0.64 89.235 0.965 ;
      RECT 90.735 0.64 90.895 0.965 ;
      RECT 98.78 0.64 98.94 0.965 ;
      RECT 100.12 0.64 100.28 2.085 ;
      RECT 101.78 0.64 101.94 2.085 ;
      RECT 103.44 0.64 103.6 2.085 ;
      RECT 105.1 0.64 105.26 2.085 ;
      RECT 106.76 0.64 106.92 2.085 ;
      RECT 108.42 0.64 108.58 2.085 ;
      RECT 110.08 0.64 110.24 2.085 ;
      RECT 111.74 0.64 111.9 2.085 ;
      RECT 113.4 0.64 113.56 0.965 ;
      RECT 114.23 0.64 114.39 0.965 ;
      RECT 115.06 0.64 115.22 0.965 ;
      RECT 116.72 0.64 116.88 0.965 ;
      RECT 117.55 0.64 117.71 0.965 ;
      RECT 118.38 0.64 118.54 0.965 ;
      RECT 120.04 0.64 120.2 0.965 ;
      RECT 120.87 0.64 121.03 0.965 ;
      RECT 121.7 0.64 121.86 0.965 ;
      RECT 123.36 0.64 123.52 0.965 ;
      RECT 124.19 0.64 124.35 0.965 ;
      RECT 125.02 0.64 125.18 0.965 ;
      RECT 4.26 0.965 4.47 1.255 ;
      RECT 7.62 0.965 7.83 1.255 ;
      RECT 11.46 0.965 11.67 1.255 ;
      RECT 15.3 0.965 15.51 1.255 ;
      RECT 20.23 0.965 20.44 1.255 ;
      RECT 21.06 0.965 21.27 1.255 ;
      RECT 21.89 0.965 22.1 1.255 ;
      RECT 27.43 0.965 27.64 1.255 ;
      RECT 28.26 0.965 28.47 1.255 ;
      RECT 29.09 0.965 29.3 1.255 ;
      RECT 37.99 0.965 38.2 1.255 ;
      RECT 38.82 0.965 39.03 1.255 ;
      RECT 39.65 0.965 39.86 1.255 ;
      RECT 41.31 0.965 41.52 1.255 ;
      RECT 42.14 0.965 42.35 1.255 ;
      RECT 42.97 0.965 43.18 1.255 ;
      RECT 51.91 0.965 52.12 1.255 ;
      RECT 52.74 0.965 52.95 1.255 ;
      RECT 53.57 0.965 53.78 1.255 ;
      RECT 55.23 0.965 55.44 1.255 ;
      RECT 56.06 0.965 56.27 1.255 ;
      RECT 56.89 0.965 57.1 1.255 ;
      RECT 64.79 0.965 65 1.255 ;
      RECT 66.45 0.965 66.66 1.255 ;
      RECT 66.96 0.965 67.17 1.255 ;
      RECT 67.79 0.965 68 1.255 ;
      RECT 68.62 0.965 68.83 1.255 ;
      RECT 69.45 0.965 69.66 1.255 ;
      RECT 70.28 0.965 70.49 1.255 ;
      RECT 71.11 0.965 71.32 1.255 ;
      RECT 71.94 0.965 72.15 1.255 ;
      RECT 72.77 0.965 72.98 1.255 ;
      RECT 73.6 0.965 73.81 1.255 ;
      RECT 74.43 0.965 74.64 1.255 ;
      RECT 75.26 0.965 75.47 1.255 ;
      RECT 76.09 0.965 76.3 1.255 ;
      RECT 76.92 0.965 77.13 1.255 ;
      RECT 77.75 0.965 77.96 1.255 ;
      RECT 78.58 0.965 78.79 1.255 ;
      RECT 79.41 0.965 79.62 1.255 ;
      RECT 80.24 0.965 80.45 1.255 ;
      RECT 81.07 0.965 81.28 1.255 ;
      RECT 81.9 0.965 82.11 1.255 ;
      RECT 82.73 0.965 82.94 1.255 ;
      RECT 83.56 0.965 83.77 1.255 ;
      RECT 84.39 0.965 84.6 1.255 ;
      RECT 85.22 0.965 85.43 1.255 ;
      RECT 86.05 0.965 86.26 1.255 ;
      RECT 86.88 0.965 87.09 1.255 ;
      RECT 87.71 0.965 87.92 1.255 ;
      RECT 89.05 0.965 89.26 1.255 ;
      RECT 90.71 0.965 90.92 1.255 ;
      RECT 98.755 0.965 98.965 1.255 ;
      RECT 113.375 0.965 113.585 1.255 ;
      RECT 114.205 0.965 114.415 1.255 ;
      RECT 115.035 0.965 115.245 1.255 ;
      RECT 116.695 0.965 116.905 1.255 ;
      RECT 117.525 0.965 117.735 1.255 ;
      RECT 118.355 0.965 118.565 1.255 ;
      RECT 120.015 0.965 120.225 1.255 ;
      RECT 120.845 0.965 121.055 1.255 ;
      RECT 121.675 0.965 121.885 1.255 ;
      RECT 123.335 0.965 123.545 1.255 ;
      RECT 124.165 0.965 124.375 1.255 ;
      RECT 124.995 0.965 125.205 1.255 ;
      RECT 92.075 1.025 92.235 2.085 ;
      RECT 93.735 1.025 93.895 2.085 ;
      RECT 96.38 1.025 96.54 1.16 ;
      RECT 96.355 1.16 96.565 1.45 ;
      RECT 4.285 1.255 4.445 1.58 ;
      RECT 7.645 1.255 7.805 1.58 ;
      RECT 11.485 1.255 11.645 1.58 ;
      RECT 15.325 1.255 15.485 1.58 ;
      RECT 20.255 1.255 20.415 1.58 ;
      RECT 21.085 1.255 21.245 1.58 ;
      RECT 21.915 1.255 22.075 1.58 ;
      RECT 27.455 1.255 27.615 1.58 ;
      RECT 28.285 1.255 28.445 1.58 ;
      RECT 29.115 1.255 29.275 1.58 ;
      RECT 38.015 1.255 38.175 1.58 ;
      RECT 38.845 1.255 39.005 1.58 ;
      RECT 39.675 1.255 39.835 1.58 ;
      RECT 41.335 1.255 41.495 1.58 ;
      RECT 42.165 1.255 42.325 1.58 ;
      RECT 42.995 1.255 43.155 1.58 ;
      RECT 51.935 1.255 52.095 1.58 ;
      RECT 52.765 1.255 52.925 1.58 ;
      RECT 53.595 1.255 53.755 1.58 ;
      RECT 55.255 1.255 55.415 1.58 ;
      RECT 56.085 1.255 56.245 1.58 ;
      RECT 56.915 1.255 57.075 1.58 ;
      RECT 64.815 1.255 64.975 1.58 ;
      RECT 66.475 1.255 66.635 1.58 ;
      RECT 66.985 1.255 67.145 1.58 ;
      RECT 67.815 1.255 67.975 1.58 ;
      RECT 68.645 1.255 68.805 1.58 ;
      RECT 69.475 1.255 69.635 1.58 ;
      RECT 70.305 1.255 70.465 1.58 ;
      RECT 71.135 1.255 71.295 1.58 ;
      RECT 71.965 1.255 72.125 1.58 ;
      RECT 72.795 1.255 72.955 1.58 ;
      RECT 73.625 1.255 73.785 1.58 ;
      RECT 74.455 1.255 74.615 1.58 ;
      RECT 75.285 1.255 75.445 1.58 ;
      RECT 76.115 1.255 76.275 1.58 ;
      RECT 76.945 1.255 77.105 1.58 ;
      RECT 77.775 1.255 77.935 1.58 ;
      RECT 78.605 1.255 78.765 1.58 ;
      RECT 79.435 1.255 79.595 1.58 ;
      RECT 80.265 1.255 80.425 1.58 ;
      RECT 81.095 1.255 81.255 1.58 ;
      RECT 81.925 1.255 82.085 1.58 ;
      RECT 82.755 1.255 82.915 1.58 ;
      RECT 83.585 1.255 83.745 1.58 ;
      RECT 84.415 1.255 84.575 1.58 ;
      RECT 85.245 1.255 85.405 1.58 ;
      RECT 86.075 1.255 86.235 1.58 ;
      RECT 86.905 1.255 87.065 1.58 ;
      RECT 87.735 1.255 87.895 1.58 ;
      RECT 89.075 1.255 89.235 1.58 ;
      RECT 90.735 1.255 90.895 1.58 ;
      RECT 98.78 1.255 98.94 2.085 ;
      RECT 113.4 1.255 113.56 1.58 ;
      RECT 114.23 1.255 114.39 1.58 ;
      RECT 115.06 1.255 115.22 1.58 ;
      RECT 116.72 1.255 116.88 1.58 ;
      RECT 117.55 1.255 117.71 1.58 ;
      RECT 118.38 1.255 118.54 1.58 ;
      RECT 120.04 1.255 120.2 1.58 ;
      RECT 120.87 1.255 121.03 1.58 ;
      RECT 121.7 1.255 121.86 1.58 ;
      RECT 123.36 1.255 123.52 1.58 ;
      RECT 124.19 1.255 124.35 1.58 ;
      RECT 125.02 1.255 125.18 1.58 ;
      RECT 96.38 1.45 96.54 2.085 ;
      RECT 65.18 1.675 65.44 2.025 ;
      RECT 66.01 1.675 66.27 2.025 ;
      RECT 74.82 1.675 75.08 2.025 ;
      RECT 75.65 1.675 75.91 2.025 ;
      RECT 76.48 1.675 76.74 2.025 ;
      RECT 77.31 1.675 77.57 2.025 ;
      RECT 78.14 1.675 78.4 2.025 ;
      RECT 78.97 1.675 79.23 2.025 ;
      RECT 79.8 1.675 80.06 2.025 ;
      RECT 80.63 1.675 80.89 2.025 ;
      RECT 81.46 1.675 81.72 2.025 ;
      RECT 82.29 1.675 82.55 2.025 ;
      RECT 83.12 1.675 83.38 2.025 ;
      RECT 83.95 1.675 84.21 2.025 ;
      RECT 84.78 1.675 85.04 2.025 ;
      RECT 85.61 1.675 85.87 2.025 ;
      RECT 86.44 1.675 86.7 2.025 ;
      RECT 87.27 1.675 87.53 2.025 ;
      RECT 88.61 1.675 88.87 2.025 ;
      RECT 89.44 1.675 89.7 2.025 ;
      RECT 90.27 1.675 90.53 2.025 ;
      RECT 91.1 1.675 91.36 2.025 ;
      RECT 95.085 1.675 95.345 2.025 ;
      RECT 98.315 1.675 98.575 2.025 ;
      RECT 2.16 1.925 2.42 2.275 ;
      RECT 3.82 1.925 4.08 2.275 ;
      RECT 5.52 1.925 5.78 2.275 ;
      RECT 7.18 1.925 7.44 2.275 ;
      RECT 8.53 1.925 8.79 2.275 ;
      RECT 9.36 1.925 9.62 2.275 ;
      RECT 11.02 1.925 11.28 2.275 ;
      RECT 12.37 1.925 12.63 2.275 ;
      RECT 13.2 1.925 13.46 2.275 ;
      RECT 14.86 1.925 15.12 2.275 ;
      RECT 16.47 1.925 16.73 2.275 ;
      RECT 17.3 1.925 17.56 2.275 ;
      RECT 18.13 1.925 18.39 2.275 ;
      RECT 18.96 1.925 19.22 2.275 ;
      RECT 20.62 1.925 20.88 2.275 ;
      RECT 21.45 1.925 21.71 2.275 ;
      RECT 22.28 1.925 22.54 2.275 ;
      RECT 23.67 1.925 23.93 2.275 ;
      RECT 24.5 1.925 24.76 2.275 ;
      RECT 25.33 1.925 25.59 2.275 ;
      RECT 26.16 1.925 26.42 2.275 ;
      RECT 27.82 1.925 28.08 2.275 ;
      RECT 28.65 1.925 28.91 2.275 ;
      RECT 29.48 1.925 29.74 2.275 ;
      RECT 30.91 1.925 31.17 2.275 ;
      RECT 31.74 1.925 32 2.275 ;
      RECT 32.57 1.925 32.83 2.275 ;
      RECT 33.4 1.925 33.66 2.275 ;
      RECT 34.23 1.925 34.49 2.275 ;
      RECT 35.06 1.925 35.32 2.275 ;
      RECT 35.89 1.925 36.15 2.275 ;
      RECT 36.72 1.925 36.98 2.275 ;
      RECT 38.38 1.925 38.64 2.275 ;
      RECT 39.21 1.925 39.47 2.275 ;
      RECT 40.04 1.925 40.3 2.275 ;
      RECT 40.87 1.925 41.13 2.275 ;
      RECT 41.7 1.925 41.96 2.275 ;
      RECT 42.53 1.925 42.79 2.275 ;
      RECT 43.36 1.925 43.62 2.275 ;
      RECT 44.83 1.925 45.09 2.275 ;
      RECT 45.66 1.925 45.92 2.275 ;
      RECT 46.49 1.925 46.75 2.275 ;
      RECT 47.32 1.925 47.58 2.275 ;
      RECT 48.15 1.925 48.41 2.275 ;
      RECT 48.98 1.925 49.24 2.275 ;
      RECT 49.81 1.925 50.07 2.275 ;
      RECT 50.64 1.925 50.9 2.275 ;
      RECT 52.3 1.925 52.56 2.275 ;
      RECT 53.13 1.925 53.39 2.275 ;
      RECT 53.96 1.925 54.22 2.275 ;
      RECT 54.79 1.925 55.05 2.275 ;
      RECT 55.62 1.925 55.88 2.275 ;
      RECT 56.45 1.925 56.71 2.275 ;
      RECT 57.28 1.925 57.54 2.275 ;
      RECT 59.5 1.925 59.76 2.275 ;
      RECT 60.84 1.925 61.1 2.275 ;
      RECT 61.67 1.925 61.93 2.275 ;
      RECT 63.01 1.925 63.27 2.275 ;
      RECT 63.84 1.925 64.1 2.275 ;
      RECT 67.35 1.925 67.61 2.275 ;
      RECT 68.18 1.925 68.44 2.275 ;
      RECT 69.01 1.925 69.27 2.275 ;
      RECT 69.84 1.925 70.1 2.275 ;
      RECT 71.5 1.925 71.76 2.275 ;
      RECT 72.33 1.925 72.59 2.275 ;
      RECT 73.16 1.925 73.42 2.275 ;
      RECT 73.99 1.925 74.25 2.275 ;
      RECT 92.44 1.925 92.7 2.275 ;
      RECT 93.27 1.925 93.53 2.275 ;
      RECT 95.915 1.925 96.175 2.275 ;
      RECT 97.485 1.925 97.745 2.275 ;
      RECT 99.655 1.925 99.915 2.275 ;
      RECT 100.485 1.925 100.745 2.275 ;
      RECT 101.315 1.925 101.575 2.275 ;
      RECT 102.145 1.925 102.405 2.275 ;
      RECT 102.975 1.925 103.235 2.275 ;
      RECT 103.805 1.925 104.065 2.275 ;
      RECT 104.635 1.925 104.895 2.275 ;
      RECT 105.465 1.925 105.725 2.275 ;
      RECT 106.295 1.925 106.555 2.275 ;
      RECT 107.125 1.925 107.385 2.275 ;
      RECT 107.955 1.925 108.215 2.275 ;
      RECT 108.785 1.925 109.045 2.275 ;
      RECT 109.615 1.925 109.875 2.275 ;
      RECT 110.445 1.925 110.705 2.275 ;
      RECT 111.275 1.925 111.535 2.275 ;
      RECT 112.105 1.925 112.365 2.275 ;
      RECT 113.765 1.925 114.025 2.275 ;
      RECT 114.595 1.925 114.855 2.275 ;
      RECT 117.085 1.925 117.345 2.275 ;
      RECT 117.915 1.925 118.175 2.275 ;
      RECT 120.405 1.925 120.665 2.275 ;
      RECT 121.235 1.925 121.495 2.275 ;
      RECT 123.725 1.925 123.985 2.275 ;
      RECT 124.555 1.925 124.815 2.275 ;
      RECT 1.77 2.085 1.98 2.375 ;
      RECT 5.13 2.085 5.34 2.375 ;
      RECT 8.97 2.085 9.18 2.375 ;
      RECT 12.81 2.085 13.02 2.375 ;
      RECT 16.91 2.085 17.12 2.375 ;
      RECT 18.57 2.085 18.78 2.375 ;
      RECT 24.11 2.085 24.32 2.375 ;
      RECT 25.77 2.085 25.98 2.375 ;
      RECT 31.35 2.085 31.56 2.375 ;
      RECT 33.01 2.085 33.22 2.375 ;
      RECT 34.67 2.085 34.88 2.375 ;
      RECT 36.33 2.085 36.54 2.375 ;
      RECT 45.27 2.085 45.48 2.375 ;
      RECT 46.93 2.085 47.14 2.375 ;
      RECT 48.59 2.085 48.8 2.375 ;
      RECT 50.25 2.085 50.46 2.375 ;
      RECT 58.28 2.085 58.49 2.375 ;
      RECT 59.94 2.085 60.15 2.375 ;
      RECT 60.45 2.085 60.66 2.375 ;
      RECT 62.11 2.085 62.32 2.375 ;
      RECT 62.62 2.085 62.83 2.375 ;
      RECT 64.28 2.085 64.49 2.375 ;
      RECT 92.05 2.085 92.26 2.375 ;
      RECT 93.71 2.085 93.92 2.375 ;
      RECT 96.355 2.085 96.565 2.375 ;
      RECT 98.755 2.085 98.965 2.375 ;
      RECT 100.095 2.085 100.305 2.375 ;
      RECT 101.755 2.085 101.965 2.375 ;
      RECT 103.415 2.085 103.625 2.375 ;
      RECT 105.075 2.085 105.285 2.375 ;
      RECT 106.735 2.085 106.945 2.375 ;
      RECT 108.395 2.085 108.605 2.375 ;
      RECT 110.055 2.085 110.265 2.375 ;
      RECT 111.715 2.085 111.925 2.375 ;
      RECT 1.795 2.375 1.955 4.29 ;
      RECT 5.155 2.375 5.315 4.29 ;
      RECT 8.995 2.375 9.155 4.29 ;
      RECT 12.835 2.375 12.995 4.29 ;
      RECT 16.935 2.375 17.095 4.29 ;
      RECT 18.595 2.375 18.755 4.29 ;
      RECT 24.135 2.375 24.295 4.29 ;
      RECT 25.795 2.375 25.955 4.29 ;
      RECT 31.375 2.375 31.535 4.29 ;
      RECT 33.035 2.375 33.195 4.29 ;
      RECT 34.695 2.375 34.855 4.29 ;
      RECT 36.355 2.375 36.515 4.29 ;
      RECT 45.295 2.375 45.455 4.29 ;
      RECT 46.955 2.375 47.115 4.29 ;
      RECT 48.615 2.375 48.775 4.29 ;
      RECT 50.275 2.375 50.435 4.29 ;
      RECT 58.305 2.375 58.465 4.29 ;
      RECT 59.965 2.375 60.125 4.29 ;
      RECT 60.475 2.375 60.635 4.29 ;
      RECT 62.135 2.375 62.295 4.29 ;
      RECT 62.645 2.375 62.805 4.29 ;
      RECT 64.305 2.375 64.465 4.29 ;
      RECT 92.075 2.375 92.235 3.82 ;
      RECT 93.735 2.375 93.895 3.82 ;
      RECT 96.38 2.375 96.54 3.005 ;
      RECT 98.78 2.375 98.94 3.505 ;
      RECT 100.12 2.375 100.28 4.29 ;
      RECT 101.78 2.375 101.94 4.29 ;
      RECT 103.44 2.375 103.6 4.29 ;
      RECT 105.1 2.375 105.26 4.29 ;
      RECT 106.76 2.375 106.92 4.29 ;
      RECT 108.42 2.375 108.58 4.29 ;
      RECT 110.08 2.375 110.24 4.29 ;
      RECT 111.74 2.375 111.9 4.29 ;
      RECT 65.18 2.435 65.44 2.785 ;
      RECT 66.01 2.435 66.27 2.785 ;
      RECT 70.67 2.435 70.93 2.785 ;
      RECT 95.085 2.435 95.345 2.785 ;
      RECT 98.315 2.435 98.575 2.785 ;
      RECT 3.455 2.88 3.615 3.205 ;
      RECT 6.815 2.88 6.975 3.205 ;
      RECT 10.655 2.88 10.815 3.205 ;
      RECT 14.495 2.88 14.655 3.205 ;
      RECT 20.255 2.88 20.415 3.205 ;
      RECT 21.915 2.88 22.075 3.205 ;
      RECT 27.455 2.88 27.615 3.205 ;
      RECT 29.115 2.88 29.275 3.205 ;
      RECT 38.015 2.88 38.175 3.205 ;
      RECT 39.675 2.88 39.835 3.205 ;
      RECT 41.335 2.88 41.495 3.205 ;
      RECT 42.995 2.88 43.155 3.205 ;
      RECT 51.935 2.88 52.095 3.205 ;
      RECT 53.595 2.88 53.755 3.205 ;
      RECT 55.255 2.88 55.415 3.205 ;
      RECT 56.915 2.88 57.075 3.205 ;
      RECT 64.815 2.88 64.975 3.205 ;
      RECT 66.475 2.88 66.635 3.205 ;
      RECT 113.4 2.88 113.56 3.205 ;
      RECT 115.06 2.88 115.22 3.205 ;
      RECT 116.72 2.88 116.88 3.205 ;
      RECT 118.38 2.88 118.54 3.205 ;
      RECT 120.04 2.88 120.2 3.205 ;
      RECT 121.7 2.88 121.86 3.205 ;
      RECT 123.36 2.88 123.52 3.205 ;
      RECT 125.02 2.88 125.18 3.205 ;
      RECT 66.985 2.97 67.145 3.105 ;
      RECT 68.645 2.97 68.805 3.105 ;
      RECT 70.305 2.97 70.465 3.105 ;
      RECT 71.135 2.97 71.295 3.105 ;
      RECT 72.795 2.97 72.955 3.105 ;
      RECT 74.455 2.97 74.615 3.105 ;
      RECT 96.355 3.005 96.565 3.295 ;
      RECT 66.96 3.105 67.17 3.395 ;
      RECT 68.62 3.105 68.83 3.395 ;
      RECT 70.28 3.105 70.49 3.395 ;
      RECT 71.11 3.105 71.32 3.395 ;
      RECT 72.77 3.105 72.98 3.395 ;
      RECT 74.43 3.105 74.64 3.395 ;
      RECT 3.43 3.205 3.64 3.495 ;
      RECT 6.79 3.205 7 3.495 ;
      RECT 10.63 3.205 10.84 3.495 ;
      RECT 14.47 3.205 14.68 3.495 ;
      RECT 20.23 3.205 20.44 3.495 ;
      RECT 21.89 3.205 22.1 3.495 ;
      RECT 27.43 3.205 27.64 3.495 ;
      RECT 29.09 3.205 29.3 3.495 ;
      RECT 37.99 3.205 38.2 3.495 ;
      RECT 39.65 3.205 39.86 3.495 ;
      RECT 41.31 3.205 41.52 3.495 ;
      RECT 42.97 3.205 43.18 3.495 ;
      RECT 51.91 3.205 52.12 3.495 ;
      RECT 53.57 3.205 53.78 3.495 ;
      RECT 55.23 3.205 55.44 3.495 ;
      RECT 56.89 3.205 57.1 3.495 ;
      RECT 64.79 3.205 65 3.495 ;
      RECT 66.45 3.205 66.66 3.495 ;
      RECT 113.375 3.205 113.585 3.495 ;
      RECT 115.035 3.205 115.245 3.495 ;
      RECT 116.695 3.205 116.905 3.495 ;
      RECT 118.355 3.205 118.565 3.495 ;
      RECT 120.015 3.205 120.225 3.495 ;
      RECT 121.675 3.205 121.885 3.495 ;
      RECT 123.335 3.205 123.545 3.495 ;
      RECT 124.995 3.205 125.205 3.495 ;
      RECT 96.38 3.295 96.54 3.435 ;
      RECT 66.985 3.395 67.145 3.535 ;
      RECT 68.645 3.395 68.805 3.535 ;
      RECT 70.305 3.395 70.465 3.535 ;
      RECT 71.135 3.395 71.295 3.535 ;
      RECT 72.795 3.395 72.955 3.535 ;
      RECT 74.455 3.395 74.615 3.535 ;
      RECT 3.455 3.495 3.615 3.82 ;
      RECT 6.815 3.495 6.975 3.82 ;
      RECT 10.655 3.495 10.815 3.82 ;
      RECT 14.495 3.495 14.655 3.82 ;
      RECT 20.255 3.495 20.415 3.82 ;
      RECT 21.915 3.495 22.075 3.82 ;
      RECT 27.455 3.495 27.615 3.82 ;
      RECT 29.115 3.495 29.275 3.82 ;
      RECT 38.015 3.495 38.175 3.82 ;
      RECT 39.675 3.495 39.835 3.82 ;
      RECT 41.335 3.495 41.495 3.82 ;
      RECT 42.995 3.495 43.155 3.82 ;
      RECT 51.935 3.495 52.095 3.82 ;
      RECT 53.595 3.495 53.755 3.82 ;
      RECT 55.255 3.495 55.415 3.82 ;
      RECT 56.915 3.495 57.075 3.82 ;
      RECT 64.815 3.495 64.975 3.82 ;
      RECT 66.475 3.495 66.635 3.82 ;
      RECT 113.4 3.495 113.56 3.82 ;
      RECT 115.06 3.495 115.22 3.82 ;
      RECT 116.72 3.495 116.88 3.82 ;
      RECT 118.38 3.495 118.54 3.82 ;
      RECT 120.04 3.495 120.2 3.82 ;
      RECT 121.7 3.495 121.86 3.82 ;
      RECT 123.36 3.495 123.52 3.82 ;
      RECT 125.02 3.495 125.18 3.82 ;
      RECT 98.755 3.505 98.965 3.795 ;
      RECT 98.78 3.795 98.94 4.29 ;
    LAYER Metal2 ;
      RECT 66.965 0.485 67.165 1.255 ;
      RECT 68.625 0.485 68.825 1.255 ;
      RECT 70.285 0.485 70.485 1.255 ;
      RECT 76.095 0.485 76.295 1.255 ;
      RECT 79.415 0.485 79.615 1.255 ;
      RECT 82.735 0.485 82.935 1.255 ;
      RECT 86.055 0.485 86.255 1.255 ;
      RECT 88.225 0.485 88.425 1.205 ;
      RECT 20.235 0.905 20.435 1.625 ;
      RECT 21.895 0.905 22.095 1.625 ;
      RECT 27.435 0.905 27.635 1.625 ;
      RECT 29.095 0.905 29.295 1.625 ;
      RECT 37.995 0.905 38.195 1.625 ;
      RECT 39.655 0.905 39.855 1.625 ;
      RECT 41.315 0.905 41.515 1.625 ;
      RECT 42.975 0.905 43.175 1.625 ;
      RECT 51.915 0.905 52.115 1.625 ;
      RECT 53.575 0.905 53.775 1.625 ;
      RECT 55.235 0.905 55.435 1.625 ;
      RECT 56.895 0.905 57.095 1.625 ;
      RECT 58.285 0.905 58.485 2.375 ;
      RECT 59.53 0.905 59.73 2.245 ;
      RECT 65.21 0.905 65.41 1.995 ;
      RECT 66.04 0.905 66.24 1.995 ;
      RECT 75.265 0.905 75.465 1.625 ;
      RECT 76.925 0.905 77.125 1.625 ;
      RECT 78.585 0.905 78.785 1.625 ;
      RECT 80.245 0.905 80.445 1.625 ;
      RECT 81.905 0.905 82.105 1.625 ;
      RECT 83.565 0.905 83.765 1.625 ;
      RECT 85.225 0.905 85.425 1.625 ;
      RECT 86.885 0.905 87.085 1.625 ;
      RECT 89.055 0.905 89.255 1.625 ;
      RECT 90.715 0.905 90.915 1.625 ;
      RECT 93.715 0.905 93.915 2.375 ;
      RECT 95.115 0.905 95.315 1.995 ;
      RECT 113.38 0.905 113.58 1.625 ;
      RECT 115.04 0.905 115.24 1.625 ;
      RECT 116.7 0.905 116.9 1.625 ;
      RECT 118.36 0.905 118.56 1.625 ;
      RECT 120.02 0.905 120.22 1.625 ;
      RECT 121.68 0.905 121.88 1.625 ;
      RECT 123.34 0.905 123.54 1.625 ;
      RECT 125 0.905 125.2 1.625 ;
      RECT 4.265 0.965 4.465 2.035 ;
      RECT 7.625 0.965 7.825 2.035 ;
      RECT 11.465 0.965 11.665 2.035 ;
      RECT 15.305 0.965 15.505 2.035 ;
      RECT 21.065 0.965 21.265 2.455 ;
      RECT 28.265 0.965 28.465 2.455 ;
      RECT 38.825 0.965 39.025 2.455 ;
      RECT 42.145 0.965 42.345 2.455 ;
      RECT 52.745 0.965 52.945 2.455 ;
      RECT 56.065 0.965 56.265 2.455 ;
      RECT 64.795 0.965 64.995 2.455 ;
      RECT 66.455 0.965 66.655 2.875 ;
      RECT 67.795 0.965 67.995 3.715 ;
      RECT 69.455 0.965 69.655 3.715 ;
      RECT 71.115 0.965 71.315 1.685 ;
      RECT 71.945 0.965 72.145 4.555 ;
      RECT 72.775 0.965 72.975 1.685 ;
      RECT 73.605 0.965 73.805 4.555 ;
      RECT 74.435 0.965 74.635 1.685 ;
      RECT 77.755 0.965 77.955 1.685 ;
      RECT 81.075 0.965 81.275 1.685 ;
      RECT 84.395 0.965 84.595 1.685 ;
      RECT 87.715 0.965 87.915 1.685 ;
      RECT 114.21 0.965 114.41 2.455 ;
      RECT 117.53 0.965 117.73 2.455 ;
      RECT 120.85 0.965 121.05 2.455 ;
      RECT 124.17 0.965 124.37 2.455 ;
      RECT 37.58 1.325 37.78 2.245 ;
      RECT 40.07 1.325 40.27 2.245 ;
      RECT 40.9 1.325 41.1 2.245 ;
      RECT 43.39 1.325 43.59 2.245 ;
      RECT 51.5 1.325 51.7 2.245 ;
      RECT 53.99 1.325 54.19 2.245 ;
      RECT 54.82 1.325 55.02 2.245 ;
      RECT 57.31 1.325 57.51 2.245 ;
      RECT 62.625 1.325 62.825 2.375 ;
      RECT 63.87 1.325 64.07 2.245 ;
      RECT 92.055 1.325 92.255 2.375 ;
      RECT 98.345 1.325 98.545 2.045 ;
      RECT 74.85 1.705 75.05 2.875 ;
      RECT 75.68 1.705 75.88 2.455 ;
      RECT 76.51 1.705 76.71 2.455 ;
      RECT 77.34 1.705 77.54 2.875 ;
      RECT 78.17 1.705 78.37 2.875 ;
      RECT 79 1.705 79.2 2.455 ;
      RECT 79.83 1.705 80.03 2.455 ;
      RECT 80.66 1.705 80.86 2.875 ;
      RECT 81.49 1.705 81.69 2.875 ;
      RECT 82.32 1.705 82.52 2.455 ;
      RECT 83.15 1.705 83.35 2.455 ;
      RECT 83.98 1.705 84.18 2.875 ;
      RECT 84.81 1.705 85.01 2.875 ;
      RECT 85.64 1.705 85.84 2.455 ;
      RECT 86.47 1.705 86.67 2.455 ;
      RECT 87.3 1.705 87.5 2.875 ;
      RECT 88.64 1.705 88.84 4.135 ;
      RECT 89.47 1.705 89.67 4.135 ;
      RECT 90.3 1.705 90.5 4.135 ;
      RECT 91.13 1.705 91.33 4.135 ;
      RECT 2.19 1.745 2.39 2.465 ;
      RECT 3.435 1.745 3.635 3.495 ;
      RECT 5.55 1.745 5.75 2.465 ;
      RECT 6.795 1.745 6.995 3.495 ;
      RECT 8.56 1.745 8.76 2.465 ;
      RECT 9.39 1.745 9.59 2.465 ;
      RECT 10.635 1.745 10.835 3.495 ;
      RECT 12.4 1.745 12.6 2.465 ;
      RECT 13.23 1.745 13.43 2.465 ;
      RECT 14.475 1.745 14.675 3.495 ;
      RECT 19.82 1.745 20.02 2.465 ;
      RECT 22.31 1.745 22.51 2.465 ;
      RECT 27.02 1.745 27.22 2.465 ;
      RECT 29.51 1.745 29.71 2.465 ;
      RECT 31.355 1.745 31.555 2.465 ;
      RECT 33.015 1.745 33.215 2.465 ;
      RECT 34.675 1.745 34.875 2.465 ;
      RECT 36.335 1.745 36.535 2.465 ;
      RECT 45.275 1.745 45.475 2.465 ;
      RECT 46.935 1.745 47.135 2.465 ;
      RECT 48.595 1.745 48.795 2.465 ;
      RECT 50.255 1.745 50.455 2.465 ;
      RECT 59.945 1.745 60.145 2.465 ;
      RECT 60.87 1.745 61.07 2.465 ;
      RECT 95.945 1.745 96.145 2.465 ;
      RECT 97.1 1.745 97.3 2.465 ;
      RECT 98.76 1.745 98.96 2.465 ;
      RECT 100.1 1.745 100.3 2.465 ;
      RECT 101.76 1.745 101.96 2.465 ;
      RECT 103.42 1.745 103.62 2.465 ;
      RECT 105.08 1.745 105.28 2.465 ;
      RECT 106.74 1.745 106.94 2.465 ;
      RECT 108.4 1.745 108.6 2.465 ;
      RECT 110.06 1.745 110.26 2.465 ;
      RECT 111.72 1.745 111.92 2.465 ;
      RECT 3.85 1.955 4.05 4.135 ;
      RECT 7.21 1.955 7.41 4.135 ;
      RECT 11.05 1.955 11.25 4.135 ;
      RECT 14.89 1.955 15.09 4.135 ;
      RECT 16.5 1.955 16.7 2.675 ;
      RECT 17.33 1.955 17.53 2.675 ;
      RECT 18.16 1.955 18.36 2.675 ;
      RECT 18.99 1.955 19.19 2.675 ;
      RECT 20.65 1.955 20.85 4.135 ;
      RECT 21.48 1.955 21.68 4.135 ;
      RECT 23.7 1.955 23.9 2.675 ;
      RECT 24.53 1.955 24.73 2.675 ;
      RECT 25.36 1.955 25.56 2.675 ;
      RECT 26.19 1.955 26.39 2.675 ;
      RECT 27.85 1.955 28.05 4.135 ;
      RECT 28.68 1.955 28.88 4.135 ;
      RECT 30.94 1.955 31.14 2.675 ;
      RECT 31.77 1.955 31.97 2.675 ;
      RECT 32.6 1.955 32.8 2.675 ;
      RECT 33.43 1.955 33.63 2.675 ;
      RECT 34.26 1.955 34.46 2.675 ;
      RECT 35.09 1.955 35.29 2.675 ;
      RECT 35.92 1.955 36.12 2.675 ;
      RECT 36.75 1.955 36.95 2.675 ;
      RECT 38.41 1.955 38.61 4.135 ;
      RECT 39.24 1.955 39.44 4.135 ;
      RECT 41.73 1.955 41.93 4.135 ;
      RECT 42.56 1.955 42.76 4.135 ;
      RECT 44.86 1.955 45.06 2.675 ;
      RECT 45.69 1.955 45.89 2.675 ;
      RECT 46.52 1.955 46.72 2.675 ;
      RECT 47.35 1.955 47.55 2.675 ;
      RECT 48.18 1.955 48.38 2.675 ;
      RECT 49.01 1.955 49.21 2.675 ;
      RECT 49.84 1.955 50.04 2.675 ;
      RECT 50.67 1.955 50.87 2.675 ;
      RECT 52.33 1.955 52.53 4.135 ;
      RECT 53.16 1.955 53.36 4.135 ;
      RECT 55.65 1.955 55.85 4.135 ;
      RECT 56.48 1.955 56.68 4.135 ;
      RECT 58.7 1.955 58.9 4.135 ;
      RECT 61.7 1.955 61.9 2.675 ;
      RECT 63.04 1.955 63.24 3.295 ;
      RECT 67.38 1.955 67.58 4.555 ;
      RECT 68.21 1.955 68.41 4.555 ;
      RECT 69.04 1.955 69.24 4.555 ;
      RECT 69.87 1.955 70.07 4.555 ;
      RECT 71.53 1.955 71.73 3.715 ;
      RECT 72.36 1.955 72.56 3.715 ;
      RECT 73.19 1.955 73.39 3.715 ;
      RECT 74.02 1.955 74.22 3.715 ;
      RECT 92.47 1.955 92.67 3.715 ;
      RECT 93.3 1.955 93.5 4.555 ;
      RECT 97.515 1.955 97.715 2.675 ;
      RECT 99.685 1.955 99.885 2.675 ;
      RECT 100.515 1.955 100.715 2.675 ;
      RECT 101.345 1.955 101.545 2.675 ;
      RECT 102.175 1.955 102.375 2.675 ;
      RECT 103.005 1.955 103.205 2.675 ;
      RECT 103.835 1.955 104.035 2.675 ;
      RECT 104.665 1.955 104.865 2.675 ;
      RECT 105.495 1.955 105.695 2.675 ;
      RECT 106.325 1.955 106.525 2.675 ;
      RECT 107.155 1.955 107.355 2.675 ;
      RECT 107.985 1.955 108.185 2.675 ;
      RECT 108.815 1.955 109.015 2.675 ;
      RECT 109.645 1.955 109.845 2.675 ;
      RECT 110.475 1.955 110.675 2.675 ;
      RECT 111.305 1.955 111.505 2.675 ;
      RECT 112.135 1.955 112.335 2.675 ;
      RECT 113.795 1.955 113.995 4.135 ;
      RECT 114.625 1.955 114.825 4.135 ;
      RECT 117.115 1.955 117.315 4.135 ;
      RECT 117.945 1.955 118.145 4.135 ;
      RECT 120.435 1.955 120.635 4.135 ;
      RECT 121.265 1.955 121.465 4.135 ;
      RECT 123.755 1.955 123.955 4.135 ;
      RECT 124.585 1.955 124.785 4.135 ;
      RECT 1.775 2.085 1.975 2.805 ;
      RECT 5.135 2.085 5.335 2.805 ;
      RECT 8.975 2.085 9.175 2.805 ;
      RECT 12.815 2.085 13.015 2.805 ;
      RECT 16.915 2.085 17.115 2.875 ;
      RECT 18.575 2.085 18.775 2.875 ;
      RECT 24.115 2.085 24.315 2.875 ;
      RECT 25.775 2.085 25.975 2.875 ;
      RECT 60.455 2.085 60.655 2.805 ;
      RECT 62.115 2.085 62.315 3.295 ;
      RECT 64.285 2.085 64.485 4.135 ;
      RECT 94.7 2.085 94.9 2.805 ;
      RECT 96.36 2.085 96.56 2.805 ;
      RECT 20.235 2.165 20.435 3.495 ;
      RECT 21.895 2.165 22.095 3.495 ;
      RECT 27.435 2.165 27.635 3.495 ;
      RECT 29.095 2.165 29.295 3.495 ;
      RECT 37.995 2.165 38.195 3.495 ;
      RECT 39.655 2.165 39.855 3.495 ;
      RECT 41.315 2.165 41.515 3.495 ;
      RECT 42.975 2.165 43.175 3.495 ;
      RECT 51.915 2.165 52.115 3.495 ;
      RECT 53.575 2.165 53.775 3.495 ;
      RECT 55.235 2.165 55.435 3.495 ;
      RECT 56.895 2.165 57.095 3.495 ;
      RECT 113.38 2.165 113.58 3.495 ;
      RECT 115.04 2.165 115.24 3.495 ;
      RECT 116.7 2.165 116.9 3.495 ;
      RECT 118.36 2.165 118.56 3.495 ;
      RECT 120.02 2.165 120.22 3.495 ;
      RECT 121.68 2.165 121.88 3.495 ;
      RECT 123.34 2.165 123.54 3.495 ;
      RECT 125 2.165 125.2 3.495 ;
      RECT 65.21 2.465 65.41 4.135 ;
      RECT 66.04 2.465 66.24 4.135 ;
      RECT 70.7 2.465 70.9 4.135 ;
      RECT 95.115 2.465 95.315 3.715 ;
      RECT 98.345 2.465 98.545 4.555 ;
      RECT 66.965 3.105 67.165 3.825 ;
      RECT 68.625 3.105 68.825 3.825 ;
      RECT 70.285 3.105 70.485 3.825 ;
      RECT 71.115 3.105 71.315 4.555 ;
      RECT 72.775 3.105 72.975 4.555 ;
      RECT 74.435 3.105 74.635 4.555 ;
      RECT 64.795 3.205 64.995 3.925 ;
      RECT 66.455 3.205 66.655 4.555 ;
    LAYER Metal3 ;
      RECT 66.92 0.53 86.3 0.73 ;
      RECT 87.965 0.53 88.685 0.73 ;
      RECT 20.19 0.95 22.14 1.15 ;
      RECT 27.39 0.95 29.34 1.15 ;
      RECT 37.95 0.95 43.22 1.15 ;
      RECT 51.87 0.95 57.14 1.15 ;
      RECT 58.24 0.95 66.285 1.15 ;
      RECT 75.22 0.95 90.96 1.15 ;
      RECT 93.67 0.95 95.36 1.15 ;
      RECT 113.335 0.95 125.245 1.15 ;
      RECT 37.535 1.37 43.635 1.57 ;
      RECT 51.455 1.37 57.555 1.57 ;
      RECT 62.58 1.37 64.115 1.57 ;
      RECT 71.07 1.37 87.96 1.57 ;
      RECT 92.01 1.37 98.59 1.57 ;
      RECT 2.145 1.79 4.51 1.99 ;
      RECT 5.505 1.79 7.87 1.99 ;
      RECT 8.515 1.79 11.71 1.99 ;
      RECT 12.355 1.79 15.55 1.99 ;
      RECT 19.775 1.79 22.555 1.99 ;
      RECT 26.975 1.79 29.755 1.99 ;
      RECT 31.31 1.79 38.785 1.99 ;
      RECT 45.23 1.79 53.665 1.99 ;
      RECT 59.9 1.79 61.115 1.99 ;
      RECT 95.9 1.79 99.005 1.99 ;
      RECT 100.055 1.79 111.965 1.99 ;
      RECT 1.535 2.21 2.255 2.41 ;
      RECT 3.935 2.21 5.38 2.41 ;
      RECT 6.335 2.21 9.22 2.41 ;
      RECT 10.655 2.21 13.06 2.41 ;
      RECT 16.455 2.21 22.14 2.41 ;
      RECT 23.655 2.21 29.34 2.41 ;
      RECT 30.895 2.21 43.22 2.41 ;
      RECT 44.815 2.21 57.14 2.41 ;
      RECT 60.41 2.21 61.945 2.41 ;
      RECT 62.25 2.21 86.715 2.41 ;
      RECT 94.655 2.21 97.76 2.41 ;
      RECT 99.64 2.21 125.245 2.41 ;
      RECT 16.87 2.63 18.82 2.83 ;
      RECT 24.07 2.63 26.02 2.83 ;
      RECT 65.62 2.63 87.545 2.83 ;
      RECT 62.07 3.05 63.285 3.25 ;
      RECT 64.75 3.47 95.36 3.67 ;
      RECT 3.59 3.89 4.31 4.09 ;
      RECT 6.95 3.89 7.67 4.09 ;
      RECT 10.79 3.89 11.51 4.09 ;
      RECT 14.63 3.89 15.35 4.09 ;
      RECT 20.39 3.89 21.94 4.09 ;
      RECT 27.59 3.89 29.14 4.09 ;
      RECT 38.15 3.89 39.7 4.09 ;
      RECT 41.47 3.89 43.02 4.09 ;
      RECT 52.07 3.89 53.62 4.09 ;
      RECT 55.39 3.89 56.94 4.09 ;
      RECT 58.44 3.89 59.16 4.09 ;
      RECT 64.24 3.89 91.375 4.09 ;
      RECT 113.535 3.89 115.085 4.09 ;
      RECT 116.855 3.89 118.405 4.09 ;
      RECT 120.175 3.89 121.725 4.09 ;
      RECT 123.495 3.89 125.045 4.09 ;
      RECT 66.41 4.31 98.59 4.51 ;
    LAYER Metal4 ;
      RECT 79.82 0.485 80.02 0.53 ;
      RECT 79.775 0.53 88.47 0.73 ;
      RECT 79.82 0.73 80.02 2.27 ;
      RECT 38.54 1.745 38.74 2.27 ;
      RECT 53.42 1.745 53.62 2.27 ;
      RECT 111.02 1.745 111.22 2.27 ;
      RECT 1.58 2.165 1.78 2.885 ;
      RECT 3.98 2.165 4.18 2.885 ;
      RECT 6.38 2.165 6.58 2.885 ;
      RECT 10.7 2.165 10.9 2.885 ;
      RECT 62.295 2.165 62.495 2.885 ;
      RECT 1.535 2.27 1.58 2.77 ;
      RECT 1.78 2.27 1.825 2.77 ;
      RECT 3.935 2.27 3.98 2.77 ;
      RECT 4.18 2.27 4.225 2.77 ;
      RECT 6.335 2.27 6.38 2.77 ;
      RECT 6.58 2.27 6.625 2.77 ;
      RECT 10.655 2.27 10.7 2.77 ;
      RECT 10.9 2.27 10.945 2.77 ;
      RECT 16.895 2.27 17.185 2.77 ;
      RECT 24.575 2.27 24.865 2.77 ;
      RECT 38.495 2.27 38.785 2.77 ;
      RECT 53.375 2.27 53.665 2.77 ;
      RECT 62.25 2.27 62.295 2.77 ;
      RECT 62.495 2.27 62.54 2.77 ;
      RECT 65.62 2.27 65.91 2.77 ;
      RECT 79.775 2.27 80.065 2.77 ;
      RECT 110.975 2.27 111.265 2.77 ;
      RECT 16.94 2.77 17.14 3.095 ;
      RECT 24.62 2.77 24.82 3.095 ;
      RECT 65.665 2.77 65.865 3.095 ;
      RECT 3.805 3.89 124.83 4.09 ;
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
