VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN -0.000 -0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 324.400 BY 988.200 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 450.600 2.000 462.600 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 322.400 525.600 324.400 537.600 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 490.600 2.000 502.600 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 322.400 415.600 324.400 427.600 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 443.600 2.000 447.600 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 84.200 19.800 84.200 25.100 87.700 25.100 87.700 20.100 90.180 20.100 90.180 19.800 ;
      POLYGON 254.200 124.800 254.200 130.100 257.700 130.100 257.700 125.100 260.180 125.100 260.180 124.800 ;
      POLYGON 74.200 788.100 74.200 793.400 80.180 793.400 80.180 793.100 77.700 793.100 77.700 788.100 ;
      POLYGON 254.200 963.100 254.200 968.400 260.180 968.400 260.180 968.100 257.700 968.100 257.700 963.100 ;
      POLYGON 47.600 0.000 47.600 27.200 56.200 27.200 56.200 442.600 52.200 442.600 52.200 446.250 20.000 446.250 20.000 442.600 0.000 442.600 0.000 443.600 2.000 443.600 2.000 447.600 0.000 447.600 0.000 470.600 20.000 470.600 20.000 466.950 52.200 466.950 52.200 470.600 90.200 470.600 90.200 483.600 78.200 483.600 78.200 482.600 52.200 482.600 52.200 486.250 20.000 486.250 20.000 482.600 0.000 482.600 0.000 510.600 20.000 510.600 20.000 506.950 46.200 506.950 46.200 786.000 37.600 786.000 37.600 813.200 70.800 813.200 70.800 796.960 80.180 796.960 80.180 794.660 70.800 794.660 70.800 786.000 68.200 786.000 68.200 510.600 78.200 510.600 78.200 509.600 83.200 509.600 83.200 545.600 226.200 545.600 226.200 961.000 217.600 961.000 217.600 988.200 250.800 988.200 250.800 971.960 260.180 971.960 260.180 969.660 250.800 969.660 250.800 961.000 248.200 961.000 248.200 545.600 272.200 545.600 272.200 541.950 304.400 541.950 304.400 545.600 324.400 545.600 324.400 517.600 304.400 517.600 304.400 521.250 272.200 521.250 272.200 517.600 111.200 517.600 111.200 509.600 220.200 509.600 220.200 443.600 110.200 443.600 110.200 437.600 111.200 437.600 111.200 435.600 272.200 435.600 272.200 431.950 304.400 431.950 304.400 435.600 324.400 435.600 324.400 407.600 304.400 407.600 304.400 411.250 272.200 411.250 272.200 407.600 248.200 407.600 248.200 132.200 250.800 132.200 250.800 123.540 260.180 123.540 260.180 121.240 250.800 121.240 250.800 105.000 217.600 105.000 217.600 132.200 226.200 132.200 226.200 407.600 83.200 407.600 83.200 437.600 84.200 437.600 84.200 442.600 78.200 442.600 78.200 27.200 80.800 27.200 80.800 18.540 90.180 18.540 90.180 16.240 80.800 16.240 80.800 0.000 ;
    LAYER Metal2 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.200 126.600 257.700 130.100 ;
      RECT 217.600 105.000 221.600 132.200 ;
      RECT 74.200 788.100 77.700 791.600 ;
      RECT 37.600 786.000 41.600 813.200 ;
      RECT 254.200 963.100 257.700 966.600 ;
      RECT 217.600 961.000 221.600 988.200 ;
    LAYER Metal3 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.200 126.600 257.700 130.100 ;
      RECT 217.600 105.000 221.600 132.200 ;
      RECT 74.200 788.100 77.700 791.600 ;
      RECT 37.600 786.000 41.600 813.200 ;
      RECT 254.200 963.100 257.700 966.600 ;
      RECT 217.600 961.000 221.600 988.200 ;
    LAYER Metal4 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 254.200 126.600 257.700 130.100 ;
      RECT 217.600 105.000 221.600 132.200 ;
      RECT 74.200 788.100 77.700 791.600 ;
      RECT 37.600 786.000 41.600 813.200 ;
      RECT 254.200 963.100 257.700 966.600 ;
      RECT 217.600 961.000 221.600 988.200 ;
    LAYER Metal5 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 80.800 27.200 ;
      RECT 254.200 126.600 257.700 130.100 ;
      RECT 217.600 105.000 250.800 132.200 ;
      RECT 272.200 415.250 304.400 427.950 ;
      RECT 20.000 450.250 52.200 462.950 ;
      POLYGON 106.800 474.200 106.800 479.000 107.700 479.000 107.700 488.600 110.700 488.600 110.700 479.000 111.600 479.000 111.600 474.200 ;
      POLYGON 95.715 475.115 95.715 476.600 95.700 476.600 95.700 489.100 98.700 489.100 98.700 476.600 98.685 476.600 98.685 475.115 ;
      RECT 20.000 490.250 52.200 502.950 ;
      RECT 272.200 525.250 304.400 537.950 ;
      RECT 74.200 788.100 77.700 791.600 ;
      RECT 37.600 786.000 70.800 813.200 ;
      RECT 254.200 963.100 257.700 966.600 ;
      RECT 217.600 961.000 250.800 988.200 ;
    LAYER TopMetal1 ;
      RECT 54.530 0.930 65.870 12.270 ;
      RECT 68.530 0.930 79.870 12.270 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 54.530 14.930 65.870 26.270 ;
      RECT 68.530 14.930 79.870 26.270 ;
      RECT 224.530 105.930 235.870 117.270 ;
      RECT 238.530 105.930 249.870 117.270 ;
      RECT 254.200 126.600 257.700 130.100 ;
      RECT 224.530 119.930 235.870 131.270 ;
      RECT 238.530 119.930 249.870 131.270 ;
      RECT 278.880 415.930 290.220 427.270 ;
      RECT 292.380 415.930 303.720 427.270 ;
      RECT 272.200 415.250 275.400 427.950 ;
      RECT 20.680 450.930 32.020 462.270 ;
      RECT 34.180 450.930 45.520 462.270 ;
      RECT 49.000 450.250 52.200 462.950 ;
      POLYGON 95.700 464.100 95.700 466.600 96.300 466.600 96.300 477.505 98.100 477.505 98.100 466.600 98.700 466.600 98.700 464.100 ;
      RECT 95.700 486.600 98.700 489.100 ;
      POLYGON 92.200 437.600 92.200 461.600 108.300 461.600 108.300 475.340 107.940 475.340 107.940 477.860 110.460 477.860 110.460 475.340 110.100 475.340 110.100 461.600 202.200 461.600 202.200 491.600 110.700 491.600 110.700 485.600 107.700 485.600 107.700 491.600 78.200 491.600 78.200 501.600 212.200 501.600 212.200 451.600 102.200 451.600 102.200 437.600 ;
      RECT 20.680 490.930 32.020 502.270 ;
      RECT 34.180 490.930 45.520 502.270 ;
      RECT 49.000 490.250 52.200 502.950 ;
      RECT 278.880 525.930 290.220 537.270 ;
      RECT 292.380 525.930 303.720 537.270 ;
      RECT 272.200 525.250 275.400 537.950 ;
      RECT 74.200 788.100 77.700 791.600 ;
      RECT 44.530 786.930 55.870 798.270 ;
      RECT 58.530 786.930 69.870 798.270 ;
      RECT 44.530 800.930 55.870 812.270 ;
      RECT 58.530 800.930 69.870 812.270 ;
      RECT 254.200 963.100 257.700 966.600 ;
      RECT 224.530 961.930 235.870 973.270 ;
      RECT 238.530 961.930 249.870 973.270 ;
      RECT 224.530 975.930 235.870 987.270 ;
      RECT 238.530 975.930 249.870 987.270 ;
    LAYER TopMetal2 ;
      POLYGON 301.800 415.600 301.800 415.850 278.800 415.850 278.800 427.350 301.800 427.350 301.800 427.600 322.400 427.600 322.400 415.600 ;
      POLYGON 224.200 105.600 224.200 131.600 234.200 131.600 234.200 415.600 91.200 415.600 91.200 437.600 92.200 437.600 92.200 441.600 102.200 441.600 102.200 437.600 103.200 437.600 103.200 427.600 272.200 427.600 272.200 427.950 275.400 427.950 275.400 415.250 272.200 415.250 272.200 415.600 240.200 415.600 240.200 131.600 250.200 131.600 250.200 129.600 254.200 129.600 254.200 130.100 257.700 130.100 257.700 129.600 258.200 129.600 258.200 126.600 250.200 126.600 250.200 105.600 ;
      POLYGON 2.000 450.600 2.000 462.600 22.600 462.600 22.600 462.350 45.600 462.350 45.600 450.850 22.600 450.850 22.600 450.600 ;
      POLYGON 2.000 490.600 2.000 502.600 22.600 502.600 22.600 502.350 45.600 502.350 45.600 490.850 22.600 490.850 22.600 490.600 ;
      POLYGON 301.800 525.600 301.800 525.850 278.800 525.850 278.800 537.350 301.800 537.350 301.800 537.600 322.400 537.600 322.400 525.600 ;
      POLYGON 49.000 490.250 49.000 502.950 52.200 502.950 52.200 502.600 54.200 502.600 54.200 786.600 44.200 786.600 44.200 812.600 70.200 812.600 70.200 791.600 78.200 791.600 78.200 788.600 77.700 788.600 77.700 788.100 74.200 788.100 74.200 788.600 70.200 788.600 70.200 786.600 60.200 786.600 60.200 502.600 78.200 502.600 78.200 501.600 82.200 501.600 82.200 491.600 78.200 491.600 78.200 490.600 52.200 490.600 52.200 490.250 ;
      POLYGON 54.200 0.600 54.200 26.600 64.200 26.600 64.200 450.600 52.200 450.600 52.200 450.250 49.000 450.250 49.000 462.950 52.200 462.950 52.200 462.600 92.200 462.600 92.200 461.600 95.700 461.600 95.700 466.600 98.700 466.600 98.700 461.600 202.200 461.600 202.200 491.600 98.700 491.600 98.700 486.600 95.700 486.600 95.700 491.600 92.200 491.600 92.200 501.600 91.200 501.600 91.200 537.600 234.200 537.600 234.200 961.600 224.200 961.600 224.200 987.600 250.200 987.600 250.200 966.600 258.200 966.600 258.200 963.600 257.700 963.600 257.700 963.100 254.200 963.100 254.200 963.600 250.200 963.600 250.200 961.600 240.200 961.600 240.200 537.600 272.200 537.600 272.200 537.950 275.400 537.950 275.400 525.250 272.200 525.250 272.200 525.600 103.200 525.600 103.200 501.600 212.200 501.600 212.200 451.600 92.200 451.600 92.200 450.600 70.200 450.600 70.200 26.600 80.200 26.600 80.200 24.600 84.200 24.600 84.200 25.100 87.700 25.100 87.700 24.600 88.200 24.600 88.200 21.600 80.200 21.600 80.200 0.600 ;
  END
END quad_hybrid

END LIBRARY
