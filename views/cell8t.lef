VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cell8t
  CLASS BLOCK ;
  FOREIGN cell8t ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.985 BY 2.805 ;
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 1.405 0.000 1.725 2.805 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 3.545 0.000 3.865 2.805 ;
    END
  END WBLB
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER met2 ;
        RECT 0.845 0.000 1.165 2.805 ;
    END
  END RBL
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.235 3.985 1.465 ;
    END
  END WWL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.890 3.985 2.120 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.700 1.490 6.270 3.100 ;
      LAYER met1 ;
        RECT -0.200 2.690 4.185 2.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.200 -0.115 4.185 0.115 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        RECT -1.570 2.690 1.570 2.920 ;
        RECT -0.085 -0.085 0.085 2.690 ;
        RECT 1.940 2.090 2.110 2.590 ;
        RECT 2.550 2.260 2.720 2.890 ;
        RECT 3.660 2.690 4.310 2.920 ;
        RECT 0.255 0.940 0.425 1.515 ;
        RECT 0.745 1.185 0.915 2.090 ;
        RECT 1.940 1.920 2.960 2.090 ;
        RECT 1.580 1.185 1.750 1.515 ;
        RECT 1.940 0.940 2.110 1.920 ;
        RECT 0.255 0.770 2.110 0.940 ;
        RECT 2.310 0.940 2.480 1.515 ;
        RECT 2.790 1.185 2.960 1.920 ;
        RECT 3.160 0.940 3.330 2.590 ;
        RECT 3.520 1.185 3.690 1.515 ;
        RECT 2.310 0.770 3.330 0.940 ;
        RECT 0.920 0.215 1.090 0.600 ;
        RECT 1.480 0.215 1.650 0.600 ;
        RECT 1.940 0.215 2.110 0.770 ;
        RECT 2.550 -0.085 2.720 0.545 ;
        RECT 3.160 0.215 3.330 0.770 ;
        RECT 3.620 0.215 3.790 0.600 ;
      LAYER met1 ;
        RECT 0.845 0.355 1.165 0.675 ;
        RECT 1.405 0.355 1.725 0.675 ;
        RECT 3.545 0.355 3.865 0.675 ;
  END
END cell8t
END LIBRARY

