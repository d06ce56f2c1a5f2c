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
    ANTENNAGATEAREA 134.399994 ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.080 42.720 1.440 ;
    END
  END VBN
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.128000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 24.360 21.220 25.620 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.128000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.500 24.360 21.700 25.620 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 9.870 21.220 11.130 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.900000 ;
    PORT
      LAYER Metal2 ;
        RECT 21.500 9.870 21.700 11.130 ;
    END
  END A_N
  OBS
      LAYER GatPoly ;
        RECT 0.270 0.270 42.450 25.895 ;
      LAYER Metal1 ;
        RECT 0.340 1.020 42.380 25.860 ;
      LAYER Metal2 ;
        RECT 0.305 25.830 42.415 25.890 ;
        RECT 0.305 24.150 20.810 25.830 ;
        RECT 21.910 24.150 42.415 25.830 ;
        RECT 0.305 11.340 42.415 24.150 ;
        RECT 0.305 9.660 20.810 11.340 ;
        RECT 21.910 9.660 42.415 11.340 ;
        RECT 0.305 1.690 42.415 9.660 ;
      LAYER Metal3 ;
        RECT 1.880 10.740 20.400 24.670 ;
        RECT 22.320 10.740 40.840 24.670 ;
  END
END cmlbuf_x1_ng
END LIBRARY

