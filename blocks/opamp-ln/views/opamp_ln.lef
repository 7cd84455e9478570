# trio-ohm 0.1.0: abstract of opamp_ln, read from its GDS (opamp_ln.gds)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp_ln
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp_ln -0.000 -0.000 ;
  SIZE 161.890 BY 141.385 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.270 2.030 14.570 82.330 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.700 2.540 11.000 82.840 ;
    END
  END inn
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.740 40.140 64.040 136.805 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 5.090 112.460 5.390 133.745 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 66.800 30.275 67.100 122.315 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 161.890 141.385 ;
    LAYER TopMetal2 ;
      RECT 0.000 0.000 161.890 141.385 ;
  END
END opamp_ln

END LIBRARY
