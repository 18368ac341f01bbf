VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_8 0.000 0.000 ;
  SIZE 46.400 BY 20.030 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 22.800 14.030 26.800 18.030 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 22.800 2.000 26.800 6.000 ;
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
      POLYGON 4.200 0.500 4.200 1.500 5.200 1.500 5.200 1.420 45.280 1.420 45.280 0.580 5.200 0.580 5.200 0.500 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.220 7.250 1.180 7.750 ;
      RECT 6.675 8.000 8.625 9.000 ;
      RECT 11.575 8.000 13.525 9.000 ;
      RECT 16.475 8.000 18.425 9.000 ;
      RECT 21.375 8.000 23.325 9.000 ;
      RECT 26.275 8.000 28.225 9.000 ;
      RECT 31.175 8.000 33.125 9.000 ;
      RECT 36.075 8.000 38.025 9.000 ;
      RECT 40.975 8.000 42.925 9.000 ;
      RECT 6.725 11.030 8.575 12.030 ;
      RECT 11.625 11.030 13.475 12.030 ;
      RECT 16.525 11.030 18.375 12.030 ;
      RECT 21.425 11.030 23.275 12.030 ;
      RECT 26.325 11.030 28.175 12.030 ;
      RECT 31.225 11.030 33.075 12.030 ;
      RECT 36.125 11.030 37.975 12.030 ;
      RECT 41.025 11.030 42.875 12.030 ;
      POLYGON 3.200 0.000 3.200 20.030 46.400 20.030 46.400 0.000 ;
    LAYER Metal2 ;
      POLYGON 22.800 2.000 22.800 6.000 0.220 6.000 0.220 9.000 42.925 9.000 42.925 6.000 26.800 6.000 26.800 2.000 ;
      RECT 6.725 9.235 8.575 10.790 ;
      RECT 11.625 9.235 13.475 10.790 ;
      RECT 16.525 9.235 18.375 10.790 ;
      RECT 21.425 9.235 23.275 10.790 ;
      RECT 26.325 9.235 28.175 10.790 ;
      RECT 31.225 9.235 33.075 10.790 ;
      RECT 36.125 9.235 37.975 10.790 ;
      RECT 41.025 9.235 42.875 10.790 ;
      POLYGON 6.725 11.030 6.725 14.030 22.800 14.030 22.800 18.030 26.800 18.030 26.800 14.030 42.875 14.030 42.875 11.030 ;
    LAYER Metal3 ;
      RECT 22.800 2.000 26.800 6.000 ;
      RECT 22.800 14.030 26.800 18.030 ;
    LAYER Metal4 ;
      RECT 22.800 2.000 26.800 6.000 ;
      RECT 22.800 14.030 26.800 18.030 ;
    LAYER Metal5 ;
      RECT 22.800 2.000 26.800 6.000 ;
      RECT 22.800 14.030 26.800 18.030 ;
    LAYER TopMetal1 ;
      RECT 22.800 2.000 26.800 6.000 ;
      RECT 22.800 14.030 26.800 18.030 ;
  END
END emitter_array_8

END LIBRARY
