# npp: written by nipipe.views.library from the cell LEF views; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE npp_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END npp_site

MACRO npp_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN npp_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.920 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.375 3.335 0.545 3.995 ;
        RECT 0.375 0.085 0.545 0.745 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END npp_tap_1

MACRO npp_fill_1
  CLASS CORE SPACER ;
  FOREIGN npp_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.460 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END npp_fill_1

MACRO npp_fill_2
  CLASS CORE SPACER ;
  FOREIGN npp_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.920 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END npp_fill_2

MACRO npp_clkinv_2
  CLASS CORE ;
  FOREIGN npp_clkinv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.540000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.325 3.315 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.840 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.531000 ;
    ANTENNAGATEAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.350 1.235 3.730 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.605 2.530 0.775 3.995 ;
        RECT 1.495 2.530 1.665 3.995 ;
        RECT 0.605 0.085 0.775 1.020 ;
        RECT 1.495 0.085 1.665 1.020 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END npp_clkinv_2

MACRO npp_dor4_1
  CLASS CORE ;
  FOREIGN npp_dor4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.775 1.615 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 1.235 2.295 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.695 1.615 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.125 2.155 2.295 ;
    END
  END A4
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.624000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.445 4.535 1.615 ;
        RECT 2.905 1.105 3.535 1.445 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 7.820 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 7.820 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.704000 ;
    ANTENNADIFFAREA 0.884800 ;
    PORT
      LAYER li1 ;
        RECT 3.855 2.360 4.025 3.540 ;
        RECT 4.715 2.360 4.885 3.540 ;
        RECT 3.855 2.190 6.270 2.360 ;
        RECT 4.735 1.275 4.905 2.190 ;
        RECT 4.285 0.350 4.905 1.275 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 7.820 4.165 ;
        RECT 1.985 2.690 2.155 3.995 ;
        RECT 0.175 1.050 0.345 1.130 ;
        RECT 1.065 1.050 1.235 1.130 ;
        RECT 0.175 0.880 2.155 1.050 ;
        RECT 0.175 0.800 0.345 0.880 ;
        RECT 1.065 0.800 1.235 0.880 ;
        RECT 0.605 0.085 0.775 0.680 ;
        RECT 1.525 0.085 1.695 0.680 ;
        RECT 1.985 0.600 2.155 0.880 ;
        RECT 2.445 0.800 2.615 3.700 ;
        RECT 2.905 2.690 3.075 3.995 ;
        RECT 3.425 2.530 3.595 3.995 ;
        RECT 4.285 2.530 4.455 3.995 ;
        RECT 5.075 3.130 5.315 3.995 ;
        RECT 5.145 2.530 5.315 3.130 ;
        RECT 6.845 2.530 7.015 3.995 ;
        RECT 2.825 2.190 3.155 2.360 ;
        RECT 3.570 1.785 3.900 1.955 ;
        RECT 6.965 1.705 7.135 2.035 ;
        RECT 2.905 0.600 3.075 0.680 ;
        RECT 1.985 0.430 3.075 0.600 ;
        RECT 1.985 0.350 2.155 0.430 ;
        RECT 2.905 0.350 3.075 0.430 ;
        RECT 3.495 0.085 3.665 0.790 ;
        RECT 5.075 0.085 5.245 1.020 ;
        RECT 6.845 0.085 7.015 1.020 ;
        RECT 7.305 0.350 7.475 3.730 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 2.845 2.160 7.535 2.390 ;
        RECT 2.385 1.755 7.195 1.985 ;
  END
END npp_dor4_1

