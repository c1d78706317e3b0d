VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO twin_rf
  CLASS BLOCK ;
  FOREIGN twin_rf ;
  ORIGIN 32.940 33.020 ;
  SIZE 69.785 BY 191.960 ;
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met1 ;
        RECT -32.940 138.310 -31.470 138.570 ;
    END
  END PC
  PIN TA2B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -11.070 -33.020 -10.770 4.035 ;
    END
  END TA2B
  PIN TB2A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.024000 ;
    PORT
      LAYER met2 ;
        RECT -6.560 -33.020 -6.260 4.035 ;
    END
  END TB2A
  PIN RWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 3.230 -29.980 3.570 ;
    END
  END RWL_A0
  PIN RWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 12.170 -29.980 12.510 ;
    END
  END RWL_A1
  PIN RWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 18.970 -29.980 19.310 ;
    END
  END RWL_A2
  PIN RWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 27.910 -29.980 28.250 ;
    END
  END RWL_A3
  PIN RWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 34.710 -29.980 35.050 ;
    END
  END RWL_A4
  PIN RWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 43.650 -29.980 43.990 ;
    END
  END RWL_A5
  PIN RWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 50.450 -29.980 50.790 ;
    END
  END RWL_A6
  PIN RWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 59.390 -29.980 59.730 ;
    END
  END RWL_A7
  PIN RWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 66.190 -29.980 66.530 ;
    END
  END RWL_A8
  PIN RWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 75.130 -29.980 75.470 ;
    END
  END RWL_A9
  PIN RWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 81.930 -29.980 82.270 ;
    END
  END RWL_A10
  PIN RWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 90.870 -29.980 91.210 ;
    END
  END RWL_A11
  PIN RWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 97.670 -29.980 98.010 ;
    END
  END RWL_A12
  PIN RWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 106.610 -29.980 106.950 ;
    END
  END RWL_A13
  PIN RWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 113.410 -29.980 113.750 ;
    END
  END RWL_A14
  PIN RWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 122.350 -29.980 122.690 ;
    END
  END RWL_A15
  PIN RWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 2.130 -15.570 2.470 ;
    END
  END RWL_B0
  PIN RWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 13.270 -15.570 13.610 ;
    END
  END RWL_B1
  PIN RWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 17.870 -15.570 18.210 ;
    END
  END RWL_B2
  PIN RWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 29.010 -15.570 29.350 ;
    END
  END RWL_B3
  PIN RWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 33.610 -15.570 33.950 ;
    END
  END RWL_B4
  PIN RWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 44.750 -15.570 45.090 ;
    END
  END RWL_B5
  PIN RWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 49.350 -15.570 49.690 ;
    END
  END RWL_B6
  PIN RWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 60.490 -15.570 60.830 ;
    END
  END RWL_B7
  PIN RWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 65.090 -15.570 65.430 ;
    END
  END RWL_B8
  PIN RWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 76.230 -15.570 76.570 ;
    END
  END RWL_B9
  PIN RWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 80.830 -15.570 81.170 ;
    END
  END RWL_B10
  PIN RWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 91.970 -15.570 92.310 ;
    END
  END RWL_B11
  PIN RWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 96.570 -15.570 96.910 ;
    END
  END RWL_B12
  PIN RWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 107.710 -15.570 108.050 ;
    END
  END RWL_B13
  PIN RWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 112.310 -15.570 112.650 ;
    END
  END RWL_B14
  PIN RWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 123.450 -15.570 123.790 ;
    END
  END RWL_B15
  PIN WWL_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 4.130 -25.470 4.470 ;
    END
  END WWL_A0
  PIN WWL_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 11.270 -25.470 11.610 ;
    END
  END WWL_A1
  PIN WWL_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 19.870 -25.470 20.210 ;
    END
  END WWL_A2
  PIN WWL_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 27.010 -25.470 27.350 ;
    END
  END WWL_A3
  PIN WWL_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 35.610 -25.470 35.950 ;
    END
  END WWL_A4
  PIN WWL_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 42.750 -25.470 43.090 ;
    END
  END WWL_A5
  PIN WWL_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 51.350 -25.470 51.690 ;
    END
  END WWL_A6
  PIN WWL_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 58.490 -25.470 58.830 ;
    END
  END WWL_A7
  PIN WWL_A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 67.090 -25.470 67.430 ;
    END
  END WWL_A8
  PIN WWL_A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 74.230 -25.470 74.570 ;
    END
  END WWL_A9
  PIN WWL_A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 82.830 -25.470 83.170 ;
    END
  END WWL_A10
  PIN WWL_A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 89.970 -25.470 90.310 ;
    END
  END WWL_A11
  PIN WWL_A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 98.570 -25.470 98.910 ;
    END
  END WWL_A12
  PIN WWL_A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 105.710 -25.470 106.050 ;
    END
  END WWL_A13
  PIN WWL_A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 114.310 -25.470 114.650 ;
    END
  END WWL_A14
  PIN WWL_A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 121.450 -25.470 121.790 ;
    END
  END WWL_A15
  PIN WWL_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 5.030 -20.520 5.370 ;
    END
  END WWL_B0
  PIN WWL_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 10.370 -20.520 10.710 ;
    END
  END WWL_B1
  PIN WWL_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 20.770 -20.520 21.110 ;
    END
  END WWL_B2
  PIN WWL_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 26.110 -20.520 26.450 ;
    END
  END WWL_B3
  PIN WWL_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 36.510 -20.520 36.850 ;
    END
  END WWL_B4
  PIN WWL_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 41.850 -20.520 42.190 ;
    END
  END WWL_B5
  PIN WWL_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 52.250 -20.520 52.590 ;
    END
  END WWL_B6
  PIN WWL_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 57.590 -20.520 57.930 ;
    END
  END WWL_B7
  PIN WWL_B8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 67.990 -20.520 68.330 ;
    END
  END WWL_B8
  PIN WWL_B9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 73.330 -20.520 73.670 ;
    END
  END WWL_B9
  PIN WWL_B10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 83.730 -20.520 84.070 ;
    END
  END WWL_B10
  PIN WWL_B11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 89.070 -20.520 89.410 ;
    END
  END WWL_B11
  PIN WWL_B12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 99.470 -20.520 99.810 ;
    END
  END WWL_B12
  PIN WWL_B13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 104.810 -20.520 105.150 ;
    END
  END WWL_B13
  PIN WWL_B14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 115.210 -20.520 115.550 ;
    END
  END WWL_B14
  PIN WWL_B15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT -32.940 120.550 -20.520 120.890 ;
    END
  END WWL_B15
  PIN WE_A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -32.940 151.470 -30.870 151.730 ;
    END
  END WE_A
  PIN WE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.032000 ;
    PORT
      LAYER met1 ;
        RECT -32.940 -25.810 -30.870 -25.550 ;
    END
  END WE_B
  PIN DIN_A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 1.140 155.590 1.420 158.940 ;
    END
  END DIN_A0
  PIN DIN_A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 7.220 155.590 7.500 158.940 ;
    END
  END DIN_A1
  PIN DIN_A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 9.780 155.590 10.060 158.940 ;
    END
  END DIN_A2
  PIN DIN_A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 15.860 155.590 16.140 158.940 ;
    END
  END DIN_A3
  PIN DIN_A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 18.420 155.590 18.700 158.940 ;
    END
  END DIN_A4
  PIN DIN_A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 24.500 155.590 24.780 158.940 ;
    END
  END DIN_A5
  PIN DIN_A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 27.060 155.590 27.340 158.940 ;
    END
  END DIN_A6
  PIN DIN_A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 33.140 155.590 33.420 158.940 ;
    END
  END DIN_A7
  PIN DIN_B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 2.705 -33.020 2.985 -29.670 ;
    END
  END DIN_B0
  PIN DIN_B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 5.655 -33.020 5.935 -29.670 ;
    END
  END DIN_B1
  PIN DIN_B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 11.345 -33.020 11.625 -29.670 ;
    END
  END DIN_B2
  PIN DIN_B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 14.295 -33.020 14.575 -29.670 ;
    END
  END DIN_B3
  PIN DIN_B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 19.985 -33.020 20.265 -29.670 ;
    END
  END DIN_B4
  PIN DIN_B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 22.935 -33.020 23.215 -29.670 ;
    END
  END DIN_B5
  PIN DIN_B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 28.625 -33.020 28.905 -29.670 ;
    END
  END DIN_B6
  PIN DIN_B7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER met2 ;
        RECT 31.575 -33.020 31.855 -29.670 ;
    END
  END DIN_B7
  PIN DOUT_A0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 0.720 144.990 1.000 158.940 ;
    END
  END DOUT_A0
  PIN DOUT_A1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 7.640 144.990 7.920 158.940 ;
    END
  END DOUT_A1
  PIN DOUT_A2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 9.360 144.990 9.640 158.940 ;
    END
  END DOUT_A2
  PIN DOUT_A3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 16.280 144.990 16.560 158.940 ;
    END
  END DOUT_A3
  PIN DOUT_A4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 18.000 144.990 18.280 158.940 ;
    END
  END DOUT_A4
  PIN DOUT_A5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 24.920 144.990 25.200 158.940 ;
    END
  END DOUT_A5
  PIN DOUT_A6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 26.640 144.990 26.920 158.940 ;
    END
  END DOUT_A6
  PIN DOUT_A7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 33.560 144.990 33.840 158.940 ;
    END
  END DOUT_A7
  PIN DOUT_B0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 3.125 -33.020 3.405 -19.070 ;
    END
  END DOUT_B0
  PIN DOUT_B1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 5.235 -33.020 5.515 -19.070 ;
    END
  END DOUT_B1
  PIN DOUT_B2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 11.765 -33.020 12.045 -19.070 ;
    END
  END DOUT_B2
  PIN DOUT_B3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 13.875 -33.020 14.155 -19.070 ;
    END
  END DOUT_B3
  PIN DOUT_B4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 20.405 -33.020 20.685 -19.070 ;
    END
  END DOUT_B4
  PIN DOUT_B5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 22.515 -33.020 22.795 -19.070 ;
    END
  END DOUT_B5
  PIN DOUT_B6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 29.045 -33.020 29.325 -19.070 ;
    END
  END DOUT_B6
  PIN DOUT_B7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    ANTENNADIFFAREA 0.487200 ;
    PORT
      LAYER met2 ;
        RECT 31.155 -33.020 31.435 -19.070 ;
    END
  END DOUT_B7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -32.090 -33.020 -31.790 -32.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -32.690 -33.020 -32.390 -28.660 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT -30.320 -32.420 36.845 158.340 ;
      LAYER li1 ;
        RECT -30.140 -32.240 36.130 158.160 ;
      LAYER met1 ;
        RECT -32.940 152.010 34.760 158.160 ;
        RECT -30.590 151.190 34.760 152.010 ;
        RECT -32.940 138.850 34.760 151.190 ;
        RECT -31.190 138.030 34.760 138.850 ;
        RECT -32.940 -25.270 34.760 138.030 ;
        RECT -30.590 -26.090 34.760 -25.270 ;
        RECT -32.940 -32.240 34.760 -26.090 ;
      LAYER met2 ;
        RECT -32.690 144.710 0.440 158.940 ;
        RECT 1.700 155.310 6.940 158.940 ;
        RECT 1.280 144.710 7.360 155.310 ;
        RECT 8.200 144.710 9.080 158.940 ;
        RECT 10.340 155.310 15.580 158.940 ;
        RECT 9.920 144.710 16.000 155.310 ;
        RECT 16.840 144.710 17.720 158.940 ;
        RECT 18.980 155.310 24.220 158.940 ;
        RECT 18.560 144.710 24.640 155.310 ;
        RECT 25.480 144.710 26.360 158.940 ;
        RECT 27.620 155.310 32.860 158.940 ;
        RECT 27.200 144.710 33.280 155.310 ;
        RECT 34.120 144.710 34.440 158.940 ;
        RECT -32.690 4.315 34.440 144.710 ;
        RECT -32.690 -28.380 -11.350 4.315 ;
        RECT -32.110 -31.920 -11.350 -28.380 ;
        RECT -31.510 -32.200 -11.350 -31.920 ;
        RECT -10.490 -32.200 -6.840 4.315 ;
        RECT -5.980 -18.790 34.440 4.315 ;
        RECT -5.980 -29.390 2.845 -18.790 ;
        RECT -5.980 -32.200 2.425 -29.390 ;
        RECT 3.685 -32.200 4.955 -18.790 ;
        RECT 5.795 -29.390 11.485 -18.790 ;
        RECT 6.215 -32.200 11.065 -29.390 ;
        RECT 12.325 -32.200 13.595 -18.790 ;
        RECT 14.435 -29.390 20.125 -18.790 ;
        RECT 14.855 -32.200 19.705 -29.390 ;
        RECT 20.965 -32.200 22.235 -18.790 ;
        RECT 23.075 -29.390 28.765 -18.790 ;
        RECT 23.495 -32.200 28.345 -29.390 ;
        RECT 29.605 -32.200 30.875 -18.790 ;
        RECT 31.715 -29.390 34.440 -18.790 ;
        RECT 32.135 -32.200 34.440 -29.390 ;
      LAYER met3 ;
        RECT -29.980 124.190 34.560 125.290 ;
        RECT -15.170 123.050 34.560 124.190 ;
        RECT -29.580 122.190 34.560 123.050 ;
        RECT -25.070 121.290 34.560 122.190 ;
        RECT -20.120 120.150 34.560 121.290 ;
        RECT -29.980 115.950 34.560 120.150 ;
        RECT -20.120 114.810 34.560 115.950 ;
        RECT -25.070 113.910 34.560 114.810 ;
        RECT -29.580 113.050 34.560 113.910 ;
        RECT -15.170 111.910 34.560 113.050 ;
        RECT -29.980 108.450 34.560 111.910 ;
        RECT -15.170 107.310 34.560 108.450 ;
        RECT -29.580 106.450 34.560 107.310 ;
        RECT -25.070 105.550 34.560 106.450 ;
        RECT -20.120 104.410 34.560 105.550 ;
        RECT -29.980 100.210 34.560 104.410 ;
        RECT -20.120 99.070 34.560 100.210 ;
        RECT -25.070 98.170 34.560 99.070 ;
        RECT -29.580 97.310 34.560 98.170 ;
        RECT -15.170 96.170 34.560 97.310 ;
        RECT -29.980 92.710 34.560 96.170 ;
        RECT -15.170 91.570 34.560 92.710 ;
        RECT -29.580 90.710 34.560 91.570 ;
        RECT -25.070 89.810 34.560 90.710 ;
        RECT -20.120 88.670 34.560 89.810 ;
        RECT -29.980 84.470 34.560 88.670 ;
        RECT -20.120 83.330 34.560 84.470 ;
        RECT -25.070 82.430 34.560 83.330 ;
        RECT -29.580 81.570 34.560 82.430 ;
        RECT -15.170 80.430 34.560 81.570 ;
        RECT -29.980 76.970 34.560 80.430 ;
        RECT -15.170 75.830 34.560 76.970 ;
        RECT -29.580 74.970 34.560 75.830 ;
        RECT -25.070 74.070 34.560 74.970 ;
        RECT -20.120 72.930 34.560 74.070 ;
        RECT -29.980 68.730 34.560 72.930 ;
        RECT -20.120 67.590 34.560 68.730 ;
        RECT -25.070 66.690 34.560 67.590 ;
        RECT -29.580 65.830 34.560 66.690 ;
        RECT -15.170 64.690 34.560 65.830 ;
        RECT -29.980 61.230 34.560 64.690 ;
        RECT -15.170 60.090 34.560 61.230 ;
        RECT -29.580 59.230 34.560 60.090 ;
        RECT -25.070 58.330 34.560 59.230 ;
        RECT -20.120 57.190 34.560 58.330 ;
        RECT -29.980 52.990 34.560 57.190 ;
        RECT -20.120 51.850 34.560 52.990 ;
        RECT -25.070 50.950 34.560 51.850 ;
        RECT -29.580 50.090 34.560 50.950 ;
        RECT -15.170 48.950 34.560 50.090 ;
        RECT -29.980 45.490 34.560 48.950 ;
        RECT -15.170 44.350 34.560 45.490 ;
        RECT -29.580 43.490 34.560 44.350 ;
        RECT -25.070 42.590 34.560 43.490 ;
        RECT -20.120 41.450 34.560 42.590 ;
        RECT -29.980 37.250 34.560 41.450 ;
        RECT -20.120 36.110 34.560 37.250 ;
        RECT -25.070 35.210 34.560 36.110 ;
        RECT -29.580 34.350 34.560 35.210 ;
        RECT -15.170 33.210 34.560 34.350 ;
        RECT -29.980 29.750 34.560 33.210 ;
        RECT -15.170 28.610 34.560 29.750 ;
        RECT -29.580 27.750 34.560 28.610 ;
        RECT -25.070 26.850 34.560 27.750 ;
        RECT -20.120 25.710 34.560 26.850 ;
        RECT -29.980 21.510 34.560 25.710 ;
        RECT -20.120 20.370 34.560 21.510 ;
        RECT -25.070 19.470 34.560 20.370 ;
        RECT -29.580 18.610 34.560 19.470 ;
        RECT -15.170 17.470 34.560 18.610 ;
        RECT -29.980 14.010 34.560 17.470 ;
        RECT -15.170 12.870 34.560 14.010 ;
        RECT -29.580 12.010 34.560 12.870 ;
        RECT -25.070 11.110 34.560 12.010 ;
        RECT -20.120 9.970 34.560 11.110 ;
        RECT -29.980 5.770 34.560 9.970 ;
        RECT -20.120 4.630 34.560 5.770 ;
        RECT -25.070 3.730 34.560 4.630 ;
        RECT -29.580 2.870 34.560 3.730 ;
        RECT -15.170 1.730 34.560 2.870 ;
        RECT -29.980 0.630 34.560 1.730 ;
      LAYER met4 ;
        RECT -26.500 0.630 -1.630 125.290 ;
  END
END twin_rf
END LIBRARY

