# at12t_dlyr_m, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_dlyr_m
  CLASS CORE ;
  FOREIGN at12t_dlyr_m ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.065000 ;
    PORT
      LAYER li1 ;
        RECT 11.585 3.505 11.915 3.675 ;
        RECT 11.665 3.480 11.835 3.505 ;
        RECT 4.205 2.125 4.535 2.295 ;
        RECT 12.215 1.990 12.545 2.160 ;
      LAYER met1 ;
        RECT 11.605 3.650 11.895 3.695 ;
        RECT 4.255 3.420 12.495 3.650 ;
        RECT 4.255 2.065 4.485 3.420 ;
        RECT 12.265 1.930 12.495 3.420 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520000 ;
    PORT
      LAYER li1 ;
        RECT 10.725 0.280 10.895 3.620 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 12.880 4.165 ;
        RECT 0.830 2.580 1.000 3.995 ;
        RECT 2.240 2.580 2.410 3.995 ;
        RECT 3.650 2.580 3.820 3.995 ;
        RECT 4.385 2.580 4.555 3.995 ;
        RECT 5.325 2.580 5.495 3.995 ;
        RECT 6.185 2.580 6.355 3.995 ;
        RECT 9.465 2.580 9.635 3.995 ;
        RECT 10.305 2.580 10.475 3.995 ;
        RECT 11.245 2.500 11.415 3.995 ;
        RECT 12.085 2.500 12.255 3.995 ;
        RECT 3.600 1.915 3.930 2.085 ;
      LAYER met1 ;
        RECT 0.000 3.840 12.880 4.320 ;
        RECT 3.650 2.115 3.880 3.840 ;
        RECT 3.620 1.885 3.910 2.115 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 4.805 0.085 4.975 1.890 ;
        RECT 6.705 0.085 6.875 0.740 ;
        RECT 10.305 0.085 10.475 1.320 ;
        RECT 12.505 0.085 12.675 1.820 ;
        RECT 0.000 -0.085 12.880 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.210 13.070 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.880 2.210 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.820 3.270 1.990 3.730 ;
        RECT 3.230 3.270 3.400 3.730 ;
        RECT 0.410 0.350 0.580 3.040 ;
        RECT 1.820 1.230 1.990 3.040 ;
        RECT 3.230 1.640 3.400 3.040 ;
        RECT 4.805 2.285 4.975 3.620 ;
        RECT 5.755 2.580 5.925 3.620 ;
        RECT 7.125 2.285 7.295 3.620 ;
        RECT 7.545 2.580 7.715 3.620 ;
        RECT 7.965 2.285 8.135 3.620 ;
        RECT 4.805 2.115 6.355 2.285 ;
        RECT 4.385 1.640 4.555 1.890 ;
        RECT 3.230 1.470 4.555 1.640 ;
        RECT 3.230 1.230 3.400 1.470 ;
        RECT 1.820 0.350 1.990 1.000 ;
        RECT 3.230 0.350 3.400 1.000 ;
        RECT 4.385 0.850 4.555 1.470 ;
        RECT 5.325 0.350 5.495 2.115 ;
        RECT 6.185 1.670 6.355 2.115 ;
        RECT 7.125 2.115 8.425 2.285 ;
        RECT 6.765 1.670 6.935 1.750 ;
        RECT 6.185 1.500 6.935 1.670 ;
        RECT 5.755 0.350 5.925 1.390 ;
        RECT 6.185 0.350 6.355 1.500 ;
        RECT 6.765 1.420 6.935 1.500 ;
        RECT 7.125 0.280 7.295 2.115 ;
        RECT 8.605 0.350 8.775 3.620 ;
        RECT 9.035 2.285 9.205 3.620 ;
        RECT 11.665 2.500 11.835 3.290 ;
        RECT 9.035 2.115 9.500 2.285 ;
        RECT 10.305 2.035 10.475 2.365 ;
        RECT 9.035 0.350 9.205 1.890 ;
        RECT 12.085 0.280 12.255 1.820 ;
      LAYER met1 ;
        RECT 1.790 0.530 2.020 3.645 ;
        RECT 3.200 0.790 3.430 3.645 ;
        RECT 5.695 2.860 7.775 3.090 ;
        RECT 8.545 2.860 11.895 3.090 ;
        RECT 10.275 2.055 10.505 2.860 ;
        RECT 5.725 0.790 5.955 0.820 ;
        RECT 3.200 0.560 5.955 0.790 ;
        RECT 3.200 0.530 3.430 0.560 ;
        RECT 5.725 0.530 5.955 0.560 ;
        RECT 9.005 0.790 9.235 0.820 ;
        RECT 12.055 0.790 12.285 0.820 ;
        RECT 9.005 0.560 12.285 0.790 ;
        RECT 9.005 0.530 9.235 0.560 ;
        RECT 12.055 0.530 12.285 0.560 ;
  END
END at12t_dlyr_m
END LIBRARY

