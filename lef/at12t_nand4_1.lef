# at12t_nand4_1, written by cells/build.tcl with Magic's lef write
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO at12t_nand4_1
  CLASS CORE ;
  FOREIGN at12t_nand4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE at12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.925 1.395 2.155 1.615 ;
        RECT 1.845 1.225 2.175 1.395 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.405 1.785 1.735 1.955 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.045 1.395 1.235 1.615 ;
        RECT 0.965 1.225 1.295 1.395 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.785 0.855 1.955 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.768500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 2.340 0.995 3.620 ;
        RECT 1.705 2.340 1.875 3.620 ;
        RECT 0.825 2.170 2.615 2.340 ;
        RECT 2.445 1.020 2.615 2.170 ;
        RECT 2.145 0.330 2.615 1.020 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.385 2.580 0.555 3.995 ;
        RECT 1.265 2.580 1.435 3.995 ;
        RECT 2.145 2.580 2.315 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 1.020 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.210 2.950 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.210 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.825 0.330 0.995 1.020 ;
        RECT 1.265 0.330 1.435 1.020 ;
        RECT 1.705 0.330 1.875 1.020 ;
  END
END at12t_nand4_1
END LIBRARY

