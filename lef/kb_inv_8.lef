# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kb_inv_8 0 0 ;
  SIZE 5.28 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 0.665 1.09 1.015 ;
        RECT 1.85 0.665 2.11 1.015 ;
        RECT 2.87 0.665 3.13 1.015 ;
        RECT 3.89 0.665 4.15 1.015 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.34 1.04 4.06 ;
        RECT 1.9 1.34 2.06 4.06 ;
        RECT 2.92 1.34 3.08 4.06 ;
        RECT 3.94 1.34 4.1 4.06 ;
        RECT 0.88 2.415 4.1 2.625 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 5.28 4.84 ;
        RECT 0.37 3.12 0.53 4.62 ;
        RECT 1.39 3.12 1.55 4.62 ;
        RECT 2.41 3.12 2.57 4.62 ;
        RECT 3.43 3.12 3.59 4.62 ;
        RECT 4.45 3.12 4.61 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.37 0 0.53 1.94 ;
        RECT 1.39 0 1.55 1.94 ;
        RECT 2.41 0 2.57 1.94 ;
        RECT 3.43 0 3.59 1.94 ;
        RECT 4.45 0 4.61 1.94 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.635 5.28 3.925 ;
    END
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.695 5.28 0.985 ;
    END
  END VPW
END kb_inv_8
END LIBRARY
