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
    ANTENNAGATEAREA 0.267500 ;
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
    ANTENNADIFFAREA 0.458500 ;
    PORT
      LAYER li1 ;
        RECT 1.055 2.580 1.325 3.620 ;
        RECT 1.155 1.955 1.325 2.580 ;
        RECT 1.155 1.785 1.695 1.955 ;
        RECT 1.155 1.020 1.325 1.785 ;
        RECT 1.055 0.330 1.325 1.020 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.615 2.580 0.785 3.995 ;
        RECT 1.495 2.580 1.665 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.085 0.785 1.020 ;
        RECT 1.495 0.085 1.665 1.020 ;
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
        RECT 0.175 2.410 0.345 3.620 ;
        RECT 0.175 2.240 0.905 2.410 ;
        RECT 0.730 2.035 0.900 2.240 ;
        RECT 0.730 1.705 0.985 2.035 ;
        RECT 0.730 1.360 0.900 1.705 ;
        RECT 0.175 1.190 0.905 1.360 ;
        RECT 0.175 0.330 0.345 1.190 ;
  END
END at12t_buf_2
END LIBRARY

