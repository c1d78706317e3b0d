VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twin_rf
  CLASS BLOCK ;
  FOREIGN twin_rf ;
  ORIGIN 18.070 25.200 ;
  SIZE 54.915 BY 176.320 ;
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met1 ;
        RECT -18.070 135.350 -16.850 135.610 ;
    END
  END PC
  PIN TA2B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -15.920 -25.200 -15.620 5.165 ;
    END
  END TA2B
  PIN TB2A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -15.320 -25.200 -15.020 2.445 ;
    END
  END TB2A
  PIN RWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 2.480 -11.150 2.820 ;
    END
  END RWL_A0
  PIN RWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 12.920 -11.150 13.260 ;
    END
  END RWL_A1
  PIN RWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 18.220 -11.150 18.560 ;
    END
  END RWL_A2
  PIN RWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 28.660 -11.150 29.000 ;
    END
  END RWL_A3
  PIN RWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 33.960 -11.150 34.300 ;
    END
  END RWL_A4
  PIN RWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 44.400 -11.150 44.740 ;
    END
  END RWL_A5
  PIN RWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 49.700 -11.150 50.040 ;
    END
  END RWL_A6
  PIN RWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 60.140 -11.150 60.480 ;
    END
  END RWL_A7
  PIN RWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 65.440 -11.150 65.780 ;
    END
  END RWL_A8
  PIN RWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 75.880 -11.150 76.220 ;
    END
  END RWL_A9
  PIN RWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 81.180 -11.150 81.520 ;
    END
  END RWL_A10
  PIN RWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 91.620 -11.150 91.960 ;
    END
  END RWL_A11
  PIN RWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 96.920 -11.150 97.260 ;
    END
  END RWL_A12
  PIN RWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 107.360 -11.150 107.700 ;
    END
  END RWL_A13
  PIN RWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 112.660 -11.150 113.000 ;
    END
  END RWL_A14
  PIN RWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 123.100 -11.150 123.440 ;
    END
  END RWL_A15
  PIN RWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 5.050 -11.750 5.390 ;
    END
  END RWL_B0
  PIN RWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 10.350 -11.750 10.690 ;
    END
  END RWL_B1
  PIN RWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 20.790 -11.750 21.130 ;
    END
  END RWL_B2
  PIN RWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 26.090 -11.750 26.430 ;
    END
  END RWL_B3
  PIN RWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 36.530 -11.750 36.870 ;
    END
  END RWL_B4
  PIN RWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 41.830 -11.750 42.170 ;
    END
  END RWL_B5
  PIN RWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 52.270 -11.750 52.610 ;
    END
  END RWL_B6
  PIN RWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 57.570 -11.750 57.910 ;
    END
  END RWL_B7
  PIN RWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 68.010 -11.750 68.350 ;
    END
  END RWL_B8
  PIN RWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 73.310 -11.750 73.650 ;
    END
  END RWL_B9
  PIN RWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 83.750 -11.750 84.090 ;
    END
  END RWL_B10
  PIN RWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 89.050 -11.750 89.390 ;
    END
  END RWL_B11
  PIN RWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 99.490 -11.750 99.830 ;
    END
  END RWL_B12
  PIN RWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 104.790 -11.750 105.130 ;
    END
  END RWL_B13
  PIN RWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 115.230 -11.750 115.570 ;
    END
  END RWL_B14
  PIN RWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 120.530 -11.750 120.870 ;
    END
  END RWL_B15
  PIN WWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 1.820 -6.990 2.160 ;
    END
  END WWL_A0
  PIN WWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 13.580 -6.990 13.920 ;
    END
  END WWL_A1
  PIN WWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 17.560 -6.990 17.900 ;
    END
  END WWL_A2
  PIN WWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 29.320 -6.990 29.660 ;
    END
  END WWL_A3
  PIN WWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 33.300 -6.990 33.640 ;
    END
  END WWL_A4
  PIN WWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 45.060 -6.990 45.400 ;
    END
  END WWL_A5
  PIN WWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 49.040 -6.990 49.380 ;
    END
  END WWL_A6
  PIN WWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 60.800 -6.990 61.140 ;
    END
  END WWL_A7
  PIN WWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 64.780 -6.990 65.120 ;
    END
  END WWL_A8
  PIN WWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 76.540 -6.990 76.880 ;
    END
  END WWL_A9
  PIN WWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 80.520 -6.990 80.860 ;
    END
  END WWL_A10
  PIN WWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 92.280 -6.990 92.620 ;
    END
  END WWL_A11
  PIN WWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 96.260 -6.990 96.600 ;
    END
  END WWL_A12
  PIN WWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 108.020 -6.990 108.360 ;
    END
  END WWL_A13
  PIN WWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 112.000 -6.990 112.340 ;
    END
  END WWL_A14
  PIN WWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 123.760 -6.990 124.100 ;
    END
  END WWL_A15
  PIN WWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 5.710 -7.590 6.050 ;
    END
  END WWL_B0
  PIN WWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 9.690 -7.590 10.030 ;
    END
  END WWL_B1
  PIN WWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 21.450 -7.590 21.790 ;
    END
  END WWL_B2
  PIN WWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 25.430 -7.590 25.770 ;
    END
  END WWL_B3
  PIN WWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 37.190 -7.590 37.530 ;
    END
  END WWL_B4
  PIN WWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 41.170 -7.590 41.510 ;
    END
  END WWL_B5
  PIN WWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 52.930 -7.590 53.270 ;
    END
  END WWL_B6
  PIN WWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 56.910 -7.590 57.250 ;
    END
  END WWL_B7
  PIN WWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 68.670 -7.590 69.010 ;
    END
  END WWL_B8
  PIN WWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 72.650 -7.590 72.990 ;
    END
  END WWL_B9
  PIN WWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 84.410 -7.590 84.750 ;
    END
  END WWL_B10
  PIN WWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 88.390 -7.590 88.730 ;
    END
  END WWL_B11
  PIN WWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 100.150 -7.590 100.490 ;
    END
  END WWL_B12
  PIN WWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 104.130 -7.590 104.470 ;
    END
  END WWL_B13
  PIN WWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 115.890 -7.590 116.230 ;
    END
  END WWL_B14
  PIN WWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -18.070 119.870 -7.590 120.210 ;
    END
  END WWL_B15
  PIN WE_A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -18.070 145.470 -16.350 145.730 ;
    END
  END WE_A
  PIN WE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -18.070 -19.810 -16.350 -19.550 ;
    END
  END WE_B
  PIN DIN_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 1.140 149.590 1.420 151.120 ;
    END
  END DIN_A0
  PIN DIN_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 7.220 149.590 7.500 151.120 ;
    END
  END DIN_A1
  PIN DIN_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 9.780 149.590 10.060 151.120 ;
    END
  END DIN_A2
  PIN DIN_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 15.860 149.590 16.140 151.120 ;
    END
  END DIN_A3
  PIN DIN_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 18.420 149.590 18.700 151.120 ;
    END
  END DIN_A4
  PIN DIN_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 24.500 149.590 24.780 151.120 ;
    END
  END DIN_A5
  PIN DIN_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 27.060 149.590 27.340 151.120 ;
    END
  END DIN_A6
  PIN DIN_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 33.140 149.590 33.420 151.120 ;
    END
  END DIN_A7
  PIN DIN_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 2.705 -25.200 2.985 -23.670 ;
    END
  END DIN_B0
  PIN DIN_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 5.655 -25.200 5.935 -23.670 ;
    END
  END DIN_B1
  PIN DIN_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 11.345 -25.200 11.625 -23.670 ;
    END
  END DIN_B2
  PIN DIN_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 14.295 -25.200 14.575 -23.670 ;
    END
  END DIN_B3
  PIN DIN_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 19.985 -25.200 20.265 -23.670 ;
    END
  END DIN_B4
  PIN DIN_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 22.935 -25.200 23.215 -23.670 ;
    END
  END DIN_B5
  PIN DIN_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 28.625 -25.200 28.905 -23.670 ;
    END
  END DIN_B6
  PIN DIN_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 31.575 -25.200 31.855 -23.670 ;
    END
  END DIN_B7
  PIN DOUT_A0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 0.720 141.310 1.000 151.120 ;
    END
  END DOUT_A0
  PIN DOUT_A1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 7.640 141.310 7.920 151.120 ;
    END
  END DOUT_A1
  PIN DOUT_A2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 9.360 141.310 9.640 151.120 ;
    END
  END DOUT_A2
  PIN DOUT_A3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 16.280 141.310 16.560 151.120 ;
    END
  END DOUT_A3
  PIN DOUT_A4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 18.000 141.310 18.280 151.120 ;
    END
  END DOUT_A4
  PIN DOUT_A5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 24.920 141.310 25.200 151.120 ;
    END
  END DOUT_A5
  PIN DOUT_A6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 26.640 141.310 26.920 151.120 ;
    END
  END DOUT_A6
  PIN DOUT_A7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 33.560 141.310 33.840 151.120 ;
    END
  END DOUT_A7
  PIN DOUT_B0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 3.125 -25.200 3.405 -15.390 ;
    END
  END DOUT_B0
  PIN DOUT_B1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 5.235 -25.200 5.515 -15.390 ;
    END
  END DOUT_B1
  PIN DOUT_B2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 11.765 -25.200 12.045 -15.390 ;
    END
  END DOUT_B2
  PIN DOUT_B3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 13.875 -25.200 14.155 -15.390 ;
    END
  END DOUT_B3
  PIN DOUT_B4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 20.405 -25.200 20.685 -15.390 ;
    END
  END DOUT_B4
  PIN DOUT_B5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 22.515 -25.200 22.795 -15.390 ;
    END
  END DOUT_B5
  PIN DOUT_B6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 29.045 -25.200 29.325 -15.390 ;
    END
  END DOUT_B6
  PIN DOUT_B7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 31.155 -25.200 31.435 -15.390 ;
    END
  END DOUT_B7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -17.370 -25.200 -17.070 -21.140 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -17.870 -25.200 -17.570 -24.680 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT -16.250 -22.500 36.845 148.420 ;
      LAYER li1 ;
        RECT -16.070 -24.720 36.130 150.640 ;
      LAYER met1 ;
        RECT -18.070 146.010 34.760 150.640 ;
        RECT -16.070 145.190 34.760 146.010 ;
        RECT -18.070 135.890 34.760 145.190 ;
        RECT -16.570 135.070 34.760 135.890 ;
        RECT -18.070 -19.270 34.760 135.070 ;
        RECT -16.070 -20.090 34.760 -19.270 ;
        RECT -18.070 -24.720 34.760 -20.090 ;
      LAYER met2 ;
        RECT -17.870 141.030 0.440 151.120 ;
        RECT 1.700 149.310 6.940 151.120 ;
        RECT 1.280 141.030 7.360 149.310 ;
        RECT 8.200 141.030 9.080 151.120 ;
        RECT 10.340 149.310 15.580 151.120 ;
        RECT 9.920 141.030 16.000 149.310 ;
        RECT 16.840 141.030 17.720 151.120 ;
        RECT 18.980 149.310 24.220 151.120 ;
        RECT 18.560 141.030 24.640 149.310 ;
        RECT 25.480 141.030 26.360 151.120 ;
        RECT 27.620 149.310 32.860 151.120 ;
        RECT 27.200 141.030 33.280 149.310 ;
        RECT 34.120 141.030 34.440 151.120 ;
        RECT -17.870 5.445 34.440 141.030 ;
        RECT -17.870 -20.860 -16.200 5.445 ;
        RECT -15.340 2.725 34.440 5.445 ;
        RECT -17.870 -24.400 -17.650 -20.860 ;
        RECT -16.790 -24.680 -16.200 -20.860 ;
        RECT -14.740 -15.110 34.440 2.725 ;
        RECT -14.740 -23.390 2.845 -15.110 ;
        RECT -14.740 -24.680 2.425 -23.390 ;
        RECT 3.685 -24.680 4.955 -15.110 ;
        RECT 5.795 -23.390 11.485 -15.110 ;
        RECT 6.215 -24.680 11.065 -23.390 ;
        RECT 12.325 -24.680 13.595 -15.110 ;
        RECT 14.435 -23.390 20.125 -15.110 ;
        RECT 14.855 -24.680 19.705 -23.390 ;
        RECT 20.965 -24.680 22.235 -15.110 ;
        RECT 23.075 -23.390 28.765 -15.110 ;
        RECT 23.495 -24.680 28.345 -23.390 ;
        RECT 29.605 -24.680 30.875 -15.110 ;
        RECT 31.715 -23.390 34.440 -15.110 ;
        RECT 32.135 -24.680 34.440 -23.390 ;
      LAYER met3 ;
        RECT -12.620 124.500 34.560 125.290 ;
        RECT -6.590 123.360 34.560 124.500 ;
        RECT -10.750 122.700 34.560 123.360 ;
        RECT -12.620 121.270 34.560 122.700 ;
        RECT -11.350 120.610 34.560 121.270 ;
        RECT -7.190 119.470 34.560 120.610 ;
        RECT -12.620 116.630 34.560 119.470 ;
        RECT -7.190 115.490 34.560 116.630 ;
        RECT -11.350 114.830 34.560 115.490 ;
        RECT -12.620 113.400 34.560 114.830 ;
        RECT -10.750 112.740 34.560 113.400 ;
        RECT -6.590 111.600 34.560 112.740 ;
        RECT -12.620 108.760 34.560 111.600 ;
        RECT -6.590 107.620 34.560 108.760 ;
        RECT -10.750 106.960 34.560 107.620 ;
        RECT -12.620 105.530 34.560 106.960 ;
        RECT -11.350 104.870 34.560 105.530 ;
        RECT -7.190 103.730 34.560 104.870 ;
        RECT -12.620 100.890 34.560 103.730 ;
        RECT -7.190 99.750 34.560 100.890 ;
        RECT -11.350 99.090 34.560 99.750 ;
        RECT -12.620 97.660 34.560 99.090 ;
        RECT -10.750 97.000 34.560 97.660 ;
        RECT -6.590 95.860 34.560 97.000 ;
        RECT -12.620 93.020 34.560 95.860 ;
        RECT -6.590 91.880 34.560 93.020 ;
        RECT -10.750 91.220 34.560 91.880 ;
        RECT -12.620 89.790 34.560 91.220 ;
        RECT -11.350 89.130 34.560 89.790 ;
        RECT -7.190 87.990 34.560 89.130 ;
        RECT -12.620 85.150 34.560 87.990 ;
        RECT -7.190 84.010 34.560 85.150 ;
        RECT -11.350 83.350 34.560 84.010 ;
        RECT -12.620 81.920 34.560 83.350 ;
        RECT -10.750 81.260 34.560 81.920 ;
        RECT -6.590 80.120 34.560 81.260 ;
        RECT -12.620 77.280 34.560 80.120 ;
        RECT -6.590 76.140 34.560 77.280 ;
        RECT -10.750 75.480 34.560 76.140 ;
        RECT -12.620 74.050 34.560 75.480 ;
        RECT -11.350 73.390 34.560 74.050 ;
        RECT -7.190 72.250 34.560 73.390 ;
        RECT -12.620 69.410 34.560 72.250 ;
        RECT -7.190 68.270 34.560 69.410 ;
        RECT -11.350 67.610 34.560 68.270 ;
        RECT -12.620 66.180 34.560 67.610 ;
        RECT -10.750 65.520 34.560 66.180 ;
        RECT -6.590 64.380 34.560 65.520 ;
        RECT -12.620 61.540 34.560 64.380 ;
        RECT -6.590 60.400 34.560 61.540 ;
        RECT -10.750 59.740 34.560 60.400 ;
        RECT -12.620 58.310 34.560 59.740 ;
        RECT -11.350 57.650 34.560 58.310 ;
        RECT -7.190 56.510 34.560 57.650 ;
        RECT -12.620 53.670 34.560 56.510 ;
        RECT -7.190 52.530 34.560 53.670 ;
        RECT -11.350 51.870 34.560 52.530 ;
        RECT -12.620 50.440 34.560 51.870 ;
        RECT -10.750 49.780 34.560 50.440 ;
        RECT -6.590 48.640 34.560 49.780 ;
        RECT -12.620 45.800 34.560 48.640 ;
        RECT -6.590 44.660 34.560 45.800 ;
        RECT -10.750 44.000 34.560 44.660 ;
        RECT -12.620 42.570 34.560 44.000 ;
        RECT -11.350 41.910 34.560 42.570 ;
        RECT -7.190 40.770 34.560 41.910 ;
        RECT -12.620 37.930 34.560 40.770 ;
        RECT -7.190 36.790 34.560 37.930 ;
        RECT -11.350 36.130 34.560 36.790 ;
        RECT -12.620 34.700 34.560 36.130 ;
        RECT -10.750 34.040 34.560 34.700 ;
        RECT -6.590 32.900 34.560 34.040 ;
        RECT -12.620 30.060 34.560 32.900 ;
        RECT -6.590 28.920 34.560 30.060 ;
        RECT -10.750 28.260 34.560 28.920 ;
        RECT -12.620 26.830 34.560 28.260 ;
        RECT -11.350 26.170 34.560 26.830 ;
        RECT -7.190 25.030 34.560 26.170 ;
        RECT -12.620 22.190 34.560 25.030 ;
        RECT -7.190 21.050 34.560 22.190 ;
        RECT -11.350 20.390 34.560 21.050 ;
        RECT -12.620 18.960 34.560 20.390 ;
        RECT -10.750 18.300 34.560 18.960 ;
        RECT -6.590 17.160 34.560 18.300 ;
        RECT -12.620 14.320 34.560 17.160 ;
        RECT -6.590 13.180 34.560 14.320 ;
        RECT -10.750 12.520 34.560 13.180 ;
        RECT -12.620 11.090 34.560 12.520 ;
        RECT -11.350 10.430 34.560 11.090 ;
        RECT -7.190 9.290 34.560 10.430 ;
        RECT -12.620 6.450 34.560 9.290 ;
        RECT -7.190 5.310 34.560 6.450 ;
        RECT -11.350 4.650 34.560 5.310 ;
        RECT -12.620 3.220 34.560 4.650 ;
        RECT -10.750 2.560 34.560 3.220 ;
        RECT -6.590 1.420 34.560 2.560 ;
        RECT -12.620 0.630 34.560 1.420 ;
      LAYER met4 ;
        RECT -12.430 0.630 -1.630 125.290 ;
  END
END twin_rf
END LIBRARY

