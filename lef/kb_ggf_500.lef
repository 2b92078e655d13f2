# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_ggf_500
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kb_ggf_500 0 0 ;
  SIZE 6.72 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 0.6 4.945 0.945 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.16 1.34 6.32 4.06 ;
        RECT 6.135 2.795 6.345 3.505 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 6.72 4.84 ;
        RECT 1.44 3.57 1.6 4.62 ;
        RECT 3.51 3.57 3.67 4.62 ;
        RECT 5.65 3.23 5.81 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 1.44 0 1.6 1.52 ;
        RECT 3.51 0 3.67 1.52 ;
        RECT 5.65 0 5.81 1.86 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 6.72 3.88 ;
    END
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 6.72 0.94 ;
    END
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.66 1.26 0.82 4.04 ;
      RECT 2.22 1.26 2.38 4.04 ;
      RECT 2.73 1.26 2.89 4.04 ;
      RECT 4.29 1.26 4.45 4.04 ;
      RECT 4.8 1.32 4.96 4.09 ;
      RECT 0.66 1.8 2.04 1.96 ;
      RECT 1.88 1.75 2.04 2.01 ;
      RECT 2.22 1.8 2.52 1.96 ;
      RECT 2.36 1.75 2.52 2.01 ;
      RECT 2.73 1.8 4.11 1.96 ;
      RECT 3.95 1.75 4.11 2.01 ;
      RECT 4.29 1.8 4.59 1.96 ;
      RECT 4.43 1.75 4.59 2.01 ;
      RECT 4.8 2.18 5.98 2.34 ;
      RECT 5.82 2.13 5.98 2.39 ;
  END
END kb_ggf_500
END LIBRARY
