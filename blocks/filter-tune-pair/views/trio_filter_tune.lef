# trio-ohm 0.1.0: abstract of trio_filter_tune, read from its GDS (trio_filter_tune.gds)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trio_filter_tune
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN trio_filter_tune 3.070 2.380 ;
  SIZE 57.890 BY 72.475 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.075 9.450 51.460 9.750 ;
    END
  END in
  PIN vc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 12.455 29.365 12.755 ;
    END
  END vc
  PIN sg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.820 8.340 52.570 8.640 ;
    END
  END sg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 4.620 7.830 53.080 8.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.270 16.705 3.635 17.005 ;
    END
  END vss
  PIN tn0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 60.065 26.845 60.365 ;
    END
  END tn0
  PIN tn1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 60.575 21.585 60.875 ;
    END
  END tn1
  PIN tn2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 61.085 16.325 61.385 ;
    END
  END tn2
  PIN tn3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 61.595 10.625 61.895 ;
    END
  END tn3
  PIN tn4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.025 49.745 58.325 ;
    END
  END tn4
  PIN tn5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.535 32.945 58.835 ;
    END
  END tn5
  PIN tn6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 44.755 54.100 45.055 ;
    END
  END tn6
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 57.890 72.475 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 57.890 72.475 ;
  END
END trio_filter_tune

END LIBRARY
