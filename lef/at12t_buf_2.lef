# at12t_buf_2, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_buf_2
  CLASS CORE ;
  FOREIGN at12t_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.235 1.955 0.405 2.035 ;
        RECT 0.145 1.785 0.405 1.955 ;
        RECT 0.235 1.705 0.405 1.785 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        RECT 1.070 2.580 1.315 3.620 ;
        RECT 1.145 1.955 1.315 2.580 ;
        RECT 1.145 1.785 1.695 1.955 ;
        RECT 1.145 1.020 1.315 1.785 ;
        RECT 1.070 0.330 1.315 1.020 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.595 2.930 0.765 3.995 ;
        RECT 1.490 2.580 1.660 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.085 0.765 0.790 ;
        RECT 1.490 0.085 1.660 1.020 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.210 2.030 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.175 2.760 0.345 3.620 ;
        RECT 0.175 2.590 0.895 2.760 ;
        RECT 0.720 2.035 0.890 2.590 ;
        RECT 0.720 1.705 0.975 2.035 ;
        RECT 0.720 1.130 0.890 1.705 ;
        RECT 0.175 0.960 0.895 1.130 ;
        RECT 0.175 0.330 0.345 0.960 ;
  END
END at12t_buf_2
END LIBRARY

