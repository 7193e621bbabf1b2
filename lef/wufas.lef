# Written by python -m wufas.build; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wufas__end
  CLASS ENDCAP PRE ;
  FOREIGN wufas__end ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CARRY
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.460 0.460 1.600 ;
        RECT 0.070 1.400 0.390 1.660 ;
    END
  END CARRY
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 -0.085 0.315 0.685 ;
      RECT 0.145 2.030 0.315 2.805 ;
      RECT 0.000 2.635 0.460 2.805 ;
  END
END wufas__end

MACRO wufas__fa13_1
  CLASS CORE ;
  FOREIGN wufas__fa13_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 5.440 ;
  SYMMETRY Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.070 1.025 11.240 1.355 ;
      LAYER met1 ;
        RECT 1.640 1.120 11.300 1.260 ;
        RECT 1.640 1.075 1.930 1.305 ;
        RECT 11.010 1.075 11.300 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.590 0.780 10.760 1.695 ;
        RECT 0.600 0.700 0.770 4.695 ;
        RECT 0.600 4.525 1.785 4.695 ;
      LAYER met1 ;
        RECT 0.540 0.795 10.820 0.935 ;
        RECT 0.540 0.750 0.830 0.980 ;
        RECT 10.530 0.750 10.820 0.980 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.460 10.340 1.600 ;
        RECT 5.330 1.415 5.620 1.645 ;
        RECT 10.050 1.415 10.340 1.645 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.210 1.460 12.420 1.600 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.890 0.255 12.060 2.455 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
        RECT 0.000 5.200 12.420 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.420 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 12.420 0.085 ;
      RECT 0.215 -0.085 0.385 5.525 ;
      RECT 8.000 -0.085 8.170 0.685 ;
      RECT 11.310 -0.085 11.480 0.585 ;
      RECT 9.770 0.255 9.940 3.315 ;
      RECT 1.700 0.565 3.700 0.735 ;
      RECT 1.700 0.565 1.870 1.835 ;
      RECT 3.030 0.565 3.200 1.835 ;
      RECT 3.530 0.565 3.700 1.355 ;
      RECT 5.390 0.565 7.390 0.735 ;
      RECT 5.390 0.565 5.560 1.835 ;
      RECT 6.720 0.565 6.890 1.835 ;
      RECT 7.220 0.565 7.390 1.355 ;
      RECT 10.110 1.025 10.280 1.615 ;
      RECT 11.550 1.025 11.720 1.355 ;
      RECT 11.550 1.190 11.720 1.955 ;
      RECT 10.590 1.365 10.760 1.695 ;
      RECT 8.275 1.980 8.840 2.220 ;
      RECT 2.365 2.005 8.840 2.220 ;
      RECT 2.365 2.005 2.535 3.210 ;
      RECT 2.285 2.050 2.615 2.220 ;
      RECT 5.975 2.050 6.305 2.220 ;
      RECT 11.310 2.125 11.480 2.805 ;
      RECT 9.145 2.135 9.315 2.805 ;
      RECT 10.225 2.140 10.395 3.315 ;
      RECT 8.840 2.635 9.600 2.805 ;
      RECT 10.565 2.635 12.420 2.805 ;
      RECT 10.705 2.635 10.875 3.315 ;
      RECT 11.785 2.635 11.955 3.410 ;
      RECT 11.285 2.985 11.455 5.185 ;
      RECT 2.285 3.040 2.615 3.210 ;
      RECT 1.700 3.425 1.870 4.695 ;
      RECT 3.030 3.425 3.200 4.695 ;
      RECT 9.145 3.645 9.315 4.335 ;
      RECT 3.530 3.905 3.700 4.695 ;
      RECT 10.465 4.085 10.635 4.415 ;
      RECT 10.945 4.085 11.115 4.415 ;
      RECT 7.765 4.165 7.935 5.185 ;
      RECT 10.550 4.165 11.030 4.335 ;
      RECT 9.985 4.345 10.155 4.675 ;
      RECT 9.985 4.345 10.155 5.525 ;
      RECT 1.700 4.525 3.700 4.695 ;
      RECT 11.785 4.755 11.955 5.525 ;
      RECT 7.310 4.855 7.480 5.525 ;
      RECT 8.220 4.855 8.390 5.525 ;
      RECT 10.730 4.855 10.900 5.525 ;
      RECT 0.000 5.355 12.420 5.525 ;
    LAYER met1 ;
      RECT 12.210 1.460 12.350 2.295 ;
      RECT 11.490 1.755 11.780 1.985 ;
      RECT 9.710 1.785 10.000 2.015 ;
      RECT 9.710 1.830 11.780 1.970 ;
      RECT 10.165 2.110 10.455 2.340 ;
      RECT 10.310 2.155 12.350 2.295 ;
      RECT 10.165 3.100 10.455 3.330 ;
      RECT 11.225 3.100 11.515 3.330 ;
      RECT 10.310 3.145 11.370 3.285 ;
      RECT 7.705 4.135 7.995 4.365 ;
      RECT 9.085 4.135 9.375 4.365 ;
      RECT 10.645 4.135 10.935 4.365 ;
      RECT 7.705 4.180 10.935 4.320 ;
  END
