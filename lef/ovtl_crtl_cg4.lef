# written by python -m ovtl.lef from build/gds/ovtl_crtl_cg4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_cg4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_cg4 0 0 ;
  SIZE 130.08 BY 5.04 ;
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
    ANTENNAGATEAREA 21.4900 LAYER Metal1 ;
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
        RECT 98.56 0.64 98.72 0.965 ;
        RECT 98.535 0.965 98.745 1.255 ;
        RECT 98.56 1.255 98.72 2.085 ;
        RECT 98.535 2.085 98.745 2.375 ;
        RECT 98.56 2.375 98.72 3.505 ;
        RECT 98.535 3.505 98.745 3.795 ;
        RECT 98.56 3.795 98.72 4.29 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 100.96 1.025 101.12 1.16 ;
        RECT 100.935 1.16 101.145 1.45 ;
        RECT 100.96 1.45 101.12 2.085 ;
        RECT 100.935 2.085 101.145 2.375 ;
        RECT 100.96 2.375 101.12 3.005 ;
        RECT 100.935 3.005 101.145 3.295 ;
        RECT 100.96 3.295 101.12 3.435 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 116.775 1.925 117.035 2.275 ;
        RECT 119.265 1.925 119.525 2.275 ;
        RECT 120.095 1.925 120.355 2.275 ;
        RECT 122.585 1.925 122.845 2.275 ;
        RECT 123.415 1.925 123.675 2.275 ;
        RECT 125.905 1.925 126.165 2.275 ;
        RECT 126.735 1.925 126.995 2.275 ;
        RECT 129.225 1.925 129.485 2.275 ;
        RECT 116.825 2.275 116.985 4.82 ;
        RECT 119.315 2.275 119.475 4.82 ;
        RECT 120.145 2.275 120.305 4.82 ;
        RECT 122.635 2.275 122.795 4.82 ;
        RECT 123.465 2.275 123.625 4.82 ;
        RECT 125.955 2.275 126.115 4.82 ;
        RECT 126.785 2.275 126.945 4.82 ;
        RECT 129.275 2.275 129.435 4.82 ;
        RECT 99.39 2.87 99.55 3.81 ;
        RECT 101.79 2.87 101.95 4.82 ;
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
        RECT 82.145 2.88 82.305 4.82 ;
        RECT 87.125 2.88 87.285 3.815 ;
        RECT 96.765 2.88 96.925 4.82 ;
        RECT 116.41 2.88 116.57 4.82 ;
        RECT 118.07 2.88 118.23 4.82 ;
        RECT 119.73 2.88 119.89 4.82 ;
        RECT 121.39 2.88 121.55 4.82 ;
        RECT 123.05 2.88 123.21 4.82 ;
        RECT 124.71 2.88 124.87 4.82 ;
        RECT 126.37 2.88 126.53 4.82 ;
        RECT 128.03 2.88 128.19 4.82 ;
        RECT 129.69 2.88 129.85 4.82 ;
        RECT 88.785 2.97 88.945 4.82 ;
        RECT 90.445 2.97 90.605 4.82 ;
        RECT 92.935 2.97 93.095 4.82 ;
        RECT 94.595 2.97 94.755 4.82 ;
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
        RECT 103.13 3.01 103.29 4.82 ;
        RECT 104.79 3.01 104.95 4.82 ;
        RECT 106.45 3.01 106.61 4.82 ;
        RECT 108.11 3.01 108.27 4.82 ;
        RECT 109.77 3.01 109.93 4.82 ;
        RECT 111.43 3.01 111.59 4.82 ;
        RECT 113.09 3.01 113.25 4.82 ;
        RECT 114.75 3.01 114.91 4.82 ;
        RECT 57.695 3.03 57.855 4.82 ;
        RECT 59.865 3.03 60.025 4.82 ;
        RECT 60.375 3.03 60.535 4.82 ;
        RECT 63.695 3.03 63.855 4.82 ;
        RECT 99.365 3.81 99.575 4.1 ;
        RECT 87.1 3.815 87.31 4.105 ;
        RECT 99.39 4.1 99.55 4.82 ;
        RECT 87.125 4.105 87.285 4.82 ;
        RECT 0 4.82 130.08 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 130.08 0.22 ;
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
        RECT 57.695 0.22 57.855 1.51 ;
        RECT 59.865 0.22 60.025 1.51 ;
        RECT 61.205 0.22 61.365 1.49 ;
        RECT 62.865 0.22 63.025 1.49 ;
        RECT 64.205 0.22 64.365 1.58 ;
        RECT 65.865 0.22 66.025 0.645 ;
        RECT 67.525 0.22 67.685 0.645 ;
        RECT 82.975 0.22 83.135 1.58 ;
        RECT 84.635 0.22 84.795 0.645 ;
        RECT 86.295 0.22 86.455 1.58 ;
        RECT 96.765 0.22 96.925 0.65 ;
        RECT 99.39 0.22 99.55 1.59 ;
        RECT 101.79 0.22 101.95 1.59 ;
        RECT 103.13 0.22 103.29 1.58 ;
        RECT 104.79 0.22 104.95 1.58 ;
        RECT 106.45 0.22 106.61 1.58 ;
        RECT 108.11 0.22 108.27 1.58 ;
        RECT 109.77 0.22 109.93 1.58 ;
        RECT 111.43 0.22 111.59 1.58 ;
        RECT 113.09 0.22 113.25 1.58 ;
        RECT 114.75 0.22 114.91 1.58 ;
        RECT 116.41 0.22 116.57 1.58 ;
        RECT 119.73 0.22 119.89 1.58 ;
        RECT 123.05 0.22 123.21 1.58 ;
        RECT 126.37 0.22 126.53 1.58 ;
        RECT 129.69 0.22 129.85 1.58 ;
        RECT 65.84 0.645 66.05 0.935 ;
        RECT 67.5 0.645 67.71 0.935 ;
        RECT 84.61 0.645 84.82 0.935 ;
        RECT 96.74 0.65 96.95 0.94 ;
        RECT 65.865 0.935 66.025 1.58 ;
        RECT 67.525 0.935 67.685 1.58 ;
        RECT 84.635 0.935 84.795 1.58 ;
        RECT 96.765 0.94 96.925 1.59 ;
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
      RECT 56.865 0.64 57.025 2.085 ;
      RECT 65.035 0.64 65.195 0.965 ;
      RECT 66.695 0.64 66.855 0.965 ;
      RECT 68.035 0.64 68.195 0.965 ;
      RECT 68.865 0.64 69.025 0.965 ;
      RECT 69.695 0.64 69.855 0.965 ;
      RECT 70.525 0.64 70.685 0.965 ;
      RECT 71.355 0.64 71.515 0.965 ;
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
      RECT 81.315 0.64 81.475 2.085 ;
      RECT 83.805 0.64 83.965 0.965 ;
      RECT 85.465 0.64 85.625 0.965 ;
      RECT 87.955 0.64 88.115 0.965 ;
      RECT 88.785 0.64 88.945 0.965 ;
      RECT 89.615 0.64 89.775 0.965 ;
      RECT 90.445 0.64 90.605 0.965 ;
      RECT 91.275 0.64 91.435 0.965 ;
      RECT 92.105 0.64 92.265 0.965 ;
      RECT 92.935 0.64 93.095 0.965 ;
      RECT 93.765 0.64 93.925 0.965 ;
      RECT 94.595 0.64 94.755 0.965 ;
      RECT 95.425 0.64 95.585 0.965 ;
      RECT 102.62 0.64 102.78 0.965 ;
      RECT 103.96 0.64 104.12 2.085 ;
      RECT 105.62 0.64 105.78 2.085 ;
      RECT 107.28 0.64 107.44 2.085 ;
      RECT 108.94 0.64 109.1 2.085 ;
      RECT 110.6 0.64 110.76 2.085 ;
      RECT 112.26 0.64 112.42 2.085 ;
      RECT 113.92 0.64 114.08 2.085 ;
      RECT 115.58 0.64 115.74 2.085 ;
      RECT 117.24 0.64 117.4 0.965 ;
      RECT 118.07 0.64 118.23 0.965 ;
      RECT 118.9 0.64 119.06 0.965 ;
      RECT 120.56 0.64 120.72 0.965 ;
      RECT 121.39 0.64 121.55 0.965 ;
      RECT 122.22 0.64 122.38 0.965 ;
      RECT 123.88 0.64 124.04 0.965 ;
      RECT 124.71 0.64 124.87 0.965 ;
      RECT 125.54 0.64 125.7 0.965 ;
      RECT 127.2 0.64 127.36 0.965 ;
      RECT 128.03 0.64 128.19 0.965 ;
      RECT 128.86 0.64 129.02 0.965 ;
      RECT 58.525 0.91 58.685 2.085 ;
      RECT 59.035 0.91 59.195 2.085 ;
      RECT 60.375 0.925 60.535 1.06 ;
      RECT 62.035 0.925 62.195 2.085 ;
      RECT 63.695 0.925 63.855 1.06 ;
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
      RECT 65.01 0.965 65.22 1.255 ;
      RECT 66.67 0.965 66.88 1.255 ;
      RECT 68.01 0.965 68.22 1.255 ;
      RECT 68.84 0.965 69.05 1.255 ;
      RECT 69.67 0.965 69.88 1.255 ;
      RECT 70.5 0.965 70.71 1.255 ;
      RECT 71.33 0.965 71.54 1.255 ;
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
      RECT 83.78 0.965 83.99 1.255 ;
      RECT 85.44 0.965 85.65 1.255 ;
      RECT 87.93 0.965 88.14 1.255 ;
      RECT 88.76 0.965 88.97 1.255 ;
      RECT 89.59 0.965 89.8 1.255 ;
      RECT 90.42 0.965 90.63 1.255 ;
      RECT 91.25 0.965 91.46 1.255 ;
      RECT 92.08 0.965 92.29 1.255 ;
      RECT 92.91 0.965 93.12 1.255 ;
      RECT 93.74 0.965 93.95 1.255 ;
      RECT 94.57 0.965 94.78 1.255 ;
      RECT 95.4 0.965 95.61 1.255 ;
      RECT 102.595 0.965 102.805 1.255 ;
      RECT 117.215 0.965 117.425 1.255 ;
      RECT 118.045 0.965 118.255 1.255 ;
      RECT 118.875 0.965 119.085 1.255 ;
      RECT 120.535 0.965 120.745 1.255 ;
      RECT 121.365 0.965 121.575 1.255 ;
      RECT 122.195 0.965 122.405 1.255 ;
      RECT 123.855 0.965 124.065 1.255 ;
      RECT 124.685 0.965 124.895 1.255 ;
      RECT 125.515 0.965 125.725 1.255 ;
      RECT 127.175 0.965 127.385 1.255 ;
      RECT 128.005 0.965 128.215 1.255 ;
      RECT 128.835 0.965 129.045 1.255 ;
      RECT 95.935 1.025 96.095 2.085 ;
      RECT 97.595 1.025 97.755 2.085 ;
      RECT 100.22 1.025 100.38 1.16 ;
      RECT 60.35 1.06 60.56 1.35 ;
      RECT 63.67 1.06 63.88 1.35 ;
      RECT 100.195 1.16 100.405 1.45 ;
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
      RECT 65.035 1.255 65.195 1.58 ;
      RECT 66.695 1.255 66.855 1.58 ;
      RECT 68.035 1.255 68.195 1.58 ;
      RECT 68.865 1.255 69.025 1.58 ;
      RECT 69.695 1.255 69.855 1.58 ;
      RECT 70.525 1.255 70.685 1.58 ;
      RECT 71.355 1.255 71.515 1.58 ;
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
      RECT 83.805 1.255 83.965 1.58 ;
      RECT 85.465 1.255 85.625 1.58 ;
      RECT 87.955 1.255 88.115 1.58 ;
      RECT 88.785 1.255 88.945 1.58 ;
      RECT 89.615 1.255 89.775 1.58 ;
      RECT 90.445 1.255 90.605 1.58 ;
      RECT 91.275 1.255 91.435 1.58 ;
      RECT 92.105 1.255 92.265 1.58 ;
      RECT 92.935 1.255 93.095 1.58 ;
      RECT 93.765 1.255 93.925 1.58 ;
      RECT 94.595 1.255 94.755 1.58 ;
      RECT 95.425 1.255 95.585 1.58 ;
      RECT 102.62 1.255 102.78 2.085 ;
      RECT 117.24 1.255 117.4 1.58 ;
      RECT 118.07 1.255 118.23 1.58 ;
      RECT 118.9 1.255 119.06 1.58 ;
      RECT 120.56 1.255 120.72 1.58 ;
      RECT 121.39 1.255 121.55 1.58 ;
      RECT 122.22 1.255 122.38 1.58 ;
      RECT 123.88 1.255 124.04 1.58 ;
      RECT 124.71 1.255 124.87 1.58 ;
      RECT 125.54 1.255 125.7 1.58 ;
      RECT 127.2 1.255 127.36 1.58 ;
      RECT 128.03 1.255 128.19 1.58 ;
      RECT 128.86 1.255 129.02 1.58 ;
      RECT 60.375 1.35 60.535 1.49 ;
      RECT 63.695 1.35 63.855 1.49 ;
      RECT 100.22 1.45 100.38 2.085 ;
      RECT 64.57 1.675 64.83 2.025 ;
      RECT 65.4 1.675 65.66 2.025 ;
      RECT 66.23 1.675 66.49 2.025 ;
      RECT 67.06 1.675 67.32 2.025 ;
      RECT 68.4 1.675 68.66 2.025 ;
      RECT 69.23 1.675 69.49 2.025 ;
      RECT 70.06 1.675 70.32 2.025 ;
      RECT 70.89 1.675 71.15 2.025 ;
      RECT 71.72 1.675 71.98 2.025 ;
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
      RECT 83.34 1.675 83.6 2.025 ;
      RECT 84.17 1.675 84.43 2.025 ;
      RECT 85 1.675 85.26 2.025 ;
      RECT 85.83 1.675 86.09 2.025 ;
      RECT 98.925 1.675 99.185 2.025 ;
      RECT 102.155 1.675 102.415 2.025 ;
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
      RECT 60.74 1.925 61 2.275 ;
      RECT 61.57 1.925 61.83 2.275 ;
      RECT 62.4 1.925 62.66 2.275 ;
      RECT 63.23 1.925 63.49 2.275 ;
      RECT 88.32 1.925 88.58 2.275 ;
      RECT 89.15 1.925 89.41 2.275 ;
      RECT 89.98 1.925 90.24 2.275 ;
      RECT 90.81 1.925 91.07 2.275 ;
      RECT 92.47 1.925 92.73 2.275 ;
      RECT 93.3 1.925 93.56 2.275 ;
      RECT 94.13 1.925 94.39 2.275 ;
      RECT 94.96 1.925 95.22 2.275 ;
      RECT 96.3 1.925 96.56 2.275 ;
      RECT 97.13 1.925 97.39 2.275 ;
      RECT 99.755 1.925 100.015 2.275 ;
      RECT 101.325 1.925 101.585 2.275 ;
      RECT 103.495 1.925 103.755 2.275 ;
      RECT 104.325 1.925 104.585 2.275 ;
      RECT 105.155 1.925 105.415 2.275 ;
      RECT 105.985 1.925 106.245 2.275 ;
      RECT 106.815 1.925 107.075 2.275 ;
      RECT 107.645 1.925 107.905 2.275 ;
      RECT 108.475 1.925 108.735 2.275 ;
      RECT 109.305 1.925 109.565 2.275 ;
      RECT 110.135 1.925 110.395 2.275 ;
      RECT 110.965 1.925 111.225 2.275 ;
      RECT 111.795 1.925 112.055 2.275 ;
      RECT 112.625 1.925 112.885 2.275 ;
      RECT 113.455 1.925 113.715 2.275 ;
      RECT 114.285 1.925 114.545 2.275 ;
      RECT 115.115 1.925 115.375 2.275 ;
      RECT 115.945 1.925 116.205 2.275 ;
      RECT 117.605 1.925 117.865 2.275 ;
      RECT 118.435 1.925 118.695 2.275 ;
      RECT 120.925 1.925 121.185 2.275 ;
      RECT 121.755 1.925 122.015 2.275 ;
      RECT 124.245 1.925 124.505 2.275 ;
      RECT 125.075 1.925 125.335 2.275 ;
      RECT 127.565 1.925 127.825 2.275 ;
      RECT 128.395 1.925 128.655 2.275 ;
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
      RECT 56.84 2.085 57.05 2.375 ;
      RECT 58.5 2.085 58.71 2.375 ;
      RECT 59.01 2.085 59.22 2.375 ;
      RECT 62.01 2.085 62.22 2.375 ;
      RECT 81.29 2.085 81.5 2.375 ;
      RECT 95.91 2.085 96.12 2.375 ;
      RECT 97.57 2.085 97.78 2.375 ;
      RECT 100.195 2.085 100.405 2.375 ;
      RECT 102.595 2.085 102.805 2.375 ;
      RECT 103.935 2.085 104.145 2.375 ;
      RECT 105.595 2.085 105.805 2.375 ;
      RECT 107.255 2.085 107.465 2.375 ;
      RECT 108.915 2.085 109.125 2.375 ;
      RECT 110.575 2.085 110.785 2.375 ;
      RECT 112.235 2.085 112.445 2.375 ;
      RECT 113.895 2.085 114.105 2.375 ;
      RECT 115.555 2.085 115.765 2.375 ;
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
      RECT 56.865 2.375 57.025 4.29 ;
      RECT 58.525 2.375 58.685 3.97 ;
      RECT 59.035 2.375 59.195 3.97 ;
      RECT 62.035 2.375 62.195 3.97 ;
      RECT 81.315 2.375 81.475 3.82 ;
      RECT 95.935 2.375 96.095 3.82 ;
      RECT 97.595 2.375 97.755 3.82 ;
      RECT 100.22 2.375 100.38 3.005 ;
      RECT 102.62 2.375 102.78 3.505 ;
      RECT 103.96 2.375 104.12 4.29 ;
      RECT 105.62 2.375 105.78 4.29 ;
      RECT 107.28 2.375 107.44 4.29 ;
      RECT 108.94 2.375 109.1 4.29 ;
      RECT 110.6 2.375 110.76 4.29 ;
      RECT 112.26 2.375 112.42 4.29 ;
      RECT 113.92 2.375 114.08 4.29 ;
      RECT 115.58 2.375 115.74 4.29 ;
      RECT 81.68 2.435 81.94 2.785 ;
      RECT 82.51 2.435 82.77 2.785 ;
      RECT 86.66 2.435 86.92 2.785 ;
      RECT 87.49 2.435 87.75 2.785 ;
      RECT 91.64 2.435 91.9 2.785 ;
      RECT 98.925 2.435 99.185 2.785 ;
      RECT 102.155 2.435 102.415 2.785 ;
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
      RECT 82.975 2.88 83.135 3.205 ;
      RECT 86.295 2.88 86.455 3.205 ;
      RECT 117.24 2.88 117.4 3.205 ;
      RECT 118.9 2.88 119.06 3.205 ;
      RECT 120.56 2.88 120.72 3.205 ;
      RECT 122.22 2.88 122.38 3.205 ;
      RECT 123.88 2.88 124.04 3.205 ;
      RECT 125.54 2.88 125.7 3.205 ;
      RECT 127.2 2.88 127.36 3.205 ;
      RECT 128.86 2.88 129.02 3.205 ;
      RECT 87.955 2.97 88.115 3.105 ;
      RECT 89.615 2.97 89.775 3.105 ;
      RECT 91.275 2.97 91.435 3.105 ;
      RECT 92.105 2.97 92.265 3.105 ;
      RECT 93.765 2.97 93.925 3.105 ;
      RECT 95.425 2.97 95.585 3.105 ;
      RECT 100.195 3.005 100.405 3.295 ;
      RECT 61.205 3.03 61.365 3.355 ;
      RECT 62.865 3.03 63.025 3.355 ;
      RECT 87.93 3.105 88.14 3.395 ;
      RECT 89.59 3.105 89.8 3.395 ;
      RECT 91.25 3.105 91.46 3.395 ;
      RECT 92.08 3.105 92.29 3.395 ;
      RECT 93.74 3.105 93.95 3.395 ;
      RECT 95.4 3.105 95.61 3.395 ;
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
      RECT 82.95 3.205 83.16 3.495 ;
      RECT 86.27 3.205 86.48 3.495 ;
      RECT 117.215 3.205 117.425 3.495 ;
      RECT 118.875 3.205 119.085 3.495 ;
      RECT 120.535 3.205 120.745 3.495 ;
      RECT 122.195 3.205 122.405 3.495 ;
      RECT 123.855 3.205 124.065 3.495 ;
      RECT 125.515 3.205 125.725 3.495 ;
      RECT 127.175 3.205 127.385 3.495 ;
      RECT 128.835 3.205 129.045 3.495 ;
      RECT 100.22 3.295 100.38 3.435 ;
      RECT 61.18 3.355 61.39 3.645 ;
      RECT 62.84 3.355 63.05 3.645 ;
      RECT 87.955 3.395 88.115 3.535 ;
      RECT 89.615 3.395 89.775 3.535 ;
      RECT 91.275 3.395 91.435 3.535 ;
      RECT 92.105 3.395 92.265 3.535 ;
      RECT 93.765 3.395 93.925 3.535 ;
      RECT 95.425 3.395 95.585 3.535 ;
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
      RECT 82.975 3.495 83.135 3.82 ;
      RECT 86.295 3.495 86.455 3.82 ;
      RECT 117.24 3.495 117.4 3.82 ;
      RECT 118.9 3.495 119.06 3.82 ;
      RECT 120.56 3.495 120.72 3.82 ;
      RECT 122.22 3.495 122.38 3.82 ;
      RECT 123.88 3.495 124.04 3.82 ;
      RECT 125.54 3.495 125.7 3.82 ;
      RECT 127.2 3.495 127.36 3.82 ;
      RECT 128.86 3.495 129.02 3.82 ;
      RECT 102.595 3.505 102.805 3.795 ;
      RECT 61.205 3.645 61.365 3.97 ;
      RECT 62.865 3.645 63.025 3.97 ;
      RECT 102.62 3.795 102.78 4.29 ;
    LAYER Metal2 ;
      RECT 67.505 0.485 67.705 1.205 ;
      RECT 65.845 0.645 66.045 3.715 ;
      RECT 84.615 0.645 84.815 2.875 ;
      RECT 96.745 0.65 96.945 2.455 ;
      RECT 18.795 0.905 18.995 1.625 ;
      RECT 20.455 0.905 20.655 1.625 ;
      RECT 25.995 0.905 26.195 1.625 ;
      RECT 27.655 0.905 27.855 1.625 ;
      RECT 36.555 0.905 36.755 1.625 ;
      RECT 38.215 0.905 38.415 1.625 ;
      RECT 39.875 0.905 40.075 1.625 ;
      RECT 41.535 0.905 41.735 1.625 ;
      RECT 50.475 0.905 50.675 1.625 ;
      RECT 52.135 0.905 52.335 1.625 ;
      RECT 53.795 0.905 53.995 1.625 ;
      RECT 55.455 0.905 55.655 1.625 ;
      RECT 68.015 0.905 68.215 1.625 ;
      RECT 71.335 0.905 71.535 1.625 ;
      RECT 74.655 0.905 74.855 1.625 ;
      RECT 77.975 0.905 78.175 1.625 ;
      RECT 81.295 0.905 81.495 2.375 ;
      RECT 92.085 0.905 92.285 1.625 ;
      RECT 93.745 0.905 93.945 1.625 ;
      RECT 95.405 0.905 95.605 1.625 ;
      RECT 97.575 0.905 97.775 2.375 ;
      RECT 98.955 0.905 99.155 1.995 ;
      RECT 99.785 0.905 99.985 2.245 ;
      RECT 100.94 0.905 101.14 2.375 ;
      RECT 102.6 0.905 102.8 2.375 ;
      RECT 117.22 0.905 117.42 1.625 ;
      RECT 118.88 0.905 119.08 1.625 ;
      RECT 120.54 0.905 120.74 1.625 ;
      RECT 122.2 0.905 122.4 1.625 ;
      RECT 123.86 0.905 124.06 1.625 ;
      RECT 125.52 0.905 125.72 1.625 ;
      RECT 127.18 0.905 127.38 1.625 ;
      RECT 128.84 0.905 129.04 1.625 ;
      RECT 2.825 0.965 3.025 2.035 ;
      RECT 6.185 0.965 6.385 2.035 ;
      RECT 10.025 0.965 10.225 2.035 ;
      RECT 13.865 0.965 14.065 2.035 ;
      RECT 19.625 0.965 19.825 2.455 ;
      RECT 26.825 0.965 27.025 2.455 ;
      RECT 37.385 0.965 37.585 2.455 ;
      RECT 40.705 0.965 40.905 2.455 ;
      RECT 51.305 0.965 51.505 2.455 ;
      RECT 54.625 0.965 54.825 2.455 ;
      RECT 65.015 0.965 65.215 2.875 ;
      RECT 66.675 0.965 66.875 3.295 ;
      RECT 68.845 0.965 69.045 1.685 ;
      RECT 69.675 0.965 69.875 2.035 ;
      RECT 70.505 0.965 70.705 1.685 ;
      RECT 72.165 0.965 72.365 1.685 ;
      RECT 72.995 0.965 73.195 2.035 ;
      RECT 73.825 0.965 74.025 1.685 ;
      RECT 75.485 0.965 75.685 1.685 ;
      RECT 76.315 0.965 76.515 2.035 ;
      RECT 77.145 0.965 77.345 1.685 ;
      RECT 78.805 0.965 79.005 1.685 ;
      RECT 79.635 0.965 79.835 2.035 ;
      RECT 80.465 0.965 80.665 1.685 ;
      RECT 83.785 0.965 83.985 1.685 ;
      RECT 85.445 0.965 85.645 1.685 ;
      RECT 87.935 0.965 88.135 2.035 ;
      RECT 88.765 0.965 88.965 2.875 ;
      RECT 89.595 0.965 89.795 2.035 ;
      RECT 90.425 0.965 90.625 2.875 ;
      RECT 91.255 0.965 91.455 2.035 ;
      RECT 92.915 0.965 93.115 3.715 ;
      RECT 94.575 0.965 94.775 3.715 ;
      RECT 118.05 0.965 118.25 2.455 ;
      RECT 121.37 0.965 121.57 2.455 ;
      RECT 124.69 0.965 124.89 2.455 ;
      RECT 128.01 0.965 128.21 2.455 ;
      RECT 60.355 1.06 60.555 4.555 ;
      RECT 63.675 1.06 63.875 4.555 ;
      RECT 36.14 1.325 36.34 2.245 ;
      RECT 38.63 1.325 38.83 2.245 ;
      RECT 39.46 1.325 39.66 2.245 ;
      RECT 41.95 1.325 42.15 2.245 ;
      RECT 50.06 1.325 50.26 2.245 ;
      RECT 52.55 1.325 52.75 2.245 ;
      RECT 53.38 1.325 53.58 2.245 ;
      RECT 55.87 1.325 56.07 2.245 ;
      RECT 95.915 1.325 96.115 2.375 ;
      RECT 102.185 1.325 102.385 2.045 ;
      RECT 64.6 1.705 64.8 2.425 ;
      RECT 65.43 1.705 65.63 2.425 ;
      RECT 66.26 1.705 66.46 2.425 ;
      RECT 67.09 1.705 67.29 2.425 ;
      RECT 68.43 1.705 68.63 3.295 ;
      RECT 69.26 1.705 69.46 2.875 ;
      RECT 70.09 1.705 70.29 2.875 ;
      RECT 70.92 1.705 71.12 3.295 ;
      RECT 71.75 1.705 71.95 3.295 ;
      RECT 72.58 1.705 72.78 2.875 ;
      RECT 73.41 1.705 73.61 2.875 ;
      RECT 74.24 1.705 74.44 3.295 ;
      RECT 75.07 1.705 75.27 3.295 ;
      RECT 75.9 1.705 76.1 2.875 ;
      RECT 76.73 1.705 76.93 2.875 ;
      RECT 77.56 1.705 77.76 3.295 ;
      RECT 78.39 1.705 78.59 3.295 ;
      RECT 79.22 1.705 79.42 2.875 ;
      RECT 80.05 1.705 80.25 2.875 ;
      RECT 80.88 1.705 81.08 3.295 ;
      RECT 83.37 1.705 83.57 4.555 ;
      RECT 84.2 1.705 84.4 4.555 ;
      RECT 85.03 1.705 85.23 4.555 ;
      RECT 85.86 1.705 86.06 4.555 ;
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
      RECT 43.835 1.745 44.035 2.465 ;
      RECT 45.495 1.745 45.695 2.465 ;
      RECT 47.155 1.745 47.355 2.465 ;
      RECT 48.815 1.745 49.015 2.465 ;
      RECT 56.845 1.745 57.045 2.465 ;
      RECT 58.09 1.745 58.29 2.465 ;
      RECT 60.77 1.745 60.97 2.465 ;
      RECT 63.26 1.745 63.46 2.465 ;
      RECT 82.955 1.745 83.155 3.495 ;
      RECT 98.54 1.745 98.74 2.465 ;
      RECT 100.2 1.745 100.4 2.465 ;
      RECT 101.355 1.745 101.555 2.465 ;
      RECT 103.94 1.745 104.14 2.465 ;
      RECT 105.6 1.745 105.8 2.465 ;
      RECT 107.26 1.745 107.46 2.465 ;
      RECT 108.92 1.745 109.12 2.465 ;
      RECT 110.58 1.745 110.78 2.465 ;
      RECT 112.24 1.745 112.44 2.465 ;
      RECT 113.9 1.745 114.1 2.465 ;
      RECT 115.56 1.745 115.76 2.465 ;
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
      RECT 43.42 1.955 43.62 2.675 ;
      RECT 44.25 1.955 44.45 2.675 ;
      RECT 45.08 1.955 45.28 2.675 ;
      RECT 45.91 1.955 46.11 2.675 ;
      RECT 46.74 1.955 46.94 2.675 ;
      RECT 47.57 1.955 47.77 2.675 ;
      RECT 48.4 1.955 48.6 2.675 ;
      RECT 49.23 1.955 49.43 2.675 ;
      RECT 50.89 1.955 51.09 4.555 ;
      RECT 51.72 1.955 51.92 4.555 ;
      RECT 54.21 1.955 54.41 4.555 ;
      RECT 55.04 1.955 55.24 4.555 ;
      RECT 57.26 1.955 57.46 4.555 ;
      RECT 59.43 1.955 59.63 2.875 ;
      RECT 61.6 1.955 61.8 2.675 ;
      RECT 62.43 1.955 62.63 2.675 ;
      RECT 88.35 1.955 88.55 3.715 ;
      RECT 89.18 1.955 89.38 3.715 ;
      RECT 90.01 1.955 90.21 3.715 ;
      RECT 90.84 1.955 91.04 3.715 ;
      RECT 92.5 1.955 92.7 2.875 ;
      RECT 93.33 1.955 93.53 2.875 ;
      RECT 94.16 1.955 94.36 2.875 ;
      RECT 94.99 1.955 95.19 2.875 ;
      RECT 96.33 1.955 96.53 2.875 ;
      RECT 97.16 1.955 97.36 3.715 ;
      RECT 103.525 1.955 103.725 2.675 ;
      RECT 104.355 1.955 104.555 2.675 ;
      RECT 105.185 1.955 105.385 2.675 ;
      RECT 106.015 1.955 106.215 2.675 ;
      RECT 106.845 1.955 107.045 2.675 ;
      RECT 107.675 1.955 107.875 2.675 ;
      RECT 108.505 1.955 108.705 2.675 ;
      RECT 109.335 1.955 109.535 2.675 ;
      RECT 110.165 1.955 110.365 2.675 ;
      RECT 110.995 1.955 111.195 2.675 ;
      RECT 111.825 1.955 112.025 2.675 ;
      RECT 112.655 1.955 112.855 2.675 ;
      RECT 113.485 1.955 113.685 2.675 ;
      RECT 114.315 1.955 114.515 2.675 ;
      RECT 115.145 1.955 115.345 2.675 ;
      RECT 115.975 1.955 116.175 2.675 ;
      RECT 117.635 1.955 117.835 4.555 ;
      RECT 118.465 1.955 118.665 4.555 ;
      RECT 120.955 1.955 121.155 4.555 ;
      RECT 121.785 1.955 121.985 4.555 ;
      RECT 124.275 1.955 124.475 4.555 ;
      RECT 125.105 1.955 125.305 4.555 ;
      RECT 127.595 1.955 127.795 4.555 ;
      RECT 128.425 1.955 128.625 4.555 ;
      RECT 0.335 2.085 0.535 2.805 ;
      RECT 3.695 2.085 3.895 2.805 ;
      RECT 7.535 2.085 7.735 2.805 ;
      RECT 11.375 2.085 11.575 2.805 ;
      RECT 15.475 2.085 15.675 2.875 ;
      RECT 17.135 2.085 17.335 2.875 ;
      RECT 22.675 2.085 22.875 2.875 ;
      RECT 24.335 2.085 24.535 2.875 ;
      RECT 58.505 2.085 58.705 2.875 ;
      RECT 59.015 2.085 59.215 2.805 ;
      RECT 62.015 2.085 62.215 4.555 ;
      RECT 18.795 2.165 18.995 3.495 ;
      RECT 20.455 2.165 20.655 3.495 ;
      RECT 25.995 2.165 26.195 3.495 ;
      RECT 27.655 2.165 27.855 3.495 ;
      RECT 36.555 2.165 36.755 3.495 ;
      RECT 38.215 2.165 38.415 3.495 ;
      RECT 39.875 2.165 40.075 3.495 ;
      RECT 41.535 2.165 41.735 3.495 ;
      RECT 50.475 2.165 50.675 3.495 ;
      RECT 52.135 2.165 52.335 3.495 ;
      RECT 53.795 2.165 53.995 3.495 ;
      RECT 55.455 2.165 55.655 3.495 ;
      RECT 117.22 2.165 117.42 3.495 ;
      RECT 118.88 2.165 119.08 3.495 ;
      RECT 120.54 2.165 120.74 3.495 ;
      RECT 122.2 2.165 122.4 3.495 ;
      RECT 123.86 2.165 124.06 3.495 ;
      RECT 125.52 2.165 125.72 3.495 ;
      RECT 127.18 2.165 127.38 3.495 ;
      RECT 128.84 2.165 129.04 3.495 ;
      RECT 81.71 2.465 81.91 4.555 ;
      RECT 82.54 2.465 82.74 4.555 ;
      RECT 86.69 2.465 86.89 4.555 ;
      RECT 87.52 2.465 87.72 4.555 ;
      RECT 91.67 2.465 91.87 4.555 ;
      RECT 98.955 2.465 99.155 3.185 ;
      RECT 102.185 2.465 102.385 3.715 ;
      RECT 87.935 2.585 88.135 3.395 ;
      RECT 89.595 2.585 89.795 3.395 ;
      RECT 91.255 2.585 91.455 3.395 ;
      RECT 99.37 3.005 99.57 4.1 ;
      RECT 92.085 3.105 92.285 3.825 ;
      RECT 93.745 3.105 93.945 3.825 ;
      RECT 95.405 3.105 95.605 3.825 ;
      RECT 86.275 3.205 86.475 3.925 ;
      RECT 61.185 3.355 61.385 4.135 ;
      RECT 62.845 3.355 63.045 4.135 ;
      RECT 87.105 3.815 87.305 4.535 ;
    LAYER Metal3 ;
      RECT 67.46 0.53 95.65 0.73 ;
      RECT 18.75 0.95 20.7 1.15 ;
      RECT 25.95 0.95 27.9 1.15 ;
      RECT 36.51 0.95 41.78 1.15 ;
      RECT 50.43 0.95 55.7 1.15 ;
      RECT 67.97 0.95 95.65 1.15 ;
      RECT 97.53 0.95 99.2 1.15 ;
      RECT 99.74 0.95 102.845 1.15 ;
      RECT 117.175 0.95 129.085 1.15 ;
      RECT 36.095 1.37 42.195 1.57 ;
      RECT 50.015 1.37 56.115 1.57 ;
      RECT 68.8 1.37 85.69 1.57 ;
      RECT 95.87 1.37 102.43 1.57 ;
      RECT 0.705 1.79 3.07 1.99 ;
      RECT 4.065 1.79 6.43 1.99 ;
      RECT 7.075 1.79 10.27 1.99 ;
      RECT 10.915 1.79 14.11 1.99 ;
      RECT 18.335 1.79 21.115 1.99 ;
      RECT 25.535 1.79 28.315 1.99 ;
      RECT 29.87 1.79 39.745 1.99 ;
      RECT 43.79 1.79 54.625 1.99 ;
      RECT 56.8 1.79 67.335 1.99 ;
      RECT 67.97 1.79 95.65 1.99 ;
      RECT 98.495 1.79 101.6 1.99 ;
      RECT 103.895 1.79 115.805 1.99 ;
      RECT 0.29 2.21 2.785 2.41 ;
      RECT 3.65 2.21 5.185 2.41 ;
      RECT 7.295 2.21 8.015 2.41 ;
      RECT 11.33 2.21 12.05 2.41 ;
      RECT 15.015 2.21 20.7 2.41 ;
      RECT 22.215 2.21 27.9 2.41 ;
      RECT 29.455 2.21 41.78 2.41 ;
      RECT 43.375 2.21 55.7 2.41 ;
      RECT 58.97 2.21 62.675 2.41 ;
      RECT 63.21 2.21 102.43 2.41 ;
      RECT 103.48 2.21 129.085 2.41 ;
      RECT 15.43 2.63 18.145 2.83 ;
      RECT 22.63 2.63 25.825 2.83 ;
      RECT 58.46 2.63 59.675 2.83 ;
      RECT 63.21 2.63 81.125 2.83 ;
      RECT 84.355 2.63 85.075 2.83 ;
      RECT 86.23 2.63 102.43 2.83 ;
      RECT 63.21 3.05 81.125 3.25 ;
      RECT 86.23 3.05 102.43 3.25 ;
      RECT 63.21 3.47 81.125 3.67 ;
      RECT 86.23 3.47 102.43 3.67 ;
      RECT 61.14 3.89 63.09 4.09 ;
      RECT 86.23 3.89 102.43 4.09 ;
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
      RECT 57 4.31 57.72 4.51 ;
      RECT 60.31 4.31 91.915 4.51 ;
      RECT 117.375 4.31 118.925 4.51 ;
      RECT 120.695 4.31 122.245 4.51 ;
      RECT 124.015 4.31 125.565 4.51 ;
      RECT 127.335 4.31 128.885 4.51 ;
    LAYER Metal4 ;
      RECT 39.5 1.745 39.7 2.27 ;
      RECT 54.38 1.745 54.58 2.27 ;
      RECT 111.98 1.745 112.18 2.27 ;
      RECT 2.54 2.165 2.74 2.885 ;
      RECT 4.94 2.165 5.14 2.885 ;
      RECT 7.34 2.165 7.54 2.885 ;
      RECT 11.66 2.165 11.86 2.885 ;
      RECT 2.495 2.27 2.54 2.77 ;
      RECT 2.74 2.27 2.785 2.77 ;
      RECT 4.895 2.27 4.94 2.77 ;
      RECT 5.14 2.27 5.185 2.77 ;
      RECT 7.295 2.27 7.34 2.77 ;
      RECT 7.54 2.27 7.585 2.77 ;
      RECT 11.615 2.27 11.66 2.77 ;
      RECT 11.86 2.27 11.905 2.77 ;
      RECT 17.855 2.27 18.145 2.77 ;
      RECT 25.535 2.27 25.825 2.77 ;
      RECT 39.455 2.27 39.745 2.77 ;
      RECT 54.335 2.27 54.625 2.77 ;
      RECT 63.21 2.27 63.5 2.77 ;
      RECT 66.58 2.27 66.87 2.77 ;
      RECT 80.735 2.27 81.025 2.83 ;
      RECT 111.935 2.27 112.225 2.77 ;
      RECT 81.025 2.63 84.86 2.83 ;
      RECT 17.9 2.77 18.1 3.095 ;
      RECT 25.58 2.77 25.78 3.095 ;
      RECT 63.255 2.77 63.455 3.095 ;
      RECT 66.625 2.77 66.825 3.295 ;
      RECT 80.78 2.83 80.98 3.095 ;
      RECT 2.365 4.31 128.67 4.51 ;
    LAYER Metal5 ;
      RECT 1.235 0.275 3.585 4.765 ;
      RECT 3.825 0.275 6.175 4.765 ;
      RECT 6.415 0.275 10.515 4.765 ;
      RECT 10.755 0.275 14.855 4.765 ;
      RECT 15.095 0.275 22.695 4.765 ;
      RECT 22.935 0.275 30.535 4.765 ;
      RECT 30.775 0.275 33.125 2.415 ;
      RECT 35.115 0.275 47.965 2.625 ;
      RECT 48.205 0.275 62.805 4.765 ;
      RECT 67.275 0.275 83.865 2.625 ;
      RECT 83.865 0.275 94.965 4.765 ;
      RECT 96.955 0.275 128.845 2.415 ;
      RECT 63.045 2.21 63.665 2.83 ;
      RECT 66.415 2.21 67.035 2.83 ;
      RECT 30.775 2.415 35.115 4.765 ;
      RECT 95.205 2.415 128.845 4.765 ;
      RECT 35.115 2.625 46.215 4.765 ;
      RECT 67.275 2.625 81.875 4.765 ;
    LAYER TopMetal1 ;
      RECT 1.78 0.82 63.985 4.22 ;
      RECT 66.095 0.82 128.3 4.22 ;
  END
END ovtl_crtl_cg4

END LIBRARY
