MACRO cmlbias
  CLASS BLOCK ;
  FOREIGN cmlbias ;
  ORIGIN 0.000 0.000 ;
  SIZE 89.760 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 89.760 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 89.760 26.880 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 38.500000 ;
    ANTENNADIFFAREA 12.920000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 89.760 1.440 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 88.610 26.160 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 88.590 25.860 ;
      LAYER Metal2 ;
        RECT 1.315 1.650 88.540 25.220 ;
  END
END cmlbias
END LIBRARY

