VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_4 0.000 0.000 ;
  SIZE 26.800 BY 20.030 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 13.000 14.030 17.000 18.030 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 13.000 2.000 17.000 6.000 ;
    END
  END b
  PIN bias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.220 0.870 1.180 1.170 ;
    END
  END bias
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      POLYGON 4.200 0.500 4.200 1.500 5.200 1.500 5.200 1.420 25.620 1.420 25.620 0.580 5.200 0.580 5.200 0.500 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.220 7.250 1.180 7.750 ;
      RECT 6.675 8.000 8.625 9.000 ;
      RECT 11.575 8.000 13.525 9.000 ;
      RECT 16.475 8.000 18.425 9.000 ;
      RECT 21.375 8.000 23.325 9.000 ;
      RECT 6.725 11.030 8.575 12.030 ;
      RECT 11.625 11.030 13.475 12.030 ;
      RECT 16.525 11.030 18.375 12.030 ;
      RECT 21.425 11.030 23.275 12.030 ;
      POLYGON 3.200 0.000 3.200 20.030 26.800 20.030 26.800 0.000 ;
    LAYER Metal2 ;
      POLYGON 13.000 2.000 13.000 6.000 0.220 6.000 0.220 9.000 23.325 9.000 23.325 6.000 17.000 6.000 17.000 2.000 ;
      RECT 6.725 9.235 8.575 10.790 ;
      RECT 11.625 9.235 13.475 10.790 ;
      RECT 16.525 9.235 18.375 10.790 ;
      RECT 21.425 9.235 23.275 10.790 ;
      POLYGON 6.725 11.030 6.725 14.030 13.000 14.030 13.000 18.030 17.000 18.030 17.000 14.030 23.275 14.030 23.275 11.030 ;
    LAYER Metal3 ;
      RECT 13.000 2.000 17.000 6.000 ;
      RECT 13.000 14.030 17.000 18.030 ;
    LAYER Metal4 ;
      RECT 13.000 2.000 17.000 6.000 ;
      RECT 13.000 14.030 17.000 18.030 ;
    LAYER Metal5 ;
      RECT 13.000 2.000 17.000 6.000 ;
      RECT 13.000 14.030 17.000 18.030 ;
    LAYER TopMetal1 ;
      RECT 13.000 2.000 17.000 6.000 ;
      RECT 13.000 14.030 17.000 18.030 ;
  END
END emitter_array_4

END LIBRARY
