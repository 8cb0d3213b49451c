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
        RECT 4.43 1.925 4.69 2.275 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.79 1.925 8.05 2.275 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.63 1.925 11.89 2.275 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.47 1.925 15.73 2.275 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.23 1.925 21.49 2.275 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 28.43 1.925 28.69 2.275 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 38.99 1.925 39.25 2.275 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 52.91 1.925 53.17 2.275 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.4900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 60.11 1.925 60.37 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 93.76 0.64 93.92 0.965 ;
        RECT 93.735 0.965 93.945 1.255 ;
        RECT 93.76 1.255 93.92 2.085 ;
        RECT 93.735 2.085 93.945 2.375 ;
        RECT 93.76 2.375 93.92 3.505 ;
        RECT 93.735 3.505 93.945 3.795 ;
        RECT 93.76 3.795 93.92 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 96.16 1.025 96.32 1.16 ;
        RECT 96.135 1.16 96.345 1.45 ;
        RECT 96.16 1.45 96.32 2.085 ;
        RECT 96.135 2.085 96.345 2.375 ;
        RECT 96.16 2.375 96.32 3.005 ;
        RECT 96.135 3.005 96.345 3.295 ;
        RECT 96.16 3.295 96.32 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 111.975 1.925 112.235 2.275 ;
        RECT 114.465 1.925 114.725 2.275 ;
        RECT 115.295 1.925 115.555 2.275 ;
        RECT 117.785 1.925 118.045 2.275 ;
        RECT 118.615 1.925 118.875 2.275 ;
        RECT 121.105 1.925 121.365 2.275 ;
        RECT 121.935 1.925 122.195 2.275 ;
        RECT 124.425 1.925 124.685 2.275 ;
        RECT 112.025 2.275 112.185 4.82 ;
        RECT 114.515 2.275 114.675 4.82 ;
        RECT 115.345 2.275 115.505 4.82 ;
        RECT 117.835 2.275 117.995 4.82 ;
        RECT 118.665 2.275 118.825 4.82 ;
        RECT 121.155 2.275 121.315 4.82 ;
        RECT 121.985 2.275 122.145 4.82 ;
        RECT 124.475 2.275 124.635 4.82 ;
        RECT 94.59 2.87 94.75 4.82 ;
        RECT 96.99 2.87 97.15 4.82 ;
        RECT 4.065 2.88 4.225 4.82 ;
        RECT 5.725 2.88 5.885 4.82 ;
        RECT 7.425 2.88 7.585 4.82 ;
        RECT 9.085 2.88 9.245 4.82 ;
        RECT 11.265 2.88 11.425 4.82 ;
        RECT 12.925 2.88 13.085 4.82 ;
        RECT 15.105 2.88 15.265 4.82 ;
        RECT 16.765 2.88 16.925 4.82 ;
        RECT 20.865 2.88 21.025 4.82 ;
        RECT 22.525 2.88 22.685 4.82 ;
        RECT 24.185 2.88 24.345 4.82 ;
        RECT 28.065 2.88 28.225 4.82 ;
        RECT 29.725 2.88 29.885 4.82 ;
        RECT 31.385 2.88 31.545 4.82 ;
        RECT 38.625 2.88 38.785 4.82 ;
        RECT 40.285 2.88 40.445 4.82 ;
        RECT 41.945 2.88 42.105 4.82 ;
        RECT 43.605 2.88 43.765 4.82 ;
        RECT 45.265 2.88 45.425 4.82 ;
        RECT 52.545 2.88 52.705 4.82 ;
        RECT 54.205 2.88 54.365 4.82 ;
        RECT 55.865 2.88 56.025 4.82 ;
        RECT 57.525 2.88 57.685 4.82 ;
        RECT 59.185 2.88 59.345 4.82 ;
        RECT 64.915 2.88 65.075 4.82 ;
        RECT 92.175 2.88 92.335 4.82 ;
        RECT 111.61 2.88 111.77 4.82 ;
        RECT 113.27 2.88 113.43 4.82 ;
        RECT 114.93 2.88 115.09 4.82 ;
        RECT 116.59 2.88 116.75 4.82 ;
        RECT 118.25 2.88 118.41 4.82 ;
        RECT 119.91 2.88 120.07 4.82 ;
        RECT 121.57 2.88 121.73 4.82 ;
        RECT 123.23 2.88 123.39 4.82 ;
        RECT 124.89 2.88 125.05 4.82 ;
        RECT 67.085 2.97 67.245 4.82 ;
        RECT 68.745 2.97 68.905 4.82 ;
        RECT 71.235 2.97 71.395 4.82 ;
        RECT 72.895 2.97 73.055 4.82 ;
        RECT 9.605 3.01 9.765 4.82 ;
        RECT 13.445 3.01 13.605 4.82 ;
        RECT 17.545 3.01 17.705 4.82 ;
        RECT 19.205 3.01 19.365 4.82 ;
        RECT 24.745 3.01 24.905 4.82 ;
        RECT 26.405 3.01 26.565 4.82 ;
        RECT 31.985 3.01 32.145 4.82 ;
        RECT 33.645 3.01 33.805 4.82 ;
        RECT 35.305 3.01 35.465 4.82 ;
        RECT 36.965 3.01 37.125 4.82 ;
        RECT 45.905 3.01 46.065 4.82 ;
        RECT 47.565 3.01 47.725 4.82 ;
        RECT 49.225 3.01 49.385 4.82 ;
        RECT 50.885 3.01 51.045 4.82 ;
        RECT 98.33 3.01 98.49 4.82 ;
        RECT 99.99 3.01 100.15 4.82 ;
        RECT 101.65 3.01 101.81 4.82 ;
        RECT 103.31 3.01 103.47 4.82 ;
        RECT 104.97 3.01 105.13 4.82 ;
        RECT 106.63 3.01 106.79 4.82 ;
        RECT 108.29 3.01 108.45 4.82 ;
        RECT 109.95 3.01 110.11 4.82 ;
        RECT 60.575 3.03 60.735 4.82 ;
        RECT 62.745 3.03 62.905 4.82 ;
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
        RECT 4.065 0.22 4.225 1.58 ;
        RECT 7.425 0.22 7.585 1.58 ;
        RECT 9.605 0.22 9.765 1.58 ;
        RECT 11.265 0.22 11.425 1.58 ;
        RECT 13.445 0.22 13.605 1.58 ;
        RECT 15.105 0.22 15.265 1.58 ;
        RECT 17.545 0.22 17.705 1.58 ;
        RECT 19.205 0.22 19.365 1.58 ;
        RECT 20.865 0.22 21.025 1.58 ;
        RECT 24.185 0.22 24.345 1.58 ;
        RECT 24.745 0.22 24.905 1.58 ;
        RECT 26.405 0.22 26.565 1.58 ;
        RECT 28.065 0.22 28.225 1.58 ;
        RECT 31.385 0.22 31.545 1.58 ;
        RECT 31.985 0.22 32.145 1.58 ;
        RECT 33.645 0.22 33.805 1.58 ;
        RECT 35.305 0.22 35.465 1.58 ;
        RECT 36.965 0.22 37.125 1.58 ;
        RECT 38.625 0.22 38.785 1.58 ;
        RECT 41.945 0.22 42.105 1.58 ;
        RECT 45.265 0.22 45.425 1.58 ;
        RECT 45.905 0.22 46.065 1.58 ;
        RECT 47.565 0.22 47.725 1.58 ;
        RECT 49.225 0.22 49.385 1.58 ;
        RECT 50.885 0.22 51.045 1.58 ;
        RECT 52.545 0.22 52.705 1.58 ;
        RECT 55.865 0.22 56.025 1.58 ;
        RECT 59.185 0.22 59.345 1.58 ;
        RECT 60.575 0.22 60.735 1.51 ;
        RECT 62.745 0.22 62.905 1.51 ;
        RECT 64.915 0.22 65.075 1.58 ;
        RECT 87.515 0.22 87.675 0.645 ;
        RECT 89.175 0.22 89.335 1.58 ;
        RECT 90.835 0.22 90.995 1.58 ;
        RECT 92.175 0.22 92.335 1.59 ;
        RECT 94.59 0.22 94.75 1.59 ;
        RECT 96.99 0.22 97.15 1.59 ;
        RECT 98.33 0.22 98.49 1.58 ;
        RECT 99.99 0.22 100.15 1.58 ;
        RECT 101.65 0.22 101.81 1.58 ;
        RECT 103.31 0.22 103.47 1.58 ;
        RECT 104.97 0.22 105.13 1.58 ;
        RECT 106.63 0.22 106.79 1.58 ;
        RECT 108.29 0.22 108.45 1.58 ;
        RECT 109.95 0.22 110.11 1.58 ;
        RECT 111.61 0.22 111.77 1.58 ;
        RECT 114.93 0.22 115.09 1.58 ;
        RECT 118.25 0.22 118.41 1.58 ;
        RECT 121.57 0.22 121.73 1.58 ;
        RECT 124.89 0.22 125.05 1.58 ;
        RECT 87.49 0.645 87.7 0.935 ;
        RECT 87.515 0.935 87.675 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.235 0.64 3.395 2.085 ;
      RECT 4.895 0.64 5.055 1.58 ;
      RECT 5.725 0.64 5.885 0.965 ;
      RECT 6.595 0.64 6.755 2.085 ;
      RECT 8.255 0.64 8.415 1.58 ;
      RECT 9.085 0.64 9.245 0.965 ;
      RECT 10.435 0.64 10.595 2.085 ;
      RECT 12.095 0.64 12.255 1.58 ;
      RECT 12.925 0.64 13.085 0.965 ;
      RECT 14.275 0.64 14.435 2.085 ;
      RECT 15.935 0.64 16.095 1.58 ;
      RECT 16.765 0.64 16.925 0.965 ;
      RECT 18.375 0.64 18.535 2.085 ;
      RECT 20.035 0.64 20.195 2.085 ;
      RECT 21.695 0.64 21.855 0.965 ;
      RECT 22.525 0.64 22.685 0.965 ;
      RECT 23.355 0.64 23.515 0.965 ;
      RECT 25.575 0.64 25.735 2.085 ;
      RECT 27.235 0.64 27.395 2.085 ;
      RECT 28.895 0.64 29.055 0.965 ;
      RECT 29.725 0.64 29.885 0.965 ;
      RECT 30.555 0.64 30.715 0.965 ;
      RECT 32.815 0.64 32.975 2.085 ;
      RECT 34.475 0.64 34.635 2.085 ;
      RECT 36.135 0.64 36.295 2.085 ;
      RECT 37.795 0.64 37.955 2.085 ;
      RECT 39.455 0.64 39.615 0.965 ;
      RECT 40.285 0.64 40.445 0.965 ;
      RECT 41.115 0.64 41.275 0.965 ;
      RECT 42.775 0.64 42.935 0.965 ;
      RECT 43.605 0.64 43.765 0.965 ;
      RECT 44.435 0.64 44.595 0.965 ;
      RECT 46.735 0.64 46.895 2.085 ;
      RECT 48.395 0.64 48.555 2.085 ;
      RECT 50.055 0.64 50.215 2.085 ;
      RECT 51.715 0.64 51.875 2.085 ;
      RECT 53.375 0.64 53.535 0.965 ;
      RECT 54.205 0.64 54.365 0.965 ;
      RECT 55.035 0.64 55.195 0.965 ;
      RECT 56.695 0.64 56.855 0.965 ;
      RECT 57.525 0.64 57.685 0.965 ;
      RECT 58.355 0.64 58.515 0.965 ;
      RECT 59.745 0.64 59.905 2.085 ;
      RECT 64.085 0.64 64.245 0.965 ;
      RECT 65.745 0.64 65.905 0.965 ;
      RECT 66.255 0.64 66.415 0.965 ;
      RECT 67.085 0.64 67.245 0.965 ;
      RECT 67.915 0.64 68.075 0.965 ;
      RECT 68.745 0.64 68.905 0.965 ;
      RECT 69.575 0.64 69.735 0.965 ;
      RECT 70.405 0.64 70.565 0.965 ;
      RECT 71.235 0.64 71.395 0.965 ;
      RECT 72.065 0.64 72.225 0.965 ;
      RECT 72.895 0.64 73.055 0.965 ;
      RECT 73.725 0.64 73.885 0.965 ;
      RECT 74.555 0.64 74.715 0.965 ;
      RECT 75.385 0.64 75.545 0.965 ;
      RECT 76.215 0.64 76.375 0.965 ;
      RECT 77.045 0.64 77.205 0.965 ;
      RECT 77.875 0.64 78.035 0.965 ;
      RECT 78.705 0.64 78.865 0.965 ;
      RECT 79.535 0.64 79.695 0.965 ;
      RECT 80.365 0.64 80.525 0.965 ;
      RECT 81.195 0.64 81.355 0.965 ;
      RECT 82.025 0.64 82.185 0.965 ;
      RECT 82.855 0.64 83.015 0.965 ;
      RECT 83.685 0.64 83.845 0.965 ;
      RECT 84.515 0.64 84.675 0.965 ;
      RECT 85.345 0.64 85.505 0.965 ;
      RECT 86.175 0.64 86.335 0.965 ;
      RECT 87.005 0.64 87.165 0.965 ;
      RECT 88.345 0.64 88.505 0.965 ;
      RECT 90.005 0.64 90.165 0.965 ;
      RECT 97.82 0.64 97.98 0.965 ;
      RECT 99.16 0.64 99.32 2.085 ;
      RECT 100.82 0.64 100.98 2.085 ;
      RECT 102.48 0.64 102.64 2.085 ;
      RECT 104.14 0.64 104.3 2.085 ;
      RECT 105.8 0.64 105.96 2.085 ;
      RECT 107.46 0.64 107.62 2.085 ;
      RECT 109.12 0.64 109.28 2.085 ;
      RECT 110.78 0.64 110.94 2.085 ;
      RECT 112.44 0.64 112.6 0.965 ;
      RECT 113.27 0.64 113.43 0.965 ;
      RECT 114.1 0.64 114.26 0.965 ;
      RECT 115.76 0.64 115.92 0.965 ;
      RECT 116.59 0.64 116.75 0.965 ;
      RECT 117.42 0.64 117.58 0.965 ;
      RECT 119.08 0.64 119.24 0.965 ;
      RECT 119.91 0.64 120.07 0.965 ;
      RECT 120.74 0.64 120.9 0.965 ;
      RECT 122.4 0.64 122.56 0.965 ;
      RECT 123.23 0.64 123.39 0.965 ;
      RECT 124.06 0.64 124.22 0.965 ;
      RECT 61.405 0.91 61.565 2.085 ;
      RECT 61.915 0.91 62.075 2.085 ;
      RECT 63.575 0.91 63.735 2.085 ;
      RECT 5.7 0.965 5.91 1.255 ;
      RECT 9.06 0.965 9.27 1.255 ;
      RECT 12.9 0.965 13.11 1.255 ;
      RECT 16.74 0.965 16.95 1.255 ;
      RECT 21.67 0.965 21.88 1.255 ;
      RECT 22.5 0.965 22.71 1.255 ;
      RECT 23.33 0.965 23.54 1.255 ;
      RECT 28.87 0.965 29.08 1.255 ;
      RECT 29.7 0.965 29.91 1.255 ;
      RECT 30.53 0.965 30.74 1.255 ;
      RECT 39.43 0.965 39.64 1.255 ;
      RECT 40.26 0.965 40.47 1.255 ;
      RECT 41.09 0.965 41.3 1.255 ;
      RECT 42.75 0.965 42.96 1.255 ;
      RECT 43.58 0.965 43.79 1.255 ;
      RECT 44.41 0.965 44.62 1.255 ;
      RECT 53.35 0.965 53.56 1.255 ;
      RECT 54.18 0.965 54.39 1.255 ;
      RECT 55.01 0.965 55.22 1.255 ;
      RECT 56.67 0.965 56.88 1.255 ;
      RECT 57.5 0.965 57.71 1.255 ;
      RECT 58.33 0.965 58.54 1.255 ;
      RECT 64.06 0.965 64.27 1.255 ;
      RECT 65.72 0.965 65.93 1.255 ;
      RECT 66.23 0.965 66.44 1.255 ;
      RECT 67.06 0.965 67.27 1.255 ;
      RECT 67.89 0.965 68.1 1.255 ;
      RECT 68.72 0.965 68.93 1.255 ;
      RECT 69.55 0.965 69.76 1.255 ;
      RECT 70.38 0.965 70.59 1.255 ;
      RECT 71.21 0.965 71.42 1.255 ;
      RECT 72.04 0.965 72.25 1.255 ;
      RECT 72.87 0.965 73.08 1.255 ;
      RECT 73.7 0.965 73.91 1.255 ;
      RECT 74.53 0.965 74.74 1.255 ;
      RECT 75.36 0.965 75.57 1.255 ;
      RECT 76.19 0.965 76.4 1.255 ;
      RECT 77.02 0.965 77.23 1.255 ;
      RECT 77.85 0.965 78.06 1.255 ;
      RECT 78.68 0.965 78.89 1.255 ;
      RECT 79.51 0.965 79.72 1.255 ;
      RECT 80.34 0.965 80.55 1.255 ;
      RECT 81.17 0.965 81.38 1.255 ;
      RECT 82 0.965 82.21 1.255 ;
      RECT 82.83 0.965 83.04 1.255 ;
      RECT 83.66 0.965 83.87 1.255 ;
      RECT 84.49 0.965 84.7 1.255 ;
      RECT 85.32 0.965 85.53 1.255 ;
      RECT 86.15 0.965 86.36 1.255 ;
      RECT 86.98 0.965 87.19 1.255 ;
      RECT 88.32 0.965 88.53 1.255 ;
      RECT 89.98 0.965 90.19 1.255 ;
      RECT 97.795 0.965 98.005 1.255 ;
      RECT 112.415 0.965 112.625 1.255 ;
      RECT 113.245 0.965 113.455 1.255 ;
      RECT 114.075 0.965 114.285 1.255 ;
      RECT 115.735 0.965 115.945 1.255 ;
      RECT 116.565 0.965 116.775 1.255 ;
      RECT 117.395 0.965 117.605 1.255 ;
      RECT 119.055 0.965 119.265 1.255 ;
      RECT 119.885 0.965 120.095 1.255 ;
      RECT 120.715 0.965 120.925 1.255 ;
      RECT 122.375 0.965 122.585 1.255 ;
      RECT 123.205 0.965 123.415 1.255 ;
      RECT 124.035 0.965 124.245 1.255 ;
      RECT 91.345 1.025 91.505 2.085 ;
      RECT 93.005 1.025 93.165 2.085 ;
      RECT 95.42 1.025 95.58 1.16 ;
      RECT 95.395 1.16 95.605 1.45 ;
      RECT 5.725 1.255 5.885 1.58 ;
      RECT 9.085 1.255 9.245 1.58 ;
      RECT 12.925 1.255 13.085 1.58 ;
      RECT 16.765 1.255 16.925 1.58 ;
      RECT 21.695 1.255 21.855 1.58 ;
      RECT 22.525 1.255 22.685 1.58 ;
      RECT 23.355 1.255 23.515 1.58 ;
      RECT 28.895 1.255 29.055 1.58 ;
      RECT 29.725 1.255 29.885 1.58 ;
      RECT 30.555 1.255 30.715 1.58 ;
      RECT 39.455 1.255 39.615 1.58 ;
      RECT 40.285 1.255 40.445 1.58 ;
      RECT 41.115 1.255 41.275 1.58 ;
      RECT 42.775 1.255 42.935 1.58 ;
      RECT 43.605 1.255 43.765 1.58 ;
      RECT 44.435 1.255 44.595 1.58 ;
      RECT 53.375 1.255 53.535 1.58 ;
      RECT 54.205 1.255 54.365 1.58 ;
      RECT 55.035 1.255 55.195 1.58 ;
      RECT 56.695 1.255 56.855 1.58 ;
      RECT 57.525 1.255 57.685 1.58 ;
      RECT 58.355 1.255 58.515 1.58 ;
      RECT 64.085 1.255 64.245 1.58 ;
      RECT 65.745 1.255 65.905 1.58 ;
      RECT 66.255 1.255 66.415 1.58 ;
      RECT 67.085 1.255 67.245 1.58 ;
      RECT 67.915 1.255 68.075 1.58 ;
      RECT 68.745 1.255 68.905 1.58 ;
      RECT 69.575 1.255 69.735 1.58 ;
      RECT 70.405 1.255 70.565 1.58 ;
      RECT 71.235 1.255 71.395 1.58 ;
      RECT 72.065 1.255 72.225 1.58 ;
      RECT 72.895 1.255 73.055 1.58 ;
      RECT 73.725 1.255 73.885 1.58 ;
      RECT 74.555 1.255 74.715 1.58 ;
      RECT 75.385 1.255 75.545 1.58 ;
      RECT 76.215 1.255 76.375 1.58 ;
      RECT 77.045 1.255 77.205 1.58 ;
      RECT 77.875 1.255 78.035 1.58 ;
      RECT 78.705 1.255 78.865 1.58 ;
      RECT 79.535 1.255 79.695 1.58 ;
      RECT 80.365 1.255 80.525 1.58 ;
      RECT 81.195 1.255 81.355 1.58 ;
      RECT 82.025 1.255 82.185 1.58 ;
      RECT 82.855 1.255 83.015 1.58 ;
      RECT 83.685 1.255 83.845 1.58 ;
      RECT 84.515 1.255 84.675 1.58 ;
      RECT 85.345 1.255 85.505 1.58 ;
      RECT 86.175 1.255 86.335 1.58 ;
      RECT 87.005 1.255 87.165 1.58 ;
      RECT 88.345 1.255 88.505 1.58 ;
      RECT 90.005 1.255 90.165 1.58 ;
      RECT 97.82 1.255 97.98 2.085 ;
      RECT 112.44 1.255 112.6 1.58 ;
      RECT 113.27 1.255 113.43 1.58 ;
      RECT 114.1 1.255 114.26 1.58 ;
      RECT 115.76 1.255 115.92 1.58 ;
      RECT 116.59 1.255 116.75 1.58 ;
      RECT 117.42 1.255 117.58 1.58 ;
      RECT 119.08 1.255 119.24 1.58 ;
      RECT 119.91 1.255 120.07 1.58 ;
      RECT 120.74 1.255 120.9 1.58 ;
      RECT 122.4 1.255 122.56 1.58 ;
      RECT 123.23 1.255 123.39 1.58 ;
      RECT 124.06 1.255 124.22 1.58 ;
      RECT 95.42 1.45 95.58 2.085 ;
      RECT 64.45 1.675 64.71 2.025 ;
      RECT 65.28 1.675 65.54 2.025 ;
      RECT 74.09 1.675 74.35 2.025 ;
      RECT 74.92 1.675 75.18 2.025 ;
      RECT 75.75 1.675 76.01 2.025 ;
      RECT 76.58 1.675 76.84 2.025 ;
      RECT 77.41 1.675 77.67 2.025 ;
      RECT 78.24 1.675 78.5 2.025 ;
      RECT 79.07 1.675 79.33 2.025 ;
      RECT 79.9 1.675 80.16 2.025 ;
      RECT 80.73 1.675 80.99 2.025 ;
      RECT 81.56 1.675 81.82 2.025 ;
      RECT 82.39 1.675 82.65 2.025 ;
      RECT 83.22 1.675 83.48 2.025 ;
      RECT 84.05 1.675 84.31 2.025 ;
      RECT 84.88 1.675 85.14 2.025 ;
      RECT 85.71 1.675 85.97 2.025 ;
      RECT 86.54 1.675 86.8 2.025 ;
      RECT 87.88 1.675 88.14 2.025 ;
      RECT 88.71 1.675 88.97 2.025 ;
      RECT 89.54 1.675 89.8 2.025 ;
      RECT 90.37 1.675 90.63 2.025 ;
      RECT 94.125 1.675 94.385 2.025 ;
      RECT 97.355 1.675 97.615 2.025 ;
      RECT 3.6 1.925 3.86 2.275 ;
      RECT 5.26 1.925 5.52 2.275 ;
      RECT 6.96 1.925 7.22 2.275 ;
      RECT 8.62 1.925 8.88 2.275 ;
      RECT 9.97 1.925 10.23 2.275 ;
      RECT 10.8 1.925 11.06 2.275 ;
      RECT 12.46 1.925 12.72 2.275 ;
      RECT 13.81 1.925 14.07 2.275 ;
      RECT 14.64 1.925 14.9 2.275 ;
      RECT 16.3 1.925 16.56 2.275 ;
      RECT 17.91 1.925 18.17 2.275 ;
      RECT 18.74 1.925 19 2.275 ;
      RECT 19.57 1.925 19.83 2.275 ;
      RECT 20.4 1.925 20.66 2.275 ;
      RECT 22.06 1.925 22.32 2.275 ;
      RECT 22.89 1.925 23.15 2.275 ;
      RECT 23.72 1.925 23.98 2.275 ;
      RECT 25.11 1.925 25.37 2.275 ;
      RECT 25.94 1.925 26.2 2.275 ;
      RECT 26.77 1.925 27.03 2.275 ;
      RECT 27.6 1.925 27.86 2.275 ;
      RECT 29.26 1.925 29.52 2.275 ;
      RECT 30.09 1.925 30.35 2.275 ;
      RECT 30.92 1.925 31.18 2.275 ;
      RECT 32.35 1.925 32.61 2.275 ;
      RECT 33.18 1.925 33.44 2.275 ;
      RECT 34.01 1.925 34.27 2.275 ;
      RECT 34.84 1.925 35.1 2.275 ;
      RECT 35.67 1.925 35.93 2.275 ;
      RECT 36.5 1.925 36.76 2.275 ;
      RECT 37.33 1.925 37.59 2.275 ;
      RECT 38.16 1.925 38.42 2.275 ;
      RECT 39.82 1.925 40.08 2.275 ;
      RECT 40.65 1.925 40.91 2.275 ;
      RECT 41.48 1.925 41.74 2.275 ;
      RECT 42.31 1.925 42.57 2.275 ;
      RECT 43.14 1.925 43.4 2.275 ;
      RECT 43.97 1.925 44.23 2.275 ;
      RECT 44.8 1.925 45.06 2.275 ;
      RECT 46.27 1.925 46.53 2.275 ;
      RECT 47.1 1.925 47.36 2.275 ;
      RECT 47.93 1.925 48.19 2.275 ;
      RECT 48.76 1.925 49.02 2.275 ;
      RECT 49.59 1.925 49.85 2.275 ;
      RECT 50.42 1.925 50.68 2.275 ;
      RECT 51.25 1.925 51.51 2.275 ;
      RECT 52.08 1.925 52.34 2.275 ;
      RECT 53.74 1.925 54 2.275 ;
      RECT 54.57 1.925 54.83 2.275 ;
      RECT 55.4 1.925 55.66 2.275 ;
      RECT 56.23 1.925 56.49 2.275 ;
      RECT 57.06 1.925 57.32 2.275 ;
      RECT 57.89 1.925 58.15 2.275 ;
      RECT 58.72 1.925 58.98 2.275 ;
      RECT 60.94 1.925 61.2 2.275 ;
      RECT 62.28 1.925 62.54 2.275 ;
      RECT 63.11 1.925 63.37 2.275 ;
      RECT 66.62 1.925 66.88 2.275 ;
      RECT 67.45 1.925 67.71 2.275 ;
      RECT 68.28 1.925 68.54 2.275 ;
      RECT 69.11 1.925 69.37 2.275 ;
      RECT 70.77 1.925 71.03 2.275 ;
      RECT 71.6 1.925 71.86 2.275 ;
      RECT 72.43 1.925 72.69 2.275 ;
      RECT 73.26 1.925 73.52 2.275 ;
      RECT 91.71 1.925 91.97 2.275 ;
      RECT 92.54 1.925 92.8 2.275 ;
      RECT 94.955 1.925 95.215 2.275 ;
      RECT 96.525 1.925 96.785 2.275 ;
      RECT 98.695 1.925 98.955 2.275 ;
      RECT 99.525 1.925 99.785 2.275 ;
      RECT 100.355 1.925 100.615 2.275 ;
      RECT 101.185 1.925 101.445 2.275 ;
      RECT 102.015 1.925 102.275 2.275 ;
      RECT 102.845 1.925 103.105 2.275 ;
      RECT 103.675 1.925 103.935 2.275 ;
      RECT 104.505 1.925 104.765 2.275 ;
      RECT 105.335 1.925 105.595 2.275 ;
      RECT 106.165 1.925 106.425 2.275 ;
      RECT 106.995 1.925 107.255 2.275 ;
      RECT 107.825 1.925 108.085 2.275 ;
      RECT 108.655 1.925 108.915 2.275 ;
      RECT 109.485 1.925 109.745 2.275 ;
      RECT 110.315 1.925 110.575 2.275 ;
      RECT 111.145 1.925 111.405 2.275 ;
      RECT 112.805 1.925 113.065 2.275 ;
      RECT 113.635 1.925 113.895 2.275 ;
      RECT 116.125 1.925 116.385 2.275 ;
      RECT 116.955 1.925 117.215 2.275 ;
      RECT 119.445 1.925 119.705 2.275 ;
      RECT 120.275 1.925 120.535 2.275 ;
      RECT 122.765 1.925 123.025 2.275 ;
      RECT 123.595 1.925 123.855 2.275 ;
      RECT 3.21 2.085 3.42 2.375 ;
      RECT 6.57 2.085 6.78 2.375 ;
      RECT 10.41 2.085 10.62 2.375 ;
      RECT 14.25 2.085 14.46 2.375 ;
      RECT 18.35 2.085 18.56 2.375 ;
      RECT 20.01 2.085 20.22 2.375 ;
      RECT 25.55 2.085 25.76 2.375 ;
      RECT 27.21 2.085 27.42 2.375 ;
      RECT 32.79 2.085 33 2.375 ;
      RECT 34.45 2.085 34.66 2.375 ;
      RECT 36.11 2.085 36.32 2.375 ;
      RECT 37.77 2.085 37.98 2.375 ;
      RECT 46.71 2.085 46.92 2.375 ;
      RECT 48.37 2.085 48.58 2.375 ;
      RECT 50.03 2.085 50.24 2.375 ;
      RECT 51.69 2.085 51.9 2.375 ;
      RECT 59.72 2.085 59.93 2.375 ;
      RECT 61.38 2.085 61.59 2.375 ;
      RECT 61.89 2.085 62.1 2.375 ;
      RECT 63.55 2.085 63.76 2.375 ;
      RECT 91.32 2.085 91.53 2.375 ;
      RECT 92.98 2.085 93.19 2.375 ;
      RECT 95.395 2.085 95.605 2.375 ;
      RECT 97.795 2.085 98.005 2.375 ;
      RECT 99.135 2.085 99.345 2.375 ;
      RECT 100.795 2.085 101.005 2.375 ;
      RECT 102.455 2.085 102.665 2.375 ;
      RECT 104.115 2.085 104.325 2.375 ;
      RECT 105.775 2.085 105.985 2.375 ;
      RECT 107.435 2.085 107.645 2.375 ;
      RECT 109.095 2.085 109.305 2.375 ;
      RECT 110.755 2.085 110.965 2.375 ;
      RECT 3.235 2.375 3.395 4.29 ;
      RECT 6.595 2.375 6.755 4.29 ;
      RECT 10.435 2.375 10.595 4.29 ;
      RECT 14.275 2.375 14.435 4.29 ;
      RECT 18.375 2.375 18.535 4.29 ;
      RECT 20.035 2.375 20.195 4.29 ;
      RECT 25.575 2.375 25.735 4.29 ;
      RECT 27.235 2.375 27.395 4.29 ;
      RECT 32.815 2.375 32.975 4.29 ;
      RECT 34.475 2.375 34.635 4.29 ;
      RECT 36.135 2.375 36.295 4.29 ;
      RECT 37.795 2.375 37.955 4.29 ;
      RECT 46.735 2.375 46.895 4.29 ;
      RECT 48.395 2.375 48.555 4.29 ;
      RECT 50.055 2.375 50.215 4.29 ;
      RECT 51.715 2.375 51.875 4.29 ;
      RECT 59.745 2.375 59.905 4.29 ;
      RECT 61.405 2.375 61.565 3.97 ;
      RECT 61.915 2.375 62.075 3.97 ;
      RECT 63.575 2.375 63.735 3.97 ;
      RECT 91.345 2.375 91.505 3.82 ;
      RECT 93.005 2.375 93.165 3.82 ;
      RECT 95.42 2.375 95.58 3.005 ;
      RECT 97.82 2.375 97.98 3.505 ;
      RECT 99.16 2.375 99.32 4.29 ;
      RECT 100.82 2.375 100.98 4.29 ;
      RECT 102.48 2.375 102.64 4.29 ;
      RECT 104.14 2.375 104.3 4.29 ;
      RECT 105.8 2.375 105.96 4.29 ;
      RECT 107.46 2.375 107.62 4.29 ;
      RECT 109.12 2.375 109.28 4.29 ;
      RECT 110.78 2.375 110.94 4.29 ;
      RECT 64.45 2.435 64.71 2.785 ;
      RECT 65.28 2.435 65.54 2.785 ;
      RECT 69.94 2.435 70.2 2.785 ;
      RECT 94.125 2.435 94.385 2.785 ;
      RECT 97.355 2.435 97.615 2.785 ;
      RECT 4.895 2.88 5.055 3.205 ;
      RECT 8.255 2.88 8.415 3.205 ;
      RECT 12.095 2.88 12.255 3.205 ;
      RECT 15.935 2.88 16.095 3.205 ;
      RECT 21.695 2.88 21.855 3.205 ;
      RECT 23.355 2.88 23.515 3.205 ;
      RECT 28.895 2.88 29.055 3.205 ;
      RECT 30.555 2.88 30.715 3.205 ;
      RECT 39.455 2.88 39.615 3.205 ;
      RECT 41.115 2.88 41.275 3.205 ;
      RECT 42.775 2.88 42.935 3.205 ;
      RECT 44.435 2.88 44.595 3.205 ;
      RECT 53.375 2.88 53.535 3.205 ;
      RECT 55.035 2.88 55.195 3.205 ;
      RECT 56.695 2.88 56.855 3.205 ;
      RECT 58.355 2.88 58.515 3.205 ;
      RECT 64.085 2.88 64.245 3.205 ;
      RECT 65.745 2.88 65.905 3.205 ;
      RECT 112.44 2.88 112.6 3.205 ;
      RECT 114.1 2.88 114.26 3.205 ;
      RECT 115.76 2.88 115.92 3.205 ;
      RECT 117.42 2.88 117.58 3.205 ;
      RECT 119.08 2.88 119.24 3.205 ;
      RECT 120.74 2.88 120.9 3.205 ;
      RECT 122.4 2.88 122.56 3.205 ;
      RECT 124.06 2.88 124.22 3.205 ;
      RECT 66.255 2.97 66.415 3.105 ;
      RECT 67.915 2.97 68.075 3.105 ;
      RECT 69.575 2.97 69.735 3.105 ;
      RECT 70.405 2.97 70.565 3.105 ;
      RECT 72.065 2.97 72.225 3.105 ;
      RECT 73.725 2.97 73.885 3.105 ;
      RECT 95.395 3.005 95.605 3.295 ;
      RECT 66.23 3.105 66.44 3.395 ;
      RECT 67.89 3.105 68.1 3.395 ;
      RECT 69.55 3.105 69.76 3.395 ;
      RECT 70.38 3.105 70.59 3.395 ;
      RECT 72.04 3.105 72.25 3.395 ;
      RECT 73.7 3.105 73.91 3.395 ;
      RECT 4.87 3.205 5.08 3.495 ;
      RECT 8.23 3.205 8.44 3.495 ;
      RECT 12.07 3.205 12.28 3.495 ;
      RECT 15.91 3.205 16.12 3.495 ;
      RECT 21.67 3.205 21.88 3.495 ;
      RECT 23.33 3.205 23.54 3.495 ;
      RECT 28.87 3.205 29.08 3.495 ;
      RECT 30.53 3.205 30.74 3.495 ;
      RECT 39.43 3.205 39.64 3.495 ;
      RECT 41.09 3.205 41.3 3.495 ;
      RECT 42.75 3.205 42.96 3.495 ;
      RECT 44.41 3.205 44.62 3.495 ;
      RECT 53.35 3.205 53.56 3.495 ;
      RECT 55.01 3.205 55.22 3.495 ;
      RECT 56.67 3.205 56.88 3.495 ;
      RECT 58.33 3.205 58.54 3.495 ;
      RECT 64.06 3.205 64.27 3.495 ;
      RECT 65.72 3.205 65.93 3.495 ;
      RECT 112.415 3.205 112.625 3.495 ;
      RECT 114.075 3.205 114.285 3.495 ;
      RECT 115.735 3.205 115.945 3.495 ;
      RECT 117.395 3.205 117.605 3.495 ;
      RECT 119.055 3.205 119.265 3.495 ;
      RECT 120.715 3.205 120.925 3.495 ;
      RECT 122.375 3.205 122.585 3.495 ;
      RECT 124.035 3.205 124.245 3.495 ;
      RECT 95.42 3.295 95.58 3.435 ;
      RECT 66.255 3.395 66.415 3.535 ;
      RECT 67.915 3.395 68.075 3.535 ;
      RECT 69.575 3.395 69.735 3.535 ;
      RECT 70.405 3.395 70.565 3.535 ;
      RECT 72.065 3.395 72.225 3.535 ;
      RECT 73.725 3.395 73.885 3.535 ;
      RECT 4.895 3.495 5.055 3.82 ;
      RECT 8.255 3.495 8.415 3.82 ;
      RECT 12.095 3.495 12.255 3.82 ;
      RECT 15.935 3.495 16.095 3.82 ;
      RECT 21.695 3.495 21.855 3.82 ;
      RECT 23.355 3.495 23.515 3.82 ;
      RECT 28.895 3.495 29.055 3.82 ;
      RECT 30.555 3.495 30.715 3.82 ;
      RECT 39.455 3.495 39.615 3.82 ;
      RECT 41.115 3.495 41.275 3.82 ;
      RECT 42.775 3.495 42.935 3.82 ;
      RECT 44.435 3.495 44.595 3.82 ;
      RECT 53.375 3.495 53.535 3.82 ;
      RECT 55.035 3.495 55.195 3.82 ;
      RECT 56.695 3.495 56.855 3.82 ;
      RECT 58.355 3.495 58.515 3.82 ;
      RECT 64.085 3.495 64.245 3.82 ;
      RECT 65.745 3.495 65.905 3.82 ;
      RECT 112.44 3.495 112.6 3.82 ;
      RECT 114.1 3.495 114.26 3.82 ;
      RECT 115.76 3.495 115.92 3.82 ;
      RECT 117.42 3.495 117.58 3.82 ;
      RECT 119.08 3.495 119.24 3.82 ;
      RECT 120.74 3.495 120.9 3.82 ;
      RECT 122.4 3.495 122.56 3.82 ;
      RECT 124.06 3.495 124.22 3.82 ;
      RECT 97.795 3.505 98.005 3.795 ;
      RECT 97.82 3.795 97.98 4.29 ;
    LAYER Metal2 ;
      RECT 66.235 0.485 66.435 1.255 ;
      RECT 67.895 0.485 68.095 1.255 ;
      RECT 69.555 0.485 69.755 1.255 ;
      RECT 75.365 0.485 75.565 1.255 ;
      RECT 78.685 0.485 78.885 1.255 ;
      RECT 82.005 0.485 82.205 1.255 ;
      RECT 85.325 0.485 85.525 1.255 ;
      RECT 87.495 0.485 87.695 1.205 ;
      RECT 21.675 0.905 21.875 1.625 ;
      RECT 23.335 0.905 23.535 1.625 ;
      RECT 28.875 0.905 29.075 1.625 ;
      RECT 30.535 0.905 30.735 1.625 ;
      RECT 39.435 0.905 39.635 1.625 ;
      RECT 41.095 0.905 41.295 1.625 ;
      RECT 42.755 0.905 42.955 1.625 ;
      RECT 44.415 0.905 44.615 1.625 ;
      RECT 53.355 0.905 53.555 1.625 ;
      RECT 55.015 0.905 55.215 1.625 ;
      RECT 56.675 0.905 56.875 1.625 ;
      RECT 58.335 0.905 58.535 1.625 ;
      RECT 59.725 0.905 59.925 2.375 ;
      RECT 60.97 0.905 61.17 2.245 ;
      RECT 64.48 0.905 64.68 1.995 ;
      RECT 65.31 0.905 65.51 1.995 ;
      RECT 74.535 0.905 74.735 1.625 ;
      RECT 76.195 0.905 76.395 1.625 ;
      RECT 77.855 0.905 78.055 1.625 ;
      RECT 79.515 0.905 79.715 1.625 ;
      RECT 81.175 0.905 81.375 1.625 ;
      RECT 82.835 0.905 83.035 1.625 ;
      RECT 84.495 0.905 84.695 1.625 ;
      RECT 86.155 0.905 86.355 1.625 ;
      RECT 88.325 0.905 88.525 1.625 ;
      RECT 89.985 0.905 90.185 1.625 ;
      RECT 92.985 0.905 93.185 2.375 ;
      RECT 94.155 0.905 94.355 1.995 ;
      RECT 112.42 0.905 112.62 1.625 ;
      RECT 114.08 0.905 114.28 1.625 ;
      RECT 115.74 0.905 115.94 1.625 ;
      RECT 117.4 0.905 117.6 1.625 ;
      RECT 119.06 0.905 119.26 1.625 ;
      RECT 120.72 0.905 120.92 1.625 ;
      RECT 122.38 0.905 122.58 1.625 ;
      RECT 124.04 0.905 124.24 1.625 ;
      RECT 5.705 0.965 5.905 2.035 ;
      RECT 9.065 0.965 9.265 2.035 ;
      RECT 12.905 0.965 13.105 2.035 ;
      RECT 16.745 0.965 16.945 2.035 ;
      RECT 22.505 0.965 22.705 2.455 ;
      RECT 29.705 0.965 29.905 2.455 ;
      RECT 40.265 0.965 40.465 2.455 ;
      RECT 43.585 0.965 43.785 2.455 ;
      RECT 54.185 0.965 54.385 2.455 ;
      RECT 57.505 0.965 57.705 2.455 ;
      RECT 64.065 0.965 64.265 2.455 ;
      RECT 65.725 0.965 65.925 2.875 ;
      RECT 67.065 0.965 67.265 3.715 ;
      RECT 68.725 0.965 68.925 3.715 ;
      RECT 70.385 0.965 70.585 1.685 ;
      RECT 71.215 0.965 71.415 4.555 ;
      RECT 72.045 0.965 72.245 1.685 ;
      RECT 72.875 0.965 73.075 4.555 ;
      RECT 73.705 0.965 73.905 1.685 ;
      RECT 77.025 0.965 77.225 1.685 ;
      RECT 80.345 0.965 80.545 1.685 ;
      RECT 83.665 0.965 83.865 1.685 ;
      RECT 86.985 0.965 87.185 1.685 ;
      RECT 113.25 0.965 113.45 2.455 ;
      RECT 116.57 0.965 116.77 2.455 ;
      RECT 119.89 0.965 120.09 2.455 ;
      RECT 123.21 0.965 123.41 2.455 ;
      RECT 52.94 1.325 53.14 2.245 ;
      RECT 55.43 1.325 55.63 2.245 ;
      RECT 56.26 1.325 56.46 2.245 ;
      RECT 58.75 1.325 58.95 2.245 ;
      RECT 61.895 1.325 62.095 2.375 ;
      RECT 63.14 1.325 63.34 2.245 ;
      RECT 91.325 1.325 91.525 2.375 ;
      RECT 97.385 1.325 97.585 2.045 ;
      RECT 74.12 1.705 74.32 2.875 ;
      RECT 74.95 1.705 75.15 2.455 ;
      RECT 75.78 1.705 75.98 2.455 ;
      RECT 76.61 1.705 76.81 2.875 ;
      RECT 77.44 1.705 77.64 2.875 ;
      RECT 78.27 1.705 78.47 2.455 ;
      RECT 79.1 1.705 79.3 2.455 ;
      RECT 79.93 1.705 80.13 2.875 ;
      RECT 80.76 1.705 80.96 2.875 ;
      RECT 81.59 1.705 81.79 2.455 ;
      RECT 82.42 1.705 82.62 2.455 ;
      RECT 83.25 1.705 83.45 2.875 ;
      RECT 84.08 1.705 84.28 2.875 ;
      RECT 84.91 1.705 85.11 2.455 ;
      RECT 85.74 1.705 85.94 2.455 ;
      RECT 86.57 1.705 86.77 2.875 ;
      RECT 87.91 1.705 88.11 4.135 ;
      RECT 88.74 1.705 88.94 4.135 ;
      RECT 89.57 1.705 89.77 4.135 ;
      RECT 90.4 1.705 90.6 4.135 ;
      RECT 3.63 1.745 3.83 2.465 ;
      RECT 4.875 1.745 5.075 3.495 ;
      RECT 6.99 1.745 7.19 2.465 ;
      RECT 8.235 1.745 8.435 3.495 ;
      RECT 10 1.745 10.2 2.465 ;
      RECT 10.83 1.745 11.03 2.465 ;
      RECT 12.075 1.745 12.275 3.495 ;
      RECT 13.84 1.745 14.04 2.465 ;
      RECT 14.67 1.745 14.87 2.465 ;
      RECT 15.915 1.745 16.115 3.495 ;
      RECT 21.26 1.745 21.46 2.465 ;
      RECT 23.75 1.745 23.95 2.465 ;
      RECT 28.46 1.745 28.66 2.465 ;
      RECT 30.95 1.745 31.15 2.465 ;
      RECT 39.02 1.745 39.22 2.465 ;
      RECT 41.51 1.745 41.71 2.465 ;
      RECT 42.34 1.745 42.54 2.465 ;
      RECT 44.83 1.745 45.03 2.465 ;
      RECT 46.715 1.745 46.915 2.465 ;
      RECT 48.375 1.745 48.575 2.465 ;
      RECT 50.035 1.745 50.235 2.465 ;
      RECT 51.695 1.745 51.895 2.465 ;
      RECT 94.985 1.745 95.185 2.465 ;
      RECT 96.14 1.745 96.34 2.465 ;
      RECT 97.8 1.745 98 2.465 ;
      RECT 99.14 1.745 99.34 2.465 ;
      RECT 100.8 1.745 101 2.465 ;
      RECT 102.46 1.745 102.66 2.465 ;
      RECT 104.12 1.745 104.32 2.465 ;
      RECT 105.78 1.745 105.98 2.465 ;
      RECT 107.44 1.745 107.64 2.465 ;
      RECT 109.1 1.745 109.3 2.465 ;
      RECT 110.76 1.745 110.96 2.465 ;
      RECT 5.29 1.955 5.49 4.135 ;
      RECT 8.65 1.955 8.85 4.135 ;
      RECT 12.49 1.955 12.69 4.135 ;
      RECT 16.33 1.955 16.53 4.135 ;
      RECT 17.94 1.955 18.14 2.675 ;
      RECT 18.77 1.955 18.97 2.675 ;
      RECT 19.6 1.955 19.8 2.675 ;
      RECT 20.43 1.955 20.63 2.675 ;
      RECT 22.09 1.955 22.29 4.135 ;
      RECT 22.92 1.955 23.12 4.135 ;
      RECT 25.14 1.955 25.34 2.675 ;
      RECT 25.97 1.955 26.17 2.675 ;
      RECT 26.8 1.955 27 2.675 ;
      RECT 27.63 1.955 27.83 2.675 ;
      RECT 29.29 1.955 29.49 4.135 ;
      RECT 30.12 1.955 30.32 4.135 ;
      RECT 32.38 1.955 32.58 2.675 ;
      RECT 33.21 1.955 33.41 2.675 ;
      RECT 34.04 1.955 34.24 2.675 ;
      RECT 34.87 1.955 35.07 2.675 ;
      RECT 35.7 1.955 35.9 2.675 ;
      RECT 36.53 1.955 36.73 2.675 ;
      RECT 37.36 1.955 37.56 2.675 ;
      RECT 38.19 1.955 38.39 2.675 ;
      RECT 39.85 1.955 40.05 4.135 ;
      RECT 40.68 1.955 40.88 4.135 ;
      RECT 43.17 1.955 43.37 4.135 ;
      RECT 44 1.955 44.2 4.135 ;
      RECT 46.3 1.955 46.5 2.675 ;
      RECT 47.13 1.955 47.33 2.675 ;
      RECT 47.96 1.955 48.16 2.675 ;
      RECT 48.79 1.955 48.99 2.675 ;
      RECT 49.62 1.955 49.82 2.675 ;
      RECT 50.45 1.955 50.65 2.675 ;
      RECT 51.28 1.955 51.48 2.675 ;
      RECT 52.11 1.955 52.31 2.675 ;
      RECT 53.77 1.955 53.97 4.135 ;
      RECT 54.6 1.955 54.8 4.135 ;
      RECT 57.09 1.955 57.29 4.135 ;
      RECT 57.92 1.955 58.12 4.135 ;
      RECT 60.14 1.955 60.34 4.135 ;
      RECT 62.31 1.955 62.51 3.295 ;
      RECT 66.65 1.955 66.85 4.555 ;
      RECT 67.48 1.955 67.68 4.555 ;
      RECT 68.31 1.955 68.51 4.555 ;
      RECT 69.14 1.955 69.34 4.555 ;
      RECT 70.8 1.955 71 3.715 ;
      RECT 71.63 1.955 71.83 3.715 ;
      RECT 72.46 1.955 72.66 3.715 ;
      RECT 73.29 1.955 73.49 3.715 ;
      RECT 91.74 1.955 91.94 3.715 ;
      RECT 92.57 1.955 92.77 4.555 ;
      RECT 96.555 1.955 96.755 2.675 ;
      RECT 98.725 1.955 98.925 2.675 ;
      RECT 99.555 1.955 99.755 2.675 ;
      RECT 100.385 1.955 100.585 2.675 ;
      RECT 101.215 1.955 101.415 2.675 ;
      RECT 102.045 1.955 102.245 2.675 ;
      RECT 102.875 1.955 103.075 2.675 ;
      RECT 103.705 1.955 103.905 2.675 ;
      RECT 104.535 1.955 104.735 2.675 ;
      RECT 105.365 1.955 105.565 2.675 ;
      RECT 106.195 1.955 106.395 2.675 ;
      RECT 107.025 1.955 107.225 2.675 ;
      RECT 107.855 1.955 108.055 2.675 ;
      RECT 108.685 1.955 108.885 2.675 ;
      RECT 109.515 1.955 109.715 2.675 ;
      RECT 110.345 1.955 110.545 2.675 ;
      RECT 111.175 1.955 111.375 2.675 ;
      RECT 112.835 1.955 113.035 4.135 ;
      RECT 113.665 1.955 113.865 4.135 ;
      RECT 116.155 1.955 116.355 4.135 ;
      RECT 116.985 1.955 117.185 4.135 ;
      RECT 119.475 1.955 119.675 4.135 ;
      RECT 120.305 1.955 120.505 4.135 ;
      RECT 122.795 1.955 122.995 4.135 ;
      RECT 123.625 1.955 123.825 4.135 ;
      RECT 3.215 2.085 3.415 2.805 ;
      RECT 6.575 2.085 6.775 2.875 ;
      RECT 10.415 2.085 10.615 2.805 ;
      RECT 14.255 2.085 14.455 2.875 ;
      RECT 18.355 2.085 18.555 2.875 ;
      RECT 20.015 2.085 20.215 2.875 ;
      RECT 25.555 2.085 25.755 2.875 ;
      RECT 27.215 2.085 27.415 2.875 ;
      RECT 32.795 2.085 32.995 2.875 ;
      RECT 34.455 2.085 34.655 2.875 ;
      RECT 36.115 2.085 36.315 2.875 ;
      RECT 37.775 2.085 37.975 2.875 ;
      RECT 61.385 2.085 61.585 3.295 ;
      RECT 63.555 2.085 63.755 4.135 ;
      RECT 93.74 2.085 93.94 2.805 ;
      RECT 95.4 2.085 95.6 2.805 ;
      RECT 21.675 2.165 21.875 3.495 ;
      RECT 23.335 2.165 23.535 3.495 ;
      RECT 28.875 2.165 29.075 3.495 ;
      RECT 30.535 2.165 30.735 3.495 ;
      RECT 39.435 2.165 39.635 3.495 ;
      RECT 41.095 2.165 41.295 3.495 ;
      RECT 42.755 2.165 42.955 3.495 ;
      RECT 44.415 2.165 44.615 3.495 ;
      RECT 53.355 2.165 53.555 3.495 ;
      RECT 55.015 2.165 55.215 3.495 ;
      RECT 56.675 2.165 56.875 3.495 ;
      RECT 58.335 2.165 58.535 3.495 ;
      RECT 112.42 2.165 112.62 3.495 ;
      RECT 114.08 2.165 114.28 3.495 ;
      RECT 115.74 2.165 115.94 3.495 ;
      RECT 117.4 2.165 117.6 3.495 ;
      RECT 119.06 2.165 119.26 3.495 ;
      RECT 120.72 2.165 120.92 3.495 ;
      RECT 122.38 2.165 122.58 3.495 ;
      RECT 124.04 2.165 124.24 3.495 ;
      RECT 64.48 2.465 64.68 4.135 ;
      RECT 65.31 2.465 65.51 4.135 ;
      RECT 69.97 2.465 70.17 4.135 ;
      RECT 94.155 2.465 94.355 3.715 ;
      RECT 97.385 2.465 97.585 4.555 ;
      RECT 66.235 3.105 66.435 3.825 ;
      RECT 67.895 3.105 68.095 3.825 ;
      RECT 69.555 3.105 69.755 3.825 ;
      RECT 70.385 3.105 70.585 4.555 ;
      RECT 72.045 3.105 72.245 4.555 ;
      RECT 73.705 3.105 73.905 4.555 ;
      RECT 64.065 3.205 64.265 3.925 ;
      RECT 65.725 3.205 65.925 4.555 ;
    LAYER Metal3 ;
      RECT 66.19 0.53 85.57 0.73 ;
      RECT 87.235 0.53 87.955 0.73 ;
      RECT 21.63 0.95 23.58 1.15 ;
      RECT 28.83 0.95 30.78 1.15 ;
      RECT 39.39 0.95 44.66 1.15 ;
      RECT 53.31 0.95 58.58 1.15 ;
      RECT 59.68 0.95 65.555 1.15 ;
      RECT 74.49 0.95 90.23 1.15 ;
      RECT 92.94 0.95 94.4 1.15 ;
      RECT 112.375 0.95 124.285 1.15 ;
      RECT 52.895 1.37 58.995 1.57 ;
      RECT 61.85 1.37 63.385 1.57 ;
      RECT 70.34 1.37 87.23 1.57 ;
      RECT 91.28 1.37 97.63 1.57 ;
      RECT 3.585 1.79 5.95 1.99 ;
      RECT 6.945 1.79 9.31 1.99 ;
      RECT 9.955 1.79 13.15 1.99 ;
      RECT 13.795 1.79 16.99 1.99 ;
      RECT 21.215 1.79 23.995 1.99 ;
      RECT 28.415 1.79 31.195 1.99 ;
      RECT 38.975 1.79 45.075 1.99 ;
      RECT 46.67 1.79 53.665 1.99 ;
      RECT 94.94 1.79 98.045 1.99 ;
      RECT 99.095 1.79 111.265 1.99 ;
      RECT 1.535 2.21 3.46 2.41 ;
      RECT 6.335 2.21 10.66 2.41 ;
      RECT 17.895 2.21 23.58 2.41 ;
      RECT 25.095 2.21 30.78 2.41 ;
      RECT 32.335 2.21 44.66 2.41 ;
      RECT 46.255 2.21 58.58 2.41 ;
      RECT 62.25 2.21 85.985 2.41 ;
      RECT 93.695 2.21 96.8 2.41 ;
      RECT 98.68 2.21 124.285 2.41 ;
      RECT 3.935 2.63 6.82 2.83 ;
      RECT 10.655 2.63 14.5 2.83 ;
      RECT 16.895 2.63 20.26 2.83 ;
      RECT 24.575 2.63 27.46 2.83 ;
      RECT 32.75 2.63 38.785 2.83 ;
      RECT 65.62 2.63 86.815 2.83 ;
      RECT 61.34 3.05 62.555 3.25 ;
      RECT 64.02 3.47 94.4 3.67 ;
      RECT 5.03 3.89 5.75 4.09 ;
      RECT 8.39 3.89 9.11 4.09 ;
      RECT 12.23 3.89 12.95 4.09 ;
      RECT 16.07 3.89 16.79 4.09 ;
      RECT 21.83 3.89 23.38 4.09 ;
      RECT 29.03 3.89 30.58 4.09 ;
      RECT 39.59 3.89 41.14 4.09 ;
      RECT 42.91 3.89 44.46 4.09 ;
      RECT 53.51 3.89 55.06 4.09 ;
      RECT 56.83 3.89 58.38 4.09 ;
      RECT 59.88 3.89 60.6 4.09 ;
      RECT 63.51 3.89 90.645 4.09 ;
      RECT 112.575 3.89 114.125 4.09 ;
      RECT 115.895 3.89 117.445 4.09 ;
      RECT 119.215 3.89 120.765 4.09 ;
      RECT 122.535 3.89 124.085 4.09 ;
      RECT 65.68 4.31 97.63 4.51 ;
    LAYER Metal4 ;
      RECT 79.82 0.485 80.02 0.53 ;
      RECT 79.775 0.53 87.74 0.73 ;
      RECT 79.82 0.73 80.02 2.27 ;
      RECT 53.42 1.745 53.62 2.27 ;
      RECT 111.02 1.745 111.22 2.27 ;
      RECT 1.58 2.165 1.78 2.885 ;
      RECT 6.38 2.165 6.58 2.885 ;
      RECT 62.295 2.165 62.495 2.885 ;
      RECT 1.535 2.27 1.58 2.77 ;
      RECT 1.78 2.27 1.825 2.77 ;
      RECT 3.935 2.27 4.225 2.77 ;
      RECT 6.335 2.27 6.38 2.77 ;
      RECT 6.58 2.27 6.625 2.77 ;
      RECT 10.655 2.27 10.945 2.77 ;
      RECT 16.895 2.27 17.185 2.77 ;
      RECT 24.575 2.27 24.865 2.77 ;
      RECT 38.495 2.27 38.785 2.77 ;
      RECT 53.375 2.27 53.665 2.77 ;
      RECT 62.25 2.27 62.295 2.77 ;
      RECT 62.495 2.27 62.54 2.77 ;
      RECT 65.62 2.27 65.91 2.77 ;
      RECT 79.775 2.27 80.065 2.77 ;
      RECT 110.975 2.27 111.265 2.77 ;
      RECT 3.98 2.77 4.18 3.095 ;
      RECT 10.7 2.77 10.9 3.095 ;
      RECT 16.94 2.77 17.14 3.095 ;
      RECT 24.62 2.77 24.82 3.095 ;
      RECT 38.54 2.77 38.74 3.095 ;
      RECT 65.665 2.77 65.865 3.095 ;
      RECT 5.245 3.89 123.87 4.09 ;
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
