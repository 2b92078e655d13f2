# cases of tests/test_pins.py: Via1 landings on the 0.48 x 0.42 um grid; each MACRO's name
# says what it holds. A landing is 0.29 x 0.21 um (endcaps across x) or 0.21 x 0.29 um.
VERSION 5.8 ;
MACRO across_x
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 0.625 0.945 ;
    END
  END A
END across_x
MACRO across_y
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.985 ;
    END
  END A
END across_y
MACRO grid_step_short
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 0.625 0.94 ;
    END
  END A
END grid_step_short
MACRO square_only
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.735 0.585 0.945 ;
    END
  END A
END square_only
MACRO two_halves
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 0.48 0.945 ;
        RECT 0.48 0.735 0.625 0.945 ;
    END
  END A
END two_halves
MACRO two_landings
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END A
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.4 1.44 4.84 ;
    END
  END VDD
END two_landings
MACRO one_short_of_two
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.4 ;
    END
  END A
END one_short_of_two
MACRO on_metal2
  SIZE 1.44 BY 4.62 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.985 ;
      LAYER Metal2 ;
        RECT 0.375 1.115 0.585 1.405 ;
    END
  END A
END on_metal2
END LIBRARY
