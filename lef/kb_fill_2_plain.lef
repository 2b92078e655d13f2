# written by python3 -m kobiasgen.build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kb_fill_2_plain
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kb_fill_2_plain 0 0 ;
  SIZE 0.96 BY 4.62 ;
  SYMMETRY X Y ;
  SITE KobiasSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 0.96 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.68 0.96 3.88 ;
    END
  END VNW
END kb_fill_2_plain
END LIBRARY
