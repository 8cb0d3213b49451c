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
      LAYER Metal2 ;
        RECT 18.38 1.745 18.58 2.465 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.7000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 25.55 1.925 25.81 2.275 ;
      LAYER Metal2 ;
        RECT 25.58 1.745 25.78 2.465 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 36.11 1.925 36.37 2.275 ;
      LAYER Metal2 ;
        RECT 36.14 1.325 36.34 2.245 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.4000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 50.03 1.925 50.29 2.275 ;
      LAYER Metal2 ;
        RECT 50.06 1.325 50.26 2.245 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 22.5800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 57.23 1.925 57.49 2.275 ;
      LAYER Metal2 ;
        RECT 57.26 1.955 57.46 4.555 ;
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
      LAYER Metal2 ;
        RECT 102.38 1.745 102.58 2.465 ;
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
      LAYER Metal2 ;
        RECT 104.78 0.905 104.98 2.375 ;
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
    LAYER Metal1 DESIGNRULEWIDTH 0.26 ;
      RECT 0.33 0.64 57.67 1.745 ;
      RECT 57.67 0.64 102.22 0.785 ;
      RECT 102.74 0.64 132.885 0.785 ;
      RECT 57.67 0.785 102.195 2.455 ;
      RECT 102.765 0.785 132.885 0.845 ;
      RECT 102.765 0.845 104.62 0.98 ;
      RECT 105.14 0.845 132.885 0.98 ;
      RECT 102.765 0.98 104.595 1.435 ;
      RECT 105.165 0.98 132.885 3.475 ;
      RECT 102.195 1.435 102.22 1.905 ;
      RECT 102.74 1.435 104.595 1.63 ;
      RECT 102.74 1.63 104.62 1.905 ;
      RECT 105.14 1.63 105.165 1.905 ;
      RECT 0.33 1.745 1.37 2.455 ;
      RECT 1.99 1.745 4.73 2.455 ;
      RECT 5.35 1.745 8.57 2.455 ;
      RECT 9.19 1.745 12.41 2.455 ;
      RECT 13.03 1.745 18.17 2.455 ;
      RECT 18.79 1.745 25.37 2.455 ;
      RECT 25.99 1.745 35.93 2.455 ;
      RECT 36.55 1.745 49.85 2.455 ;
      RECT 50.47 1.745 57.05 2.455 ;
      RECT 102.765 1.905 104.595 3.475 ;
      RECT 0.33 2.455 102.195 3.975 ;
      RECT 102.195 2.555 102.22 3.325 ;
      RECT 102.74 2.555 102.765 3.325 ;
      RECT 104.595 2.555 104.62 2.825 ;
      RECT 105.14 2.555 105.165 2.825 ;
      RECT 102.765 3.475 104.62 3.615 ;
      RECT 105.14 3.475 132.885 3.615 ;
      RECT 102.765 3.615 132.885 3.975 ;
      RECT 0.33 3.975 102.22 4.29 ;
      RECT 102.74 3.975 132.885 4.29 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
      RECT 50.475 0.485 50.675 1.325 ;
      RECT 52.135 0.485 52.335 1.955 ;
      RECT 53.795 0.485 53.995 1.955 ;
      RECT 55.455 0.485 55.655 1.955 ;
      RECT 71.655 0.485 71.855 1.205 ;
      RECT 69.995 0.645 70.195 1.705 ;
      RECT 88.765 0.645 88.965 1.705 ;
      RECT 100.895 0.65 101.095 1.955 ;
      RECT 18.795 0.905 18.995 1.745 ;
      RECT 20.455 0.905 20.655 3.495 ;
      RECT 25.995 0.905 26.195 1.745 ;
      RECT 27.655 0.905 27.855 3.495 ;
      RECT 36.555 0.905 36.755 1.325 ;
      RECT 38.215 0.905 38.415 2.455 ;
      RECT 39.875 0.905 40.075 1.955 ;
      RECT 41.535 0.905 41.735 2.455 ;
      RECT 71.855 0.905 72.165 1.205 ;
      RECT 72.165 0.905 72.365 1.625 ;
      RECT 75.485 0.905 75.685 1.625 ;
      RECT 78.805 0.905 79.005 1.625 ;
      RECT 82.125 0.905 82.325 1.625 ;
      RECT 85.445 0.905 85.645 1.705 ;
      RECT 96.235 0.905 96.435 1.625 ;
      RECT 97.895 0.905 98.095 1.625 ;
      RECT 99.555 0.905 99.755 1.625 ;
      RECT 101.725 0.905 101.925 1.745 ;
      RECT 102.795 0.905 102.995 3.185 ;
      RECT 103.625 0.905 103.825 1.745 ;
      RECT 106.44 0.905 106.64 2.375 ;
      RECT 121.06 0.905 121.26 1.955 ;
      RECT 122.72 0.905 122.92 2.455 ;
      RECT 124.38 0.905 124.58 1.955 ;
      RECT 126.04 0.905 126.24 2.455 ;
      RECT 127.7 0.905 127.9 1.955 ;
      RECT 129.36 0.905 129.56 2.455 ;
      RECT 131.02 0.905 131.22 1.955 ;
      RECT 132.68 0.905 132.88 2.455 ;
      RECT 2.825 0.965 3.025 1.955 ;
      RECT 6.185 0.965 6.385 1.955 ;
      RECT 10.025 0.965 10.225 1.955 ;
      RECT 13.865 0.965 14.065 1.955 ;
      RECT 19.625 0.965 19.825 1.955 ;
      RECT 26.825 0.965 27.025 1.955 ;
      RECT 37.385 0.965 37.585 1.955 ;
      RECT 40.705 0.965 40.905 1.955 ;
      RECT 51.305 0.965 51.505 1.955 ;
      RECT 54.625 0.965 54.825 1.955 ;
      RECT 69.165 0.965 69.365 1.705 ;
      RECT 70.825 0.965 71.025 3.295 ;
      RECT 72.995 0.965 73.195 1.685 ;
      RECT 73.825 0.965 74.025 1.705 ;
      RECT 74.655 0.965 74.855 1.685 ;
      RECT 76.315 0.965 76.515 1.685 ;
      RECT 77.145 0.965 77.345 1.705 ;
      RECT 77.975 0.965 78.175 1.685 ;
      RECT 79.635 0.965 79.835 1.685 ;
      RECT 80.465 0.965 80.665 1.705 ;
      RECT 81.295 0.965 81.495 1.685 ;
      RECT 82.955 0.965 83.155 1.685 ;
      RECT 83.785 0.965 83.985 1.705 ;
      RECT 84.615 0.965 84.815 1.685 ;
      RECT 87.935 0.965 88.135 1.685 ;
      RECT 89.595 0.965 89.795 1.685 ;
      RECT 92.085 0.965 92.285 1.955 ;
      RECT 92.915 0.965 93.115 1.955 ;
      RECT 93.745 0.965 93.945 1.955 ;
      RECT 94.575 0.965 94.775 1.955 ;
      RECT 95.405 0.965 95.605 3.395 ;
      RECT 97.065 0.965 97.265 3.715 ;
      RECT 98.725 0.965 98.925 3.715 ;
      RECT 121.89 0.965 122.09 1.955 ;
      RECT 125.21 0.965 125.41 1.955 ;
      RECT 128.53 0.965 128.73 1.955 ;
      RECT 131.85 0.965 132.05 1.955 ;
      RECT 61.185 1.06 61.385 4.555 ;
      RECT 64.505 1.06 64.705 4.555 ;
      RECT 67.825 1.06 68.025 4.555 ;
      RECT 36.55 1.325 36.755 1.955 ;
      RECT 38.415 1.325 38.83 2.245 ;
      RECT 39.46 1.325 39.875 1.955 ;
      RECT 41.735 1.325 42.15 2.245 ;
      RECT 50.47 1.325 50.675 1.955 ;
      RECT 52.335 1.325 52.75 2.035 ;
      RECT 53.38 1.325 53.795 1.955 ;
      RECT 55.655 1.325 56.07 2.245 ;
      RECT 60.675 1.325 61.185 1.955 ;
      RECT 62.43 1.325 62.63 2.085 ;
      RECT 63.26 1.325 63.46 2.085 ;
      RECT 65.75 1.325 65.95 2.085 ;
      RECT 66.58 1.325 66.78 2.085 ;
      RECT 99.755 1.325 100.065 1.625 ;
      RECT 100.065 1.325 100.265 1.955 ;
      RECT 106.025 1.325 106.225 3.715 ;
      RECT 106.225 1.325 106.44 2.375 ;
      RECT 68.75 1.705 70.825 2.425 ;
      RECT 71.025 1.705 71.44 2.425 ;
      RECT 72.58 1.705 72.78 3.295 ;
      RECT 73.41 1.705 74.24 2.035 ;
      RECT 74.24 1.705 74.44 2.875 ;
      RECT 75.07 1.705 75.27 3.295 ;
      RECT 75.9 1.705 76.1 3.295 ;
      RECT 76.73 1.705 77.56 2.035 ;
      RECT 77.56 1.705 77.76 2.875 ;
      RECT 78.39 1.705 78.59 3.295 ;
      RECT 79.22 1.705 79.42 3.295 ;
      RECT 80.05 1.705 80.88 2.035 ;
      RECT 80.88 1.705 81.08 2.875 ;
      RECT 81.71 1.705 81.91 3.295 ;
      RECT 82.54 1.705 82.74 3.295 ;
      RECT 83.37 1.705 84.2 2.035 ;
      RECT 84.2 1.705 84.4 2.875 ;
      RECT 85.03 1.705 85.23 3.295 ;
      RECT 85.23 1.705 85.645 2.375 ;
      RECT 87.52 1.705 87.72 2.465 ;
      RECT 88.35 1.705 89.18 2.875 ;
      RECT 89.18 1.705 89.38 4.555 ;
      RECT 90.01 1.705 90.21 3.205 ;
      RECT 0.75 1.745 0.95 2.465 ;
      RECT 1.995 1.745 2.195 1.955 ;
      RECT 4.11 1.745 4.31 2.465 ;
      RECT 5.355 1.745 5.555 1.955 ;
      RECT 7.12 1.745 7.32 2.085 ;
      RECT 7.95 1.745 8.15 2.465 ;
      RECT 9.195 1.745 9.395 1.955 ;
      RECT 10.96 1.745 11.16 2.085 ;
      RECT 11.79 1.745 11.99 2.465 ;
      RECT 13.035 1.745 13.235 1.955 ;
      RECT 18.79 1.745 18.995 1.955 ;
      RECT 20.655 1.745 21.07 2.465 ;
      RECT 25.99 1.745 26.195 1.955 ;
      RECT 27.855 1.745 28.27 2.465 ;
      RECT 29.915 1.745 30.115 1.955 ;
      RECT 31.575 1.745 31.775 1.955 ;
      RECT 33.235 1.745 33.435 1.955 ;
      RECT 34.895 1.745 35.095 1.955 ;
      RECT 43.42 1.745 43.62 2.085 ;
      RECT 44.25 1.745 44.45 2.465 ;
      RECT 45.08 1.745 45.28 2.085 ;
      RECT 45.91 1.745 46.11 2.465 ;
      RECT 46.74 1.745 46.94 2.085 ;
      RECT 47.57 1.745 47.77 2.465 ;
      RECT 48.4 1.745 48.6 2.085 ;
      RECT 49.23 1.745 49.43 2.465 ;
      RECT 57.675 1.745 57.875 1.955 ;
      RECT 59.43 1.745 59.63 2.465 ;
      RECT 61.385 1.745 61.8 2.465 ;
      RECT 64.09 1.745 64.505 2.465 ;
      RECT 64.705 1.745 65.12 2.465 ;
      RECT 67.41 1.745 67.825 2.465 ;
      RECT 87.105 1.745 87.52 2.465 ;
      RECT 101.725 1.745 102.17 2.375 ;
      RECT 102.79 1.745 102.795 2.465 ;
      RECT 103.625 1.745 104.04 2.245 ;
      RECT 104.04 1.745 104.24 2.465 ;
      RECT 104.24 1.745 104.57 2.375 ;
      RECT 105.19 1.745 105.395 2.375 ;
      RECT 107.78 1.745 107.98 1.955 ;
      RECT 109.44 1.745 109.64 1.955 ;
      RECT 111.1 1.745 111.3 1.955 ;
      RECT 112.76 1.745 112.96 1.955 ;
      RECT 114.42 1.745 114.62 1.955 ;
      RECT 116.08 1.745 116.28 1.955 ;
      RECT 117.74 1.745 117.94 1.955 ;
      RECT 119.4 1.745 119.6 1.955 ;
      RECT 1.995 1.955 2.41 3.495 ;
      RECT 2.41 1.955 2.61 4.555 ;
      RECT 2.61 1.955 3.025 2.035 ;
      RECT 5.355 1.955 5.77 3.495 ;
      RECT 5.77 1.955 5.97 4.555 ;
      RECT 5.97 1.955 6.385 2.035 ;
      RECT 9.195 1.955 9.61 3.495 ;
      RECT 9.61 1.955 9.81 4.555 ;
      RECT 9.81 1.955 10.225 2.035 ;
      RECT 13.035 1.955 13.45 3.495 ;
      RECT 13.45 1.955 13.65 4.555 ;
      RECT 13.65 1.955 14.065 2.035 ;
      RECT 15.06 1.955 15.26 2.085 ;
      RECT 15.89 1.955 16.09 2.675 ;
      RECT 16.72 1.955 16.92 2.085 ;
      RECT 17.55 1.955 17.75 2.675 ;
      RECT 18.79 1.955 20.04 2.455 ;
      RECT 20.04 1.955 20.24 4.555 ;
      RECT 20.24 1.955 20.455 3.495 ;
      RECT 22.26 1.955 22.46 2.085 ;
      RECT 23.09 1.955 23.29 2.675 ;
      RECT 23.92 1.955 24.12 2.085 ;
      RECT 24.75 1.955 24.95 2.675 ;
      RECT 25.99 1.955 27.24 2.455 ;
      RECT 27.24 1.955 27.44 4.555 ;
      RECT 27.44 1.955 27.655 3.495 ;
      RECT 29.5 1.955 30.33 2.465 ;
      RECT 30.33 1.955 30.53 2.675 ;
      RECT 31.16 1.955 31.99 2.465 ;
      RECT 31.99 1.955 32.19 2.675 ;
      RECT 32.82 1.955 33.65 2.465 ;
      RECT 33.65 1.955 33.85 2.675 ;
      RECT 34.48 1.955 35.31 2.465 ;
      RECT 35.31 1.955 35.51 2.675 ;
      RECT 36.55 1.955 38.215 2.245 ;
      RECT 39.46 1.955 41.535 2.245 ;
      RECT 50.47 1.955 52.335 2.035 ;
      RECT 53.38 1.955 55.655 2.035 ;
      RECT 57.67 1.955 58.29 2.465 ;
      RECT 60.26 1.955 61.185 2.375 ;
      RECT 92.085 1.955 94.99 2.465 ;
      RECT 94.99 1.955 95.405 3.395 ;
      RECT 96.65 1.955 97.065 2.875 ;
      RECT 97.265 1.955 97.68 2.875 ;
      RECT 98.31 1.955 98.725 2.875 ;
      RECT 98.925 1.955 99.34 2.875 ;
      RECT 100.065 1.955 101.725 2.375 ;
      RECT 107.365 1.955 108.195 2.465 ;
      RECT 108.195 1.955 108.395 2.675 ;
      RECT 109.025 1.955 109.855 2.465 ;
      RECT 109.855 1.955 110.055 2.675 ;
      RECT 110.685 1.955 111.515 2.465 ;
      RECT 111.515 1.955 111.715 2.675 ;
      RECT 112.345 1.955 113.175 2.465 ;
      RECT 113.175 1.955 113.375 2.675 ;
      RECT 114.005 1.955 114.835 2.465 ;
      RECT 114.835 1.955 115.035 2.675 ;
      RECT 115.665 1.955 116.495 2.465 ;
      RECT 116.495 1.955 116.695 2.675 ;
      RECT 117.325 1.955 118.155 2.465 ;
      RECT 118.155 1.955 118.355 2.675 ;
      RECT 118.985 1.955 119.815 2.465 ;
      RECT 119.815 1.955 120.015 2.675 ;
      RECT 121.06 1.955 122.72 2.455 ;
      RECT 124.38 1.955 126.04 2.455 ;
      RECT 127.7 1.955 129.36 2.455 ;
      RECT 131.02 1.955 132.68 2.455 ;
      RECT 50.47 2.035 50.89 2.245 ;
      RECT 50.89 2.035 51.09 4.555 ;
      RECT 51.72 2.035 52.75 2.245 ;
      RECT 53.38 2.035 54.41 2.245 ;
      RECT 55.04 2.035 55.24 4.555 ;
      RECT 55.24 2.035 55.655 3.495 ;
      RECT 73.41 2.035 73.61 2.875 ;
      RECT 76.73 2.035 76.93 2.875 ;
      RECT 80.05 2.035 80.25 2.875 ;
      RECT 83.37 2.035 83.57 2.875 ;
      RECT 0.335 2.085 0.535 2.805 ;
      RECT 0.535 2.085 0.75 2.465 ;
      RECT 3.695 2.085 3.895 2.875 ;
      RECT 3.895 2.085 4.11 2.465 ;
      RECT 7.12 2.085 7.95 2.465 ;
      RECT 10.96 2.085 11.79 2.465 ;
      RECT 15.06 2.085 15.89 2.675 ;
      RECT 16.72 2.085 17.55 2.675 ;
      RECT 22.26 2.085 23.09 2.675 ;
      RECT 23.92 2.085 24.75 2.675 ;
      RECT 43.42 2.085 44.25 2.465 ;
      RECT 45.08 2.085 45.91 2.465 ;
      RECT 46.74 2.085 47.57 2.465 ;
      RECT 48.4 2.085 49.23 2.465 ;
      RECT 59.015 2.085 59.215 2.805 ;
      RECT 59.215 2.085 59.43 2.465 ;
      RECT 62.43 2.085 63.46 2.245 ;
      RECT 65.75 2.085 66.78 2.245 ;
      RECT 36.555 2.245 38.215 2.455 ;
      RECT 39.875 2.245 41.535 2.455 ;
      RECT 50.475 2.245 50.89 3.495 ;
      RECT 51.72 2.245 51.92 4.555 ;
      RECT 51.92 2.245 52.335 3.495 ;
      RECT 53.795 2.245 54.21 3.495 ;
      RECT 54.21 2.245 54.41 4.555 ;
      RECT 62.845 2.245 63.045 4.555 ;
      RECT 66.165 2.245 66.365 4.555 ;
      RECT 60.26 2.375 60.46 2.675 ;
      RECT 100.48 2.375 101.51 2.455 ;
      RECT 105.195 2.375 105.395 2.465 ;
      RECT 69.165 2.425 69.365 2.875 ;
      RECT 69.995 2.425 70.195 3.715 ;
      RECT 18.79 2.455 19.21 2.465 ;
      RECT 19.21 2.455 19.41 4.555 ;
      RECT 25.99 2.455 26.41 2.465 ;
      RECT 26.41 2.455 26.61 4.555 ;
      RECT 36.555 2.455 36.97 3.495 ;
      RECT 36.97 2.455 37.17 4.555 ;
      RECT 37.8 2.455 38 4.555 ;
      RECT 38 2.455 38.415 3.495 ;
      RECT 39.875 2.455 40.29 3.495 ;
      RECT 40.29 2.455 40.49 4.555 ;
      RECT 41.12 2.455 41.32 4.555 ;
      RECT 41.32 2.455 41.735 3.495 ;
      RECT 100.48 2.455 100.68 2.875 ;
      RECT 101.31 2.455 101.51 3.715 ;
      RECT 121.06 2.455 121.475 3.495 ;
      RECT 121.475 2.455 121.675 4.555 ;
      RECT 122.305 2.455 122.505 4.555 ;
      RECT 122.505 2.455 122.92 3.495 ;
      RECT 124.38 2.455 124.795 3.495 ;
      RECT 124.795 2.455 124.995 4.555 ;
      RECT 125.625 2.455 125.825 4.555 ;
      RECT 125.825 2.455 126.24 3.495 ;
      RECT 127.7 2.455 128.115 3.495 ;
      RECT 128.115 2.455 128.315 4.555 ;
      RECT 128.945 2.455 129.145 4.555 ;
      RECT 129.145 2.455 129.56 3.495 ;
      RECT 131.02 2.455 131.435 3.495 ;
      RECT 131.435 2.455 131.635 4.555 ;
      RECT 132.265 2.455 132.465 4.555 ;
      RECT 132.465 2.455 132.88 3.495 ;
      RECT 7.535 2.465 7.735 2.805 ;
      RECT 11.375 2.465 11.575 2.805 ;
      RECT 18.795 2.465 19.21 3.495 ;
      RECT 25.995 2.465 26.41 3.495 ;
      RECT 29.5 2.465 29.7 2.675 ;
      RECT 31.16 2.465 31.36 2.675 ;
      RECT 32.82 2.465 33.02 2.675 ;
      RECT 34.48 2.465 34.68 2.675 ;
      RECT 43.835 2.465 44.035 2.805 ;
      RECT 45.495 2.465 45.695 2.805 ;
      RECT 47.155 2.465 47.355 2.805 ;
      RECT 48.815 2.465 49.015 2.805 ;
      RECT 58.09 2.465 58.29 4.555 ;
      RECT 85.86 2.465 86.06 4.555 ;
      RECT 86.69 2.465 87.52 3.495 ;
      RECT 87.52 2.465 87.72 4.555 ;
      RECT 90.84 2.465 91.04 3.815 ;
      RECT 91.67 2.465 94.99 2.875 ;
      RECT 95.605 2.465 96.02 3.395 ;
      RECT 107.365 2.465 107.565 2.675 ;
      RECT 109.025 2.465 109.225 2.675 ;
      RECT 110.685 2.465 110.885 2.675 ;
      RECT 112.345 2.465 112.545 2.675 ;
      RECT 114.005 2.465 114.205 2.675 ;
      RECT 115.665 2.465 115.865 2.675 ;
      RECT 117.325 2.465 117.525 2.675 ;
      RECT 118.985 2.465 119.185 2.675 ;
      RECT 15.475 2.675 15.675 2.875 ;
      RECT 17.135 2.675 17.335 2.875 ;
      RECT 22.675 2.675 22.875 2.875 ;
      RECT 24.335 2.675 24.535 2.875 ;
      RECT 88.35 2.875 88.55 4.555 ;
      RECT 91.67 2.875 92.5 3.395 ;
      RECT 92.5 2.875 92.7 3.715 ;
      RECT 93.33 2.875 94.16 3.395 ;
      RECT 94.16 2.875 94.36 3.715 ;
      RECT 102.995 3.005 103.41 3.185 ;
      RECT 96.02 3.105 96.435 3.825 ;
      RECT 97.895 3.105 98.095 3.825 ;
      RECT 99.555 3.105 99.755 3.825 ;
      RECT 103.21 3.185 103.41 4.1 ;
      RECT 90.01 3.205 90.84 3.815 ;
      RECT 62.015 3.355 62.215 4.135 ;
      RECT 63.675 3.355 63.875 4.135 ;
      RECT 65.335 3.355 65.535 4.135 ;
      RECT 66.995 3.355 67.195 4.135 ;
      RECT 91.67 3.395 91.87 3.925 ;
      RECT 93.33 3.395 93.53 3.715 ;
      RECT 94.99 3.395 95.19 3.715 ;
      RECT 95.82 3.395 96.02 4.555 ;
      RECT 86.69 3.495 86.89 4.555 ;
      RECT 90.01 3.815 91.67 3.925 ;
      RECT 90.01 3.925 90.21 4.555 ;
      RECT 90.84 3.925 91.67 4.535 ;
      RECT 91.67 3.925 91.87 4.555 ;
      RECT 90.84 4.535 91.04 4.555 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.29 ;
      RECT 50.43 0.53 55.7 0.73 ;
      RECT 71.61 0.53 99.8 0.73 ;
      RECT 72.12 0.73 99.8 1.15 ;
      RECT 18.75 0.95 20.7 1.15 ;
      RECT 25.95 0.95 27.9 1.15 ;
      RECT 36.51 0.95 41.78 1.37 ;
      RECT 101.68 0.95 106.685 1.15 ;
      RECT 121.015 0.95 132.925 1.15 ;
      RECT 72.95 1.15 89.84 1.79 ;
      RECT 101.68 1.15 106.27 1.37 ;
      RECT 36.095 1.37 42.195 1.57 ;
      RECT 50.015 1.37 56.115 1.57 ;
      RECT 60.63 1.37 66.825 1.79 ;
      RECT 100.02 1.37 106.27 1.57 ;
      RECT 36.095 1.57 41.665 1.79 ;
      RECT 50.015 1.57 55.7 2.21 ;
      RECT 102.335 1.57 105.44 2.21 ;
      RECT 0.705 1.79 3.07 2.21 ;
      RECT 4.065 1.79 4.705 2.41 ;
      RECT 4.705 1.79 6.43 1.99 ;
      RECT 7.075 1.79 10.27 1.99 ;
      RECT 10.915 1.79 14.11 1.99 ;
      RECT 18.335 1.79 21.115 1.99 ;
      RECT 25.535 1.79 28.315 1.99 ;
      RECT 29.87 1.79 41.665 2.21 ;
      RECT 43.375 1.79 50.015 1.99 ;
      RECT 57.63 1.79 65.13 1.99 ;
      RECT 65.13 1.79 71.485 2.21 ;
      RECT 72.12 1.79 99.8 2.21 ;
      RECT 107.735 1.79 119.645 2.21 ;
      RECT 7.49 1.99 9.505 2.41 ;
      RECT 11.33 1.99 13.825 2.41 ;
      RECT 18.335 1.99 20.7 2.41 ;
      RECT 25.535 1.99 27.9 2.41 ;
      RECT 43.79 1.99 50.015 2.41 ;
      RECT 58.97 1.99 60.505 2.41 ;
      RECT 0.29 2.21 4.065 2.41 ;
      RECT 15.015 2.21 18.335 2.41 ;
      RECT 22.215 2.21 25.535 2.41 ;
      RECT 29.455 2.21 41.78 2.41 ;
      RECT 50.015 2.21 56.545 2.41 ;
      RECT 65.13 2.21 106.27 2.41 ;
      RECT 107.32 2.21 132.925 2.41 ;
      RECT 3.65 2.41 4.705 2.83 ;
      RECT 15.43 2.41 18.335 2.83 ;
      RECT 18.335 2.41 20.065 2.83 ;
      RECT 22.63 2.41 25.535 2.83 ;
      RECT 25.535 2.41 27.745 2.83 ;
      RECT 65.13 2.41 67.24 3.89 ;
      RECT 67.24 2.41 85.275 3.67 ;
      RECT 88.505 2.41 89.225 2.83 ;
      RECT 90.38 2.41 96.065 4.31 ;
      RECT 96.065 2.41 106.27 4.09 ;
      RECT 4.705 2.63 7.105 2.83 ;
      RECT 61.97 3.89 67.24 4.31 ;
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
    LAYER Metal4 DESIGNRULEWIDTH 0.29 ;
      RECT 2.365 1.745 132.51 4.51 ;
    LAYER Metal5 ;
      RECT 3.155 0.275 130.765 4.765 ;
    LAYER TopMetal1 ;
      RECT 3.7 0.82 130.22 4.22 ;
  END
END ovtl_crtl_cg4

END LIBRARY
