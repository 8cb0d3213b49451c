# written by python -m ovtl.lef from build/gds/ovtl_crtl_cg4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_crtl_cg4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_crtl_cg4 0 0 ;
  SIZE 172.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.925 0.85 2.275 ;
    END
  END A0
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.31 1.925 7.57 2.275 ;
    END
  END B0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.03 1.925 14.29 2.275 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5450 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.23 1.925 21.49 2.275 ;
    END
  END B1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 28.43 1.925 28.69 2.275 ;
    END
  END A2
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 38.99 1.925 39.25 2.275 ;
    END
  END B2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.1800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 49.55 1.925 49.81 2.275 ;
      LAYER Metal2 ;
        RECT 49.58 1.745 49.78 2.465 ;
    END
  END A3
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.1800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 69.23 1.925 69.49 2.275 ;
      LAYER Metal2 ;
        RECT 69.26 1.745 69.46 2.465 ;
    END
  END B3
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 26.9400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 88.91 1.925 89.17 2.275 ;
      LAYER Metal2 ;
        RECT 88.94 1.955 89.14 4.555 ;
    END
  END E
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 141.28 0.64 141.44 0.965 ;
        RECT 141.255 0.965 141.465 1.255 ;
        RECT 141.28 1.255 141.44 2.085 ;
        RECT 141.255 2.085 141.465 2.375 ;
        RECT 141.28 2.375 141.44 3.505 ;
        RECT 141.255 3.505 141.465 3.795 ;
        RECT 141.28 3.795 141.44 4.29 ;
      LAYER Metal2 ;
        RECT 141.26 1.745 141.46 2.465 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1355 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 143.68 1.025 143.84 1.16 ;
        RECT 143.655 1.16 143.865 1.45 ;
        RECT 143.68 1.45 143.84 2.085 ;
        RECT 143.655 2.085 143.865 2.375 ;
        RECT 143.68 2.375 143.84 3.005 ;
        RECT 143.655 3.005 143.865 3.295 ;
        RECT 143.68 3.295 143.84 3.435 ;
      LAYER Metal2 ;
        RECT 143.66 0.905 143.86 2.375 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 159.495 1.925 159.755 2.275 ;
        RECT 161.985 1.925 162.245 2.275 ;
        RECT 162.815 1.925 163.075 2.275 ;
        RECT 165.305 1.925 165.565 2.275 ;
        RECT 166.135 1.925 166.395 2.275 ;
        RECT 168.625 1.925 168.885 2.275 ;
        RECT 169.455 1.925 169.715 2.275 ;
        RECT 171.945 1.925 172.205 2.275 ;
        RECT 159.545 2.275 159.705 4.82 ;
        RECT 162.035 2.275 162.195 4.82 ;
        RECT 162.865 2.275 163.025 4.82 ;
        RECT 165.355 2.275 165.515 4.82 ;
        RECT 166.185 2.275 166.345 4.82 ;
        RECT 168.675 2.275 168.835 4.82 ;
        RECT 169.505 2.275 169.665 4.82 ;
        RECT 171.995 2.275 172.155 4.82 ;
        RECT 142.11 2.87 142.27 3.81 ;
        RECT 144.51 2.87 144.67 4.82 ;
        RECT 4.565 2.88 4.725 4.82 ;
        RECT 6.225 2.88 6.385 4.82 ;
        RECT 11.285 2.88 11.445 4.82 ;
        RECT 12.945 2.88 13.105 4.82 ;
        RECT 18.325 2.88 18.485 4.82 ;
        RECT 19.985 2.88 20.145 4.82 ;
        RECT 25.525 2.88 25.685 4.82 ;
        RECT 27.185 2.88 27.345 4.82 ;
        RECT 34.385 2.88 34.545 4.82 ;
        RECT 36.045 2.88 36.205 4.82 ;
        RECT 37.705 2.88 37.865 4.82 ;
        RECT 44.945 2.88 45.105 4.82 ;
        RECT 46.605 2.88 46.765 4.82 ;
        RECT 48.265 2.88 48.425 4.82 ;
        RECT 61.315 2.88 61.475 4.82 ;
        RECT 62.975 2.88 63.135 4.82 ;
        RECT 64.635 2.88 64.795 4.82 ;
        RECT 66.295 2.88 66.455 4.82 ;
        RECT 67.955 2.88 68.115 4.82 ;
        RECT 80.995 2.88 81.155 4.82 ;
        RECT 82.655 2.88 82.815 4.82 ;
        RECT 84.315 2.88 84.475 4.82 ;
        RECT 85.975 2.88 86.135 4.82 ;
        RECT 87.635 2.88 87.795 4.82 ;
        RECT 125.125 2.88 125.285 4.82 ;
        RECT 130.105 2.88 130.265 4.82 ;
        RECT 139.745 2.88 139.905 3.815 ;
        RECT 159.13 2.88 159.29 4.82 ;
        RECT 160.79 2.88 160.95 4.82 ;
        RECT 162.45 2.88 162.61 4.82 ;
        RECT 164.11 2.88 164.27 4.82 ;
        RECT 165.77 2.88 165.93 4.82 ;
        RECT 167.43 2.88 167.59 4.82 ;
        RECT 169.09 2.88 169.25 4.82 ;
        RECT 170.75 2.88 170.91 4.82 ;
        RECT 172.41 2.88 172.57 4.82 ;
        RECT 0.225 2.95 0.385 4.82 ;
        RECT 3.225 2.95 3.385 4.82 ;
        RECT 6.945 2.95 7.105 4.82 ;
        RECT 9.945 2.95 10.105 4.82 ;
        RECT 13.665 2.95 13.825 4.82 ;
        RECT 16.665 2.95 16.825 4.82 ;
        RECT 20.865 2.95 21.025 4.82 ;
        RECT 23.865 2.95 24.025 4.82 ;
        RECT 131.765 2.97 131.925 4.82 ;
        RECT 133.425 2.97 133.585 4.82 ;
        RECT 135.915 2.97 136.075 4.82 ;
        RECT 137.575 2.97 137.735 4.82 ;
        RECT 28.065 3.01 28.225 4.82 ;
        RECT 31.065 3.01 31.225 4.82 ;
        RECT 32.725 3.01 32.885 4.82 ;
        RECT 38.625 3.01 38.785 4.82 ;
        RECT 41.625 3.01 41.785 4.82 ;
        RECT 43.285 3.01 43.445 4.82 ;
        RECT 50.015 3.01 50.175 4.82 ;
        RECT 53.015 3.01 53.175 4.82 ;
        RECT 54.675 3.01 54.835 4.82 ;
        RECT 56.335 3.01 56.495 4.82 ;
        RECT 57.995 3.01 58.155 4.82 ;
        RECT 59.655 3.01 59.815 4.82 ;
        RECT 69.695 3.01 69.855 4.82 ;
        RECT 72.695 3.01 72.855 4.82 ;
        RECT 74.355 3.01 74.515 4.82 ;
        RECT 76.015 3.01 76.175 4.82 ;
        RECT 77.675 3.01 77.835 4.82 ;
        RECT 79.335 3.01 79.495 4.82 ;
        RECT 88.545 3.01 88.705 4.82 ;
        RECT 90.205 3.01 90.365 4.82 ;
        RECT 91.545 3.01 91.705 4.82 ;
        RECT 92.885 3.01 93.045 4.82 ;
        RECT 94.545 3.01 94.705 4.82 ;
        RECT 96.205 3.01 96.365 4.82 ;
        RECT 97.865 3.01 98.025 4.82 ;
        RECT 99.525 3.01 99.685 4.82 ;
        RECT 145.85 3.01 146.01 4.82 ;
        RECT 147.51 3.01 147.67 4.82 ;
        RECT 149.17 3.01 149.33 4.82 ;
        RECT 150.83 3.01 150.99 4.82 ;
        RECT 152.49 3.01 152.65 4.82 ;
        RECT 154.15 3.01 154.31 4.82 ;
        RECT 155.81 3.01 155.97 4.82 ;
        RECT 157.47 3.01 157.63 4.82 ;
        RECT 100.035 3.03 100.195 4.82 ;
        RECT 103.355 3.03 103.515 4.82 ;
        RECT 106.675 3.03 106.835 4.82 ;
        RECT 142.085 3.81 142.295 4.1 ;
        RECT 139.72 3.815 139.93 4.105 ;
        RECT 142.11 4.1 142.27 4.82 ;
        RECT 139.745 4.105 139.905 4.82 ;
        RECT 0 4.82 172.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 172.8 0.22 ;
        RECT 0.225 0.22 0.385 1.49 ;
        RECT 3.225 0.22 3.385 1.49 ;
        RECT 4.565 0.22 4.725 1.58 ;
        RECT 6.945 0.22 7.105 1.49 ;
        RECT 9.945 0.22 10.105 1.49 ;
        RECT 11.285 0.22 11.445 1.58 ;
        RECT 13.665 0.22 13.825 1.49 ;
        RECT 16.665 0.22 16.825 1.49 ;
        RECT 18.325 0.22 18.485 1.58 ;
        RECT 20.865 0.22 21.025 1.49 ;
        RECT 23.865 0.22 24.025 1.49 ;
        RECT 25.525 0.22 25.685 1.58 ;
        RECT 28.065 0.22 28.225 1.58 ;
        RECT 31.065 0.22 31.225 1.58 ;
        RECT 32.725 0.22 32.885 1.58 ;
        RECT 34.385 0.22 34.545 1.58 ;
        RECT 37.705 0.22 37.865 1.58 ;
        RECT 38.625 0.22 38.785 1.58 ;
        RECT 41.625 0.22 41.785 1.58 ;
        RECT 43.285 0.22 43.445 1.58 ;
        RECT 44.945 0.22 45.105 1.58 ;
        RECT 48.265 0.22 48.425 1.58 ;
        RECT 50.015 0.22 50.175 1.58 ;
        RECT 53.015 0.22 53.175 1.58 ;
        RECT 54.675 0.22 54.835 1.58 ;
        RECT 56.335 0.22 56.495 1.58 ;
        RECT 57.995 0.22 58.155 1.58 ;
        RECT 59.655 0.22 59.815 1.58 ;
        RECT 61.315 0.22 61.475 1.58 ;
        RECT 64.635 0.22 64.795 1.58 ;
        RECT 67.955 0.22 68.115 1.58 ;
        RECT 69.695 0.22 69.855 1.58 ;
        RECT 72.695 0.22 72.855 1.58 ;
        RECT 74.355 0.22 74.515 1.58 ;
        RECT 76.015 0.22 76.175 1.58 ;
        RECT 77.675 0.22 77.835 1.58 ;
        RECT 79.335 0.22 79.495 1.58 ;
        RECT 80.995 0.22 81.155 1.58 ;
        RECT 84.315 0.22 84.475 1.58 ;
        RECT 87.635 0.22 87.795 1.58 ;
        RECT 88.545 0.22 88.705 1.58 ;
        RECT 90.205 0.22 90.365 1.58 ;
        RECT 91.545 0.22 91.705 1.58 ;
        RECT 92.885 0.22 93.045 1.58 ;
        RECT 94.545 0.22 94.705 1.58 ;
        RECT 96.205 0.22 96.365 1.58 ;
        RECT 97.865 0.22 98.025 1.58 ;
        RECT 99.525 0.22 99.685 0.645 ;
        RECT 100.865 0.22 101.025 1.49 ;
        RECT 102.525 0.22 102.685 1.49 ;
        RECT 104.185 0.22 104.345 1.49 ;
        RECT 105.845 0.22 106.005 1.49 ;
        RECT 107.185 0.22 107.345 0.645 ;
        RECT 108.845 0.22 109.005 1.58 ;
        RECT 110.505 0.22 110.665 0.645 ;
        RECT 125.955 0.22 126.115 1.58 ;
        RECT 127.615 0.22 127.775 0.645 ;
        RECT 129.275 0.22 129.435 1.58 ;
        RECT 139.745 0.22 139.905 1.59 ;
        RECT 142.11 0.22 142.27 1.59 ;
        RECT 144.51 0.22 144.67 1.59 ;
        RECT 145.85 0.22 146.01 1.58 ;
        RECT 147.51 0.22 147.67 1.58 ;
        RECT 149.17 0.22 149.33 1.58 ;
        RECT 150.83 0.22 150.99 1.58 ;
        RECT 152.49 0.22 152.65 1.58 ;
        RECT 154.15 0.22 154.31 1.58 ;
        RECT 155.81 0.22 155.97 1.58 ;
        RECT 157.47 0.22 157.63 1.58 ;
        RECT 159.13 0.22 159.29 1.58 ;
        RECT 162.45 0.22 162.61 1.58 ;
        RECT 165.77 0.22 165.93 1.58 ;
        RECT 169.09 0.22 169.25 1.58 ;
        RECT 172.41 0.22 172.57 1.58 ;
        RECT 99.5 0.645 99.71 0.935 ;
        RECT 107.16 0.645 107.37 0.935 ;
        RECT 110.48 0.645 110.69 0.935 ;
        RECT 127.59 0.645 127.8 0.935 ;
        RECT 99.525 0.935 99.685 1.58 ;
        RECT 107.185 0.935 107.345 1.58 ;
        RECT 110.505 0.935 110.665 1.58 ;
        RECT 127.615 0.935 127.775 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 DESIGNRULEWIDTH 0.26 ;
      RECT 1.055 0.64 89.35 1.745 ;
      RECT 89.35 0.64 141.1 0.785 ;
      RECT 141.62 0.64 171.765 0.785 ;
      RECT 89.35 0.785 141.075 2.455 ;
      RECT 141.645 0.785 171.765 0.845 ;
      RECT 141.645 0.845 143.5 0.98 ;
      RECT 144.02 0.845 171.765 0.98 ;
      RECT 141.645 0.98 143.475 1.435 ;
      RECT 144.045 0.98 171.765 3.475 ;
      RECT 141.075 1.435 141.1 1.905 ;
      RECT 141.62 1.435 143.475 1.63 ;
      RECT 141.62 1.63 143.5 1.905 ;
      RECT 144.02 1.63 144.045 1.905 ;
      RECT 1.055 1.745 7.13 2.455 ;
      RECT 7.75 1.745 13.85 2.455 ;
      RECT 14.47 1.745 21.05 2.455 ;
      RECT 21.67 1.745 28.25 2.455 ;
      RECT 28.87 1.745 38.81 2.455 ;
      RECT 39.43 1.745 49.37 2.455 ;
      RECT 49.99 1.745 69.05 2.455 ;
      RECT 69.67 1.745 88.73 2.455 ;
      RECT 141.645 1.905 143.475 3.475 ;
      RECT 1.055 2.455 141.075 3.975 ;
      RECT 141.075 2.555 141.1 3.325 ;
      RECT 141.62 2.555 141.645 3.325 ;
      RECT 143.475 2.555 143.5 2.825 ;
      RECT 144.02 2.555 144.045 2.825 ;
      RECT 141.645 3.475 143.5 3.615 ;
      RECT 144.02 3.475 171.765 3.615 ;
      RECT 141.645 3.615 171.765 3.975 ;
      RECT 1.055 3.975 141.1 4.29 ;
      RECT 141.62 3.975 171.765 4.29 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.29 ;
      RECT 1.45 0.485 1.65 2.085 ;
      RECT 8.17 0.485 8.37 2.085 ;
      RECT 14.89 0.485 15.09 1.745 ;
      RECT 22.09 0.485 22.29 2.085 ;
      RECT 29.29 0.485 29.49 2.085 ;
      RECT 39.85 0.485 40.05 1.745 ;
      RECT 51.24 0.485 51.44 1.745 ;
      RECT 52.07 0.485 52.27 4.135 ;
      RECT 70.92 0.485 71.12 2.085 ;
      RECT 71.75 0.485 71.95 2.085 ;
      RECT 93.695 0.485 93.895 1.955 ;
      RECT 95.355 0.485 95.555 1.955 ;
      RECT 96.6 0.485 96.8 2.085 ;
      RECT 97.43 0.485 97.63 2.085 ;
      RECT 98.26 0.485 98.46 2.085 ;
      RECT 99.09 0.485 99.29 1.365 ;
      RECT 127.595 0.485 127.795 1.205 ;
      RECT 99.29 0.645 99.705 1.365 ;
      RECT 107.165 0.645 107.365 1.705 ;
      RECT 110.485 0.645 110.685 2.455 ;
      RECT 90.695 0.905 90.895 2.375 ;
      RECT 91.94 0.905 92.14 2.245 ;
      RECT 110.685 0.905 111.195 1.625 ;
      RECT 114.315 0.905 114.515 1.625 ;
      RECT 117.635 0.905 117.835 1.625 ;
      RECT 120.955 0.905 121.155 1.625 ;
      RECT 124.275 0.905 124.475 1.705 ;
      RECT 135.065 0.905 135.265 1.625 ;
      RECT 136.725 0.905 136.925 1.625 ;
      RECT 138.385 0.905 138.585 1.625 ;
      RECT 140.555 0.905 140.755 1.745 ;
      RECT 141.675 0.905 141.875 3.185 ;
      RECT 142.505 0.905 142.705 1.745 ;
      RECT 145.32 0.905 145.52 2.375 ;
      RECT 6.205 0.965 6.405 1.685 ;
      RECT 12.925 0.965 13.125 1.685 ;
      RECT 19.965 0.965 20.165 1.685 ;
      RECT 27.165 0.965 27.365 1.685 ;
      RECT 36.025 0.965 36.225 1.685 ;
      RECT 46.585 0.965 46.785 1.955 ;
      RECT 62.955 0.965 63.155 1.955 ;
      RECT 66.275 0.965 66.475 1.955 ;
      RECT 82.635 0.965 82.835 1.685 ;
      RECT 85.955 0.965 86.155 1.685 ;
      RECT 107.995 0.965 108.195 2.875 ;
      RECT 109.655 0.965 109.855 1.705 ;
      RECT 111.825 0.965 112.025 1.685 ;
      RECT 112.655 0.965 112.855 1.705 ;
      RECT 113.485 0.965 113.685 1.685 ;
      RECT 115.145 0.965 115.345 1.685 ;
      RECT 115.975 0.965 116.175 1.705 ;
      RECT 116.805 0.965 117.005 1.685 ;
      RECT 118.465 0.965 118.665 1.685 ;
      RECT 119.295 0.965 119.495 1.705 ;
      RECT 120.125 0.965 120.325 1.685 ;
      RECT 121.785 0.965 121.985 1.685 ;
      RECT 122.615 0.965 122.815 1.705 ;
      RECT 123.445 0.965 123.645 1.685 ;
      RECT 126.765 0.965 126.965 1.685 ;
      RECT 128.425 0.965 128.625 1.685 ;
      RECT 130.915 0.965 131.115 1.955 ;
      RECT 131.745 0.965 131.945 1.955 ;
      RECT 132.575 0.965 132.775 1.955 ;
      RECT 133.405 0.965 133.605 1.955 ;
      RECT 134.235 0.965 134.435 3.395 ;
      RECT 135.895 0.965 136.095 3.715 ;
      RECT 137.555 0.965 137.755 3.715 ;
      RECT 160.77 0.965 160.97 1.955 ;
      RECT 164.09 0.965 164.29 1.955 ;
      RECT 167.41 0.965 167.61 1.955 ;
      RECT 170.73 0.965 170.93 1.955 ;
      RECT 99.705 1.06 100.215 1.365 ;
      RECT 103.335 1.06 103.535 4.555 ;
      RECT 106.655 1.06 107.165 1.705 ;
      RECT 4.13 1.325 4.33 2.245 ;
      RECT 5.375 1.325 5.575 3.495 ;
      RECT 10.85 1.325 11.05 2.245 ;
      RECT 12.095 1.325 12.295 3.495 ;
      RECT 17.06 1.325 17.26 1.745 ;
      RECT 17.89 1.325 18.09 2.245 ;
      RECT 19.135 1.325 19.335 3.495 ;
      RECT 22.29 1.325 22.705 2.085 ;
      RECT 23.43 1.325 23.63 2.085 ;
      RECT 24.26 1.325 24.46 2.085 ;
      RECT 25.09 1.325 25.29 2.245 ;
      RECT 26.335 1.325 26.535 3.495 ;
      RECT 31.46 1.325 31.66 2.085 ;
      RECT 32.29 1.325 32.49 2.245 ;
      RECT 33.12 1.325 33.32 2.085 ;
      RECT 33.95 1.325 34.15 2.245 ;
      RECT 35.195 1.325 35.395 3.495 ;
      RECT 36.855 1.325 37.055 3.495 ;
      RECT 74.75 1.325 74.95 2.085 ;
      RECT 75.58 1.325 75.78 2.245 ;
      RECT 76.41 1.325 76.61 2.085 ;
      RECT 77.24 1.325 77.44 2.245 ;
      RECT 78.07 1.325 78.27 2.085 ;
      RECT 78.9 1.325 79.1 2.245 ;
      RECT 79.73 1.325 79.93 2.085 ;
      RECT 80.56 1.325 80.76 2.245 ;
      RECT 81.805 1.325 82.005 3.495 ;
      RECT 83.465 1.325 83.665 3.495 ;
      RECT 85.125 1.325 85.325 3.495 ;
      RECT 86.785 1.325 86.985 3.495 ;
      RECT 92.14 1.325 92.355 2.245 ;
      RECT 92.355 1.325 92.555 2.375 ;
      RECT 101.26 1.325 101.46 2.085 ;
      RECT 102.09 1.325 102.29 2.085 ;
      RECT 104.58 1.325 104.78 2.085 ;
      RECT 105.41 1.325 105.61 2.085 ;
      RECT 138.585 1.325 139.095 1.625 ;
      RECT 144.905 1.325 145.105 3.715 ;
      RECT 145.105 1.325 145.32 2.375 ;
      RECT 99.09 1.365 99.29 2.085 ;
      RECT 100.015 1.365 100.215 4.555 ;
      RECT 138.895 1.625 139.095 2.375 ;
      RECT 106.655 1.705 107.995 2.425 ;
      RECT 108.195 1.705 108.61 2.425 ;
      RECT 109.24 1.705 110.485 2.425 ;
      RECT 111.41 1.705 111.61 3.295 ;
      RECT 112.24 1.705 113.07 2.035 ;
      RECT 113.07 1.705 113.27 2.875 ;
      RECT 113.9 1.705 114.1 3.295 ;
      RECT 114.73 1.705 114.93 3.295 ;
      RECT 115.56 1.705 116.39 2.035 ;
      RECT 116.39 1.705 116.59 2.875 ;
      RECT 117.22 1.705 117.42 3.295 ;
      RECT 118.05 1.705 118.25 3.295 ;
      RECT 118.88 1.705 119.71 2.035 ;
      RECT 119.71 1.705 119.91 2.875 ;
      RECT 120.54 1.705 120.74 3.295 ;
      RECT 121.37 1.705 121.57 3.295 ;
      RECT 122.2 1.705 123.03 2.035 ;
      RECT 123.03 1.705 123.23 2.875 ;
      RECT 123.86 1.705 124.06 3.295 ;
      RECT 124.06 1.705 124.475 2.375 ;
      RECT 126.35 1.705 126.55 2.465 ;
      RECT 127.18 1.705 127.38 4.555 ;
      RECT 128.01 1.705 128.21 4.555 ;
      RECT 128.84 1.705 129.04 3.205 ;
      RECT 2.375 1.745 2.575 2.465 ;
      RECT 4.96 1.745 5.375 2.465 ;
      RECT 9.095 1.745 9.295 2.465 ;
      RECT 11.68 1.745 12.095 2.465 ;
      RECT 14.89 1.745 15.505 2.085 ;
      RECT 16.23 1.745 16.43 2.465 ;
      RECT 17.06 1.745 17.89 2.245 ;
      RECT 30.215 1.745 30.415 2.465 ;
      RECT 34.78 1.745 35.195 2.465 ;
      RECT 37.055 1.745 37.47 2.465 ;
      RECT 39.85 1.745 40.465 2.085 ;
      RECT 41.19 1.745 41.39 2.465 ;
      RECT 42.02 1.745 42.22 2.085 ;
      RECT 42.85 1.745 43.05 2.465 ;
      RECT 43.68 1.745 43.88 2.085 ;
      RECT 44.51 1.745 44.71 2.465 ;
      RECT 45.755 1.745 45.955 1.955 ;
      RECT 47.415 1.745 47.615 1.955 ;
      RECT 50.41 1.745 50.61 2.085 ;
      RECT 51.24 1.745 52.07 2.465 ;
      RECT 53.41 1.745 53.61 2.085 ;
      RECT 54.24 1.745 54.44 2.465 ;
      RECT 55.07 1.745 55.27 2.085 ;
      RECT 55.9 1.745 56.1 2.465 ;
      RECT 56.73 1.745 56.93 2.085 ;
      RECT 57.56 1.745 57.76 2.465 ;
      RECT 58.39 1.745 58.59 2.085 ;
      RECT 59.22 1.745 59.42 2.465 ;
      RECT 60.05 1.745 60.25 2.085 ;
      RECT 60.88 1.745 61.08 2.465 ;
      RECT 62.125 1.745 62.325 1.955 ;
      RECT 63.785 1.745 63.985 1.955 ;
      RECT 65.445 1.745 65.645 1.955 ;
      RECT 67.105 1.745 67.305 1.955 ;
      RECT 70.09 1.745 70.29 2.085 ;
      RECT 73.505 1.745 73.705 1.955 ;
      RECT 81.39 1.745 81.805 2.465 ;
      RECT 83.665 1.745 84.08 2.465 ;
      RECT 84.71 1.745 85.125 2.465 ;
      RECT 86.985 1.745 87.4 2.465 ;
      RECT 89.355 1.745 89.555 1.955 ;
      RECT 90.895 1.745 91.11 2.375 ;
      RECT 91.11 1.745 91.31 2.465 ;
      RECT 100.215 1.745 100.63 2.465 ;
      RECT 102.92 1.745 103.335 2.465 ;
      RECT 103.535 1.745 103.95 2.465 ;
      RECT 106.24 1.745 106.655 2.425 ;
      RECT 125.935 1.745 126.35 2.465 ;
      RECT 140.555 1.745 141.05 1.955 ;
      RECT 141.67 1.745 141.675 2.465 ;
      RECT 142.505 1.745 142.92 2.245 ;
      RECT 142.92 1.745 143.12 2.465 ;
      RECT 143.12 1.745 143.45 2.375 ;
      RECT 144.07 1.745 144.275 2.375 ;
      RECT 146.66 1.745 146.86 1.955 ;
      RECT 148.32 1.745 148.52 1.955 ;
      RECT 149.98 1.745 150.18 1.955 ;
      RECT 151.64 1.745 151.84 1.955 ;
      RECT 153.3 1.745 153.5 1.955 ;
      RECT 154.96 1.745 155.16 1.955 ;
      RECT 156.62 1.745 156.82 1.955 ;
      RECT 158.28 1.745 158.48 1.955 ;
      RECT 2.575 1.955 2.79 2.465 ;
      RECT 2.79 1.955 2.99 2.675 ;
      RECT 5.575 1.955 5.79 3.495 ;
      RECT 5.79 1.955 5.99 4.555 ;
      RECT 9.295 1.955 9.51 2.465 ;
      RECT 9.51 1.955 9.71 2.875 ;
      RECT 12.295 1.955 12.51 3.495 ;
      RECT 12.51 1.955 12.71 4.555 ;
      RECT 18.72 1.955 19.135 3.295 ;
      RECT 19.335 1.955 19.55 3.495 ;
      RECT 19.55 1.955 19.75 4.555 ;
      RECT 25.92 1.955 26.335 3.295 ;
      RECT 26.535 1.955 26.75 3.495 ;
      RECT 26.75 1.955 26.95 4.555 ;
      RECT 30.415 1.955 30.63 2.465 ;
      RECT 30.63 1.955 30.83 2.875 ;
      RECT 35.395 1.955 35.61 3.495 ;
      RECT 35.61 1.955 35.81 4.555 ;
      RECT 36.44 1.955 36.64 4.555 ;
      RECT 36.64 1.955 36.855 3.495 ;
      RECT 45.34 1.955 48.03 2.035 ;
      RECT 61.71 1.955 64.4 2.035 ;
      RECT 65.03 1.955 67.72 2.035 ;
      RECT 73.09 1.955 73.92 2.465 ;
      RECT 73.92 1.955 74.12 2.875 ;
      RECT 82.005 1.955 82.22 3.495 ;
      RECT 82.22 1.955 82.42 4.555 ;
      RECT 83.05 1.955 83.25 4.555 ;
      RECT 83.25 1.955 83.465 3.495 ;
      RECT 85.325 1.955 85.54 3.495 ;
      RECT 85.54 1.955 85.74 4.555 ;
      RECT 86.37 1.955 86.57 4.555 ;
      RECT 86.57 1.955 86.785 3.495 ;
      RECT 89.35 1.955 89.97 2.465 ;
      RECT 93.28 1.955 94.31 2.375 ;
      RECT 94.94 1.955 95.97 2.375 ;
      RECT 130.915 1.955 133.82 2.465 ;
      RECT 133.82 1.955 134.235 3.395 ;
      RECT 135.48 1.955 135.895 2.875 ;
      RECT 136.095 1.955 136.51 2.875 ;
      RECT 137.14 1.955 137.555 2.875 ;
      RECT 137.755 1.955 138.17 2.875 ;
      RECT 139.095 1.955 139.51 2.375 ;
      RECT 140.14 1.955 141.05 2.375 ;
      RECT 146.245 1.955 147.075 2.465 ;
      RECT 147.075 1.955 147.275 2.675 ;
      RECT 147.905 1.955 148.735 2.465 ;
      RECT 148.735 1.955 148.935 2.675 ;
      RECT 149.565 1.955 150.395 2.465 ;
      RECT 150.395 1.955 150.595 2.675 ;
      RECT 151.225 1.955 152.055 2.465 ;
      RECT 152.055 1.955 152.255 2.675 ;
      RECT 152.885 1.955 153.715 2.465 ;
      RECT 153.715 1.955 153.915 2.675 ;
      RECT 154.545 1.955 155.375 2.465 ;
      RECT 155.375 1.955 155.575 2.675 ;
      RECT 156.205 1.955 157.035 2.465 ;
      RECT 157.035 1.955 157.235 2.675 ;
      RECT 157.865 1.955 158.695 2.465 ;
      RECT 158.695 1.955 158.895 2.675 ;
      RECT 160.355 1.955 161.385 2.165 ;
      RECT 163.675 1.955 164.705 2.165 ;
      RECT 166.995 1.955 168.025 2.165 ;
      RECT 170.315 1.955 171.345 2.165 ;
      RECT 45.34 2.035 46.37 2.675 ;
      RECT 47 2.035 48.03 2.675 ;
      RECT 61.71 2.035 62.74 2.675 ;
      RECT 63.37 2.035 64.4 2.675 ;
      RECT 65.03 2.035 66.06 2.675 ;
      RECT 66.69 2.035 67.72 2.675 ;
      RECT 112.24 2.035 112.44 2.875 ;
      RECT 115.56 2.035 115.76 2.875 ;
      RECT 118.88 2.035 119.08 2.875 ;
      RECT 122.2 2.035 122.4 2.875 ;
      RECT 1.45 2.085 2.375 2.465 ;
      RECT 3.715 2.085 4.13 2.245 ;
      RECT 8.17 2.085 9.095 2.465 ;
      RECT 10.435 2.085 10.85 2.245 ;
      RECT 14.89 2.085 16.23 2.465 ;
      RECT 22.09 2.085 23.015 2.375 ;
      RECT 23.015 2.085 23.215 3.295 ;
      RECT 23.215 2.085 23.63 2.245 ;
      RECT 24.26 2.085 25.09 2.245 ;
      RECT 29.29 2.085 30.215 2.465 ;
      RECT 31.46 2.085 32.29 2.245 ;
      RECT 33.12 2.085 33.95 2.245 ;
      RECT 39.85 2.085 41.19 2.465 ;
      RECT 42.02 2.085 42.85 2.465 ;
      RECT 43.68 2.085 44.51 2.465 ;
      RECT 49.165 2.085 49.37 2.465 ;
      RECT 50.41 2.085 51.24 2.465 ;
      RECT 52.27 2.085 52.685 2.805 ;
      RECT 53.41 2.085 54.24 2.465 ;
      RECT 55.07 2.085 55.9 2.465 ;
      RECT 56.73 2.085 57.56 2.465 ;
      RECT 58.39 2.085 59.22 2.465 ;
      RECT 60.05 2.085 60.88 2.465 ;
      RECT 68.845 2.085 69.05 2.465 ;
      RECT 70.09 2.085 72.365 2.465 ;
      RECT 74.75 2.085 75.58 2.245 ;
      RECT 76.41 2.085 77.24 2.245 ;
      RECT 78.07 2.085 78.9 2.245 ;
      RECT 79.73 2.085 80.56 2.245 ;
      RECT 96.6 2.085 97.63 2.245 ;
      RECT 98.26 2.085 99.29 2.245 ;
      RECT 101.26 2.085 102.29 2.245 ;
      RECT 104.58 2.085 105.61 2.245 ;
      RECT 159.94 2.165 161.385 2.455 ;
      RECT 161.385 2.165 161.8 3.495 ;
      RECT 163.26 2.165 164.705 2.455 ;
      RECT 164.705 2.165 165.12 3.495 ;
      RECT 166.58 2.165 168.025 2.455 ;
      RECT 168.025 2.165 168.44 3.495 ;
      RECT 169.9 2.165 171.345 2.455 ;
      RECT 171.345 2.165 171.76 3.495 ;
      RECT 3.715 2.245 3.915 2.805 ;
      RECT 10.435 2.245 10.635 2.875 ;
      RECT 17.475 2.245 17.675 2.465 ;
      RECT 24.675 2.245 24.875 2.805 ;
      RECT 31.875 2.245 32.075 2.875 ;
      RECT 33.535 2.245 33.735 2.875 ;
      RECT 75.165 2.245 75.365 2.805 ;
      RECT 76.825 2.245 77.025 2.805 ;
      RECT 78.485 2.245 78.685 2.805 ;
      RECT 80.145 2.245 80.345 2.805 ;
      RECT 97.015 2.245 97.215 4.135 ;
      RECT 98.675 2.245 98.875 4.135 ;
      RECT 101.675 2.245 101.875 4.555 ;
      RECT 104.995 2.245 105.195 4.555 ;
      RECT 22.09 2.375 22.29 4.135 ;
      RECT 93.28 2.375 93.48 4.555 ;
      RECT 94.11 2.375 94.31 4.555 ;
      RECT 94.94 2.375 95.14 4.555 ;
      RECT 95.77 2.375 95.97 4.555 ;
      RECT 139.31 2.375 139.51 2.875 ;
      RECT 140.14 2.375 140.34 3.715 ;
      RECT 144.075 2.375 144.275 2.465 ;
      RECT 106.24 2.425 106.855 2.465 ;
      RECT 106.855 2.425 107.365 3.715 ;
      RECT 109.655 2.425 109.855 3.295 ;
      RECT 159.94 2.455 160.355 3.495 ;
      RECT 160.355 2.455 160.555 4.555 ;
      RECT 161.185 2.455 161.385 4.555 ;
      RECT 163.26 2.455 163.675 3.495 ;
      RECT 163.675 2.455 163.875 4.555 ;
      RECT 164.505 2.455 164.705 4.555 ;
      RECT 166.58 2.455 166.995 3.495 ;
      RECT 166.995 2.455 167.195 4.555 ;
      RECT 167.825 2.455 168.025 4.555 ;
      RECT 169.9 2.455 170.315 3.495 ;
      RECT 170.315 2.455 170.515 4.555 ;
      RECT 171.145 2.455 171.345 4.555 ;
      RECT 1.45 2.465 2.065 2.805 ;
      RECT 8.17 2.465 8.785 2.875 ;
      RECT 14.89 2.465 15.09 4.135 ;
      RECT 15.815 2.465 16.015 3.295 ;
      RECT 29.29 2.465 29.905 2.875 ;
      RECT 39.85 2.465 40.05 4.135 ;
      RECT 40.775 2.465 40.975 2.805 ;
      RECT 42.435 2.465 42.635 2.875 ;
      RECT 44.095 2.465 44.295 2.875 ;
      RECT 49.165 2.465 49.365 2.805 ;
      RECT 50.825 2.465 51.44 2.805 ;
      RECT 53.825 2.465 54.025 2.805 ;
      RECT 55.485 2.465 55.685 2.875 ;
      RECT 57.145 2.465 57.345 2.875 ;
      RECT 58.805 2.465 59.005 2.875 ;
      RECT 60.465 2.465 60.665 2.875 ;
      RECT 68.845 2.465 69.045 2.805 ;
      RECT 70.505 2.465 70.92 2.805 ;
      RECT 70.92 2.465 71.75 2.875 ;
      RECT 71.75 2.465 72.365 2.805 ;
      RECT 73.09 2.465 73.29 2.875 ;
      RECT 89.77 2.465 89.97 4.555 ;
      RECT 106.655 2.465 106.855 4.555 ;
      RECT 124.69 2.465 124.89 4.555 ;
      RECT 125.52 2.465 126.35 3.495 ;
      RECT 126.35 2.465 126.55 4.555 ;
      RECT 129.67 2.465 129.87 4.555 ;
      RECT 130.5 2.465 133.82 2.875 ;
      RECT 134.435 2.465 134.85 3.395 ;
      RECT 146.245 2.465 146.445 2.675 ;
      RECT 147.905 2.465 148.105 2.675 ;
      RECT 149.565 2.465 149.765 2.675 ;
      RECT 151.225 2.465 151.425 2.675 ;
      RECT 152.885 2.465 153.085 2.675 ;
      RECT 154.545 2.465 154.745 2.675 ;
      RECT 156.205 2.465 156.405 2.675 ;
      RECT 157.865 2.465 158.065 2.675 ;
      RECT 45.755 2.675 46.17 3.495 ;
      RECT 46.17 2.675 46.37 4.555 ;
      RECT 47 2.675 47.2 4.555 ;
      RECT 47.2 2.675 47.615 3.495 ;
      RECT 62.125 2.675 62.54 3.495 ;
      RECT 62.54 2.675 62.74 4.555 ;
      RECT 63.37 2.675 63.57 4.555 ;
      RECT 63.57 2.675 63.985 3.495 ;
      RECT 65.445 2.675 65.86 3.495 ;
      RECT 65.86 2.675 66.06 4.555 ;
      RECT 66.69 2.675 66.89 4.555 ;
      RECT 66.89 2.675 67.305 3.495 ;
      RECT 1.45 2.805 1.65 4.135 ;
      RECT 51.24 2.805 51.44 4.135 ;
      RECT 71.75 2.805 71.95 4.135 ;
      RECT 8.17 2.875 8.37 4.135 ;
      RECT 29.29 2.875 29.49 4.135 ;
      RECT 70.92 2.875 71.12 4.135 ;
      RECT 130.5 2.875 131.33 3.395 ;
      RECT 131.33 2.875 131.53 3.715 ;
      RECT 132.16 2.875 132.99 3.395 ;
      RECT 132.99 2.875 133.19 3.715 ;
      RECT 139.725 3.005 139.925 4.105 ;
      RECT 139.925 3.005 140.14 3.715 ;
      RECT 134.85 3.105 135.265 3.825 ;
      RECT 136.725 3.105 136.925 3.825 ;
      RECT 138.385 3.105 138.585 3.825 ;
      RECT 128.84 3.205 129.67 3.925 ;
      RECT 100.845 3.355 101.045 4.135 ;
      RECT 102.505 3.355 102.705 4.135 ;
      RECT 104.165 3.355 104.365 4.135 ;
      RECT 105.825 3.355 106.025 4.135 ;
      RECT 130.5 3.395 130.7 4.555 ;
      RECT 132.16 3.395 132.36 3.715 ;
      RECT 133.82 3.395 134.02 3.715 ;
      RECT 134.65 3.395 134.85 4.555 ;
      RECT 125.52 3.495 125.72 4.555 ;
      RECT 142.09 3.81 142.29 4.53 ;
      RECT 128.84 3.925 129.04 4.555 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.29 ;
      RECT 1.19 0.53 1.91 0.73 ;
      RECT 7.91 0.53 8.63 0.73 ;
      RECT 14.63 0.53 15.35 0.73 ;
      RECT 21.83 0.53 22.55 0.73 ;
      RECT 29.03 0.53 29.75 0.73 ;
      RECT 39.59 0.53 40.31 0.73 ;
      RECT 50.98 0.53 52.53 0.73 ;
      RECT 70.66 0.53 72.21 0.73 ;
      RECT 93.435 0.53 94.155 0.73 ;
      RECT 95.095 0.53 99.46 0.73 ;
      RECT 99.46 0.53 99.55 0.95 ;
      RECT 110.95 0.53 138.63 1.15 ;
      RECT 90.65 0.95 92.185 1.15 ;
      RECT 99.46 0.95 102.145 1.37 ;
      RECT 140.51 0.95 145.565 1.15 ;
      RECT 111.78 1.15 128.67 1.79 ;
      RECT 140.51 1.15 145.15 1.37 ;
      RECT 4.085 1.37 5.205 1.79 ;
      RECT 5.205 1.37 6.45 1.57 ;
      RECT 10.805 1.37 13.17 1.57 ;
      RECT 17.015 1.37 20.21 1.57 ;
      RECT 22.46 1.37 27.41 1.79 ;
      RECT 31.415 1.37 37.1 1.79 ;
      RECT 74.705 1.37 87.03 1.79 ;
      RECT 92.31 1.37 105.655 1.79 ;
      RECT 138.85 1.37 145.15 1.57 ;
      RECT 10.805 1.57 11.925 2.21 ;
      RECT 17.43 1.57 20.21 1.79 ;
      RECT 141.215 1.57 144.32 2.21 ;
      RECT 2.33 1.79 5.205 1.99 ;
      RECT 9.05 1.79 10.805 2.21 ;
      RECT 15.26 1.79 16.475 2.21 ;
      RECT 17.43 1.79 24.63 1.99 ;
      RECT 24.63 1.79 28.705 2.21 ;
      RECT 30.17 1.79 33.025 2.21 ;
      RECT 33.025 1.79 37.515 1.99 ;
      RECT 40.22 1.79 47.66 1.99 ;
      RECT 49.535 1.79 50.655 2.21 ;
      RECT 51.61 1.79 67.35 1.99 ;
      RECT 69.215 1.79 70.335 2.21 ;
      RECT 73.46 1.79 84.33 1.99 ;
      RECT 84.33 1.79 87.445 2.21 ;
      RECT 89.31 1.79 110.315 2.21 ;
      RECT 110.95 1.79 138.63 2.21 ;
      RECT 146.4 1.79 147.12 2.21 ;
      RECT 148.06 1.79 148.78 2.21 ;
      RECT 149.72 1.79 150.44 2.21 ;
      RECT 151.38 1.79 152.1 2.21 ;
      RECT 153.04 1.79 153.76 2.21 ;
      RECT 154.7 1.79 155.42 2.21 ;
      RECT 156.36 1.79 157.08 2.21 ;
      RECT 158.02 1.79 158.74 2.21 ;
      RECT 2.33 1.99 3.035 2.21 ;
      RECT 3.67 1.99 5.205 2.21 ;
      RECT 17.43 1.99 23.905 2.63 ;
      RECT 40.73 1.99 47.66 2.21 ;
      RECT 51.61 1.99 52.73 2.41 ;
      RECT 53.78 1.99 67.35 2.21 ;
      RECT 75.12 1.99 80.39 2.41 ;
      RECT 1.82 2.21 3.035 2.41 ;
      RECT 3.67 2.21 17.43 2.41 ;
      RECT 24.63 2.21 33.025 2.41 ;
      RECT 40.73 2.21 48.075 2.41 ;
      RECT 49.12 2.21 51.61 2.41 ;
      RECT 53.78 2.21 67.765 2.41 ;
      RECT 68.8 2.21 72.41 2.41 ;
      RECT 84.33 2.21 145.15 2.41 ;
      RECT 146.2 2.21 171.805 2.41 ;
      RECT 8.54 2.41 9.755 2.83 ;
      RECT 10.39 2.41 17.43 2.63 ;
      RECT 24.63 2.41 26.305 2.83 ;
      RECT 29.66 2.41 30.875 2.83 ;
      RECT 31.83 2.41 33.025 2.83 ;
      RECT 42.39 2.41 46.945 2.83 ;
      RECT 55.44 2.41 60.865 2.83 ;
      RECT 71.29 2.41 72.41 2.83 ;
      RECT 84.33 2.41 124.105 3.67 ;
      RECT 129.21 2.41 134.895 4.31 ;
      RECT 134.895 2.41 145.15 4.09 ;
      RECT 10.39 2.63 24.63 2.83 ;
      RECT 33.025 2.63 39.265 2.83 ;
      RECT 72.41 2.63 74.165 2.83 ;
      RECT 15.77 2.83 18.965 3.25 ;
      RECT 22.97 2.83 26.165 3.25 ;
      RECT 96.755 3.67 97.475 4.09 ;
      RECT 98.415 3.67 99.135 4.09 ;
      RECT 100.8 3.67 106.07 4.31 ;
      RECT 1.19 3.89 1.91 4.09 ;
      RECT 7.91 3.89 8.63 4.09 ;
      RECT 14.63 3.89 15.35 4.09 ;
      RECT 21.83 3.89 22.55 4.09 ;
      RECT 29.03 3.89 29.75 4.09 ;
      RECT 39.59 3.89 40.31 4.09 ;
      RECT 50.98 3.89 52.53 4.09 ;
      RECT 70.66 3.89 72.21 4.09 ;
      RECT 5.53 4.31 6.25 4.51 ;
      RECT 12.25 4.31 12.97 4.51 ;
      RECT 19.29 4.31 20.01 4.51 ;
      RECT 26.49 4.31 27.21 4.51 ;
      RECT 35.35 4.31 36.9 4.51 ;
      RECT 45.91 4.31 47.46 4.51 ;
      RECT 62.28 4.31 63.83 4.51 ;
      RECT 65.6 4.31 67.15 4.51 ;
      RECT 81.96 4.31 83.51 4.51 ;
      RECT 85.28 4.31 86.83 4.51 ;
      RECT 88.68 4.31 90.23 4.51 ;
      RECT 93.02 4.31 96.23 4.51 ;
      RECT 99.97 4.31 134.895 4.51 ;
      RECT 160.095 4.31 161.645 4.51 ;
      RECT 163.415 4.31 164.965 4.51 ;
      RECT 166.735 4.31 168.285 4.51 ;
      RECT 170.055 4.31 171.605 4.51 ;
    LAYER Metal4 DESIGNRULEWIDTH 0.29 ;
      RECT 1.405 0.53 171.39 4.51 ;
    LAYER Metal5 ;
      RECT 22.355 0.275 149.965 4.765 ;
    LAYER TopMetal1 ;
      RECT 22.9 0.82 149.42 4.22 ;
  END
END ovtl_crtl_cg4

END LIBRARY
