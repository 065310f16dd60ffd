# at12t_buf_2, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_buf_2
  CLASS CORE ;
  FOREIGN at12t_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.125 0.855 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 1.265 2.310 1.435 3.550 ;
        RECT 1.265 2.140 1.695 2.310 ;
        RECT 1.525 1.390 1.695 2.140 ;
        RECT 1.265 1.220 1.695 1.390 ;
        RECT 1.265 0.330 1.435 1.220 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 0.825 2.510 0.995 3.995 ;
        RECT 1.705 2.510 1.875 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.085 0.995 1.020 ;
        RECT 1.705 0.085 1.875 1.020 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.210 2.490 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.210 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.145 2.510 0.555 3.550 ;
        RECT 0.145 1.825 0.315 2.510 ;
        RECT 1.045 1.825 1.215 1.905 ;
        RECT 0.145 1.655 1.215 1.825 ;
        RECT 0.145 1.020 0.315 1.655 ;
        RECT 1.045 1.575 1.215 1.655 ;
        RECT 0.145 0.330 0.555 1.020 ;
  END
END at12t_buf_2
END LIBRARY

