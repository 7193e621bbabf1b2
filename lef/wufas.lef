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
