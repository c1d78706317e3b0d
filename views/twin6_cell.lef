VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twin6_cell
  CLASS BLOCK ;
  FOREIGN twin6_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 7.870 ;
  PIN WBL_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 2.260 5.065 2.580 7.870 ;
        RECT 2.350 2.805 2.490 5.065 ;
        RECT 2.260 0.000 2.580 2.805 ;
    END
  END WBL_A
  PIN WBLB_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 0.120 5.065 0.440 7.870 ;
        RECT 0.210 2.805 0.350 5.065 ;
        RECT 0.120 0.000 0.440 2.805 ;
    END
  END WBLB_A
  PIN RBL_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 2.820 5.065 3.140 7.870 ;
        RECT 2.910 2.805 3.050 5.065 ;
        RECT 2.820 0.000 3.140 2.805 ;
    END
  END RBL_A
  PIN WWL_A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.340 4.320 1.570 ;
    END
  END WWL_A
  PIN RWL_A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.685 4.320 0.915 ;
    END
  END RWL_A
  PIN WBL_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 1.405 5.065 1.725 7.870 ;
        RECT 1.495 2.805 1.635 5.065 ;
        RECT 1.405 0.000 1.725 2.805 ;
    END
  END WBL_B
  PIN WBLB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 3.545 5.065 3.865 7.870 ;
        RECT 3.635 2.805 3.775 5.065 ;
        RECT 3.545 0.000 3.865 2.805 ;
    END
  END WBLB_B
  PIN RBL_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 0.845 5.065 1.165 7.870 ;
        RECT 0.935 2.805 1.075 5.065 ;
        RECT 0.845 0.000 1.165 2.805 ;
    END
  END RBL_B
  PIN WWL_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.300 4.320 6.530 ;
    END
  END WWL_B
  PIN RWL_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.955 4.320 7.185 ;
    END
  END RWL_B
  PIN TA2B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.390 4.320 4.730 ;
    END
  END TA2B
  PIN TB2A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.140 4.320 3.480 ;
    END
  END TB2A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.700 6.555 6.270 8.165 ;
        RECT -2.285 -0.295 2.285 1.315 ;
      LAYER met2 ;
        RECT 4.160 7.710 4.480 8.030 ;
        RECT 4.180 0.160 4.460 7.710 ;
        RECT 4.160 -0.160 4.480 0.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.015 2.920 2.305 4.050 ;
        RECT -0.200 2.690 4.520 2.920 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.570 7.755 1.570 7.985 ;
        RECT -0.085 4.980 0.085 7.755 ;
        RECT 1.940 7.155 2.110 7.655 ;
        RECT 2.550 7.325 2.720 7.955 ;
        RECT 3.660 7.755 4.320 7.985 ;
        RECT 0.255 6.005 0.425 6.580 ;
        RECT 0.745 6.250 0.915 7.155 ;
        RECT 1.940 6.985 2.960 7.155 ;
        RECT 1.580 6.250 1.750 6.580 ;
        RECT 1.940 6.005 2.110 6.985 ;
        RECT 0.255 5.835 2.110 6.005 ;
        RECT 2.310 6.005 2.480 6.580 ;
        RECT 2.790 6.250 2.960 6.985 ;
        RECT 3.160 6.005 3.330 7.655 ;
        RECT 3.520 6.250 3.690 6.580 ;
        RECT 2.310 5.835 3.330 6.005 ;
        RECT 0.415 4.780 0.585 5.835 ;
        RECT 0.920 5.280 1.090 5.665 ;
        RECT 1.480 5.280 1.650 5.665 ;
        RECT 1.940 5.280 2.110 5.835 ;
        RECT 2.550 4.980 2.720 5.610 ;
        RECT 3.160 4.780 3.330 5.835 ;
        RECT 3.620 5.280 3.790 5.665 ;
        RECT 0.335 4.610 1.365 4.780 ;
        RECT 1.775 4.610 2.105 4.780 ;
        RECT 2.655 4.610 4.125 4.780 ;
        RECT 0.195 3.260 0.365 4.100 ;
        RECT 0.635 3.600 0.805 4.100 ;
        RECT 1.195 3.770 1.365 4.610 ;
        RECT 1.635 4.270 3.685 4.440 ;
        RECT 1.635 3.770 1.805 4.270 ;
        RECT 2.075 3.770 2.245 4.100 ;
        RECT 2.515 3.600 2.685 4.100 ;
        RECT 0.635 3.430 2.685 3.600 ;
        RECT 2.955 3.260 3.125 4.100 ;
        RECT 3.515 3.770 3.685 4.270 ;
        RECT 3.955 3.770 4.125 4.610 ;
        RECT 0.195 3.090 1.665 3.260 ;
        RECT 2.215 3.090 2.685 3.260 ;
        RECT 2.955 3.090 3.985 3.260 ;
        RECT 0.195 2.205 0.365 2.590 ;
        RECT 0.655 2.035 0.825 3.090 ;
        RECT 1.265 2.260 1.435 2.890 ;
        RECT 1.875 2.035 2.045 2.590 ;
        RECT 2.335 2.205 2.505 2.590 ;
        RECT 2.895 2.205 3.065 2.590 ;
        RECT 3.315 2.035 3.485 3.090 ;
        RECT 0.655 1.865 1.675 2.035 ;
        RECT 0.295 1.290 0.465 1.620 ;
        RECT 0.655 0.215 0.825 1.865 ;
        RECT 1.025 0.885 1.195 1.620 ;
        RECT 1.505 1.290 1.675 1.865 ;
        RECT 1.875 1.865 3.730 2.035 ;
        RECT 1.875 0.885 2.045 1.865 ;
        RECT 2.235 1.290 2.405 1.620 ;
        RECT 1.025 0.715 2.045 0.885 ;
        RECT 3.070 0.715 3.240 1.620 ;
        RECT 3.560 1.290 3.730 1.865 ;
        RECT -0.325 -0.115 0.325 0.115 ;
        RECT 1.265 -0.085 1.435 0.545 ;
        RECT 1.875 0.215 2.045 0.715 ;
        RECT 3.900 0.115 4.070 2.890 ;
        RECT 2.415 -0.115 5.555 0.115 ;
      LAYER met1 ;
        RECT 4.160 7.985 4.480 8.030 ;
        RECT -0.200 7.755 4.520 7.985 ;
        RECT 4.160 7.710 4.480 7.755 ;
        RECT 0.845 5.420 1.165 5.740 ;
        RECT 1.405 5.420 1.725 5.740 ;
        RECT 3.545 5.420 3.865 5.740 ;
        RECT -0.200 4.950 4.520 5.180 ;
        RECT 1.795 4.580 2.120 4.810 ;
        RECT 1.860 4.400 2.120 4.580 ;
        RECT 3.210 3.290 3.470 3.470 ;
        RECT 2.455 3.060 3.470 3.290 ;
        RECT 0.120 2.130 0.440 2.450 ;
        RECT 2.260 2.130 2.580 2.450 ;
        RECT 2.820 2.130 3.140 2.450 ;
        RECT 4.160 0.115 4.480 0.160 ;
        RECT -0.200 -0.115 4.520 0.115 ;
        RECT 4.160 -0.160 4.480 -0.115 ;
      LAYER met2 ;
        RECT 1.850 4.375 2.130 4.745 ;
        RECT 3.200 3.125 3.480 3.495 ;
  END
END twin6_cell
END LIBRARY

