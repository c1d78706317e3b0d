VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cell8t
  CLASS BLOCK ;
  FOREIGN cell8t_bit ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.095 BY 1.060 ;
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER met2 ;
        RECT 0.425 0.160 0.565 1.260 ;
        RECT 0.365 -0.160 0.625 0.160 ;
        RECT 0.425 -0.200 0.565 -0.160 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER met2 ;
        RECT 5.020 1.220 5.160 1.260 ;
        RECT 4.960 0.900 5.220 1.220 ;
        RECT 5.020 -0.200 5.160 0.900 ;
    END
  END WBLB
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER met2 ;
        RECT 6.330 1.220 6.470 1.260 ;
        RECT 6.270 0.900 6.530 1.220 ;
        RECT 6.330 -0.200 6.470 0.900 ;
    END
  END RBL
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT -0.145 0.790 0.145 0.835 ;
        RECT 4.250 0.790 4.540 0.935 ;
        RECT -0.200 0.650 7.295 0.790 ;
        RECT -0.145 0.605 0.145 0.650 ;
    END
  END WWL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 6.950 0.410 7.240 0.455 ;
        RECT -0.200 0.270 7.295 0.410 ;
        RECT 6.950 0.225 7.240 0.270 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.015 1.220 2.155 1.260 ;
        RECT 1.955 0.900 2.215 1.220 ;
        RECT 2.015 0.160 2.155 0.900 ;
        RECT 1.955 -0.160 2.215 0.160 ;
        RECT 2.015 -0.200 2.155 -0.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 5.675 0.160 5.815 1.260 ;
        RECT 5.615 -0.160 5.875 0.160 ;
        RECT 5.675 -0.200 5.815 -0.160 ;
    END
  END VSS
  OBS
      LAYER nwell ;
        RECT 1.455 -0.325 4.255 1.385 ;
      LAYER li1 ;
        RECT 0.730 0.975 1.060 1.145 ;
        RECT 1.920 0.975 2.250 1.145 ;
        RECT 4.925 0.975 5.255 1.145 ;
        RECT 6.235 0.975 6.565 1.145 ;
        RECT -0.085 0.325 0.085 0.805 ;
        RECT 2.690 0.735 3.710 0.905 ;
        RECT 4.230 0.735 4.560 0.905 ;
        RECT 6.930 0.735 7.260 0.905 ;
        RECT 0.530 0.495 2.250 0.665 ;
        RECT 3.540 0.565 3.710 0.735 ;
        RECT 2.000 0.325 2.170 0.495 ;
        RECT 3.460 0.395 5.255 0.565 ;
        RECT -0.165 0.155 0.165 0.325 ;
        RECT 2.000 0.155 3.020 0.325 ;
        RECT 7.010 0.255 7.180 0.735 ;
        RECT 0.330 -0.085 0.660 0.085 ;
        RECT 3.460 -0.085 3.790 0.085 ;
        RECT 4.925 -0.085 5.255 0.085 ;
        RECT 6.235 -0.085 6.565 0.085 ;
      LAYER met1 ;
        RECT 0.735 0.930 1.055 1.190 ;
        RECT 1.925 0.930 2.245 1.190 ;
        RECT 4.930 0.930 5.250 1.190 ;
        RECT 6.240 0.930 6.560 1.190 ;
        RECT 0.335 -0.130 0.655 0.130 ;
        RECT 1.925 -0.130 3.770 0.130 ;
        RECT 4.945 -0.130 6.545 0.130 ;
      LAYER met2 ;
        RECT 0.825 1.220 0.965 1.260 ;
        RECT 0.765 0.900 1.025 1.220 ;
        RECT 0.825 -0.200 0.965 0.900 ;
  END
END cell8t
END LIBRARY

