VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO af_xnx2_1
  CLASS CORE ;
  FOREIGN af_xnx2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.351750 ;
    ANTENNADIFFAREA 0.653625 ;
    PORT
      LAYER li1 ;
        RECT 4.665 0.275 4.835 2.445 ;
        RECT 1.785 1.080 1.955 1.420 ;
        RECT 3.575 1.165 3.915 1.335 ;
      LAYER met1 ;
        RECT 3.595 1.275 3.895 1.370 ;
        RECT 1.720 1.275 2.020 1.310 ;
        RECT 4.600 1.275 4.900 1.310 ;
        RECT 1.720 1.105 4.900 1.275 ;
        RECT 1.720 1.070 2.020 1.105 ;
        RECT 4.600 0.700 4.900 1.105 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    ANTENNADIFFAREA 0.679875 ;
    PORT
      LAYER li1 ;
        RECT 3.215 1.420 3.385 2.445 ;
        RECT 3.130 1.080 3.385 1.420 ;
        RECT 4.135 1.165 4.475 1.335 ;
        RECT 4.220 0.975 4.390 1.165 ;
        RECT 3.215 0.975 3.385 1.080 ;
        RECT 3.215 0.805 4.390 0.975 ;
        RECT 3.215 0.275 3.385 0.805 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.015 0.180 5.035 0.910 ;
        RECT 0.665 0.180 2.975 0.860 ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.310 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.560050 ;
    PORT
      LAYER li1 ;
        RECT 3.890 1.550 4.060 2.445 ;
        RECT 0.375 0.975 0.545 1.955 ;
        RECT 0.375 0.805 1.595 0.975 ;
        RECT 1.425 0.275 1.595 0.805 ;
      LAYER met1 ;
        RECT 0.310 1.955 0.610 1.990 ;
        RECT 3.825 1.955 4.125 1.990 ;
        RECT 0.310 1.785 4.125 1.955 ;
        RECT 0.310 1.380 0.610 1.785 ;
        RECT 3.825 1.750 4.125 1.785 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.511900 ;
    PORT
      LAYER li1 ;
        RECT 1.425 1.335 1.595 2.445 ;
        RECT 1.010 1.165 1.595 1.335 ;
    END
  END XN
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.865 2.105 1.035 2.635 ;
        RECT 2.605 1.550 2.775 2.635 ;
        RECT 2.145 0.275 2.315 2.445 ;
        RECT 0.375 0.275 0.545 0.615 ;
        RECT 0.865 0.085 1.035 0.615 ;
        RECT 2.605 0.085 2.775 0.615 ;
        RECT 3.890 0.275 4.060 0.615 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.310 0.615 0.610 0.650 ;
        RECT 3.825 0.615 4.125 0.650 ;
        RECT 0.310 0.445 4.125 0.615 ;
        RECT 0.310 0.410 0.610 0.445 ;
        RECT 3.825 0.410 4.125 0.445 ;
  END
END af_xnx2_1
MACRO af_mux2_1
  CLASS CORE ;
  FOREIGN af_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.341000 ;
    PORT
      LAYER li1 ;
        RECT 0.225 0.275 0.395 2.445 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.294500 ;
    PORT
      LAYER li1 ;
        RECT 2.825 0.275 2.995 2.445 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.435 1.465 1.775 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 3.345 0.180 5.035 1.015 ;
        RECT 0.025 0.180 1.055 0.860 ;
        RECT 1.095 0.180 2.125 0.860 ;
        RECT 2.165 0.180 3.195 0.860 ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.310 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.616000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 0.275 4.835 2.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 1.295 2.105 1.465 2.635 ;
        RECT 4.040 1.745 4.210 2.635 ;
        RECT 0.685 0.275 0.855 2.445 ;
        RECT 1.755 1.565 1.925 2.445 ;
        RECT 2.365 0.275 2.535 2.445 ;
        RECT 3.545 1.335 3.715 2.445 ;
        RECT 1.755 1.225 2.155 1.565 ;
        RECT 3.185 1.080 3.355 1.420 ;
        RECT 4.305 1.335 4.475 1.420 ;
        RECT 3.545 1.165 4.475 1.335 ;
        RECT 1.755 1.100 1.925 1.225 ;
        RECT 1.045 1.100 1.215 1.185 ;
        RECT 3.545 0.275 3.715 1.165 ;
        RECT 4.305 1.080 4.475 1.165 ;
        RECT 1.045 0.930 1.925 1.100 ;
        RECT 1.045 0.845 1.215 0.930 ;
        RECT 1.755 0.275 1.925 0.930 ;
        RECT 1.295 0.085 1.465 0.615 ;
        RECT 4.040 0.085 4.210 0.615 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.620 1.275 0.920 1.310 ;
        RECT 2.300 1.275 2.600 1.310 ;
        RECT 3.120 1.275 3.420 1.310 ;
        RECT 0.620 1.105 3.420 1.275 ;
        RECT 0.620 1.070 0.920 1.105 ;
        RECT 2.300 1.070 2.600 1.105 ;
        RECT 3.120 1.070 3.420 1.105 ;
  END
END af_mux2_1
END LIBRARY
