# written by python -m ovtl.lef from build/gds/ovtl_tiehi.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_tiehi 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2920 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.41 1.345 2.67 ;
        RECT 1.055 2.67 1.215 3.55 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.95 0.385 4.82 ;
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
        RECT 0.225 0.22 0.385 1.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.055 1.23 1.215 2.23 ;
      RECT 0.59 1.97 1.055 2.23 ;
  END
END ovtl_tiehi

END LIBRARY
