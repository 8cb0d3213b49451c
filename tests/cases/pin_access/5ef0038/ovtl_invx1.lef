# written by python -m ovtl.lef from build/gds/ovtl_invx1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_invx1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_invx1 0 0 ;
  SIZE 1.44 BY 5.04 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9240 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.64 1.215 4.29 ;
        RECT 1.215 2.41 1.345 2.67 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 3.01 0.385 4.82 ;
        RECT 0 4.82 1.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.225 0.22 0.385 1.58 ;
    END
  END VSS
END ovtl_invx1

END LIBRARY