END wufas__fa13_1

MACRO wufas__fa28_1
  CLASS CORE ;
  FOREIGN wufas__fa28_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.405 0.780 0.735 1.015 ;
        RECT 2.585 0.780 2.915 1.015 ;
        RECT 3.065 0.780 3.395 1.015 ;
        RECT 5.665 0.780 5.995 1.015 ;
      LAYER met1 ;
        RECT 0.425 0.795 5.975 0.935 ;
        RECT 0.425 0.750 0.715 0.980 ;
        RECT 2.605 0.750 2.895 0.980 ;
        RECT 5.685 0.750 5.975 0.980 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.965 1.025 1.135 1.355 ;
        RECT 2.185 1.025 2.355 1.355 ;
        RECT 3.625 1.025 3.795 1.355 ;
        RECT 5.265 1.025 5.435 1.355 ;
      LAYER met1 ;
        RECT 0.905 1.120 5.495 1.260 ;
        RECT 0.905 1.075 1.195 1.305 ;
        RECT 2.125 1.075 2.415 1.305 ;
        RECT 3.565 1.075 3.855 1.305 ;
        RECT 5.205 1.075 5.495 1.305 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.460 6.455 1.600 ;
        RECT 1.385 1.415 1.675 1.645 ;
        RECT 4.045 1.415 4.335 1.645 ;
        RECT 6.165 1.415 6.455 1.645 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.045 1.460 9.200 1.600 ;
        RECT 7.045 1.415 7.335 1.645 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.785 0.255 8.955 2.455 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 9.200 0.085 ;
      RECT 0.725 -0.085 0.895 0.585 ;
      RECT 2.905 -0.085 3.075 0.585 ;
      RECT 3.865 -0.085 4.035 0.585 ;
      RECT 6.465 -0.085 6.635 0.585 ;
      RECT 7.605 -0.085 7.775 0.685 ;
      RECT 8.105 -0.085 8.275 0.585 ;
      RECT 0.245 0.255 0.415 0.585 ;
      RECT 1.205 0.255 1.375 0.585 ;
      RECT 1.845 0.255 2.015 2.455 ;
      RECT 3.385 0.255 3.555 0.585 ;
      RECT 4.345 0.255 4.515 0.585 ;
      RECT 4.925 0.255 5.095 2.455 ;
      RECT 7.105 0.255 7.275 2.455 ;
      RECT 2.750 0.780 3.230 1.015 ;
      RECT 1.445 1.365 1.615 1.695 ;
      RECT 4.585 1.365 4.755 1.940 ;
      RECT 6.705 1.365 6.875 1.940 ;
      RECT 8.445 1.365 8.615 2.310 ;
      RECT 4.025 1.445 4.355 1.615 ;
      RECT 6.145 1.445 6.475 1.615 ;
      RECT 7.605 2.030 7.775 2.805 ;
      RECT 0.245 2.125 0.415 2.455 ;
      RECT 0.725 2.125 0.895 2.805 ;
      RECT 1.205 2.125 1.375 2.455 ;
      RECT 2.905 2.125 3.075 2.805 ;
      RECT 3.385 2.125 3.555 2.455 ;
      RECT 3.865 2.125 4.035 2.805 ;
      RECT 4.345 2.125 4.515 2.455 ;
      RECT 6.465 2.125 6.635 2.805 ;
      RECT 8.105 2.125 8.275 2.805 ;
      RECT 0.000 2.635 9.200 2.805 ;
    LAYER met1 ;
      RECT 0.185 0.380 0.475 0.610 ;
      RECT 1.145 0.380 1.435 0.610 ;
      RECT 3.325 0.380 3.615 0.610 ;
      RECT 4.285 0.380 4.575 0.610 ;
      RECT 0.185 0.425 1.435 0.565 ;
      RECT 3.325 0.425 4.575 0.565 ;
      RECT 1.785 1.740 2.075 1.970 ;
      RECT 4.525 1.740 4.815 1.970 ;
      RECT 6.645 1.740 6.935 1.970 ;
      RECT 1.785 1.785 6.935 1.925 ;
      RECT 0.185 2.110 0.475 2.340 ;
      RECT 1.145 2.110 1.435 2.340 ;
      RECT 3.325 2.110 3.615 2.340 ;
      RECT 4.285 2.110 4.575 2.340 ;
      RECT 4.865 2.110 5.155 2.340 ;
      RECT 8.385 2.110 8.675 2.340 ;
      RECT 0.185 2.155 1.435 2.295 ;
      RECT 3.325 2.155 4.575 2.295 ;
      RECT 4.865 2.155 8.675 2.295 ;
  END
