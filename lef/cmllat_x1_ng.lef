MACRO cmllat_x1_ng
  CLASS BLOCK ;
  FOREIGN cmllat_x1_ng ;
  ORIGIN 0.000 0.000 ;
  SIZE 84.480 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 84.480 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 84.480 26.880 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 134.399994 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 84.480 1.440 ;
    END
  END VBN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 13.950 1.540 17.530 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 14.470 2.020 17.530 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 7.800000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 14.990 2.500 17.530 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 7.800000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 15.510 2.980 17.530 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    ANTENNADIFFAREA 2.128000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 12.390 3.460 17.530 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    ANTENNADIFFAREA 2.128000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 11.350 3.940 17.530 ;
    END
  END Q_N
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 83.020 17.060 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 83.000 25.860 ;
      LAYER Metal2 ;
        RECT 1.320 17.740 82.950 25.790 ;
        RECT 2.710 14.780 3.050 15.300 ;
        RECT 2.230 14.260 3.050 14.780 ;
        RECT 1.750 13.740 3.050 14.260 ;
        RECT 1.320 12.180 3.050 13.740 ;
        RECT 1.320 11.140 3.530 12.180 ;
        RECT 4.150 11.140 82.950 17.740 ;
        RECT 1.320 1.690 82.950 11.140 ;
      LAYER Metal3 ;
        RECT 4.680 15.970 73.800 25.790 ;
  END
END cmllat_x1_ng
END LIBRARY