MACRO npp_dp_1
  CLASS CORE ;
  FOREIGN npp_dp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.775 1.615 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.125 2.155 2.295 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 1.235 2.295 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.695 1.615 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.780000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.445 4.925 1.615 ;
        RECT 3.825 1.105 4.455 1.445 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 8.280 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.968000 ;
    ANTENNADIFFAREA 1.209600 ;
    PORT
      LAYER li1 ;
        RECT 3.540 2.360 3.710 3.540 ;
        RECT 4.400 2.360 4.570 3.540 ;
        RECT 5.260 2.360 5.430 3.540 ;
        RECT 3.540 2.190 6.740 2.360 ;
        RECT 5.125 1.275 5.295 2.190 ;
        RECT 4.675 0.350 5.295 1.275 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 8.280 4.165 ;
        RECT 1.985 2.690 2.155 3.995 ;
        RECT 0.175 1.150 0.345 1.230 ;
        RECT 2.445 1.150 2.615 3.700 ;
        RECT 2.905 2.690 3.075 3.995 ;
        RECT 3.970 2.530 4.140 3.995 ;
        RECT 4.830 2.530 5.000 3.995 ;
        RECT 5.690 2.530 5.860 3.995 ;
        RECT 7.315 2.530 7.485 3.995 ;
        RECT 2.905 2.065 3.075 2.395 ;
        RECT 3.960 1.785 4.290 1.955 ;
        RECT 7.435 1.705 7.605 2.035 ;
        RECT 3.365 1.150 3.535 1.230 ;
        RECT 0.175 0.980 2.155 1.150 ;
        RECT 0.175 0.900 0.345 0.980 ;
        RECT 1.065 0.085 1.235 0.680 ;
        RECT 1.985 0.600 2.155 0.980 ;
        RECT 2.445 0.980 3.535 1.150 ;
        RECT 2.445 0.900 2.615 0.980 ;
        RECT 3.365 0.900 3.535 0.980 ;
        RECT 2.905 0.600 3.075 0.680 ;
        RECT 1.985 0.430 3.075 0.600 ;
        RECT 1.985 0.350 2.155 0.430 ;
        RECT 2.905 0.350 3.075 0.430 ;
        RECT 3.885 0.085 4.055 0.790 ;
        RECT 5.465 0.085 5.635 1.020 ;
        RECT 7.315 0.085 7.485 1.020 ;
        RECT 7.775 0.350 7.945 3.730 ;
        RECT 0.000 -0.085 8.280 0.085 ;
      LAYER met1 ;
        RECT 2.845 2.160 8.005 2.390 ;
        RECT 2.385 1.755 7.665 1.985 ;
  END
END npp_dp_1

MACRO npp_dg_1
  CLASS CORE ;
  FOREIGN npp_dg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.775 1.615 ;
    END
  END A_N
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 1.235 2.295 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.654000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 1.905 1.445 3.615 1.615 ;
        RECT 1.985 1.105 2.615 1.445 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 6.900 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.704000 ;
    ANTENNADIFFAREA 0.884800 ;
    PORT
      LAYER li1 ;
        RECT 2.935 2.360 3.105 3.540 ;
        RECT 3.795 2.360 3.965 3.540 ;
        RECT 2.935 2.190 5.350 2.360 ;
        RECT 3.815 1.275 3.985 2.190 ;
        RECT 3.365 0.350 3.985 1.275 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 6.900 4.165 ;
        RECT 1.065 2.690 1.235 3.995 ;
        RECT 0.175 1.150 0.345 1.230 ;
        RECT 0.175 0.980 1.235 1.150 ;
        RECT 0.175 0.900 0.345 0.980 ;
        RECT 0.605 0.085 0.775 0.680 ;
        RECT 1.065 0.600 1.235 0.980 ;
        RECT 1.525 0.900 1.695 3.700 ;
        RECT 1.985 2.690 2.155 3.995 ;
        RECT 2.505 2.530 2.675 3.995 ;
        RECT 3.365 2.530 3.535 3.995 ;
        RECT 4.155 3.130 4.395 3.995 ;
        RECT 4.225 2.530 4.395 3.130 ;
        RECT 5.925 2.530 6.095 3.995 ;
        RECT 1.905 2.190 2.235 2.360 ;
        RECT 2.650 1.785 2.980 1.955 ;
        RECT 6.045 1.705 6.215 2.035 ;
        RECT 1.985 0.600 2.155 0.680 ;
        RECT 1.065 0.430 2.155 0.600 ;
        RECT 1.065 0.350 1.235 0.430 ;
        RECT 1.985 0.350 2.155 0.430 ;
        RECT 2.575 0.085 2.745 0.790 ;
        RECT 4.155 0.085 4.325 1.020 ;
        RECT 5.925 0.085 6.095 1.020 ;
        RECT 6.385 0.350 6.555 3.730 ;
        RECT 0.000 -0.085 6.900 0.085 ;
      LAYER met1 ;
        RECT 1.925 2.160 6.615 2.390 ;
        RECT 1.465 1.755 6.275 1.985 ;
  END
