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
        RECT 0.71 0.695 1.21 0.985 ;
        RECT 1.73 0.695 2.23 0.985 ;
        RECT 2.75 0.695 3.25 0.985 ;
        RECT 3.77 0.695 4.27 0.985 ;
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
        RECT 0.37 3.23 0.53 4.62 ;
        RECT 1.39 3.23 1.55 4.62 ;
        RECT 2.41 3.23 2.57 4.62 ;
        RECT 3.43 3.23 3.59 4.62 ;
        RECT 4.45 3.23 4.61 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.37 0 0.53 1.86 ;
        RECT 1.39 0 1.55 1.86 ;
        RECT 2.41 0 2.57 1.86 ;
        RECT 3.43 0 3.59 1.86 ;
        RECT 4.45 0 4.61 1.86 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 5.28 3.88 ;
    END
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 5.28 0.94 ;
    END
  END VPW
END kb_inv_8
END LIBRARY
