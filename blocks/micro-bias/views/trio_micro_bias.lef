# trio-ohm 0.1.0: abstract of trio_micro_bias, read from its GDS (trio_micro_bias.gds)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO trio_micro_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN trio_micro_bias 3.070 2.380 ;
  SIZE 62.720 BY 62.770 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.305 9.450 55.780 9.750 ;
    END
  END in
  PIN vc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 11.745 30.595 12.045 ;
    END
  END vc
  PIN sg
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.820 8.340 56.890 8.640 ;
    END
  END sg
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 4.620 7.830 57.400 8.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.270 15.910 3.635 16.210 ;
    END
  END vss
  PIN tn0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 56.850 48.465 57.150 ;
    END
  END tn0
  PIN tn1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 57.360 41.965 57.660 ;
    END
  END tn1
  PIN tn2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 57.870 35.465 58.170 ;
    END
  END tn2
  PIN tn3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.380 28.525 58.680 ;
    END
  END tn3
  PIN tn4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 58.890 20.265 59.190 ;
    END
  END tn4
  PIN tn5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 40.520 58.930 40.820 ;
    END
  END tn5
  PIN tn6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.120 41.030 33.745 41.330 ;
    END
  END tn6
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 62.720 62.770 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 62.720 62.770 ;
  END
END trio_micro_bias

END LIBRARY
