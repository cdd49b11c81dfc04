VERSION 5.7 ;
MACRO cell
  CLASS CORE ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal1 ;
        RECT 0.3 1.5 0.5 2.0 ;
      LAYER Metal3 ;
        RECT 0.3 1.7 0.9 1.9 ;
    END
  END A
  OBS
      LAYER GatPoly ;
        RECT 0.1 0.1 0.2 0.2 ;
      LAYER Metal2 ;
        RECT 0.6 0.6 0.8 1.0 ;
  END
END cell
END LIBRARY
