# ---------------------------------------------------------------------------
# parasitics_norect.lef       Input pin A with no RECT
# ---------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO stage
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN stage 0 0 ;
  SIZE 10 BY 18.9 ;
  SYMMETRY X Y ;
  SITE CMLSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1 9 1.2 11 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.3 13 9.5 15 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.8 13 9 15 ;
    END
  END Y_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 17.7 10 20.1 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -1.2 10 1.2 ;
    END
  END VEE
  OBS
    LAYER Metal2 ;
      RECT 4 6 6 8 ;
  END
END stage

END LIBRARY
