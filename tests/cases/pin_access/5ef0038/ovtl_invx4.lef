# written by python -m ovtl.lef from build/gds/ovtl_invx4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_invx4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_invx4 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.3600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.97 0.805 2.23 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.1360 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.01 0.64 1.17 2.41 ;
        RECT 2.67 0.64 2.83 4.29 ;
        RECT 1.01 2.41 2.67 2.67 ;
        RECT 1.01 2.67 1.17 4.29 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.01 0.34 4.82 ;
        RECT 1.84 3.01 2 4.82 ;
        RECT 3.5 3.01 3.66 4.82 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0.22 0.34 1.58 ;
        RECT 1.84 0.22 2 1.58 ;
        RECT 3.5 0.22 3.66 1.58 ;
    END
  END VSS
END ovtl_invx4

END LIBRARY