END wufas__fa28_1

MACRO wufas__inv_1
  CLASS CORE ;
  FOREIGN wufas__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 0.765 1.175 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.345 0.255 1.515 2.455 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.265 -0.085 0.435 0.685 ;
      RECT 0.765 -0.085 0.935 0.585 ;
      RECT 1.005 1.025 1.175 1.355 ;
      RECT 0.265 2.030 0.435 2.805 ;
      RECT 0.765 2.125 0.935 2.805 ;
      RECT 0.000 2.635 1.840 2.805 ;
  END
END wufas__inv_1

MACRO wufas__inv_2
  CLASS CORE ;
  FOREIGN wufas__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 0.765 1.115 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.285 0.255 1.455 2.455 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.205 -0.085 0.375 0.685 ;
      RECT 0.705 -0.085 0.875 0.585 ;
      RECT 1.865 -0.085 2.035 0.585 ;
      RECT 0.945 1.025 1.115 1.355 ;
      RECT 0.205 2.030 0.375 2.805 ;
      RECT 0.705 2.125 0.875 2.805 ;
      RECT 1.865 2.125 2.035 2.805 ;
      RECT 0.000 2.635 2.300 2.805 ;
  END
END wufas__inv_2

MACRO wufas__mcap
  CLASS BLOCK ;
  FOREIGN wufas__mcap ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.420 BY 2.100 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.180 2.240 0.350 ;
    END
  END IN
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.665 1.155 1.835 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.240 0.180 0.410 1.450 ;
      RECT 1.570 0.180 1.740 1.450 ;
      RECT 2.070 0.180 2.240 0.970 ;
  END
END wufas__mcap

MACRO wufas__tap
  CLASS CORE WELLTAP ;
  FOREIGN wufas__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 -0.085 0.315 0.685 ;
      RECT 0.145 2.030 0.315 2.805 ;
      RECT 0.000 2.635 0.460 2.805 ;
  END
END wufas__tap

END LIBRARY
