MACRO cmllat_x1
  CLASS BLOCK ;
  FOREIGN cmllat_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 75.360 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 75.360 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 75.360 26.880 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 126.000000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 75.360 1.440 ;
    END
  END VBN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    PORT
      LAYER Metal2 ;
        RECT 17.660 14.140 17.860 17.720 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    PORT
      LAYER Metal2 ;
        RECT 18.140 14.660 18.340 17.720 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.400000 ;
    PORT
      LAYER Metal2 ;
        RECT 18.620 15.180 18.820 17.720 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.400000 ;
    PORT
      LAYER Metal2 ;
        RECT 19.100 15.700 19.300 17.720 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    ANTENNADIFFAREA 2.380000 ;
    PORT
      LAYER Metal2 ;
        RECT 19.580 12.580 19.780 17.720 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    ANTENNADIFFAREA 2.380000 ;
    PORT
      LAYER Metal2 ;
        RECT 20.060 11.540 20.260 17.720 ;
    END
  END Q_N
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 74.130 17.060 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 74.110 25.860 ;
      LAYER Metal2 ;
        RECT 1.420 13.930 17.450 17.055 ;
        RECT 19.030 14.970 19.370 15.490 ;
        RECT 18.550 14.450 19.370 14.970 ;
        RECT 18.070 13.930 19.370 14.450 ;
        RECT 1.420 12.370 19.370 13.930 ;
        RECT 1.420 11.330 19.850 12.370 ;
        RECT 20.470 11.330 74.060 17.055 ;
        RECT 1.420 1.690 74.060 11.330 ;
  END
END cmllat_x1
END LIBRARY

