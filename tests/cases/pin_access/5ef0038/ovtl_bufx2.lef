# written by python -m ovtl.lef from build/gds/ovtl_bufx2.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_bufx2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_bufx2 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0900 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.97 0.85 2.23 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0680 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 0.64 2.72 2.41 ;
        RECT 2.495 2.41 2.785 2.67 ;
        RECT 2.56 2.67 2.72 4.29 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 3.01 0.385 4.82 ;
        RECT 1.73 3.01 1.89 4.82 ;
        RECT 3.39 3.01 3.55 4.82 ;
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
        RECT 0.225 0.22 0.385 1.58 ;
        RECT 1.73 0.22 1.89 1.58 ;
        RECT 3.39 0.22 3.55 1.58 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.055 0.64 1.215 4.29 ;
      RECT 1.215 1.97 2.355 2.23 ;
  END
END ovtl_bufx2

END LIBRARY
