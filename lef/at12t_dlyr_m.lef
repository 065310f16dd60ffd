# at12t_dlyr_m, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_dlyr_m
  CLASS CORE ;
  FOREIGN at12t_dlyr_m ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.065000 ;
    PORT
      LAYER li1 ;
        RECT 12.045 3.505 12.375 3.675 ;
        RECT 12.125 3.480 12.295 3.505 ;
        RECT 4.665 2.125 4.995 2.295 ;
        RECT 12.675 1.990 13.005 2.160 ;
      LAYER met1 ;
        RECT 12.065 3.650 12.355 3.695 ;
        RECT 4.715 3.420 12.955 3.650 ;
        RECT 4.715 2.065 4.945 3.420 ;
        RECT 12.725 1.930 12.955 3.420 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520000 ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.280 11.355 3.620 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 13.340 4.165 ;
        RECT 0.830 2.580 1.000 3.995 ;
        RECT 2.365 2.580 2.535 3.995 ;
        RECT 3.905 2.580 4.075 3.995 ;
        RECT 4.845 2.580 5.015 3.995 ;
        RECT 5.785 2.580 5.955 3.995 ;
        RECT 6.645 2.580 6.815 3.995 ;
        RECT 9.925 2.580 10.095 3.995 ;
        RECT 10.765 2.580 10.935 3.995 ;
        RECT 11.705 2.500 11.875 3.995 ;
        RECT 12.545 2.500 12.715 3.995 ;
        RECT 3.855 1.915 4.185 2.085 ;
      LAYER met1 ;
        RECT 0.000 3.840 13.340 4.320 ;
        RECT 3.905 2.115 4.135 3.840 ;
        RECT 3.875 1.885 4.165 2.115 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 5.265 0.085 5.435 1.890 ;
        RECT 7.165 0.085 7.335 0.740 ;
        RECT 10.765 0.085 10.935 1.320 ;
        RECT 12.965 0.085 13.135 1.820 ;
        RECT 0.000 -0.085 13.340 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.210 13.530 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 2.210 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.945 3.270 2.115 3.730 ;
        RECT 3.485 3.270 3.655 3.730 ;
        RECT 0.410 0.350 0.580 3.040 ;
        RECT 1.945 1.230 2.115 3.040 ;
        RECT 3.485 1.640 3.655 3.040 ;
        RECT 5.265 2.285 5.435 3.620 ;
        RECT 6.215 2.580 6.385 3.620 ;
        RECT 7.585 2.285 7.755 3.620 ;
        RECT 8.005 2.580 8.175 3.620 ;
        RECT 8.425 2.285 8.595 3.620 ;
        RECT 5.265 2.115 6.815 2.285 ;
        RECT 4.845 1.640 5.015 1.890 ;
        RECT 3.485 1.470 5.015 1.640 ;
        RECT 3.485 1.230 3.655 1.470 ;
        RECT 1.945 0.350 2.115 1.000 ;
        RECT 3.485 0.350 3.655 1.000 ;
        RECT 4.845 0.850 5.015 1.470 ;
        RECT 5.785 0.350 5.955 2.115 ;
        RECT 6.645 1.670 6.815 2.115 ;
        RECT 7.585 2.115 8.885 2.285 ;
        RECT 7.225 1.670 7.395 1.750 ;
        RECT 6.645 1.500 7.395 1.670 ;
        RECT 6.215 0.350 6.385 1.390 ;
        RECT 6.645 0.350 6.815 1.500 ;
        RECT 7.225 1.420 7.395 1.500 ;
        RECT 7.585 0.280 7.755 2.115 ;
        RECT 9.065 0.350 9.235 3.620 ;
        RECT 9.495 2.285 9.665 3.620 ;
        RECT 12.125 2.500 12.295 3.290 ;
        RECT 9.495 2.115 9.960 2.285 ;
        RECT 10.765 2.035 10.935 2.365 ;
        RECT 9.495 0.350 9.665 1.890 ;
        RECT 12.545 0.280 12.715 1.820 ;
      LAYER met1 ;
        RECT 1.915 0.530 2.145 3.645 ;
        RECT 3.455 0.790 3.685 3.645 ;
        RECT 6.155 2.860 8.235 3.090 ;
        RECT 9.005 2.860 12.355 3.090 ;
        RECT 10.735 2.055 10.965 2.860 ;
        RECT 6.185 0.790 6.415 0.820 ;
        RECT 3.455 0.560 6.415 0.790 ;
        RECT 3.455 0.530 3.685 0.560 ;
        RECT 6.185 0.530 6.415 0.560 ;
        RECT 9.465 0.790 9.695 0.820 ;
        RECT 12.515 0.790 12.745 0.820 ;
        RECT 9.465 0.560 12.745 0.790 ;
        RECT 9.465 0.530 9.695 0.560 ;
        RECT 12.515 0.530 12.745 0.560 ;
  END
END at12t_dlyr_m
END LIBRARY

