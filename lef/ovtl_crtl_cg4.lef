# written by python -m ovtl.lef from build/gds/ovtl_crtl_cg4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_cg4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_cg4 0 0 ;
  SIZE 133.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 1.925 1.81 2.275 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.91 1.925 5.17 2.275 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.75 1.925 9.01 2.275 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.8500 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.59 1.925 12.85 2.275 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.35 1.925 18.61 2.275 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 25.55 1.925 25.81 2.275 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 36.11 1.925 36.37 2.275 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 50.03 1.925 50.29 2.275 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 22.5800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 57.23 1.925 57.49 2.275 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 102.4 0.64 102.56 0.965 ;
        RECT 102.375 0.965 102.585 1.255 ;
        RECT 102.4 1.255 102.56 2.085 ;
        RECT 102.375 2.085 102.585 2.375 ;
        RECT 102.4 2.375 102.56 3.505 ;
        RECT 102.375 3.505 102.585 3.795 ;
        RECT 102.4 3.795 102.56 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 104.8 1.025 104.96 1.16 ;
        RECT 104.775 1.16 104.985 1.45 ;
        RECT 104.8 1.45 104.96 2.085 ;
        RECT 104.775 2.085 104.985 2.375 ;
        RECT 104.8 2.375 104.96 3.005 ;
        RECT 104.775 3.005 104.985 3.295 ;
        RECT 104.8 3.295 104.96 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 120.615 1.925 120.875 2.275 ;
        RECT 123.105 1.925 123.365 2.275 ;
        RECT 123.935 1.925 124.195 2.275 ;
        RECT 126.425 1.925 126.685 2.275 ;
        RECT 127.255 1.925 127.515 2.275 ;
        RECT 129.745 1.925 130.005 2.275 ;
        RECT 130.575 1.925 130.835 2.275 ;
        RECT 133.065 1.925 133.325 2.275 ;
        RECT 120.665 2.275 120.825 4.82 ;
        RECT 123.155 2.275 123.315 4.82 ;
        RECT 123.985 2.275 124.145 4.82 ;
        RECT 126.475 2.275 126.635 4.82 ;
        RECT 127.305 2.275 127.465 4.82 ;
        RECT 129.795 2.275 129.955 4.82 ;
        RECT 130.625 2.275 130.785 4.82 ;
        RECT 133.115 2.275 133.275 4.82 ;
        RECT 103.23 2.87 103.39 3.81 ;
        RECT 105.63 2.87 105.79 4.82 ;
        RECT 1.185 2.88 1.345 4.82 ;
        RECT 2.845 2.88 3.005 4.82 ;
        RECT 4.545 2.88 4.705 4.82 ;
        RECT 6.205 2.88 6.365 4.82 ;
        RECT 8.385 2.88 8.545 4.82 ;
        RECT 10.045 2.88 10.205 4.82 ;
        RECT 12.225 2.88 12.385 4.82 ;
        RECT 13.885 2.88 14.045 4.82 ;
        RECT 17.985 2.88 18.145 4.82 ;
        RECT 19.645 2.88 19.805 4.82 ;
        RECT 21.305 2.88 21.465 4.82 ;
        RECT 25.185 2.88 25.345 4.82 ;
        RECT 26.845 2.88 27.005 4.82 ;
        RECT 28.505 2.88 28.665 4.82 ;
        RECT 35.745 2.88 35.905 4.82 ;
        RECT 37.405 2.88 37.565 4.82 ;
        RECT 39.065 2.88 39.225 4.82 ;
        RECT 40.725 2.88 40.885 4.82 ;
        RECT 42.385 2.88 42.545 4.82 ;
        RECT 49.665 2.88 49.825 4.82 ;
        RECT 51.325 2.88 51.485 4.82 ;
        RECT 52.985 2.88 53.145 4.82 ;
        RECT 54.645 2.88 54.805 4.82 ;
        RECT 56.305 2.88 56.465 4.82 ;
        RECT 86.295 2.88 86.455 4.82 ;
        RECT 91.275 2.88 91.435 3.815 ;
        RECT 100.915 2.88 101.075 4.82 ;
        RECT 120.25 2.88 120.41 4.82 ;
        RECT 121.91 2.88 122.07 4.82 ;
        RECT 123.57 2.88 123.73 4.82 ;
        RECT 125.23 2.88 125.39 4.82 ;
        RECT 126.89 2.88 127.05 4.82 ;
        RECT 128.55 2.88 128.71 4.82 ;
        RECT 130.21 2.88 130.37 4.82 ;
        RECT 131.87 2.88 132.03 4.82 ;
        RECT 133.53 2.88 133.69 4.82 ;
        RECT 92.935 2.97 93.095 4.82 ;
        RECT 94.595 2.97 94.755 4.82 ;
        RECT 97.085 2.97 97.245 4.82 ;
        RECT 98.745 2.97 98.905 4.82 ;
        RECT 6.725 3.01 6.885 4.82 ;
        RECT 10.565 3.01 10.725 4.82 ;
        RECT 14.665 3.01 14.825 4.82 ;
        RECT 16.325 3.01 16.485 4.82 ;
        RECT 21.865 3.01 22.025 4.82 ;
        RECT 23.525 3.01 23.685 4.82 ;
        RECT 29.105 3.01 29.265 4.82 ;
        RECT 30.765 3.01 30.925 4.82 ;
        RECT 32.425 3.01 32.585 4.82 ;
        RECT 34.085 3.01 34.245 4.82 ;
        RECT 43.025 3.01 43.185 4.82 ;
        RECT 44.685 3.01 44.845 4.82 ;
        RECT 46.345 3.01 46.505 4.82 ;
        RECT 48.005 3.01 48.165 4.82 ;
        RECT 56.865 3.01 57.025 4.82 ;
        RECT 58.525 3.01 58.685 4.82 ;
        RECT 59.865 3.01 60.025 4.82 ;
        RECT 106.97 3.01 107.13 4.82 ;
        RECT 108.63 3.01 108.79 4.82 ;
        RECT 110.29 3.01 110.45 4.82 ;
        RECT 111.95 3.01 112.11 4.82 ;
        RECT 113.61 3.01 113.77 4.82 ;
        RECT 115.27 3.01 115.43 4.82 ;
        RECT 116.93 3.01 117.09 4.82 ;
        RECT 118.59 3.01 118.75 4.82 ;
        RECT 61.205 3.03 61.365 4.82 ;
        RECT 64.525 3.03 64.685 4.82 ;
        RECT 67.845 3.03 68.005 4.82 ;
        RECT 103.205 3.81 103.415 4.1 ;
        RECT 91.25 3.815 91.46 4.105 ;
        RECT 103.23 4.1 103.39 4.82 ;
        RECT 91.275 4.105 91.435 4.82 ;
        RECT 0 4.82 133.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 133.92 0.22 ;
        RECT 1.185 0.22 1.345 1.58 ;
        RECT 4.545 0.22 4.705 1.58 ;
        RECT 6.725 0.22 6.885 1.58 ;
        RECT 8.385 0.22 8.545 1.58 ;
        RECT 10.565 0.22 10.725 1.58 ;
        RECT 12.225 0.22 12.385 1.58 ;
        RECT 14.665 0.22 14.825 1.58 ;
        RECT 16.325 0.22 16.485 1.58 ;
        RECT 17.985 0.22 18.145 1.58 ;
        RECT 21.305 0.22 21.465 1.58 ;
        RECT 21.865 0.22 22.025 1.58 ;
        RECT 23.525 0.22 23.685 1.58 ;
        RECT 25.185 0.22 25.345 1.58 ;
        RECT 28.505 0.22 28.665 1.58 ;
        RECT 29.105 0.22 29.265 1.58 ;
        RECT 30.765 0.22 30.925 1.58 ;
        RECT 32.425 0.22 32.585 1.58 ;
        RECT 34.085 0.22 34.245 1.58 ;
        RECT 35.745 0.22 35.905 1.58 ;
        RECT 39.065 0.22 39.225 1.58 ;
        RECT 42.385 0.22 42.545 1.58 ;
        RECT 43.025 0.22 43.185 1.58 ;
        RECT 44.685 0.22 44.845 1.58 ;
        RECT 46.345 0.22 46.505 1.58 ;
        RECT 48.005 0.22 48.165 1.58 ;
        RECT 49.665 0.22 49.825 1.58 ;
        RECT 52.985 0.22 53.145 1.58 ;
        RECT 56.305 0.22 56.465 1.58 ;
        RECT 56.865 0.22 57.025 1.58 ;
        RECT 58.525 0.22 58.685 1.58 ;
        RECT 59.865 0.22 60.025 1.58 ;
        RECT 62.035 0.22 62.195 1.49 ;
        RECT 63.695 0.22 63.855 1.49 ;
        RECT 65.355 0.22 65.515 1.49 ;
        RECT 67.015 0.22 67.175 1.49 ;
        RECT 68.355 0.22 68.515 1.58 ;
        RECT 70.015 0.22 70.175 0.645 ;
        RECT 71.675 0.22 71.835 0.645 ;
        RECT 87.125 0.22 87.285 1.58 ;
        RECT 88.785 0.22 88.945 0.645 ;
        RECT 90.445 0.22 90.605 1.58 ;
        RECT 100.915 0.22 101.075 0.65 ;
        RECT 103.23 0.22 103.39 1.59 ;
        RECT 105.63 0.22 105.79 1.59 ;
        RECT 106.97 0.22 107.13 1.58 ;
        RECT 108.63 0.22 108.79 1.58 ;
        RECT 110.29 0.22 110.45 1.58 ;
        RECT 111.95 0.22 112.11 1.58 ;
        RECT 113.61 0.22 113.77 1.58 ;
        RECT 115.27 0.22 115.43 1.58 ;
        RECT 116.93 0.22 117.09 1.58 ;
        RECT 118.59 0.22 118.75 1.58 ;
        RECT 120.25 0.22 120.41 1.58 ;
        RECT 123.57 0.22 123.73 1.58 ;
        RECT 126.89 0.22 127.05 1.58 ;
        RECT 130.21 0.22 130.37 1.58 ;
        RECT 133.53 0.22 133.69 1.58 ;
        RECT 69.99 0.645 70.2 0.935 ;
        RECT 71.65 0.645 71.86 0.935 ;
        RECT 88.76 0.645 88.97 0.935 ;
        RECT 100.89 0.65 101.1 0.94 ;
        RECT 70.015 0.935 70.175 1.58 ;
        RECT 71.675 0.935 71.835 1.58 ;
        RECT 88.785 0.935 88.945 1.58 ;
        RECT 100.915 0.94 101.075 1.59 ;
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
      RECT 7.555 0.64 7.715 2.085 ;
      RECT 9.215 0.64 9.375 1.58 ;
      RECT 10.045 0.64 10.205 0.965 ;
      RECT 11.395 0.64 11.555 2.085 ;
      RECT 13.055 0.64 13.215 1.58 ;
      RECT 13.885 0.64 14.045 0.965 ;
      RECT 15.495 0.64 15.655 2.085 ;
      RECT 17.155 0.64 17.315 2.085 ;
      RECT 18.815 0.64 18.975 0.965 ;
      RECT 19.645 0.64 19.805 0.965 ;
      RECT 20.475 0.64 20.635 0.965 ;
      RECT 22.695 0.64 22.855 2.085 ;
      RECT 24.355 0.64 24.515 2.085 ;
      RECT 26.015 0.64 26.175 0.965 ;
      RECT 26.845 0.64 27.005 0.965 ;
      RECT 27.675 0.64 27.835 0.965 ;
      RECT 29.935 0.64 30.095 2.085 ;
      RECT 31.595 0.64 31.755 2.085 ;
      RECT 33.255 0.64 33.415 2.085 ;
      RECT 34.915 0.64 35.075 2.085 ;
      RECT 36.575 0.64 36.735 0.965 ;
      RECT 37.405 0.64 37.565 0.965 ;
      RECT 38.235 0.64 38.395 0.965 ;
      RECT 39.895 0.64 40.055 0.965 ;
      RECT 40.725 0.64 40.885 0.965 ;
      RECT 41.555 0.64 41.715 0.965 ;
      RECT 43.855 0.64 44.015 2.085 ;
      RECT 45.515 0.64 45.675 2.085 ;
      RECT 47.175 0.64 47.335 2.085 ;
      RECT 48.835 0.64 48.995 2.085 ;
      RECT 50.495 0.64 50.655 0.965 ;
      RECT 51.325 0.64 51.485 0.965 ;
      RECT 52.155 0.64 52.315 0.965 ;
      RECT 53.815 0.64 53.975 0.965 ;
      RECT 54.645 0.64 54.805 0.965 ;
      RECT 55.475 0.64 55.635 0.965 ;
      RECT 57.695 0.64 57.855 2.085 ;
      RECT 59.035 0.64 59.195 2.085 ;
      RECT 60.695 0.64 60.855 2.085 ;
      RECT 69.185 0.64 69.345 0.965 ;
      RECT 70.845 0.64 71.005 0.965 ;
      RECT 72.185 0.64 72.345 0.965 ;
      RECT 73.015 0.64 73.175 0.965 ;
      RECT 73.845 0.64 74.005 0.965 ;
      RECT 74.675 0.64 74.835 0.965 ;
      RECT 75.505 0.64 75.665 0.965 ;
      RECT 76.335 0.64 76.495 0.965 ;
      RECT 77.165 0.64 77.325 0.965 ;
      RECT 77.995 0.64 78.155 0.965 ;
      RECT 78.825 0.64 78.985 0.965 ;
      RECT 79.655 0.64 79.815 0.965 ;
      RECT 80.485 0.64 80.645 0.965 ;
      RECT 81.315 0.64 81.475 0.965 ;
      RECT 82.145 0.64 82.305 0.965 ;
      RECT 82.975 0.64 83.135 0.965 ;
      RECT 83.805 0.64 83.965 0.965 ;
      RECT 84.635 0.64 84.795 0.965 ;
      RECT 85.465 0.64 85.625 2.085 ;
      RECT 87.955 0.64 88.115 0.965 ;
      RECT 89.615 0.64 89.775 0.965 ;
      RECT 92.105 0.64 92.265 0.965 ;
      RECT 92.935 0.64 93.095 0.965 ;
      RECT 93.765 0.64 93.925 0.965 ;
      RECT 94.595 0.64 94.755 0.965 ;
      RECT 95.425 0.64 95.585 0.965 ;
      RECT 96.255 0.64 96.415 0.965 ;
      RECT 97.085 0.64 97.245 0.965 ;
      RECT 97.915 0.64 98.075 0.965 ;
      RECT 98.745 0.64 98.905 0.965 ;
      RECT 99.575 0.64 99.735 0.965 ;
      RECT 106.46 0.64 106.62 0.965 ;
      RECT 107.8 0.64 107.96 2.085 ;
      RECT 109.46 0.64 109.62 2.085 ;
      RECT 111.12 0.64 111.28 2.085 ;
      RECT 112.78 0.64 112.94 2.085 ;
      RECT 114.44 0.64 114.6 2.085 ;
      RECT 116.1 0.64 116.26 2.085 ;
      RECT 117.76 0.64 117.92 2.085 ;
      RECT 119.42 0.64 119.58 2.085 ;
      RECT 121.08 0.64 121.24 0.965 ;
      RECT 121.91 0.64 122.07 0.965 ;
      RECT 122.74 0.64 122.9 0.965 ;
      RECT 124.4 0.64 124.56 0.965 ;
      RECT 125.23 0.64 125.39 0.965 ;
      RECT 126.06 0.64 126.22 0.965 ;
      RECT 127.72 0.64 127.88 0.965 ;
      RECT 128.55 0.64 128.71 0.965 ;
      RECT 129.38 0.64 129.54 0.965 ;
      RECT 131.04 0.64 131.2 0.965 ;
      RECT 131.87 0.64 132.03 0.965 ;
      RECT 132.7 0.64 132.86 0.965 ;
      RECT 61.205 0.925 61.365 1.06 ;
      RECT 62.865 0.925 63.025 2.085 ;
      RECT 64.525 0.925 64.685 1.06 ;
      RECT 66.185 0.925 66.345 2.085 ;
      RECT 67.845 0.925 68.005 1.06 ;
      RECT 2.82 0.965 3.03 1.255 ;
      RECT 6.18 0.965 6.39 1.255 ;
      RECT 10.02 0.965 10.23 1.255 ;
      RECT 13.86 0.965 14.07 1.255 ;
      RECT 18.79 0.965 19 1.255 ;
      RECT 19.62 0.965 19.83 1.255 ;
      RECT 20.45 0.965 20.66 1.255 ;
      RECT 25.99 0.965 26.2 1.255 ;
      RECT 26.82 0.965 27.03 1.255 ;
      RECT 27.65 0.965 27.86 1.255 ;
      RECT 36.55 0.965 36.76 1.255 ;
      RECT 37.38 0.965 37.59 1.255 ;
      RECT 38.21 0.965 38.42 1.255 ;
      RECT 39.87 0.965 40.08 1.255 ;
      RECT 40.7 0.965 40.91 1.255 ;
      RECT 41.53 0.965 41.74 1.255 ;
      RECT 50.47 0.965 50.68 1.255 ;
      RECT 51.3 0.965 51.51 1.255 ;
      RECT 52.13 0.965 52.34 1.255 ;
      RECT 53.79 0.965 54 1.255 ;
      RECT 54.62 0.965 54.83 1.255 ;
      RECT 55.45 0.965 55.66 1.255 ;
      RECT 69.16 0.965 69.37 1.255 ;
      RECT 70.82 0.965 71.03 1.255 ;
      RECT 72.16 0.965 72.37 1.255 ;
      RECT 72.99 0.965 73.2 1.255 ;
      RECT 73.82 0.965 74.03 1.255 ;
      RECT 74.65 0.965 74.86 1.255 ;
      RECT 75.48 0.965 75.69 1.255 ;
      RECT 76.31 0.965 76.52 1.255 ;
      RECT 77.14 0.965 77.35 1.255 ;
      RECT 77.97 0.965 78.18 1.255 ;
      RECT 78.8 0.965 79.01 1.255 ;
      RECT 79.63 0.965 79.84 1.255 ;
      RECT 80.46 0.965 80.67 1.255 ;
      RECT 81.29 0.965 81.5 1.255 ;
      RECT 82.12 0.965 82.33 1.255 ;
      RECT 82.95 0.965 83.16 1.255 ;
      RECT 83.78 0.965 83.99 1.255 ;
      RECT 84.61 0.965 84.82 1.255 ;
      RECT 87.93 0.965 88.14 1.255 ;
      RECT 89.59 0.965 89.8 1.255 ;
      RECT 92.08 0.965 92.29 1.255 ;
      RECT 92.91 0.965 93.12 1.255 ;
      RECT 93.74 0.965 93.95 1.255 ;
      RECT 94.57 0.965 94.78 1.255 ;
      RECT 95.4 0.965 95.61 1.255 ;
      RECT 96.23 0.965 96.44 1.255 ;
      RECT 97.06 0.965 97.27 1.255 ;
      RECT 97.89 0.965 98.1 1.255 ;
      RECT 98.72 0.965 98.93 1.255 ;
      RECT 99.55 0.965 99.76 1.255 ;
      RECT 106.435 0.965 106.645 1.255 ;
      RECT 121.055 0.965 121.265 1.255 ;
      RECT 121.885 0.965 122.095 1.255 ;
      RECT 122.715 0.965 122.925 1.255 ;
      RECT 124.375 0.965 124.585 1.255 ;
      RECT 125.205 0.965 125.415 1.255 ;
      RECT 126.035 0.965 126.245 1.255 ;
      RECT 127.695 0.965 127.905 1.255 ;
      RECT 128.525 0.965 128.735 1.255 ;
      RECT 129.355 0.965 129.565 1.255 ;
      RECT 131.015 0.965 131.225 1.255 ;
      RECT 131.845 0.965 132.055 1.255 ;
      RECT 132.675 0.965 132.885 1.255 ;
      RECT 100.085 1.025 100.245 2.085 ;
      RECT 101.745 1.025 101.905 2.085 ;
      RECT 104.06 1.025 104.22 1.16 ;
      RECT 61.18 1.06 61.39 1.35 ;
      RECT 64.5 1.06 64.71 1.35 ;
      RECT 67.82 1.06 68.03 1.35 ;
      RECT 104.035 1.16 104.245 1.45 ;
      RECT 2.845 1.255 3.005 1.58 ;
      RECT 6.205 1.255 6.365 1.58 ;
      RECT 10.045 1.255 10.205 1.58 ;
      RECT 13.885 1.255 14.045 1.58 ;
      RECT 18.815 1.255 18.975 1.58 ;
      RECT 19.645 1.255 19.805 1.58 ;
      RECT 20.475 1.255 20.635 1.58 ;
      RECT 26.015 1.255 26.175 1.58 ;
      RECT 26.845 1.255 27.005 1.58 ;
      RECT 27.675 1.255 27.835 1.58 ;
      RECT 36.575 1.255 36.735 1.58 ;
      RECT 37.405 1.255 37.565 1.58 ;
      RECT 38.235 1.255 38.395 1.58 ;
      RECT 39.895 1.255 40.055 1.58 ;
      RECT 40.725 1.255 40.885 1.58 ;
      RECT 41.555 1.255 41.715 1.58 ;
      RECT 50.495 1.255 50.655 1.58 ;
      RECT 51.325 1.255 51.485 1.58 ;
      RECT 52.155 1.255 52.315 1.58 ;
      RECT 53.815 1.255 53.975 1.58 ;
      RECT 54.645 1.255 54.805 1.58 ;
      RECT 55.475 1.255 55.635 1.58 ;
      RECT 69.185 1.255 69.345 1.58 ;
      RECT 70.845 1.255 71.005 1.58 ;
      RECT 72.185 1.255 72.345 1.58 ;
      RECT 73.015 1.255 73.175 1.58 ;
      RECT 73.845 1.255 74.005 1.58 ;
      RECT 74.675 1.255 74.835 1.58 ;
      RECT 75.505 1.255 75.665 1.58 ;
      RECT 76.335 1.255 76.495 1.58 ;
      RECT 77.165 1.255 77.325 1.58 ;
      RECT 77.995 1.255 78.155 1.58 ;
      RECT 78.825 1.255 78.985 1.58 ;
      RECT 79.655 1.255 79.815 1.58 ;
      RECT 80.485 1.255 80.645 1.58 ;
      RECT 81.315 1.255 81.475 1.58 ;
      RECT 82.145 1.255 82.305 1.58 ;
      RECT 82.975 1.255 83.135 1.58 ;
      RECT 83.805 1.255 83.965 1.58 ;
      RECT 84.635 1.255 84.795 1.58 ;
      RECT 87.955 1.255 88.115 1.58 ;
      RECT 89.615 1.255 89.775 1.58 ;
      RECT 92.105 1.255 92.265 1.58 ;
      RECT 92.935 1.255 93.095 1.58 ;
      RECT 93.765 1.255 93.925 1.58 ;
      RECT 94.595 1.255 94.755 1.58 ;
      RECT 95.425 1.255 95.585 1.58 ;
      RECT 96.255 1.255 96.415 1.58 ;
      RECT 97.085 1.255 97.245 1.58 ;
      RECT 97.915 1.255 98.075 1.58 ;
      RECT 98.745 1.255 98.905 1.58 ;
      RECT 99.575 1.255 99.735 1.58 ;
      RECT 106.46 1.255 106.62 2.085 ;
      RECT 121.08 1.255 121.24 1.58 ;
      RECT 121.91 1.255 122.07 1.58 ;
      RECT 122.74 1.255 122.9 1.58 ;
      RECT 124.4 1.255 124.56 1.58 ;
      RECT 125.23 1.255 125.39 1.58 ;
      RECT 126.06 1.255 126.22 1.58 ;
      RECT 127.72 1.255 127.88 1.58 ;
      RECT 128.55 1.255 128.71 1.58 ;
      RECT 129.38 1.255 129.54 1.58 ;
      RECT 131.04 1.255 131.2 1.58 ;
      RECT 131.87 1.255 132.03 1.58 ;
      RECT 132.7 1.255 132.86 1.58 ;
      RECT 61.205 1.35 61.365 1.49 ;
      RECT 64.525 1.35 64.685 1.49 ;
      RECT 67.845 1.35 68.005 1.49 ;
      RECT 104.06 1.45 104.22 2.085 ;
      RECT 68.72 1.675 68.98 2.025 ;
      RECT 69.55 1.675 69.81 2.025 ;
      RECT 70.38 1.675 70.64 2.025 ;
      RECT 71.21 1.675 71.47 2.025 ;
      RECT 72.55 1.675 72.81 2.025 ;
      RECT 73.38 1.675 73.64 2.025 ;
      RECT 74.21 1.675 74.47 2.025 ;
      RECT 75.04 1.675 75.3 2.025 ;
      RECT 75.87 1.675 76.13 2.025 ;
      RECT 76.7 1.675 76.96 2.025 ;
      RECT 77.53 1.675 77.79 2.025 ;
      RECT 78.36 1.675 78.62 2.025 ;
      RECT 79.19 1.675 79.45 2.025 ;
      RECT 80.02 1.675 80.28 2.025 ;
      RECT 80.85 1.675 81.11 2.025 ;
      RECT 81.68 1.675 81.94 2.025 ;
      RECT 82.51 1.675 82.77 2.025 ;
      RECT 83.34 1.675 83.6 2.025 ;
      RECT 84.17 1.675 84.43 2.025 ;
      RECT 85 1.675 85.26 2.025 ;
      RECT 87.49 1.675 87.75 2.025 ;
      RECT 88.32 1.675 88.58 2.025 ;
      RECT 89.15 1.675 89.41 2.025 ;
      RECT 89.98 1.675 90.24 2.025 ;
      RECT 102.765 1.675 103.025 2.025 ;
      RECT 105.995 1.675 106.255 2.025 ;
      RECT 0.72 1.925 0.98 2.275 ;
      RECT 2.38 1.925 2.64 2.275 ;
      RECT 4.08 1.925 4.34 2.275 ;
      RECT 5.74 1.925 6 2.275 ;
      RECT 7.09 1.925 7.35 2.275 ;
      RECT 7.92 1.925 8.18 2.275 ;
      RECT 9.58 1.925 9.84 2.275 ;
      RECT 10.93 1.925 11.19 2.275 ;
      RECT 11.76 1.925 12.02 2.275 ;
      RECT 13.42 1.925 13.68 2.275 ;
      RECT 15.03 1.925 15.29 2.275 ;
      RECT 15.86 1.925 16.12 2.275 ;
      RECT 16.69 1.925 16.95 2.275 ;
      RECT 17.52 1.925 17.78 2.275 ;
      RECT 19.18 1.925 19.44 2.275 ;
      RECT 20.01 1.925 20.27 2.275 ;
      RECT 20.84 1.925 21.1 2.275 ;
      RECT 22.23 1.925 22.49 2.275 ;
      RECT 23.06 1.925 23.32 2.275 ;
      RECT 23.89 1.925 24.15 2.275 ;
      RECT 24.72 1.925 24.98 2.275 ;
      RECT 26.38 1.925 26.64 2.275 ;
      RECT 27.21 1.925 27.47 2.275 ;
      RECT 28.04 1.925 28.3 2.275 ;
      RECT 29.47 1.925 29.73 2.275 ;
      RECT 30.3 1.925 30.56 2.275 ;
      RECT 31.13 1.925 31.39 2.275 ;
      RECT 31.96 1.925 32.22 2.275 ;
      RECT 32.79 1.925 33.05 2.275 ;
      RECT 33.62 1.925 33.88 2.275 ;
      RECT 34.45 1.925 34.71 2.275 ;
      RECT 35.28 1.925 35.54 2.275 ;
      RECT 36.94 1.925 37.2 2.275 ;
      RECT 37.77 1.925 38.03 2.275 ;
      RECT 38.6 1.925 38.86 2.275 ;
      RECT 39.43 1.925 39.69 2.275 ;
      RECT 40.26 1.925 40.52 2.275 ;
      RECT 41.09 1.925 41.35 2.275 ;
      RECT 41.92 1.925 42.18 2.275 ;
      RECT 43.39 1.925 43.65 2.275 ;
      RECT 44.22 1.925 44.48 2.275 ;
      RECT 45.05 1.925 45.31 2.275 ;
      RECT 45.88 1.925 46.14 2.275 ;
      RECT 46.71 1.925 46.97 2.275 ;
      RECT 47.54 1.925 47.8 2.275 ;
      RECT 48.37 1.925 48.63 2.275 ;
      RECT 49.2 1.925 49.46 2.275 ;
      RECT 50.86 1.925 51.12 2.275 ;
      RECT 51.69 1.925 51.95 2.275 ;
      RECT 52.52 1.925 52.78 2.275 ;
      RECT 53.35 1.925 53.61 2.275 ;
      RECT 54.18 1.925 54.44 2.275 ;
      RECT 55.01 1.925 55.27 2.275 ;
      RECT 55.84 1.925 56.1 2.275 ;
      RECT 58.06 1.925 58.32 2.275 ;
      RECT 59.4 1.925 59.66 2.275 ;
      RECT 60.23 1.925 60.49 2.275 ;
      RECT 61.57 1.925 61.83 2.275 ;
      RECT 62.4 1.925 62.66 2.275 ;
      RECT 63.23 1.925 63.49 2.275 ;
      RECT 64.06 1.925 64.32 2.275 ;
      RECT 64.89 1.925 65.15 2.275 ;
      RECT 65.72 1.925 65.98 2.275 ;
      RECT 66.55 1.925 66.81 2.275 ;
      RECT 67.38 1.925 67.64 2.275 ;
      RECT 92.47 1.925 92.73 2.275 ;
      RECT 93.3 1.925 93.56 2.275 ;
      RECT 94.13 1.925 94.39 2.275 ;
      RECT 94.96 1.925 95.22 2.275 ;
      RECT 96.62 1.925 96.88 2.275 ;
      RECT 97.45 1.925 97.71 2.275 ;
      RECT 98.28 1.925 98.54 2.275 ;
      RECT 99.11 1.925 99.37 2.275 ;
      RECT 100.45 1.925 100.71 2.275 ;
      RECT 101.28 1.925 101.54 2.275 ;
      RECT 103.595 1.925 103.855 2.275 ;
      RECT 105.165 1.925 105.425 2.275 ;
      RECT 107.335 1.925 107.595 2.275 ;
      RECT 108.165 1.925 108.425 2.275 ;
      RECT 108.995 1.925 109.255 2.275 ;
      RECT 109.825 1.925 110.085 2.275 ;
      RECT 110.655 1.925 110.915 2.275 ;
      RECT 111.485 1.925 111.745 2.275 ;
      RECT 112.315 1.925 112.575 2.275 ;
      RECT 113.145 1.925 113.405 2.275 ;
      RECT 113.975 1.925 114.235 2.275 ;
      RECT 114.805 1.925 115.065 2.275 ;
      RECT 115.635 1.925 115.895 2.275 ;
      RECT 116.465 1.925 116.725 2.275 ;
      RECT 117.295 1.925 117.555 2.275 ;
      RECT 118.125 1.925 118.385 2.275 ;
      RECT 118.955 1.925 119.215 2.275 ;
      RECT 119.785 1.925 120.045 2.275 ;
      RECT 121.445 1.925 121.705 2.275 ;
      RECT 122.275 1.925 122.535 2.275 ;
      RECT 124.765 1.925 125.025 2.275 ;
      RECT 125.595 1.925 125.855 2.275 ;
      RECT 128.085 1.925 128.345 2.275 ;
      RECT 128.915 1.925 129.175 2.275 ;
      RECT 131.405 1.925 131.665 2.275 ;
      RECT 132.235 1.925 132.495 2.275 ;
      RECT 0.33 2.085 0.54 2.375 ;
      RECT 3.69 2.085 3.9 2.375 ;
      RECT 7.53 2.085 7.74 2.375 ;
      RECT 11.37 2.085 11.58 2.375 ;
      RECT 15.47 2.085 15.68 2.375 ;
      RECT 17.13 2.085 17.34 2.375 ;
      RECT 22.67 2.085 22.88 2.375 ;
      RECT 24.33 2.085 24.54 2.375 ;
      RECT 29.91 2.085 30.12 2.375 ;
      RECT 31.57 2.085 31.78 2.375 ;
      RECT 33.23 2.085 33.44 2.375 ;
      RECT 34.89 2.085 35.1 2.375 ;
      RECT 43.83 2.085 44.04 2.375 ;
      RECT 45.49 2.085 45.7 2.375 ;
      RECT 47.15 2.085 47.36 2.375 ;
      RECT 48.81 2.085 49.02 2.375 ;
      RECT 57.67 2.085 57.88 2.375 ;
      RECT 59.01 2.085 59.22 2.375 ;
      RECT 60.67 2.085 60.88 2.375 ;
      RECT 62.84 2.085 63.05 2.375 ;
      RECT 66.16 2.085 66.37 2.375 ;
      RECT 85.44 2.085 85.65 2.375 ;
      RECT 100.06 2.085 100.27 2.375 ;
      RECT 101.72 2.085 101.93 2.375 ;
      RECT 104.035 2.085 104.245 2.375 ;
      RECT 106.435 2.085 106.645 2.375 ;
      RECT 107.775 2.085 107.985 2.375 ;
      RECT 109.435 2.085 109.645 2.375 ;
      RECT 111.095 2.085 111.305 2.375 ;
      RECT 112.755 2.085 112.965 2.375 ;
      RECT 114.415 2.085 114.625 2.375 ;
      RECT 116.075 2.085 116.285 2.375 ;
      RECT 117.735 2.085 117.945 2.375 ;
      RECT 119.395 2.085 119.605 2.375 ;
      RECT 0.355 2.375 0.515 4.29 ;
      RECT 3.715 2.375 3.875 4.29 ;
      RECT 7.555 2.375 7.715 4.29 ;
      RECT 11.395 2.375 11.555 4.29 ;
      RECT 15.495 2.375 15.655 4.29 ;
      RECT 17.155 2.375 17.315 4.29 ;
      RECT 22.695 2.375 22.855 4.29 ;
      RECT 24.355 2.375 24.515 4.29 ;
      RECT 29.935 2.375 30.095 4.29 ;
      RECT 31.595 2.375 31.755 4.29 ;
      RECT 33.255 2.375 33.415 4.29 ;
      RECT 34.915 2.375 35.075 4.29 ;
      RECT 43.855 2.375 44.015 4.29 ;
      RECT 45.515 2.375 45.675 4.29 ;
      RECT 47.175 2.375 47.335 4.29 ;
      RECT 48.835 2.375 48.995 4.29 ;
      RECT 57.695 2.375 57.855 4.29 ;
      RECT 59.035 2.375 59.195 4.29 ;
      RECT 60.695 2.375 60.855 4.29 ;
      RECT 62.865 2.375 63.025 3.97 ;
      RECT 66.185 2.375 66.345 3.97 ;
      RECT 85.465 2.375 85.625 3.82 ;
      RECT 100.085 2.375 100.245 3.82 ;
      RECT 101.745 2.375 101.905 3.82 ;
      RECT 104.06 2.375 104.22 3.005 ;
      RECT 106.46 2.375 106.62 3.505 ;
      RECT 107.8 2.375 107.96 4.29 ;
      RECT 109.46 2.375 109.62 4.29 ;
      RECT 111.12 2.375 111.28 4.29 ;
      RECT 112.78 2.375 112.94 4.29 ;
      RECT 114.44 2.375 114.6 4.29 ;
      RECT 116.1 2.375 116.26 4.29 ;
      RECT 117.76 2.375 117.92 4.29 ;
      RECT 119.42 2.375 119.58 4.29 ;
      RECT 85.83 2.435 86.09 2.785 ;
      RECT 86.66 2.435 86.92 2.785 ;
      RECT 90.81 2.435 91.07 2.785 ;
      RECT 91.64 2.435 91.9 2.785 ;
      RECT 95.79 2.435 96.05 2.785 ;
      RECT 102.765 2.435 103.025 2.785 ;
      RECT 105.995 2.435 106.255 2.785 ;
      RECT 2.015 2.88 2.175 3.205 ;
      RECT 5.375 2.88 5.535 3.205 ;
      RECT 9.215 2.88 9.375 3.205 ;
      RECT 13.055 2.88 13.215 3.205 ;
      RECT 18.815 2.88 18.975 3.205 ;
      RECT 20.475 2.88 20.635 3.205 ;
      RECT 26.015 2.88 26.175 3.205 ;
      RECT 27.675 2.88 27.835 3.205 ;
      RECT 36.575 2.88 36.735 3.205 ;
      RECT 38.235 2.88 38.395 3.205 ;
      RECT 39.895 2.88 40.055 3.205 ;
      RECT 41.555 2.88 41.715 3.205 ;
      RECT 50.495 2.88 50.655 3.205 ;
      RECT 52.155 2.88 52.315 3.205 ;
      RECT 53.815 2.88 53.975 3.205 ;
      RECT 55.475 2.88 55.635 3.205 ;
      RECT 87.125 2.88 87.285 3.205 ;
      RECT 90.445 2.88 90.605 3.205 ;
      RECT 121.08 2.88 121.24 3.205 ;
      RECT 122.74 2.88 122.9 3.205 ;
      RECT 124.4 2.88 124.56 3.205 ;
      RECT 126.06 2.88 126.22 3.205 ;
      RECT 127.72 2.88 127.88 3.205 ;
      RECT 129.38 2.88 129.54 3.205 ;
      RECT 131.04 2.88 131.2 3.205 ;
      RECT 132.7 2.88 132.86 3.205 ;
      RECT 92.105 2.97 92.265 3.105 ;
      RECT 93.765 2.97 93.925 3.105 ;
      RECT 95.425 2.97 95.585 3.105 ;
      RECT 96.255 2.97 96.415 3.105 ;
      RECT 97.915 2.97 98.075 3.105 ;
      RECT 99.575 2.97 99.735 3.105 ;
      RECT 104.035 3.005 104.245 3.295 ;
      RECT 62.035 3.03 62.195 3.355 ;
      RECT 63.695 3.03 63.855 3.355 ;
      RECT 65.355 3.03 65.515 3.355 ;
      RECT 67.015 3.03 67.175 3.355 ;
      RECT 92.08 3.105 92.29 3.395 ;
      RECT 93.74 3.105 93.95 3.395 ;
      RECT 95.4 3.105 95.61 3.395 ;
      RECT 96.23 3.105 96.44 3.395 ;
      RECT 97.89 3.105 98.1 3.395 ;
      RECT 99.55 3.105 99.76 3.395 ;
      RECT 1.99 3.205 2.2 3.495 ;
      RECT 5.35 3.205 5.56 3.495 ;
      RECT 9.19 3.205 9.4 3.495 ;
      RECT 13.03 3.205 13.24 3.495 ;
      RECT 18.79 3.205 19 3.495 ;
      RECT 20.45 3.205 20.66 3.495 ;
      RECT 25.99 3.205 26.2 3.495 ;
      RECT 27.65 3.205 27.86 3.495 ;
      RECT 36.55 3.205 36.76 3.495 ;
      RECT 38.21 3.205 38.42 3.495 ;
      RECT 39.87 3.205 40.08 3.495 ;
      RECT 41.53 3.205 41.74 3.495 ;
      RECT 50.47 3.205 50.68 3.495 ;
      RECT 52.13 3.205 52.34 3.495 ;
      RECT 53.79 3.205 54 3.495 ;
      RECT 55.45 3.205 55.66 3.495 ;
      RECT 87.1 3.205 87.31 3.495 ;
      RECT 90.42 3.205 90.63 3.495 ;
      RECT 121.055 3.205 121.265 3.495 ;
      RECT 122.715 3.205 122.925 3.495 ;
      RECT 124.375 3.205 124.585 3.495 ;
      RECT 126.035 3.205 126.245 3.495 ;
      RECT 127.695 3.205 127.905 3.495 ;
      RECT 129.355 3.205 129.565 3.495 ;
      RECT 131.015 3.205 131.225 3.495 ;
      RECT 132.675 3.205 132.885 3.495 ;
      RECT 104.06 3.295 104.22 3.435 ;
      RECT 62.01 3.355 62.22 3.645 ;
      RECT 63.67 3.355 63.88 3.645 ;
      RECT 65.33 3.355 65.54 3.645 ;
      RECT 66.99 3.355 67.2 3.645 ;
      RECT 92.105 3.395 92.265 3.535 ;
      RECT 93.765 3.395 93.925 3.535 ;
      RECT 95.425 3.395 95.585 3.535 ;
      RECT 96.255 3.395 96.415 3.535 ;
      RECT 97.915 3.395 98.075 3.535 ;
      RECT 99.575 3.395 99.735 3.535 ;
      RECT 2.015 3.495 2.175 3.82 ;
      RECT 5.375 3.495 5.535 3.82 ;
      RECT 9.215 3.495 9.375 3.82 ;
      RECT 13.055 3.495 13.215 3.82 ;
      RECT 18.815 3.495 18.975 3.82 ;
      RECT 20.475 3.495 20.635 3.82 ;
      RECT 26.015 3.495 26.175 3.82 ;
      RECT 27.675 3.495 27.835 3.82 ;
      RECT 36.575 3.495 36.735 3.82 ;
      RECT 38.235 3.495 38.395 3.82 ;
      RECT 39.895 3.495 40.055 3.82 ;
      RECT 41.555 3.495 41.715 3.82 ;
      RECT 50.495 3.495 50.655 3.82 ;
      RECT 52.155 3.495 52.315 3.82 ;
      RECT 53.815 3.495 53.975 3.82 ;
      RECT 55.475 3.495 55.635 3.82 ;
      RECT 87.125 3.495 87.285 3.82 ;
      RECT 90.445 3.495 90.605 3.82 ;
      RECT 121.08 3.495 121.24 3.82 ;
      RECT 122.74 3.495 122.9 3.82 ;
      RECT 124.4 3.495 124.56 3.82 ;
      RECT 126.06 3.495 126.22 3.82 ;
      RECT 127.72 3.495 127.88 3.82 ;
      RECT 129.38 3.495 129.54 3.82 ;
      RECT 131.04 3.495 131.2 3.82 ;
      RECT 132.7 3.495 132.86 3.82 ;
      RECT 106.435 3.505 106.645 3.795 ;
      RECT 62.035 3.645 62.195 3.97 ;
      RECT 63.695 3.645 63.855 3.97 ;
      RECT 65.355 3.645 65.515 3.97 ;
      RECT 67.015 3.645 67.175 3.97 ;
      RECT 106.46 3.795 106.62 4.29 ;
    LAYER Metal2 ;
      RECT 50.475 0.485 50.675 1.255 ;
      RECT 52.135 0.485 52.335 1.255 ;
      RECT 53.795 0.485 53.995 1.255 ;
      RECT 55.455 0.485 55.655 1.255 ;
      RECT 71.655 0.485 71.855 1.205 ;
      RECT 69.995 0.645 70.195 3.715 ;
      RECT 88.765 0.645 88.965 2.875 ;
      RECT 100.895 0.65 101.095 2.455 ;
      RECT 18.795 0.905 18.995 1.625 ;
      RECT 20.455 0.905 20.655 1.625 ;
      RECT 25.995 0.905 26.195 1.625 ;
      RECT 27.655 0.905 27.855 1.625 ;
      RECT 36.555 0.905 36.755 1.625 ;
      RECT 38.215 0.905 38.415 1.625 ;
      RECT 39.875 0.905 40.075 1.625 ;
      RECT 41.535 0.905 41.735 1.625 ;
      RECT 72.165 0.905 72.365 1.625 ;
      RECT 75.485 0.905 75.685 1.625 ;
      RECT 78.805 0.905 79.005 1.625 ;
      RECT 82.125 0.905 82.325 1.625 ;
      RECT 85.445 0.905 85.645 2.375 ;
      RECT 96.235 0.905 96.435 1.625 ;
      RECT 97.895 0.905 98.095 1.625 ;
      RECT 99.555 0.905 99.755 1.625 ;
      RECT 101.725 0.905 101.925 2.375 ;
      RECT 102.795 0.905 102.995 1.995 ;
      RECT 103.625 0.905 103.825 2.245 ;
      RECT 104.78 0.905 104.98 2.375 ;
      RECT 106.44 0.905 106.64 2.375 ;
      RECT 121.06 0.905 121.26 1.625 ;
      RECT 122.72 0.905 122.92 1.625 ;
      RECT 124.38 0.905 124.58 1.625 ;
      RECT 126.04 0.905 126.24 1.625 ;
      RECT 127.7 0.905 127.9 1.625 ;
      RECT 129.36 0.905 129.56 1.625 ;
      RECT 131.02 0.905 131.22 1.625 ;
      RECT 132.68 0.905 132.88 1.625 ;
      RECT 2.825 0.965 3.025 2.035 ;
      RECT 6.185 0.965 6.385 2.035 ;
      RECT 10.025 0.965 10.225 2.035 ;
      RECT 13.865 0.965 14.065 2.035 ;
      RECT 19.625 0.965 19.825 2.455 ;
      RECT 26.825 0.965 27.025 2.455 ;
      RECT 37.385 0.965 37.585 2.455 ;
      RECT 40.705 0.965 40.905 2.455 ;
      RECT 51.305 0.965 51.505 2.035 ;
      RECT 54.625 0.965 54.825 2.035 ;
      RECT 69.165 0.965 69.365 2.875 ;
      RECT 70.825 0.965 71.025 3.295 ;
      RECT 72.995 0.965 73.195 1.685 ;
      RECT 73.825 0.965 74.025 2.035 ;
      RECT 74.655 0.965 74.855 1.685 ;
      RECT 76.315 0.965 76.515 1.685 ;
      RECT 77.145 0.965 77.345 2.035 ;
      RECT 77.975 0.965 78.175 1.685 ;
      RECT 79.635 0.965 79.835 1.685 ;
      RECT 80.465 0.965 80.665 2.035 ;
      RECT 81.295 0.965 81.495 1.685 ;
      RECT 82.955 0.965 83.155 1.685 ;
      RECT 83.785 0.965 83.985 2.035 ;
      RECT 84.615 0.965 84.815 1.685 ;
      RECT 87.935 0.965 88.135 1.685 ;
      RECT 89.595 0.965 89.795 1.685 ;
      RECT 92.085 0.965 92.285 2.035 ;
      RECT 92.915 0.965 93.115 2.875 ;
      RECT 93.745 0.965 93.945 2.035 ;
      RECT 94.575 0.965 94.775 2.875 ;
      RECT 95.405 0.965 95.605 2.035 ;
      RECT 97.065 0.965 97.265 3.715 ;
      RECT 98.725 0.965 98.925 3.715 ;
      RECT 121.89 0.965 122.09 2.455 ;
      RECT 125.21 0.965 125.41 2.455 ;
      RECT 128.53 0.965 128.73 2.455 ;
      RECT 131.85 0.965 132.05 2.455 ;
      RECT 61.185 1.06 61.385 4.555 ;
      RECT 64.505 1.06 64.705 4.555 ;
      RECT 67.825 1.06 68.025 4.555 ;
      RECT 36.14 1.325 36.34 2.245 ;
      RECT 38.63 1.325 38.83 2.245 ;
      RECT 39.46 1.325 39.66 2.245 ;
      RECT 41.95 1.325 42.15 2.245 ;
      RECT 50.06 1.325 50.26 2.245 ;
      RECT 52.55 1.325 52.75 2.245 ;
      RECT 53.38 1.325 53.58 2.245 ;
      RECT 55.87 1.325 56.07 2.245 ;
      RECT 60.675 1.325 60.875 2.375 ;
      RECT 62.43 1.325 62.63 2.245 ;
      RECT 63.26 1.325 63.46 2.245 ;
      RECT 65.75 1.325 65.95 2.245 ;
      RECT 66.58 1.325 66.78 2.245 ;
      RECT 100.065 1.325 100.265 2.375 ;
      RECT 106.025 1.325 106.225 2.045 ;
      RECT 68.75 1.705 68.95 2.425 ;
      RECT 69.58 1.705 69.78 2.425 ;
      RECT 70.41 1.705 70.61 2.425 ;
      RECT 71.24 1.705 71.44 2.425 ;
      RECT 72.58 1.705 72.78 3.295 ;
      RECT 73.41 1.705 73.61 2.875 ;
      RECT 74.24 1.705 74.44 2.875 ;
      RECT 75.07 1.705 75.27 3.295 ;
      RECT 75.9 1.705 76.1 3.295 ;
      RECT 76.73 1.705 76.93 2.875 ;
      RECT 77.56 1.705 77.76 2.875 ;
      RECT 78.39 1.705 78.59 3.295 ;
      RECT 79.22 1.705 79.42 3.295 ;
      RECT 80.05 1.705 80.25 2.875 ;
      RECT 80.88 1.705 81.08 2.875 ;
      RECT 81.71 1.705 81.91 3.295 ;
      RECT 82.54 1.705 82.74 3.295 ;
      RECT 83.37 1.705 83.57 2.875 ;
      RECT 84.2 1.705 84.4 2.875 ;
      RECT 85.03 1.705 85.23 3.295 ;
      RECT 87.52 1.705 87.72 4.555 ;
      RECT 88.35 1.705 88.55 4.555 ;
      RECT 89.18 1.705 89.38 4.555 ;
      RECT 90.01 1.705 90.21 4.555 ;
      RECT 0.75 1.745 0.95 2.465 ;
      RECT 1.995 1.745 2.195 3.495 ;
      RECT 4.11 1.745 4.31 2.465 ;
      RECT 5.355 1.745 5.555 3.495 ;
      RECT 7.12 1.745 7.32 2.465 ;
      RECT 7.95 1.745 8.15 2.465 ;
      RECT 9.195 1.745 9.395 3.495 ;
      RECT 10.96 1.745 11.16 2.465 ;
      RECT 11.79 1.745 11.99 2.465 ;
      RECT 13.035 1.745 13.235 3.495 ;
      RECT 18.38 1.745 18.58 2.465 ;
      RECT 20.87 1.745 21.07 2.465 ;
      RECT 25.58 1.745 25.78 2.465 ;
      RECT 28.07 1.745 28.27 2.465 ;
      RECT 29.915 1.745 30.115 2.465 ;
      RECT 31.575 1.745 31.775 2.465 ;
      RECT 33.235 1.745 33.435 2.465 ;
      RECT 34.895 1.745 35.095 2.465 ;
      RECT 43.42 1.745 43.62 2.465 ;
      RECT 44.25 1.745 44.45 2.465 ;
      RECT 45.08 1.745 45.28 2.465 ;
      RECT 45.91 1.745 46.11 2.465 ;
      RECT 46.74 1.745 46.94 2.465 ;
      RECT 47.57 1.745 47.77 2.465 ;
      RECT 48.4 1.745 48.6 2.465 ;
      RECT 49.23 1.745 49.43 2.465 ;
      RECT 50.475 1.745 50.675 3.495 ;
      RECT 52.135 1.745 52.335 3.495 ;
      RECT 53.795 1.745 53.995 3.495 ;
      RECT 55.455 1.745 55.655 3.495 ;
      RECT 57.675 1.745 57.875 2.465 ;
      RECT 59.43 1.745 59.63 2.465 ;
      RECT 61.6 1.745 61.8 2.465 ;
      RECT 64.09 1.745 64.29 2.465 ;
      RECT 64.92 1.745 65.12 2.465 ;
      RECT 67.41 1.745 67.61 2.465 ;
      RECT 87.105 1.745 87.305 3.495 ;
      RECT 102.38 1.745 102.58 2.465 ;
      RECT 104.04 1.745 104.24 2.465 ;
      RECT 105.195 1.745 105.395 2.465 ;
      RECT 107.78 1.745 107.98 2.465 ;
      RECT 109.44 1.745 109.64 2.465 ;
      RECT 111.1 1.745 111.3 2.465 ;
      RECT 112.76 1.745 112.96 2.465 ;
      RECT 114.42 1.745 114.62 2.465 ;
      RECT 116.08 1.745 116.28 2.465 ;
      RECT 117.74 1.745 117.94 2.465 ;
      RECT 119.4 1.745 119.6 2.465 ;
      RECT 2.41 1.955 2.61 4.555 ;
      RECT 5.77 1.955 5.97 4.555 ;
      RECT 9.61 1.955 9.81 4.555 ;
      RECT 13.45 1.955 13.65 4.555 ;
      RECT 15.06 1.955 15.26 2.675 ;
      RECT 15.89 1.955 16.09 2.675 ;
      RECT 16.72 1.955 16.92 2.675 ;
      RECT 17.55 1.955 17.75 2.675 ;
      RECT 19.21 1.955 19.41 4.555 ;
      RECT 20.04 1.955 20.24 4.555 ;
      RECT 22.26 1.955 22.46 2.675 ;
      RECT 23.09 1.955 23.29 2.675 ;
      RECT 23.92 1.955 24.12 2.675 ;
      RECT 24.75 1.955 24.95 2.675 ;
      RECT 26.41 1.955 26.61 4.555 ;
      RECT 27.24 1.955 27.44 4.555 ;
      RECT 29.5 1.955 29.7 2.675 ;
      RECT 30.33 1.955 30.53 2.675 ;
      RECT 31.16 1.955 31.36 2.675 ;
      RECT 31.99 1.955 32.19 2.675 ;
      RECT 32.82 1.955 33.02 2.675 ;
      RECT 33.65 1.955 33.85 2.675 ;
      RECT 34.48 1.955 34.68 2.675 ;
      RECT 35.31 1.955 35.51 2.675 ;
      RECT 36.97 1.955 37.17 4.555 ;
      RECT 37.8 1.955 38 4.555 ;
      RECT 40.29 1.955 40.49 4.555 ;
      RECT 41.12 1.955 41.32 4.555 ;
      RECT 50.89 1.955 51.09 4.555 ;
      RECT 51.72 1.955 51.92 4.555 ;
      RECT 54.21 1.955 54.41 4.555 ;
      RECT 55.04 1.955 55.24 4.555 ;
      RECT 57.26 1.955 57.46 4.555 ;
      RECT 58.09 1.955 58.29 4.555 ;
      RECT 60.26 1.955 60.46 2.675 ;
      RECT 92.5 1.955 92.7 3.715 ;
      RECT 93.33 1.955 93.53 3.715 ;
      RECT 94.16 1.955 94.36 3.715 ;
      RECT 94.99 1.955 95.19 3.715 ;
      RECT 96.65 1.955 96.85 2.875 ;
      RECT 97.48 1.955 97.68 2.875 ;
      RECT 98.31 1.955 98.51 2.875 ;
      RECT 99.14 1.955 99.34 2.875 ;
      RECT 100.48 1.955 100.68 2.875 ;
      RECT 101.31 1.955 101.51 3.715 ;
      RECT 107.365 1.955 107.565 2.675 ;
      RECT 108.195 1.955 108.395 2.675 ;
      RECT 109.025 1.955 109.225 2.675 ;
      RECT 109.855 1.955 110.055 2.675 ;
      RECT 110.685 1.955 110.885 2.675 ;
      RECT 111.515 1.955 111.715 2.675 ;
      RECT 112.345 1.955 112.545 2.675 ;
      RECT 113.175 1.955 113.375 2.675 ;
      RECT 114.005 1.955 114.205 2.675 ;
      RECT 114.835 1.955 115.035 2.675 ;
      RECT 115.665 1.955 115.865 2.675 ;
      RECT 116.495 1.955 116.695 2.675 ;
      RECT 117.325 1.955 117.525 2.675 ;
      RECT 118.155 1.955 118.355 2.675 ;
      RECT 118.985 1.955 119.185 2.675 ;
      RECT 119.815 1.955 120.015 2.675 ;
      RECT 121.475 1.955 121.675 4.555 ;
      RECT 122.305 1.955 122.505 4.555 ;
      RECT 124.795 1.955 124.995 4.555 ;
      RECT 125.625 1.955 125.825 4.555 ;
      RECT 128.115 1.955 128.315 4.555 ;
      RECT 128.945 1.955 129.145 4.555 ;
      RECT 131.435 1.955 131.635 4.555 ;
      RECT 132.265 1.955 132.465 4.555 ;
      RECT 0.335 2.085 0.535 2.805 ;
      RECT 3.695 2.085 3.895 2.875 ;
      RECT 7.535 2.085 7.735 2.805 ;
      RECT 11.375 2.085 11.575 2.805 ;
      RECT 15.475 2.085 15.675 2.875 ;
      RECT 17.135 2.085 17.335 2.875 ;
      RECT 22.675 2.085 22.875 2.875 ;
      RECT 24.335 2.085 24.535 2.875 ;
      RECT 43.835 2.085 44.035 2.805 ;
      RECT 45.495 2.085 45.695 2.805 ;
      RECT 47.155 2.085 47.355 2.805 ;
      RECT 48.815 2.085 49.015 2.805 ;
      RECT 59.015 2.085 59.215 2.805 ;
      RECT 62.845 2.085 63.045 4.555 ;
      RECT 66.165 2.085 66.365 4.555 ;
      RECT 18.795 2.165 18.995 3.495 ;
      RECT 20.455 2.165 20.655 3.495 ;
      RECT 25.995 2.165 26.195 3.495 ;
      RECT 27.655 2.165 27.855 3.495 ;
      RECT 36.555 2.165 36.755 3.495 ;
      RECT 38.215 2.165 38.415 3.495 ;
      RECT 39.875 2.165 40.075 3.495 ;
      RECT 41.535 2.165 41.735 3.495 ;
      RECT 121.06 2.165 121.26 3.495 ;
      RECT 122.72 2.165 122.92 3.495 ;
      RECT 124.38 2.165 124.58 3.495 ;
      RECT 126.04 2.165 126.24 3.495 ;
      RECT 127.7 2.165 127.9 3.495 ;
      RECT 129.36 2.165 129.56 3.495 ;
      RECT 131.02 2.165 131.22 3.495 ;
      RECT 132.68 2.165 132.88 3.495 ;
      RECT 85.86 2.465 86.06 4.555 ;
      RECT 86.69 2.465 86.89 4.555 ;
      RECT 90.84 2.465 91.04 4.555 ;
      RECT 91.67 2.465 91.87 4.555 ;
      RECT 95.82 2.465 96.02 4.555 ;
      RECT 102.795 2.465 102.995 3.185 ;
      RECT 106.025 2.465 106.225 3.715 ;
      RECT 92.085 2.585 92.285 3.395 ;
      RECT 93.745 2.585 93.945 3.395 ;
      RECT 95.405 2.585 95.605 3.395 ;
      RECT 103.21 3.005 103.41 4.1 ;
      RECT 96.235 3.105 96.435 3.825 ;
      RECT 97.895 3.105 98.095 3.825 ;
      RECT 99.555 3.105 99.755 3.825 ;
      RECT 90.425 3.205 90.625 3.925 ;
      RECT 62.015 3.355 62.215 4.135 ;
      RECT 63.675 3.355 63.875 4.135 ;
      RECT 65.335 3.355 65.535 4.135 ;
      RECT 66.995 3.355 67.195 4.135 ;
      RECT 91.255 3.815 91.455 4.535 ;
    LAYER Metal3 ;
      RECT 50.43 0.53 55.7 0.73 ;
      RECT 71.61 0.53 99.8 0.73 ;
      RECT 18.75 0.95 20.7 1.15 ;
      RECT 25.95 0.95 27.9 1.15 ;
      RECT 36.51 0.95 41.78 1.15 ;
      RECT 72.12 0.95 99.8 1.15 ;
      RECT 101.68 0.95 103.04 1.15 ;
      RECT 103.58 0.95 106.685 1.15 ;
      RECT 121.015 0.95 132.925 1.15 ;
      RECT 36.095 1.37 42.195 1.57 ;
      RECT 50.015 1.37 56.115 1.57 ;
      RECT 60.63 1.37 66.825 1.57 ;
      RECT 72.95 1.37 89.84 1.57 ;
      RECT 100.02 1.37 106.27 1.57 ;
      RECT 0.705 1.79 3.07 1.99 ;
      RECT 4.065 1.79 6.43 1.99 ;
      RECT 7.075 1.79 10.27 1.99 ;
      RECT 10.915 1.79 14.11 1.99 ;
      RECT 18.335 1.79 21.115 1.99 ;
      RECT 25.535 1.79 28.315 1.99 ;
      RECT 29.87 1.79 41.665 1.99 ;
      RECT 43.375 1.79 55.7 1.99 ;
      RECT 57.63 1.79 71.485 1.99 ;
      RECT 72.12 1.79 99.8 1.99 ;
      RECT 102.335 1.79 105.44 1.99 ;
      RECT 107.735 1.79 119.645 1.99 ;
      RECT 0.29 2.21 4.705 2.41 ;
      RECT 7.49 2.21 9.505 2.41 ;
      RECT 11.33 2.21 13.825 2.41 ;
      RECT 15.015 2.21 20.7 2.41 ;
      RECT 22.215 2.21 27.9 2.41 ;
      RECT 29.455 2.21 41.78 2.41 ;
      RECT 43.79 2.21 56.545 2.41 ;
      RECT 58.97 2.21 60.505 2.41 ;
      RECT 65.13 2.21 106.27 2.41 ;
      RECT 107.32 2.21 132.925 2.41 ;
      RECT 3.65 2.63 7.105 2.83 ;
      RECT 15.43 2.63 20.065 2.83 ;
      RECT 22.63 2.63 27.745 2.83 ;
      RECT 65.13 2.63 85.275 2.83 ;
      RECT 88.505 2.63 89.225 2.83 ;
      RECT 90.38 2.63 106.27 2.83 ;
      RECT 65.13 3.05 85.275 3.25 ;
      RECT 90.38 3.05 106.27 3.25 ;
      RECT 65.13 3.47 85.275 3.67 ;
      RECT 90.38 3.47 106.27 3.67 ;
      RECT 61.97 3.89 67.24 4.09 ;
      RECT 90.38 3.89 106.27 4.09 ;
      RECT 2.15 4.31 2.87 4.51 ;
      RECT 5.51 4.31 6.23 4.51 ;
      RECT 9.35 4.31 10.07 4.51 ;
      RECT 13.19 4.31 13.91 4.51 ;
      RECT 18.95 4.31 20.5 4.51 ;
      RECT 26.15 4.31 27.7 4.51 ;
      RECT 36.71 4.31 38.26 4.51 ;
      RECT 40.03 4.31 41.58 4.51 ;
      RECT 50.63 4.31 52.18 4.51 ;
      RECT 53.95 4.31 55.5 4.51 ;
      RECT 57 4.31 58.55 4.51 ;
      RECT 61.14 4.31 96.065 4.51 ;
      RECT 121.215 4.31 122.765 4.51 ;
      RECT 124.535 4.31 126.085 4.51 ;
      RECT 127.855 4.31 129.405 4.51 ;
      RECT 131.175 4.31 132.725 4.51 ;
    LAYER Metal4 ;
      RECT 41.42 1.745 41.62 2.27 ;
      RECT 113.9 1.745 114.1 2.27 ;
      RECT 4.46 2.165 4.66 2.885 ;
      RECT 9.26 2.165 9.46 2.885 ;
      RECT 13.58 2.165 13.78 2.885 ;
      RECT 56.3 2.165 56.5 2.885 ;
      RECT 4.415 2.27 4.46 2.77 ;
      RECT 4.66 2.27 4.705 2.77 ;
      RECT 6.815 2.27 7.105 2.77 ;
      RECT 9.215 2.27 9.26 2.77 ;
      RECT 9.46 2.27 9.505 2.77 ;
      RECT 13.535 2.27 13.58 2.77 ;
      RECT 13.78 2.27 13.825 2.77 ;
      RECT 19.775 2.27 20.065 2.77 ;
      RECT 27.455 2.27 27.745 2.77 ;
      RECT 41.375 2.27 41.665 2.77 ;
      RECT 56.255 2.27 56.3 2.77 ;
      RECT 56.5 2.27 56.545 2.77 ;
      RECT 65.13 2.27 65.42 2.77 ;
      RECT 68.5 2.27 68.79 2.77 ;
      RECT 82.655 2.27 82.945 2.83 ;
      RECT 113.855 2.27 114.145 2.77 ;
      RECT 82.945 2.63 89.01 2.83 ;
      RECT 6.86 2.77 7.06 3.095 ;
      RECT 19.82 2.77 20.02 3.095 ;
      RECT 27.5 2.77 27.7 3.095 ;
      RECT 65.175 2.77 65.375 3.095 ;
      RECT 68.545 2.77 68.745 3.295 ;
      RECT 82.7 2.83 82.9 3.095 ;
      RECT 2.365 4.31 132.51 4.51 ;
    LAYER Metal5 ;
      RECT 3.155 0.275 5.505 4.765 ;
      RECT 5.745 0.275 8.095 4.765 ;
      RECT 8.335 0.275 12.435 4.765 ;
      RECT 12.675 0.275 16.775 4.765 ;
      RECT 17.015 0.275 24.615 4.765 ;
      RECT 24.855 0.275 32.455 4.765 ;
      RECT 32.695 0.275 35.045 2.415 ;
      RECT 37.035 0.275 49.885 2.625 ;
      RECT 50.125 0.275 64.725 4.765 ;
      RECT 69.195 0.275 85.785 2.625 ;
      RECT 85.785 0.275 96.885 4.765 ;
      RECT 98.875 0.275 130.765 2.415 ;
      RECT 64.965 2.21 65.585 2.83 ;
      RECT 68.335 2.21 68.955 2.83 ;
      RECT 32.695 2.415 37.035 4.765 ;
      RECT 97.125 2.415 130.765 4.765 ;
      RECT 37.035 2.625 48.135 4.765 ;
      RECT 69.195 2.625 83.795 4.765 ;
    LAYER TopMetal1 ;
      RECT 3.7 0.82 65.905 4.22 ;
      RECT 68.015 0.82 130.22 4.22 ;
  END
END ovtl_crtl_cg4

END LIBRARY
