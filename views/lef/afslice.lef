VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
SITE afslice_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END afslice_dbl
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
MACRO af_cmp42_1
  CLASS CORE ;
  FOREIGN af_cmp42_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.640 BY 5.440 ;
  SYMMETRY X Y ;
  SITE afslice_dbl ;
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.434000 ;
    PORT
      LAYER li1 ;
        RECT 3.645 4.585 3.815 5.165 ;
        RECT 3.645 4.415 4.555 4.585 ;
        RECT 3.645 2.995 3.815 4.415 ;
    END
  END CARRY
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.395 1.435 1.565 1.775 ;
      LAYER met1 ;
        RECT 1.330 1.690 1.630 1.725 ;
        RECT 0.175 1.520 1.630 1.690 ;
        RECT 0.175 0.935 0.345 1.520 ;
        RECT 1.330 1.485 1.630 1.520 ;
        RECT 0.000 0.765 0.345 0.935 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.616000 ;
    PORT
      LAYER li1 ;
        RECT 14.325 0.275 14.495 2.445 ;
      LAYER met1 ;
        RECT 14.260 0.935 14.560 1.340 ;
        RECT 14.260 0.765 15.640 0.935 ;
        RECT 14.260 0.730 14.560 0.765 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.434000 ;
    PORT
      LAYER li1 ;
        RECT 3.645 0.275 3.815 2.445 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 15.640 5.680 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.640 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 15.640 2.960 ;
    END
  END VPWR
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.344250 ;
    ANTENNADIFFAREA 0.914025 ;
    PORT
      LAYER li1 ;
        RECT 9.250 0.275 9.420 2.445 ;
        RECT 9.885 0.275 10.055 2.445 ;
        RECT 6.400 1.080 6.570 1.420 ;
        RECT 8.190 1.165 8.530 1.335 ;
      LAYER met1 ;
        RECT 8.210 1.275 8.510 1.370 ;
        RECT 9.850 1.275 10.090 1.340 ;
        RECT 6.335 1.275 6.635 1.310 ;
        RECT 9.185 1.275 9.485 1.310 ;
        RECT 6.335 1.105 10.090 1.275 ;
        RECT 6.335 1.070 6.635 1.105 ;
        RECT 9.185 1.070 9.485 1.105 ;
        RECT 9.850 1.040 10.090 1.105 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    ANTENNADIFFAREA 0.653625 ;
    PORT
      LAYER li1 ;
        RECT 7.830 2.305 8.000 2.445 ;
        RECT 7.580 2.135 8.000 2.305 ;
        RECT 7.830 1.420 8.000 2.135 ;
        RECT 7.745 1.080 8.000 1.420 ;
        RECT 8.720 1.165 9.060 1.335 ;
        RECT 8.805 0.975 8.975 1.165 ;
        RECT 7.830 0.975 8.000 1.080 ;
        RECT 7.830 0.805 8.975 0.975 ;
        RECT 7.830 0.275 8.000 0.805 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.344250 ;
    ANTENNADIFFAREA 0.914025 ;
    PORT
      LAYER li1 ;
        RECT 14.310 2.995 14.480 5.165 ;
        RECT 11.460 4.020 11.630 4.360 ;
        RECT 13.250 4.105 13.590 4.275 ;
      LAYER met1 ;
        RECT 14.245 4.335 14.545 4.740 ;
        RECT 12.075 4.335 12.735 4.385 ;
        RECT 11.395 4.335 11.695 4.370 ;
        RECT 11.395 4.165 14.545 4.335 ;
        RECT 11.395 4.130 11.695 4.165 ;
        RECT 12.075 4.115 12.735 4.165 ;
        RECT 13.270 4.070 13.570 4.165 ;
        RECT 14.245 4.130 14.545 4.165 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.373500 ;
    ANTENNADIFFAREA 0.653625 ;
    PORT
      LAYER li1 ;
        RECT 12.890 4.635 13.060 5.165 ;
        RECT 12.890 4.465 14.035 4.635 ;
        RECT 12.890 4.360 13.060 4.465 ;
        RECT 13.865 4.275 14.035 4.465 ;
        RECT 12.805 4.020 13.060 4.360 ;
        RECT 13.780 4.105 14.120 4.275 ;
        RECT 12.890 2.995 13.060 4.020 ;
    END
  END X4
  OBS
      LAYER li1 ;
        RECT 0.000 5.355 15.640 5.525 ;
        RECT 4.105 4.825 4.275 5.355 ;
        RECT 5.450 4.825 5.620 5.355 ;
        RECT 10.540 4.825 10.710 5.355 ;
        RECT 12.280 4.825 12.450 5.355 ;
        RECT 15.095 4.725 15.265 5.355 ;
        RECT 0.325 2.995 0.495 5.165 ;
        RECT 0.785 2.995 0.955 5.165 ;
        RECT 2.465 2.995 2.635 5.165 ;
        RECT 2.925 2.995 3.095 5.165 ;
        RECT 4.825 2.995 4.995 5.165 ;
        RECT 5.945 4.275 6.115 5.165 ;
        RECT 6.665 2.995 6.835 5.165 ;
        RECT 7.125 2.995 7.295 5.165 ;
        RECT 8.805 2.995 8.975 5.165 ;
        RECT 9.265 2.995 9.435 5.165 ;
        RECT 10.050 4.825 10.220 5.165 ;
        RECT 11.100 4.635 11.270 5.165 ;
        RECT 11.820 2.995 11.990 5.165 ;
        RECT 13.565 4.825 13.735 5.165 ;
        RECT 1.855 4.510 2.025 4.995 ;
        RECT 10.050 4.465 11.270 4.635 ;
        RECT 1.145 4.510 1.315 4.595 ;
        RECT 8.445 4.510 8.615 4.595 ;
        RECT 1.145 4.340 2.025 4.510 ;
        RECT 7.735 4.340 8.615 4.510 ;
        RECT 10.050 3.555 10.220 4.465 ;
        RECT 3.285 4.020 3.455 4.360 ;
        RECT 5.185 4.275 5.355 4.360 ;
        RECT 6.305 4.020 6.475 4.360 ;
        RECT 1.145 4.255 1.315 4.340 ;
        RECT 1.855 4.215 2.025 4.340 ;
        RECT 7.735 4.215 7.905 4.340 ;
        RECT 8.445 4.255 8.615 4.340 ;
        RECT 5.185 4.105 6.115 4.275 ;
        RECT 10.685 4.105 11.270 4.275 ;
        RECT 1.855 3.875 2.255 4.215 ;
        RECT 7.505 3.875 7.905 4.215 ;
        RECT 5.185 4.020 5.355 4.105 ;
        RECT 5.945 2.995 6.115 4.105 ;
        RECT 11.100 2.995 11.270 4.105 ;
        RECT 1.395 3.665 1.565 4.005 ;
        RECT 8.195 3.665 8.365 4.005 ;
        RECT 4.105 2.805 4.275 3.890 ;
        RECT 12.280 2.805 12.450 3.890 ;
        RECT 13.565 2.995 13.735 3.890 ;
        RECT 7.735 3.745 7.905 3.875 ;
        RECT 15.095 2.805 15.265 3.820 ;
        RECT 5.450 2.805 5.620 3.695 ;
        RECT 10.540 2.805 10.710 3.335 ;
        RECT 0.000 2.635 15.640 2.805 ;
        RECT 1.395 2.105 1.565 2.635 ;
        RECT 4.105 1.550 4.275 2.635 ;
        RECT 5.480 2.105 5.650 2.635 ;
        RECT 7.220 1.550 7.390 2.635 ;
        RECT 13.700 2.105 13.870 2.635 ;
        RECT 15.095 1.620 15.265 2.635 ;
        RECT 0.325 0.275 0.495 2.445 ;
        RECT 0.785 0.275 0.955 2.445 ;
        RECT 1.855 1.565 2.025 2.445 ;
        RECT 2.465 0.275 2.635 2.445 ;
        RECT 2.925 0.275 3.095 2.445 ;
        RECT 6.040 1.335 6.210 2.445 ;
        RECT 6.760 0.275 6.930 2.445 ;
        RECT 8.505 1.550 8.675 2.445 ;
        RECT 10.345 0.275 10.515 2.445 ;
        RECT 12.025 0.275 12.195 2.445 ;
        RECT 12.485 0.275 12.655 2.445 ;
        RECT 13.205 1.335 13.375 2.445 ;
        RECT 4.990 0.975 5.160 1.955 ;
        RECT 10.955 1.435 11.125 1.775 ;
        RECT 1.855 1.225 2.255 1.565 ;
        RECT 11.415 1.225 11.815 1.565 ;
        RECT 3.285 1.080 3.455 1.420 ;
        RECT 12.845 1.080 13.015 1.420 ;
        RECT 13.965 1.335 14.135 1.420 ;
        RECT 5.625 1.165 6.210 1.335 ;
        RECT 13.205 1.165 14.135 1.335 ;
        RECT 1.855 1.100 2.025 1.225 ;
        RECT 11.415 1.100 11.585 1.225 ;
        RECT 1.145 1.100 1.315 1.185 ;
        RECT 10.705 1.100 10.875 1.185 ;
        RECT 13.205 0.275 13.375 1.165 ;
        RECT 13.965 1.080 14.135 1.165 ;
        RECT 1.145 0.930 2.025 1.100 ;
        RECT 10.705 0.930 11.585 1.100 ;
        RECT 4.990 0.805 6.210 0.975 ;
        RECT 1.145 0.845 1.315 0.930 ;
        RECT 1.855 0.275 2.025 0.930 ;
        RECT 10.705 0.845 10.875 0.930 ;
        RECT 11.415 0.445 11.585 0.930 ;
        RECT 6.040 0.275 6.210 0.805 ;
        RECT 15.095 0.085 15.265 0.715 ;
        RECT 1.395 0.085 1.565 0.615 ;
        RECT 4.105 0.085 4.275 0.615 ;
        RECT 4.990 0.275 5.160 0.615 ;
        RECT 5.480 0.085 5.650 0.615 ;
        RECT 7.220 0.085 7.390 0.615 ;
        RECT 8.505 0.275 8.675 0.615 ;
        RECT 13.700 0.085 13.870 0.615 ;
        RECT 0.000 -0.085 15.640 0.085 ;
      LAYER met1 ;
        RECT 0.260 4.995 0.560 5.030 ;
        RECT 0.705 4.995 1.365 5.030 ;
        RECT 1.790 4.995 2.090 5.030 ;
        RECT 2.845 4.995 3.505 5.030 ;
        RECT 4.760 4.995 5.060 5.030 ;
        RECT 6.600 4.995 6.900 5.030 ;
        RECT 9.985 4.995 10.285 5.030 ;
        RECT 13.500 4.995 13.800 5.030 ;
        RECT 0.260 4.825 1.365 4.995 ;
        RECT 1.790 4.825 5.060 4.995 ;
        RECT 6.600 4.825 13.800 4.995 ;
        RECT 0.260 4.790 0.560 4.825 ;
        RECT 0.705 4.760 1.365 4.825 ;
        RECT 1.790 4.790 2.090 4.825 ;
        RECT 2.845 4.760 3.505 4.825 ;
        RECT 4.760 4.790 5.060 4.825 ;
        RECT 6.600 4.790 6.900 4.825 ;
        RECT 9.985 4.790 10.285 4.825 ;
        RECT 13.500 4.790 13.800 4.825 ;
        RECT 0.720 4.335 1.020 4.370 ;
        RECT 2.400 4.335 2.700 4.370 ;
        RECT 3.220 4.335 3.520 4.370 ;
        RECT 6.240 4.335 6.540 4.370 ;
        RECT 7.060 4.335 7.360 4.370 ;
        RECT 8.740 4.335 9.040 4.370 ;
        RECT 0.720 4.165 3.520 4.335 ;
        RECT 6.240 4.165 9.040 4.335 ;
        RECT 0.720 4.130 1.020 4.165 ;
        RECT 2.400 4.130 2.700 4.165 ;
        RECT 3.220 4.130 3.520 4.165 ;
        RECT 6.240 4.130 6.540 4.165 ;
        RECT 7.060 4.130 7.360 4.165 ;
        RECT 8.740 4.130 9.040 4.165 ;
        RECT 9.985 3.725 10.285 4.130 ;
        RECT 7.685 3.665 7.955 3.995 ;
        RECT 8.145 3.665 8.415 3.995 ;
        RECT 0.245 3.920 0.575 3.970 ;
        RECT 1.330 3.920 1.630 3.955 ;
        RECT 5.880 3.920 6.180 3.955 ;
        RECT 0.245 3.750 6.180 3.920 ;
        RECT 9.200 3.725 9.500 3.760 ;
        RECT 13.500 3.725 13.800 3.760 ;
        RECT 0.245 3.370 0.575 3.750 ;
        RECT 1.330 3.715 1.630 3.750 ;
        RECT 5.880 3.715 6.180 3.750 ;
        RECT 9.200 3.555 13.800 3.725 ;
        RECT 9.200 3.520 9.500 3.555 ;
        RECT 9.985 3.520 10.285 3.555 ;
        RECT 13.500 3.520 13.800 3.555 ;
        RECT 2.860 3.335 3.160 3.370 ;
        RECT 11.755 3.335 12.055 3.370 ;
        RECT 2.860 3.165 12.055 3.335 ;
        RECT 2.860 3.130 3.160 3.165 ;
        RECT 11.755 3.130 12.055 3.165 ;
        RECT 0.245 2.040 0.575 2.310 ;
        RECT 2.845 1.660 3.175 2.270 ;
        RECT 12.405 1.660 12.735 2.270 ;
        RECT 8.115 1.955 8.775 2.005 ;
        RECT 4.925 1.955 5.225 1.990 ;
        RECT 4.925 1.785 11.190 1.955 ;
        RECT 4.925 1.380 5.225 1.785 ;
        RECT 8.115 1.735 8.775 1.785 ;
        RECT 10.890 1.485 11.190 1.785 ;
        RECT 0.720 1.275 1.020 1.310 ;
        RECT 2.400 1.275 2.700 1.310 ;
        RECT 3.220 1.275 3.520 1.310 ;
        RECT 10.280 1.275 10.580 1.310 ;
        RECT 11.960 1.275 12.260 1.310 ;
        RECT 12.780 1.275 13.080 1.310 ;
        RECT 0.720 1.105 3.520 1.275 ;
        RECT 10.280 1.105 13.080 1.275 ;
        RECT 0.720 1.070 1.020 1.105 ;
        RECT 2.400 1.070 2.700 1.105 ;
        RECT 3.220 1.070 3.520 1.105 ;
        RECT 10.280 1.070 10.580 1.105 ;
        RECT 11.960 1.070 12.260 1.105 ;
        RECT 12.780 1.070 13.080 1.105 ;
        RECT 0.705 0.615 1.365 0.680 ;
        RECT 7.325 0.615 7.985 0.680 ;
        RECT 1.790 0.615 2.090 0.650 ;
        RECT 4.925 0.615 5.225 0.650 ;
        RECT 8.440 0.615 8.740 0.650 ;
        RECT 11.350 0.615 11.650 0.650 ;
        RECT 0.705 0.445 2.090 0.615 ;
        RECT 4.925 0.445 11.650 0.615 ;
        RECT 0.705 0.410 1.365 0.445 ;
        RECT 1.790 0.410 2.090 0.445 ;
        RECT 4.925 0.410 5.225 0.445 ;
        RECT 7.325 0.410 7.985 0.445 ;
        RECT 8.440 0.410 8.740 0.445 ;
        RECT 11.350 0.410 11.650 0.445 ;
      LAYER met2 ;
        RECT 0.705 4.760 1.365 5.030 ;
        RECT 2.845 4.760 3.505 5.030 ;
        RECT 1.115 0.680 1.285 4.760 ;
        RECT 2.925 2.295 3.095 4.760 ;
        RECT 12.075 4.115 12.735 4.385 ;
        RECT 12.485 2.295 12.655 4.115 ;
        RECT 0.275 3.340 0.545 4.000 ;
        RECT 7.685 3.665 7.955 3.995 ;
        RECT 8.145 3.665 8.415 3.995 ;
        RECT 7.735 0.680 7.905 3.665 ;
        RECT 8.195 2.005 8.365 3.665 ;
        RECT 0.325 2.340 0.495 3.340 ;
        RECT 0.275 2.010 0.545 2.340 ;
        RECT 2.875 1.635 3.145 2.295 ;
        RECT 12.435 1.635 12.705 2.295 ;
        RECT 8.115 1.735 8.775 2.005 ;
        RECT 0.705 0.410 1.365 0.680 ;
        RECT 7.325 0.410 7.985 0.680 ;
  END
END af_cmp42_1
END LIBRARY
