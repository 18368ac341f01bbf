VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_8 0.000 0.000 ;
  SIZE 47.430 BY 36.095 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 20.800 25.065 28.800 33.065 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 20.800 3.030 28.800 11.030 ;
    END
  END b
  PIN bias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.220 12.815 1.180 13.115 ;
    END
  END bias
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 4.200 1.530 5.200 2.530 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.220 13.780 1.180 14.280 ;
      RECT 6.675 16.030 8.625 17.035 ;
      RECT 11.575 16.030 13.525 17.035 ;
      RECT 16.475 16.030 18.425 17.035 ;
      RECT 21.375 16.030 23.325 17.035 ;
      RECT 26.275 16.030 28.225 17.035 ;
      RECT 31.175 16.030 33.125 17.035 ;
      RECT 36.075 16.030 38.025 17.035 ;
      RECT 40.975 16.030 42.925 17.035 ;
      RECT 6.725 19.065 8.575 20.065 ;
      RECT 11.625 19.065 13.475 20.065 ;
      RECT 16.525 19.065 18.375 20.065 ;
      RECT 21.425 19.065 23.275 20.065 ;
      RECT 26.325 19.065 28.175 20.065 ;
      RECT 31.225 19.065 33.075 20.065 ;
      RECT 36.125 19.065 37.975 20.065 ;
      RECT 41.025 19.065 42.875 20.065 ;
      POLYGON 2.200 0.030 2.200 36.065 47.400 36.065 47.400 0.030 ;
    LAYER Metal2 ;
      POLYGON 12.225 3.030 12.225 11.030 0.220 11.030 0.220 17.030 42.925 17.030 42.925 11.030 37.375 11.030 37.375 3.030 29.375 3.030 29.375 11.030 20.225 11.030 20.225 3.030 ;
      RECT 6.725 17.270 8.575 18.825 ;
      RECT 11.625 17.270 13.475 18.825 ;
      RECT 16.525 17.270 18.375 18.825 ;
      RECT 21.425 17.270 23.275 18.825 ;
      RECT 26.325 17.270 28.175 18.825 ;
      RECT 31.225 17.270 33.075 18.825 ;
      RECT 36.125 17.270 37.975 18.825 ;
      RECT 41.025 17.270 42.875 18.825 ;
      POLYGON 6.725 19.065 6.725 25.065 12.225 25.065 12.225 33.065 20.225 33.065 20.225 25.065 29.375 25.065 29.375 33.065 37.375 33.065 37.375 25.065 42.875 25.065 42.875 19.065 ;
    LAYER Metal3 ;
      RECT 12.225 3.030 20.225 11.030 ;
      RECT 29.375 3.030 37.375 11.030 ;
      RECT 12.225 25.065 20.225 33.065 ;
      RECT 29.375 25.065 37.375 33.065 ;
    LAYER Metal4 ;
      RECT 12.225 3.030 20.225 11.030 ;
      RECT 29.375 3.030 37.375 11.030 ;
      RECT 12.225 25.065 20.225 33.065 ;
      RECT 29.375 25.065 37.375 33.065 ;
    LAYER Metal5 ;
      RECT 12.225 3.030 20.225 11.030 ;
      RECT 29.375 3.030 37.375 11.030 ;
      RECT 12.225 25.065 20.225 33.065 ;
      RECT 29.375 25.065 37.375 33.065 ;
    LAYER TopMetal1 ;
      RECT 12.225 3.030 20.225 11.030 ;
      RECT 29.375 3.030 37.375 11.030 ;
      RECT 12.225 25.065 20.225 33.065 ;
      RECT 29.375 25.065 37.375 33.065 ;
    LAYER TopMetal2 ;
      RECT 12.225 3.030 20.800 11.030 ;
      RECT 28.800 3.030 37.375 11.030 ;
      RECT 12.225 25.065 20.800 33.065 ;
      RECT 28.800 25.065 37.375 33.065 ;
  END
END emitter_array_8

END LIBRARY
