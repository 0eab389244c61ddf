VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO af_xnx2_1
  CLASS CORE ;
  FOREIGN af_xnx2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.436500 ;
    ANTENNADIFFAREA 0.681150 ;
    PORT
      LAYER li1 ;
        RECT 3.960 1.335 4.130 2.445 ;
        RECT 0.135 1.165 0.475 1.335 ;
        RECT 2.360 1.165 4.130 1.335 ;
        RECT 5.500 1.165 5.840 1.335 ;
        RECT 2.360 0.275 2.530 1.165 ;
      LAYER met1 ;
        RECT 3.895 1.720 4.195 1.790 ;
        RECT 3.895 1.550 5.820 1.720 ;
        RECT 5.520 1.130 5.820 1.550 ;
        RECT 0.155 1.010 0.455 1.370 ;
        RECT 0.155 0.840 2.595 1.010 ;
        RECT 2.295 0.770 2.595 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.436500 ;
    ANTENNADIFFAREA 0.451050 ;
    PORT
      LAYER li1 ;
        RECT 5.140 2.275 5.310 2.445 ;
        RECT 1.935 0.615 2.105 2.275 ;
        RECT 4.320 1.080 4.490 2.275 ;
        RECT 5.140 2.105 5.680 2.275 ;
        RECT 5.140 1.550 5.310 2.105 ;
        RECT 0.665 0.615 0.835 0.975 ;
        RECT 0.295 0.445 0.835 0.615 ;
        RECT 1.565 0.445 2.105 0.615 ;
        RECT 0.665 0.275 0.835 0.445 ;
      LAYER met1 ;
        RECT 1.870 2.140 5.745 2.310 ;
        RECT 1.870 2.070 2.170 2.140 ;
        RECT 4.255 2.070 4.555 2.140 ;
        RECT 5.075 2.070 5.745 2.140 ;
        RECT 0.230 0.580 0.900 0.650 ;
        RECT 1.500 0.580 2.170 0.650 ;
        RECT 0.230 0.410 2.170 0.580 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.465 0.180 2.730 1.070 ;
        RECT 3.040 0.180 5.510 1.070 ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.310 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.123750 ;
    ANTENNADIFFAREA 0.753600 ;
    PORT
      LAYER li1 ;
        RECT 4.680 1.335 4.850 2.445 ;
        RECT 4.680 1.165 5.310 1.335 ;
        RECT 5.140 0.275 5.310 1.165 ;
        RECT 2.800 0.275 3.410 0.975 ;
      LAYER met1 ;
        RECT 5.105 0.580 5.345 1.080 ;
        RECT 2.735 0.580 3.405 0.650 ;
        RECT 2.735 0.410 5.345 0.580 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.094500 ;
    ANTENNADIFFAREA 1.072200 ;
    PORT
      LAYER li1 ;
        RECT 0.665 1.335 0.835 2.445 ;
        RECT 2.920 1.550 3.640 2.445 ;
        RECT 0.665 1.165 1.295 1.335 ;
        RECT 1.125 0.275 1.295 1.165 ;
      LAYER met1 ;
        RECT 0.630 2.140 1.700 2.310 ;
        RECT 0.630 1.640 0.870 2.140 ;
        RECT 1.530 1.720 1.700 2.140 ;
        RECT 2.855 1.720 3.525 1.790 ;
        RECT 1.530 1.550 3.525 1.720 ;
    END
  END XN
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 2.360 1.550 2.530 2.635 ;
        RECT 1.125 1.550 1.295 2.445 ;
        RECT 3.895 0.085 4.065 0.975 ;
        RECT 4.680 0.275 4.850 0.975 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 1.090 1.350 1.330 1.820 ;
        RECT 1.090 1.180 4.885 1.350 ;
        RECT 4.645 0.740 4.885 1.180 ;
  END
END af_xnx2_1
END LIBRARY
