VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emitter_array_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN emitter_array_4 0.000 0.000 ;
  SIZE 27.830 BY 36.095 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 11.000 25.065 19.000 33.065 ;
    END
  END c
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 11.000 3.030 19.000 11.030 ;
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
      RECT 6.725 19.065 8.575 20.065 ;
      RECT 11.625 19.065 13.475 20.065 ;
      RECT 16.525 19.065 18.375 20.065 ;
      RECT 21.425 19.065 23.275 20.065 ;
      POLYGON 2.200 0.030 2.200 36.065 27.800 36.065 27.800 0.030 ;
    LAYER Metal2 ;
      POLYGON 11.000 3.030 11.000 11.030 0.220 11.030 0.220 17.030 23.325 17.030 23.325 11.030 19.000 11.030 19.000 3.030 ;
      RECT 6.725 17.270 8.575 18.825 ;
      RECT 11.625 17.270 13.475 18.825 ;
      RECT 16.525 17.270 18.375 18.825 ;
      RECT 21.425 17.270 23.275 18.825 ;
      POLYGON 6.725 19.065 6.725 25.065 11.000 25.065 11.000 33.065 19.000 33.065 19.000 25.065 23.275 25.065 23.275 19.065 ;
    LAYER Metal3 ;
      RECT 11.000 3.030 19.000 11.030 ;
      RECT 11.000 25.065 19.000 33.065 ;
    LAYER Metal4 ;
      RECT 11.000 3.030 19.000 11.030 ;
      RECT 11.000 25.065 19.000 33.065 ;
    LAYER Metal5 ;
      RECT 11.000 3.030 19.000 11.030 ;
      RECT 11.000 25.065 19.000 33.065 ;
    LAYER TopMetal1 ;
      RECT 11.000 3.030 19.000 11.030 ;
      RECT 11.000 25.065 19.000 33.065 ;
  END
END emitter_array_4

END LIBRARY
