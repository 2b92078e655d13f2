# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_endcap
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  FOREIGN kb_endcap 0 0 ;
  SIZE 4.32 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 4.32 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.545 0 1.755 1.86 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 3.48 3.945 4.08 ;
      LAYER Metal2 ;
        RECT 3.695 3.53 3.985 4.03 ;
      LAYER Metal3 ;
        RECT 0 3.68 4.32 3.88 ;
    END
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.695 3.945 1.86 ;
      LAYER Metal2 ;
        RECT 3.695 0.59 3.985 1.09 ;
      LAYER Metal3 ;
        RECT 0 0.74 4.32 0.94 ;
    END
  END VPW
END kb_endcap
END LIBRARY
