# Written for tests/test_lef.py: one input pin on li1 that holds the crossing (0.69, 1.19) but not a whole mcon on it (the mcon would stick out at the top); the met1
# OBS keeps 0.165 (> m1.2) from the via's met1 pad, but the pin is unreachable.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO exs_hd__case_1
  CLASS CORE ;
  FOREIGN exs_hd__case_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 0.940 0.860 1.240 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 1.000 0.400 1.200 2.000 ;
  END
END exs_hd__case_1
END LIBRARY
