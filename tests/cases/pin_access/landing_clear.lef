# Pin access case: one pin whose landing is just the Via1 pad, 0.29 by
# 0.21 um, between Metal1 0.18 um above and below it
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pin_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_case 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 1.965 2.400 2.125 ;
        RECT 1.000 1.955 1.290 2.165 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.615 2.600 1.775 ;
        RECT 0.300 2.345 2.600 2.505 ;
  END
END pin_case
END LIBRARY
