# Issue 8's reported case: exs_hd__dot_oee_1 (21 sites, before issue 11 re-laid it) with GPRE as it was,
# li1 only, inside the PPRE met1 U and the fg bar: the library LEF of commit a6f0315 with GPRE's met1 pad
# taken out. OpenROAD's pin access must find no access point on GPRE (DRT-0073).
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO exs_hd__dot_oee_1
  CLASS CORE ;
  FOREIGN exs_hd__dot_oee_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN G
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.667400 ;
    PORT
      LAYER li1 ;
        RECT 8.325 0.300 8.495 2.300 ;
        RECT 7.515 1.075 8.325 1.245 ;
        RECT 7.965 0.425 8.325 0.595 ;
    END
  END G
  PIN GI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.445 5.925 1.615 ;
        RECT 5.755 1.245 5.925 1.445 ;
        RECT 5.675 1.075 6.005 1.245 ;
    END
  END GI
  PIN GJ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 7.015 1.075 7.345 1.275 ;
    END
  END GJ
  PIN GPRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.223500 ;
    PORT
      LAYER li1 ;
        RECT 4.235 1.075 4.565 1.275 ;
    END
  END GPRE
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.667400 ;
    PORT
      LAYER li1 ;
        RECT 0.805 0.300 0.975 2.300 ;
        RECT 0.975 1.075 1.785 1.245 ;
        RECT 0.975 0.425 1.235 0.595 ;
    END
  END P
  PIN PI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 2.295 1.075 2.625 1.275 ;
      LAYER met1 ;
        RECT 2.315 2.255 2.605 2.285 ;
        RECT 6.535 1.015 6.825 2.285 ;
        RECT 2.315 2.025 6.535 2.255 ;
        RECT 2.315 1.015 2.605 2.025 ;
    END
  END PI
  PIN PJ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.795 1.075 3.125 1.275 ;
    END
  END PJ
  PIN PPRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.447000 ;
    PORT
      LAYER li1 ;
        RECT 3.735 1.075 4.065 1.275 ;
      LAYER met1 ;
        RECT 3.755 1.835 4.045 1.865 ;
        RECT 4.755 1.015 5.045 1.865 ;
        RECT 3.755 1.605 4.755 1.835 ;
        RECT 3.755 1.015 4.045 1.605 ;
    END
  END PPRE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.305 ;
        RECT 0.145 -0.085 0.315 0.000 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 9.660 2.805 ;
        RECT 0.175 1.480 0.345 2.635 ;
        RECT 1.325 2.110 1.495 2.635 ;
        RECT 4.065 1.730 4.235 2.635 ;
        RECT 7.805 2.110 7.975 2.635 ;
        RECT 8.955 1.480 9.125 2.635 ;
        RECT 1.745 1.615 1.915 2.420 ;
        RECT 3.605 1.445 3.775 2.380 ;
        RECT 1.745 1.445 3.605 1.615 ;
        RECT 1.955 0.745 2.125 1.445 ;
        RECT 1.825 0.415 2.125 0.745 ;
        RECT 7.385 1.785 7.555 2.420 ;
        RECT 5.025 1.955 5.195 2.380 ;
        RECT 5.025 1.785 7.385 1.955 ;
        RECT 5.025 1.710 5.195 1.785 ;
        RECT 6.175 0.745 6.345 1.785 ;
        RECT 6.175 0.415 6.515 0.745 ;
        RECT 0.305 1.075 0.635 1.245 ;
        RECT 4.735 1.075 5.065 1.245 ;
        RECT 6.515 1.075 6.845 1.245 ;
        RECT 8.665 1.075 8.995 1.245 ;
        RECT 4.065 0.085 4.235 0.895 ;
        RECT 5.025 0.085 5.195 0.895 ;
        RECT 0.175 0.085 0.345 0.610 ;
        RECT 8.955 0.085 9.125 0.610 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 3.085 0.585 3.255 0.745 ;
        RECT 3.605 0.415 3.775 0.745 ;
        RECT 3.085 0.415 3.605 0.585 ;
        RECT 4.565 0.415 4.735 0.745 ;
        RECT 5.545 0.415 5.715 0.745 ;
        RECT 7.305 0.415 7.475 0.745 ;
      LAYER met1 ;
        RECT 8.685 1.015 8.975 2.015 ;
        RECT 7.325 1.755 8.685 1.985 ;
        RECT 0.325 1.015 0.615 1.675 ;
        RECT 0.615 1.415 1.975 1.645 ;
        RECT 4.505 0.485 7.535 0.715 ;
  END
END exs_hd__dot_oee_1
END LIBRARY
