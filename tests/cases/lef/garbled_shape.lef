VERSION 5.7 ;
MACRO cell
  CLASS CORE ;
  SIZE 4.800 BY 3.780 ;
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.675 2.470 3.640 2.555 ;
        RECT 1.320 2.345 3.730 2.470 ;
        RECT 1.320 2.310 2.845 2.345 ;
        RECT 3.470 2.310 3.730 2.345 ;
    END
  END B
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.615 2.600 ;
  END
END cell
END LIBRARY
