# trio-ohm 0.1.0: abstract of trio_gain_set, read from its GDS (trio_gain_set.gds)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trio_gain_set
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN trio_gain_set 3.070 2.380 ;
  SIZE 60.350 BY 63.305 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.305 9.450 53.410 9.750 ;
    END
  END in
  PIN vc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 11.825 30.595 12.125 ;
    END
  END vc
  PIN sg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.820 8.340 54.520 8.640 ;
    END
  END sg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 4.620 7.830 55.030 8.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.270 15.990 3.635 16.290 ;
    END
  END vss
  PIN tn0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 57.385 46.695 57.685 ;
    END
  END tn0
  PIN tn1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 57.895 40.490 58.195 ;
    END
  END tn1
  PIN tn2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.405 34.285 58.705 ;
    END
  END tn2
  PIN tn3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.915 27.640 59.215 ;
    END
  END tn3
  PIN tn4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 59.425 19.675 59.725 ;
    END
  END tn4
  PIN tn5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 41.055 56.560 41.355 ;
    END
  END tn5
  PIN tn6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 41.565 31.975 41.865 ;
    END
  END tn6
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 60.350 63.305 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 60.350 63.305 ;
  END
END trio_gain_set

END LIBRARY
