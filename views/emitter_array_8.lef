VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_8 0.000 0.000 ;
  SIZE 46.400 BY 34.030 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 20.800 24.030 28.800 32.030 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 20.800 2.000 28.800 10.000 ;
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
      POLYGON 4.200 0.500 4.200 1.500 5.200 1.500 5.200 1.420 45.280 1.420 45.280 0.580 5.200 0.580 5.200 0.500 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.220 12.750 1.180 13.250 ;
      RECT 6.675 15.000 8.625 16.000 ;
      RECT 11.575 15.000 13.525 16.000 ;
      RECT 16.475 15.000 18.425 16.000 ;
      RECT 21.375 15.000 23.325 16.000 ;
      RECT 26.275 15.000 28.225 16.000 ;
      RECT 31.175 15.000 33.125 16.000 ;
      RECT 36.075 15.000 38.025 16.000 ;
      RECT 40.975 15.000 42.925 16.000 ;
      RECT 6.725 18.030 8.575 19.030 ;
      RECT 11.625 18.030 13.475 19.030 ;
      RECT 16.525 18.030 18.375 19.030 ;
      RECT 21.425 18.030 23.275 19.030 ;
      RECT 26.325 18.030 28.175 19.030 ;
      RECT 31.225 18.030 33.075 19.030 ;
      RECT 36.125 18.030 37.975 19.030 ;
      RECT 41.025 18.030 42.875 19.030 ;
      POLYGON 3.200 0.000 3.200 34.030 46.400 34.030 46.400 0.000 ;
    LAYER Metal2 ;
      POLYGON 12.225 2.000 12.225 10.000 0.220 10.000 0.220 16.000 42.925 16.000 42.925 10.000 37.375 10.000 37.375 2.000 29.375 2.000 29.375 10.000 20.225 10.000 20.225 2.000 ;
      RECT 6.725 16.235 8.575 17.790 ;
      RECT 11.625 16.235 13.475 17.790 ;
      RECT 16.525 16.235 18.375 17.790 ;
      RECT 21.425 16.235 23.275 17.790 ;
      RECT 26.325 16.235 28.175 17.790 ;
      RECT 31.225 16.235 33.075 17.790 ;
      RECT 36.125 16.235 37.975 17.790 ;
      RECT 41.025 16.235 42.875 17.790 ;
      POLYGON 6.725 18.030 6.725 24.030 12.225 24.030 12.225 32.030 20.225 32.030 20.225 24.030 29.375 24.030 29.375 32.030 37.375 32.030 37.375 24.030 42.875 24.030 42.875 18.030 ;
    LAYER Metal3 ;
      RECT 12.225 2.000 20.225 10.000 ;
      RECT 29.375 2.000 37.375 10.000 ;
      RECT 12.225 24.030 20.225 32.030 ;
      RECT 29.375 24.030 37.375 32.030 ;
    LAYER Metal4 ;
      RECT 12.225 2.000 20.225 10.000 ;
      RECT 29.375 2.000 37.375 10.000 ;
      RECT 12.225 24.030 20.225 32.030 ;
      RECT 29.375 24.030 37.375 32.030 ;
    LAYER Metal5 ;
      RECT 12.225 2.000 20.225 10.000 ;
      RECT 29.375 2.000 37.375 10.000 ;
      RECT 12.225 24.030 20.225 32.030 ;
      RECT 29.375 24.030 37.375 32.030 ;
    LAYER TopMetal1 ;
      RECT 12.225 2.000 20.225 10.000 ;
      RECT 29.375 2.000 37.375 10.000 ;
      RECT 12.225 24.030 20.225 32.030 ;
      RECT 29.375 24.030 37.375 32.030 ;
    LAYER TopMetal2 ;
      RECT 12.225 2.000 20.800 10.000 ;
      RECT 28.800 2.000 37.375 10.000 ;
      RECT 12.225 24.030 20.800 32.030 ;
      RECT 28.800 24.030 37.375 32.030 ;
  END
END emitter_array_8

END LIBRARY
