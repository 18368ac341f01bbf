VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN guard_ring 0.000 0.000 ;
  SIZE 12.060 BY 12.060 ;
  SYMMETRY X Y ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 5.030 0.030 7.030 1.030 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 0.030 0.030 0.030 12.030 12.030 12.030 12.030 0.030 7.030 0.030 7.030 1.030 11.030 1.030 11.030 11.030 1.030 11.030 1.030 1.030 5.030 1.030 5.030 0.030 ;
  END
END guard_ring

END LIBRARY
