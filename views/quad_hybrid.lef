VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 324.900 BY 1016.200 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 464.600 2.000 476.600 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 322.900 539.600 324.900 551.600 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 504.600 2.000 516.600 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 322.900 429.600 324.900 441.600 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 457.600 2.000 461.600 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 84.200 19.800 84.200 25.100 87.700 25.100 87.700 20.100 90.180 20.100 90.180 19.800 ;
      POLYGON 254.700 120.800 254.700 126.100 258.200 126.100 258.200 121.100 260.680 121.100 260.680 120.800 ;
      POLYGON 74.200 820.100 74.200 825.400 80.180 825.400 80.180 825.100 77.700 825.100 77.700 820.100 ;
      POLYGON 254.700 991.100 254.700 996.400 260.680 996.400 260.680 996.100 258.200 996.100 258.200 991.100 ;
      POLYGON 47.600 0.000 47.600 27.200 56.200 27.200 56.200 456.600 52.200 456.600 52.200 460.250 22.600 460.250 22.600 456.600 0.000 456.600 0.000 457.600 2.000 457.600 2.000 461.600 0.000 461.600 0.000 484.600 22.600 484.600 22.600 480.950 52.200 480.950 52.200 484.600 90.200 484.600 90.200 497.600 78.200 497.600 78.200 496.600 52.200 496.600 52.200 500.250 22.600 500.250 22.600 496.600 0.000 496.600 0.000 524.600 22.600 524.600 22.600 520.950 46.200 520.950 46.200 818.000 37.600 818.000 37.600 845.200 70.800 845.200 70.800 828.960 80.180 828.960 80.180 826.660 70.800 826.660 70.800 818.000 68.200 818.000 68.200 524.600 78.200 524.600 78.200 523.600 83.200 523.600 83.200 559.600 226.700 559.600 226.700 989.000 218.100 989.000 218.100 1016.200 251.300 1016.200 251.300 999.960 260.680 999.960 260.680 997.660 251.300 997.660 251.300 989.000 248.700 989.000 248.700 559.600 272.700 559.600 272.700 555.950 302.300 555.950 302.300 559.600 324.900 559.600 324.900 531.600 302.300 531.600 302.300 535.250 272.700 535.250 272.700 531.600 111.200 531.600 111.200 523.600 220.700 523.600 220.700 457.600 110.200 457.600 110.200 451.600 111.200 451.600 111.200 449.600 272.700 449.600 272.700 445.950 302.300 445.950 302.300 449.600 324.900 449.600 324.900 421.600 302.300 421.600 302.300 425.250 272.700 425.250 272.700 421.600 248.700 421.600 248.700 128.200 251.300 128.200 251.300 119.540 260.680 119.540 260.680 117.240 251.300 117.240 251.300 101.000 218.100 101.000 218.100 128.200 226.700 128.200 226.700 421.600 83.200 421.600 83.200 451.600 84.200 451.600 84.200 456.600 78.200 456.600 78.200 27.200 80.800 27.200 80.800 18.540 90.180 18.540 90.180 16.240 80.800 16.240 80.800 0.000 ;
    LAYER Metal2 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.700 122.600 258.200 126.100 ;
      RECT 218.100 101.000 222.100 128.200 ;
      RECT 74.200 820.100 77.700 823.600 ;
      RECT 37.600 818.000 41.600 845.200 ;
      RECT 254.700 991.100 258.200 994.600 ;
      RECT 218.100 989.000 222.100 1016.200 ;
    LAYER Metal3 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.700 122.600 258.200 126.100 ;
      RECT 218.100 101.000 222.100 128.200 ;
      RECT 74.200 820.100 77.700 823.600 ;
      RECT 37.600 818.000 41.600 845.200 ;
      RECT 254.700 991.100 258.200 994.600 ;
      RECT 218.100 989.000 222.100 1016.200 ;
    LAYER Metal4 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.700 122.600 258.200 126.100 ;
      RECT 218.100 101.000 222.100 128.200 ;
      RECT 74.200 820.100 77.700 823.600 ;
      RECT 37.600 818.000 41.600 845.200 ;
      RECT 254.700 991.100 258.200 994.600 ;
      RECT 218.100 989.000 222.100 1016.200 ;
    LAYER Metal5 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 80.800 27.200 ;
      RECT 254.700 122.600 258.200 126.100 ;
      RECT 218.100 101.000 251.300 128.200 ;
      RECT 272.700 429.250 304.900 441.950 ;
      RECT 20.000 464.250 52.200 476.950 ;
      POLYGON 106.835 488.235 106.835 492.965 107.700 492.965 107.700 502.600 110.700 502.600 110.700 492.965 111.565 492.965 111.565 488.235 ;
      POLYGON 96.020 489.420 96.020 490.600 95.700 490.600 95.700 503.100 98.700 503.100 98.700 490.600 98.380 490.600 98.380 489.420 ;
      RECT 20.000 504.250 52.200 516.950 ;
      RECT 272.700 539.250 304.900 551.950 ;
      RECT 74.200 820.100 77.700 823.600 ;
      RECT 37.600 818.000 70.800 845.200 ;
      RECT 254.700 991.100 258.200 994.600 ;
      RECT 218.100 989.000 251.300 1016.200 ;
    LAYER TopMetal1 ;
      RECT 54.530 0.930 65.870 12.270 ;
      RECT 68.530 0.930 79.870 12.270 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 54.530 14.930 65.870 26.270 ;
      RECT 68.530 14.930 79.870 26.270 ;
      RECT 225.030 101.930 236.370 113.270 ;
      RECT 239.030 101.930 250.370 113.270 ;
      RECT 254.700 122.600 258.200 126.100 ;
      RECT 225.030 115.930 236.370 127.270 ;
      RECT 239.030 115.930 250.370 127.270 ;
      RECT 279.380 429.930 290.720 441.270 ;
      RECT 292.880 429.930 304.220 441.270 ;
      RECT 272.700 429.250 275.900 441.950 ;
      RECT 20.680 464.930 32.020 476.270 ;
      RECT 34.180 464.930 45.520 476.270 ;
      RECT 49.000 464.250 52.200 476.950 ;
      POLYGON 95.700 478.100 95.700 480.600 96.300 480.600 96.300 491.580 98.100 491.580 98.100 480.600 98.700 480.600 98.700 478.100 ;
      RECT 95.700 500.600 98.700 503.100 ;
      POLYGON 92.200 451.600 92.200 475.600 108.300 475.600 108.300 489.340 107.940 489.340 107.940 491.860 110.460 491.860 110.460 489.340 110.100 489.340 110.100 475.600 202.700 475.600 202.700 505.600 110.700 505.600 110.700 499.600 107.700 499.600 107.700 505.600 78.200 505.600 78.200 515.600 212.700 515.600 212.700 465.600 102.200 465.600 102.200 451.600 ;
      RECT 20.680 504.930 32.020 516.270 ;
      RECT 34.180 504.930 45.520 516.270 ;
      RECT 49.000 504.250 52.200 516.950 ;
      RECT 279.380 539.930 290.720 551.270 ;
      RECT 292.880 539.930 304.220 551.270 ;
      RECT 272.700 539.250 275.900 551.950 ;
      RECT 74.200 820.100 77.700 823.600 ;
      RECT 44.530 818.930 55.870 830.270 ;
      RECT 58.530 818.930 69.870 830.270 ;
      RECT 44.530 832.930 55.870 844.270 ;
      RECT 58.530 832.930 69.870 844.270 ;
      RECT 254.700 991.100 258.200 994.600 ;
      RECT 225.030 989.930 236.370 1001.270 ;
      RECT 239.030 989.930 250.370 1001.270 ;
      RECT 225.030 1003.930 236.370 1015.270 ;
      RECT 239.030 1003.930 250.370 1015.270 ;
    LAYER TopMetal2 ;
      POLYGON 302.300 429.600 302.300 429.850 279.300 429.850 279.300 441.350 302.300 441.350 302.300 441.600 322.900 441.600 322.900 429.600 ;
      POLYGON 224.700 101.600 224.700 127.600 234.700 127.600 234.700 429.600 91.200 429.600 91.200 451.600 92.200 451.600 92.200 455.600 102.200 455.600 102.200 451.600 103.200 451.600 103.200 441.600 272.700 441.600 272.700 441.950 275.900 441.950 275.900 429.250 272.700 429.250 272.700 429.600 240.700 429.600 240.700 127.600 250.700 127.600 250.700 125.600 254.700 125.600 254.700 126.100 258.200 126.100 258.200 125.600 258.700 125.600 258.700 122.600 250.700 122.600 250.700 101.600 ;
      POLYGON 2.000 464.600 2.000 476.600 22.600 476.600 22.600 476.350 45.600 476.350 45.600 464.850 22.600 464.850 22.600 464.600 ;
      POLYGON 2.000 504.600 2.000 516.600 22.600 516.600 22.600 516.350 45.600 516.350 45.600 504.850 22.600 504.850 22.600 504.600 ;
      POLYGON 302.300 539.600 302.300 539.850 279.300 539.850 279.300 551.350 302.300 551.350 302.300 551.600 322.900 551.600 322.900 539.600 ;
      POLYGON 49.000 504.250 49.000 516.950 52.200 516.950 52.200 516.600 54.200 516.600 54.200 818.600 44.200 818.600 44.200 844.600 70.200 844.600 70.200 823.600 78.200 823.600 78.200 820.600 77.700 820.600 77.700 820.100 74.200 820.100 74.200 820.600 70.200 820.600 70.200 818.600 60.200 818.600 60.200 516.600 78.200 516.600 78.200 515.600 82.200 515.600 82.200 505.600 78.200 505.600 78.200 504.600 52.200 504.600 52.200 504.250 ;
      POLYGON 54.200 0.600 54.200 26.600 64.200 26.600 64.200 464.600 52.200 464.600 52.200 464.250 49.000 464.250 49.000 476.950 52.200 476.950 52.200 476.600 92.200 476.600 92.200 475.600 95.700 475.600 95.700 480.600 98.700 480.600 98.700 475.600 202.700 475.600 202.700 505.600 98.700 505.600 98.700 500.600 95.700 500.600 95.700 505.600 92.200 505.600 92.200 515.600 91.200 515.600 91.200 551.600 234.700 551.600 234.700 989.600 224.700 989.600 224.700 1015.600 250.700 1015.600 250.700 994.600 258.700 994.600 258.700 991.600 258.200 991.600 258.200 991.100 254.700 991.100 254.700 991.600 250.700 991.600 250.700 989.600 240.700 989.600 240.700 551.600 272.700 551.600 272.700 551.950 275.900 551.950 275.900 539.250 272.700 539.250 272.700 539.600 103.200 539.600 103.200 515.600 212.700 515.600 212.700 465.600 92.200 465.600 92.200 464.600 70.200 464.600 70.200 26.600 80.200 26.600 80.200 24.600 84.200 24.600 84.200 25.100 87.700 25.100 87.700 24.600 88.200 24.600 88.200 21.600 80.200 21.600 80.200 0.600 ;
  END
END quad_hybrid

END LIBRARY
