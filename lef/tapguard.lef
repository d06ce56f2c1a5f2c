MACRO tapguard
  CLASS BLOCK ;
  FOREIGN tapguard ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 3.840 26.880 ;
    END
  END VDD
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 3.570 26.160 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 3.500 25.860 ;
  END
END tapguard
END LIBRARY

