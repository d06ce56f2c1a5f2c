MACRO cmlbias
  CLASS BLOCK ;
  FOREIGN cmlbias ;
  ORIGIN 0.000 0.000 ;
  SIZE 90.240 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 90.240 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 90.240 26.880 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 38.500000 ;
    ANTENNADIFFAREA 12.920000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 90.240 1.440 ;
    END
  END VBN
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 89.060 26.160 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 89.040 25.860 ;
      LAYER Metal2 ;
        RECT 1.315 1.650 88.990 25.220 ;
  END
END cmlbias
END LIBRARY

