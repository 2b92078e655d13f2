# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_ggf_180
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kb_ggf_180 0 0 ;
  SIZE 4.32 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 0.6 2.545 0.945 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 1.34 3.92 4.06 ;
        RECT 3.735 2.795 3.945 3.505 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 4.32 4.84 ;
        RECT 1.27 3.57 1.43 4.62 ;
        RECT 3.25 3.23 3.41 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.27 0 1.43 1.52 ;
        RECT 3.25 0 3.41 1.86 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 4.32 3.88 ;
    END
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 4.32 0.94 ;
    END
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.65 1.26 0.81 4.04 ;
      RECT 1.89 1.26 2.05 4.04 ;
      RECT 2.4 1.32 2.56 4.09 ;
      RECT 0.65 1.8 1.71 1.96 ;
      RECT 1.55 1.75 1.71 2.01 ;
      RECT 1.89 1.8 2.19 1.96 ;
      RECT 2.03 1.75 2.19 2.01 ;
      RECT 2.4 2.18 3.58 2.34 ;
      RECT 3.42 2.13 3.58 2.39 ;
  END
END kb_ggf_180
END LIBRARY
