# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_tspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kb_tspc_1 0 0 ;
  SIZE 4.32 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.955 0.585 2.665 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 0.65 3.985 0.945 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 2.835 3.985 3.045 ;
        RECT 3.805 1.32 3.965 3.045 ;
        RECT 3.465 2.835 3.625 4.13 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 4.32 4.84 ;
        RECT 0.31 2.89 0.47 4.62 ;
        RECT 2.875 3.57 3.035 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.31 0 0.47 1.52 ;
        RECT 2.875 0 3.035 1.86 ;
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
      RECT 0.82 1.41 0.98 2.34 ;
      RECT 0.82 2.18 1.78 2.34 ;
      RECT 1.62 2.18 1.78 4.07 ;
      RECT 2.055 1.34 2.215 1.94 ;
      RECT 2.055 1.78 2.525 1.94 ;
      RECT 2.365 1.78 2.525 4.12 ;
      RECT 2.365 2.18 3.395 2.34 ;
  END
END kb_tspc_1
END LIBRARY
