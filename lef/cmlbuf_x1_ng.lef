MACRO cmlbuf_x1_ng
  CLASS BLOCK ;
  FOREIGN cmlbuf_x1_ng ;
  ORIGIN 0.000 0.000 ;
  SIZE 42.720 BY 26.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 42.720 0.840 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 26.040 42.720 26.880 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 126.000000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 42.720 1.440 ;
    END
  END VBN
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.380000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 12.355 21.220 13.615 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.380000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.500 12.355 21.700 13.615 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 8.870 21.220 10.130 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.500 8.870 21.700 10.130 ;
    END
  END A_N
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 42.450 25.640 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 42.380 25.860 ;
      LAYER Metal2 ;
        RECT 1.020 13.825 41.700 25.635 ;
        RECT 1.020 12.145 20.810 13.825 ;
        RECT 21.910 12.145 41.700 13.825 ;
        RECT 1.020 10.340 41.700 12.145 ;
        RECT 1.020 8.660 20.810 10.340 ;
        RECT 21.910 8.660 41.700 10.340 ;
        RECT 1.020 1.690 41.700 8.660 ;
  END
END cmlbuf_x1_ng
END LIBRARY

