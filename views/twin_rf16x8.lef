VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twin_rf
  CLASS BLOCK ;
  FOREIGN twin_rf ;
  ORIGIN 18.950 27.320 ;
  SIZE 55.795 BY 180.560 ;
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met1 ;
        RECT -18.950 137.470 -17.730 137.730 ;
    END
  END PC
  PIN TA2B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -16.800 -27.320 -16.500 5.150 ;
    END
  END TA2B
  PIN TB2A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -16.200 -27.320 -15.900 2.460 ;
    END
  END TB2A
  PIN RWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 2.480 -11.590 2.820 ;
    END
  END RWL_A0
  PIN RWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 12.920 -11.590 13.260 ;
    END
  END RWL_A1
  PIN RWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 18.220 -11.590 18.560 ;
    END
  END RWL_A2
  PIN RWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 28.660 -11.590 29.000 ;
    END
  END RWL_A3
  PIN RWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 33.960 -11.590 34.300 ;
    END
  END RWL_A4
  PIN RWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 44.400 -11.590 44.740 ;
    END
  END RWL_A5
  PIN RWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 49.700 -11.590 50.040 ;
    END
  END RWL_A6
  PIN RWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 60.140 -11.590 60.480 ;
    END
  END RWL_A7
  PIN RWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 65.440 -11.590 65.780 ;
    END
  END RWL_A8
  PIN RWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 75.880 -11.590 76.220 ;
    END
  END RWL_A9
  PIN RWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 81.180 -11.590 81.520 ;
    END
  END RWL_A10
  PIN RWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 91.620 -11.590 91.960 ;
    END
  END RWL_A11
  PIN RWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 96.920 -11.590 97.260 ;
    END
  END RWL_A12
  PIN RWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 107.360 -11.590 107.700 ;
    END
  END RWL_A13
  PIN RWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 112.660 -11.590 113.000 ;
    END
  END RWL_A14
  PIN RWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 123.100 -11.590 123.440 ;
    END
  END RWL_A15
  PIN RWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 5.050 -12.190 5.390 ;
    END
  END RWL_B0
  PIN RWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 10.350 -12.190 10.690 ;
    END
  END RWL_B1
  PIN RWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 20.790 -12.190 21.130 ;
    END
  END RWL_B2
  PIN RWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 26.090 -12.190 26.430 ;
    END
  END RWL_B3
  PIN RWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 36.530 -12.190 36.870 ;
    END
  END RWL_B4
  PIN RWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 41.830 -12.190 42.170 ;
    END
  END RWL_B5
  PIN RWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 52.270 -12.190 52.610 ;
    END
  END RWL_B6
  PIN RWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 57.570 -12.190 57.910 ;
    END
  END RWL_B7
  PIN RWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 68.010 -12.190 68.350 ;
    END
  END RWL_B8
  PIN RWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 73.310 -12.190 73.650 ;
    END
  END RWL_B9
  PIN RWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 83.750 -12.190 84.090 ;
    END
  END RWL_B10
  PIN RWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 89.050 -12.190 89.390 ;
    END
  END RWL_B11
  PIN RWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 99.490 -12.190 99.830 ;
    END
  END RWL_B12
  PIN RWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 104.790 -12.190 105.130 ;
    END
  END RWL_B13
  PIN RWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 115.230 -12.190 115.570 ;
    END
  END RWL_B14
  PIN RWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 120.530 -12.190 120.870 ;
    END
  END RWL_B15
  PIN WWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 1.820 -6.990 2.160 ;
    END
  END WWL_A0
  PIN WWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 13.580 -6.990 13.920 ;
    END
  END WWL_A1
  PIN WWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 17.560 -6.990 17.900 ;
    END
  END WWL_A2
  PIN WWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 29.320 -6.990 29.660 ;
    END
  END WWL_A3
  PIN WWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 33.300 -6.990 33.640 ;
    END
  END WWL_A4
  PIN WWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 45.060 -6.990 45.400 ;
    END
  END WWL_A5
  PIN WWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 49.040 -6.990 49.380 ;
    END
  END WWL_A6
  PIN WWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 60.800 -6.990 61.140 ;
    END
  END WWL_A7
  PIN WWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 64.780 -6.990 65.120 ;
    END
  END WWL_A8
  PIN WWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 76.540 -6.990 76.880 ;
    END
  END WWL_A9
  PIN WWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 80.520 -6.990 80.860 ;
    END
  END WWL_A10
  PIN WWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 92.280 -6.990 92.620 ;
    END
  END WWL_A11
  PIN WWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 96.260 -6.990 96.600 ;
    END
  END WWL_A12
  PIN WWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 108.020 -6.990 108.360 ;
    END
  END WWL_A13
  PIN WWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 112.000 -6.990 112.340 ;
    END
  END WWL_A14
  PIN WWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 123.760 -6.990 124.100 ;
    END
  END WWL_A15
  PIN WWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 5.710 -7.590 6.050 ;
    END
  END WWL_B0
  PIN WWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 9.690 -7.590 10.030 ;
    END
  END WWL_B1
  PIN WWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 21.450 -7.590 21.790 ;
    END
  END WWL_B2
  PIN WWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 25.430 -7.590 25.770 ;
    END
  END WWL_B3
  PIN WWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 37.190 -7.590 37.530 ;
    END
  END WWL_B4
  PIN WWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 41.170 -7.590 41.510 ;
    END
  END WWL_B5
  PIN WWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 52.930 -7.590 53.270 ;
    END
  END WWL_B6
  PIN WWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 56.910 -7.590 57.250 ;
    END
  END WWL_B7
  PIN WWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 68.670 -7.590 69.010 ;
    END
  END WWL_B8
  PIN WWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 72.650 -7.590 72.990 ;
    END
  END WWL_B9
  PIN WWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 84.410 -7.590 84.750 ;
    END
  END WWL_B10
  PIN WWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 88.390 -7.590 88.730 ;
    END
  END WWL_B11
  PIN WWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 100.150 -7.590 100.490 ;
    END
  END WWL_B12
  PIN WWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 104.130 -7.590 104.470 ;
    END
  END WWL_B13
  PIN WWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 115.890 -7.590 116.230 ;
    END
  END WWL_B14
  PIN WWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.950 119.870 -7.590 120.210 ;
    END
  END WWL_B15
  PIN WE_A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -18.950 147.590 -17.230 147.850 ;
    END
  END WE_A
  PIN WE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -18.950 -21.930 -17.230 -21.670 ;
    END
  END WE_B
  PIN DIN_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 1.140 151.710 1.420 153.240 ;
    END
  END DIN_A0
  PIN DIN_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 7.220 151.710 7.500 153.240 ;
    END
  END DIN_A1
  PIN DIN_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 9.780 151.710 10.060 153.240 ;
    END
  END DIN_A2
  PIN DIN_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 15.860 151.710 16.140 153.240 ;
    END
  END DIN_A3
  PIN DIN_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 18.420 151.710 18.700 153.240 ;
    END
  END DIN_A4
  PIN DIN_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 24.500 151.710 24.780 153.240 ;
    END
  END DIN_A5
  PIN DIN_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 27.060 151.710 27.340 153.240 ;
    END
  END DIN_A6
  PIN DIN_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 33.140 151.710 33.420 153.240 ;
    END
  END DIN_A7
  PIN DIN_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 2.705 -27.320 2.985 -25.790 ;
    END
  END DIN_B0
  PIN DIN_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 5.655 -27.320 5.935 -25.790 ;
    END
  END DIN_B1
  PIN DIN_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 11.345 -27.320 11.625 -25.790 ;
    END
  END DIN_B2
  PIN DIN_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 14.295 -27.320 14.575 -25.790 ;
    END
  END DIN_B3
  PIN DIN_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 19.985 -27.320 20.265 -25.790 ;
    END
  END DIN_B4
  PIN DIN_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 22.935 -27.320 23.215 -25.790 ;
    END
  END DIN_B5
  PIN DIN_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 28.625 -27.320 28.905 -25.790 ;
    END
  END DIN_B6
  PIN DIN_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 31.575 -27.320 31.855 -25.790 ;
    END
  END DIN_B7
  PIN DOUT_A0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 0.720 143.430 1.000 153.240 ;
    END
  END DOUT_A0
  PIN DOUT_A1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 7.640 143.430 7.920 153.240 ;
    END
  END DOUT_A1
  PIN DOUT_A2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 9.360 143.430 9.640 153.240 ;
    END
  END DOUT_A2
  PIN DOUT_A3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 16.280 143.430 16.560 153.240 ;
    END
  END DOUT_A3
  PIN DOUT_A4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 18.000 143.430 18.280 153.240 ;
    END
  END DOUT_A4
  PIN DOUT_A5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 24.920 143.430 25.200 153.240 ;
    END
  END DOUT_A5
  PIN DOUT_A6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 26.640 143.430 26.920 153.240 ;
    END
  END DOUT_A6
  PIN DOUT_A7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 33.560 143.430 33.840 153.240 ;
    END
  END DOUT_A7
  PIN DOUT_B0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 3.125 -27.320 3.405 -17.510 ;
    END
  END DOUT_B0
  PIN DOUT_B1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 5.235 -27.320 5.515 -17.510 ;
    END
  END DOUT_B1
  PIN DOUT_B2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 11.765 -27.320 12.045 -17.510 ;
    END
  END DOUT_B2
  PIN DOUT_B3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 13.875 -27.320 14.155 -17.510 ;
    END
  END DOUT_B3
  PIN DOUT_B4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 20.405 -27.320 20.685 -17.510 ;
    END
  END DOUT_B4
  PIN DOUT_B5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 22.515 -27.320 22.795 -17.510 ;
    END
  END DOUT_B5
  PIN DOUT_B6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 29.045 -27.320 29.325 -17.510 ;
    END
  END DOUT_B6
  PIN DOUT_B7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 31.155 -27.320 31.435 -17.510 ;
    END
  END DOUT_B7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -18.250 -27.320 -17.950 -23.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -18.750 -27.320 -18.450 -26.800 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT -17.130 -24.620 36.845 150.540 ;
      LAYER li1 ;
        RECT -16.950 -26.840 36.130 152.760 ;
      LAYER met1 ;
        RECT -18.950 148.130 34.760 152.760 ;
        RECT -16.950 147.310 34.760 148.130 ;
        RECT -18.950 138.010 34.760 147.310 ;
        RECT -17.450 137.190 34.760 138.010 ;
        RECT -18.950 -21.390 34.760 137.190 ;
        RECT -16.950 -22.210 34.760 -21.390 ;
        RECT -18.950 -26.840 34.760 -22.210 ;
      LAYER met2 ;
        RECT -18.750 143.150 0.440 153.240 ;
        RECT 1.700 151.430 6.940 153.240 ;
        RECT 1.280 143.150 7.360 151.430 ;
        RECT 8.200 143.150 9.080 153.240 ;
        RECT 10.340 151.430 15.580 153.240 ;
        RECT 9.920 143.150 16.000 151.430 ;
        RECT 16.840 143.150 17.720 153.240 ;
        RECT 18.980 151.430 24.220 153.240 ;
        RECT 18.560 143.150 24.640 151.430 ;
        RECT 25.480 143.150 26.360 153.240 ;
        RECT 27.620 151.430 32.860 153.240 ;
        RECT 27.200 143.150 33.280 151.430 ;
        RECT 34.120 143.150 34.440 153.240 ;
        RECT -18.750 5.430 34.440 143.150 ;
        RECT -18.750 -22.980 -17.080 5.430 ;
        RECT -16.220 2.740 34.440 5.430 ;
        RECT -18.750 -26.520 -18.530 -22.980 ;
        RECT -17.670 -26.800 -17.080 -22.980 ;
        RECT -15.620 -17.230 34.440 2.740 ;
        RECT -15.620 -25.510 2.845 -17.230 ;
        RECT -15.620 -26.800 2.425 -25.510 ;
        RECT 3.685 -26.800 4.955 -17.230 ;
        RECT 5.795 -25.510 11.485 -17.230 ;
        RECT 6.215 -26.800 11.065 -25.510 ;
        RECT 12.325 -26.800 13.595 -17.230 ;
        RECT 14.435 -25.510 20.125 -17.230 ;
        RECT 14.855 -26.800 19.705 -25.510 ;
        RECT 20.965 -26.800 22.235 -17.230 ;
        RECT 23.075 -25.510 28.765 -17.230 ;
        RECT 23.495 -26.800 28.345 -25.510 ;
        RECT 29.605 -26.800 30.875 -17.230 ;
        RECT 31.715 -25.510 34.440 -17.230 ;
        RECT 32.135 -26.800 34.440 -25.510 ;
      LAYER met3 ;
        RECT -13.060 124.500 34.560 125.290 ;
        RECT -6.590 123.360 34.560 124.500 ;
        RECT -11.190 122.700 34.560 123.360 ;
        RECT -13.060 121.270 34.560 122.700 ;
        RECT -11.790 120.610 34.560 121.270 ;
        RECT -7.190 119.470 34.560 120.610 ;
        RECT -13.060 116.630 34.560 119.470 ;
        RECT -7.190 115.490 34.560 116.630 ;
        RECT -11.790 114.830 34.560 115.490 ;
        RECT -13.060 113.400 34.560 114.830 ;
        RECT -11.190 112.740 34.560 113.400 ;
        RECT -6.590 111.600 34.560 112.740 ;
        RECT -13.060 108.760 34.560 111.600 ;
        RECT -6.590 107.620 34.560 108.760 ;
        RECT -11.190 106.960 34.560 107.620 ;
        RECT -13.060 105.530 34.560 106.960 ;
        RECT -11.790 104.870 34.560 105.530 ;
        RECT -7.190 103.730 34.560 104.870 ;
        RECT -13.060 100.890 34.560 103.730 ;
        RECT -7.190 99.750 34.560 100.890 ;
        RECT -11.790 99.090 34.560 99.750 ;
        RECT -13.060 97.660 34.560 99.090 ;
        RECT -11.190 97.000 34.560 97.660 ;
        RECT -6.590 95.860 34.560 97.000 ;
        RECT -13.060 93.020 34.560 95.860 ;
        RECT -6.590 91.880 34.560 93.020 ;
        RECT -11.190 91.220 34.560 91.880 ;
        RECT -13.060 89.790 34.560 91.220 ;
        RECT -11.790 89.130 34.560 89.790 ;
        RECT -7.190 87.990 34.560 89.130 ;
        RECT -13.060 85.150 34.560 87.990 ;
        RECT -7.190 84.010 34.560 85.150 ;
        RECT -11.790 83.350 34.560 84.010 ;
        RECT -13.060 81.920 34.560 83.350 ;
        RECT -11.190 81.260 34.560 81.920 ;
        RECT -6.590 80.120 34.560 81.260 ;
        RECT -13.060 77.280 34.560 80.120 ;
        RECT -6.590 76.140 34.560 77.280 ;
        RECT -11.190 75.480 34.560 76.140 ;
        RECT -13.060 74.050 34.560 75.480 ;
        RECT -11.790 73.390 34.560 74.050 ;
        RECT -7.190 72.250 34.560 73.390 ;
        RECT -13.060 69.410 34.560 72.250 ;
        RECT -7.190 68.270 34.560 69.410 ;
        RECT -11.790 67.610 34.560 68.270 ;
        RECT -13.060 66.180 34.560 67.610 ;
        RECT -11.190 65.520 34.560 66.180 ;
        RECT -6.590 64.380 34.560 65.520 ;
        RECT -13.060 61.540 34.560 64.380 ;
        RECT -6.590 60.400 34.560 61.540 ;
        RECT -11.190 59.740 34.560 60.400 ;
        RECT -13.060 58.310 34.560 59.740 ;
        RECT -11.790 57.650 34.560 58.310 ;
        RECT -7.190 56.510 34.560 57.650 ;
        RECT -13.060 53.670 34.560 56.510 ;
        RECT -7.190 52.530 34.560 53.670 ;
        RECT -11.790 51.870 34.560 52.530 ;
        RECT -13.060 50.440 34.560 51.870 ;
        RECT -11.190 49.780 34.560 50.440 ;
        RECT -6.590 48.640 34.560 49.780 ;
        RECT -13.060 45.800 34.560 48.640 ;
        RECT -6.590 44.660 34.560 45.800 ;
        RECT -11.190 44.000 34.560 44.660 ;
        RECT -13.060 42.570 34.560 44.000 ;
        RECT -11.790 41.910 34.560 42.570 ;
        RECT -7.190 40.770 34.560 41.910 ;
        RECT -13.060 37.930 34.560 40.770 ;
        RECT -7.190 36.790 34.560 37.930 ;
        RECT -11.790 36.130 34.560 36.790 ;
        RECT -13.060 34.700 34.560 36.130 ;
        RECT -11.190 34.040 34.560 34.700 ;
        RECT -6.590 32.900 34.560 34.040 ;
        RECT -13.060 30.060 34.560 32.900 ;
        RECT -6.590 28.920 34.560 30.060 ;
        RECT -11.190 28.260 34.560 28.920 ;
        RECT -13.060 26.830 34.560 28.260 ;
        RECT -11.790 26.170 34.560 26.830 ;
        RECT -7.190 25.030 34.560 26.170 ;
        RECT -13.060 22.190 34.560 25.030 ;
        RECT -7.190 21.050 34.560 22.190 ;
        RECT -11.790 20.390 34.560 21.050 ;
        RECT -13.060 18.960 34.560 20.390 ;
        RECT -11.190 18.300 34.560 18.960 ;
        RECT -6.590 17.160 34.560 18.300 ;
        RECT -13.060 14.320 34.560 17.160 ;
        RECT -6.590 13.180 34.560 14.320 ;
        RECT -11.190 12.520 34.560 13.180 ;
        RECT -13.060 11.090 34.560 12.520 ;
        RECT -11.790 10.430 34.560 11.090 ;
        RECT -7.190 9.290 34.560 10.430 ;
        RECT -13.060 6.450 34.560 9.290 ;
        RECT -7.190 5.310 34.560 6.450 ;
        RECT -11.790 4.650 34.560 5.310 ;
        RECT -13.060 3.220 34.560 4.650 ;
        RECT -11.190 2.560 34.560 3.220 ;
        RECT -6.590 1.420 34.560 2.560 ;
        RECT -13.060 0.630 34.560 1.420 ;
      LAYER met4 ;
        RECT -12.870 0.630 -1.630 125.290 ;
  END
END twin_rf
END LIBRARY

