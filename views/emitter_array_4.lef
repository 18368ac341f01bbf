VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_4 0.000 0.000 ;
  SIZE 26.800 BY 34.030 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 11.000 24.030 19.000 32.030 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 11.000 2.000 19.000 10.000 ;
    END
  END b
  PIN bias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.220 11.785 1.180 12.085 ;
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
      RECT 0.220 12.750 1.180 13.250 ;
      RECT 6.675 15.000 8.625 16.000 ;
      RECT 11.575 15.000 13.525 16.000 ;
      RECT 16.475 15.000 18.425 16.000 ;
      RECT 21.375 15.000 23.325 16.000 ;
      RECT 6.725 18.030 8.575 19.030 ;
      RECT 11.625 18.030 13.475 19.030 ;
      RECT 16.525 18.030 18.375 19.030 ;
      RECT 21.425 18.030 23.275 19.030 ;
      POLYGON 3.200 0.000 3.200 34.030 26.800 34.030 26.800 0.000 ;
    LAYER Metal2 ;
      POLYGON 11.000 2.000 11.000 10.000 0.220 10.000 0.220 16.000 23.325 16.000 23.325 10.000 19.000 10.000 19.000 2.000 ;
      RECT 6.725 16.235 8.575 17.790 ;
      RECT 11.625 16.235 13.475 17.790 ;
      RECT 16.525 16.235 18.375 17.790 ;
      RECT 21.425 16.235 23.275 17.790 ;
      POLYGON 6.725 18.030 6.725 24.030 11.000 24.030 11.000 32.030 19.000 32.030 19.000 24.030 23.275 24.030 23.275 18.030 ;
    LAYER Metal3 ;
      RECT 11.000 2.000 19.000 10.000 ;
      RECT 11.000 24.030 19.000 32.030 ;
    LAYER Metal4 ;
      RECT 11.000 2.000 19.000 10.000 ;
      RECT 11.000 24.030 19.000 32.030 ;
    LAYER Metal5 ;
      RECT 11.000 2.000 19.000 10.000 ;
      RECT 11.000 24.030 19.000 32.030 ;
    LAYER TopMetal1 ;
      RECT 11.000 2.000 19.000 10.000 ;
      RECT 11.000 24.030 19.000 32.030 ;
  END
END emitter_array_4

END LIBRARY
