VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_ntap
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN guard_ring_ntap 0.000 0.000 ;
  SIZE 12.620 BY 12.620 ;
  SYMMETRY X Y ;
  PIN vcc
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 5.310 0.310 7.310 1.310 ;
    END
  END vcc
  OBS
    LAYER Metal1 ;
      POLYGON 0.310 0.310 0.310 12.310 12.310 12.310 12.310 0.310 7.310 0.310 7.310 1.310 11.310 1.310 11.310 11.310 1.310 11.310 1.310 1.310 5.310 1.310 5.310 0.310 ;
  END
END guard_ring_ntap

END LIBRARY
