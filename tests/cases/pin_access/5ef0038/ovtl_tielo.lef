# written by python -m ovtl.lef from build/gds/ovtl_tielo.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ovtl_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ovtl_tielo 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ovtl_hv_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1700 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.23 1.215 1.97 ;
        RECT 1.055 1.97 1.345 2.23 ;
    END
  END LO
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
      RECT 0.59 1.97 0.85 2.67 ;
      RECT 0.85 2.41 1.215 2.67 ;
      RECT 1.055 2.67 1.215 3.55 ;
  END
END ovtl_tielo

END LIBRARY
