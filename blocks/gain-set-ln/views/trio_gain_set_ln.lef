# trio-ohm 0.1.0: abstract of trio_gain_set_ln, read from its GDS (trio_gain_set_ln.gds)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trio_gain_set_ln
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN trio_gain_set_ln 0.300 0.030 ;
  SIZE 108.860 BY 23.180 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.305 6.440 71.890 6.740 ;
    END
  END in
  PIN vc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 94.145 6.635 94.645 6.935 ;
    END
  END vc
  PIN sg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.555 4.485 74.020 4.785 ;
    END
  END sg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 4.610 10.330 104.550 16.310 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 70.870 3.785 ;
    END
  END vss
  PIN tn0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 102.315 20.130 102.815 20.430 ;
    END
  END tn0
  PIN tn1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 96.435 20.640 96.935 20.940 ;
    END
  END tn1
  PIN tn2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 87.555 20.640 88.055 20.940 ;
    END
  END tn2
  PIN tn3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.795 20.640 72.295 20.940 ;
    END
  END tn3
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 108.860 23.180 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 108.860 23.180 ;
  END
END trio_gain_set_ln

END LIBRARY
