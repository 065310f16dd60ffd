# at12t_nand4_1, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_nand4_1
  CLASS CORE ;
  FOREIGN at12t_nand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267500 ;
    PORT
      LAYER li1 ;
        RECT 1.695 1.955 1.865 2.035 ;
        RECT 1.525 1.785 1.865 1.955 ;
        RECT 1.695 1.705 1.865 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.395 1.360 1.615 ;
        RECT 1.065 1.225 1.525 1.395 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 1.085 1.955 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.395 0.480 1.615 ;
        RECT 0.145 1.225 0.645 1.395 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.715500 ;
    PORT
      LAYER li1 ;
        RECT 0.615 2.410 0.785 3.620 ;
        RECT 1.495 2.410 1.665 3.620 ;
        RECT 0.615 2.240 2.205 2.410 ;
        RECT 2.035 1.535 2.205 2.240 ;
        RECT 1.985 1.365 2.205 1.535 ;
        RECT 1.985 1.020 2.155 1.365 ;
        RECT 1.935 0.330 2.155 1.020 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 0.175 2.580 0.345 3.995 ;
        RECT 1.055 2.580 1.225 3.995 ;
        RECT 1.935 2.580 2.105 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.020 ;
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
        RECT 0.615 0.330 0.785 1.020 ;
        RECT 1.055 0.330 1.225 1.020 ;
        RECT 1.495 0.330 1.665 1.020 ;
  END
END at12t_nand4_1
END LIBRARY