END npp_dg_1

MACRO npp_tspcdff_1
  CLASS CORE ;
  FOREIGN npp_tspcdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE npp_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.510000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.465 3.535 2.880 ;
        RECT 2.905 1.755 3.075 2.465 ;
        RECT 2.805 1.585 3.135 1.755 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    ANTENNADIFFAREA 0.000000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.880 0.775 2.635 ;
        RECT 0.145 1.445 0.465 1.880 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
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
        RECT 0.000 0.000 5.060 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 5.060 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192000 ;
    ANTENNADIFFAREA 0.414400 ;
    PORT
      LAYER li1 ;
        RECT 4.585 2.295 4.915 3.520 ;
        RECT 3.265 2.125 4.915 2.295 ;
        RECT 4.585 0.350 4.915 2.125 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 5.060 4.165 ;
        RECT 0.175 3.050 0.345 3.995 ;
        RECT 1.155 1.710 1.325 3.720 ;
        RECT 1.675 3.050 1.845 3.995 ;
        RECT 2.135 3.390 2.305 3.720 ;
        RECT 2.125 3.050 2.305 3.390 ;
        RECT 2.655 3.050 2.825 3.995 ;
        RECT 3.575 3.050 3.745 3.720 ;
        RECT 4.035 3.050 4.205 3.995 ;
        RECT 0.635 1.540 1.665 1.710 ;
        RECT 0.175 0.085 0.345 0.680 ;
        RECT 0.635 0.350 0.805 1.540 ;
        RECT 2.125 1.370 2.295 3.050 ;
        RECT 2.465 2.045 2.635 2.375 ;
        RECT 3.765 1.370 3.935 1.650 ;
        RECT 1.155 1.200 3.935 1.370 ;
        RECT 4.245 1.365 4.415 1.695 ;
        RECT 1.155 0.350 1.325 1.200 ;
        RECT 2.135 0.085 2.305 1.020 ;
        RECT 3.115 0.700 3.285 1.030 ;
        RECT 2.655 0.520 2.825 0.680 ;
        RECT 3.575 0.520 3.745 0.680 ;
        RECT 2.655 0.350 3.745 0.520 ;
        RECT 4.035 0.085 4.205 1.020 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 3.515 3.115 3.875 3.345 ;
        RECT 2.405 2.280 2.695 2.325 ;
        RECT 3.735 2.280 3.875 3.115 ;
        RECT 2.405 2.140 3.875 2.280 ;
        RECT 2.405 2.095 2.695 2.140 ;
        RECT 3.735 1.600 3.875 2.140 ;
        RECT 4.185 1.600 4.475 1.645 ;
        RECT 3.735 1.460 4.475 1.600 ;
        RECT 3.055 0.920 3.345 0.965 ;
        RECT 3.735 0.920 3.875 1.460 ;
        RECT 4.185 1.415 4.475 1.460 ;
        RECT 3.055 0.780 3.875 0.920 ;
        RECT 3.055 0.735 3.345 0.780 ;
        RECT 3.735 0.735 3.875 0.780 ;
  END
END npp_tspcdff_1

END LIBRARY
