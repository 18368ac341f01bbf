VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 328.400 BY 1046.200 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 479.600 2.000 491.600 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 326.400 554.600 328.400 566.600 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 519.600 2.000 531.600 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 326.400 444.600 328.400 456.600 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 472.600 2.000 476.600 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 84.200 19.800 84.200 25.100 87.700 25.100 87.700 20.100 90.180 20.100 90.180 19.800 ;
      POLYGON 258.200 122.800 258.200 128.100 261.700 128.100 261.700 123.100 264.180 123.100 264.180 122.800 ;
      POLYGON 74.200 848.100 74.200 853.400 80.180 853.400 80.180 853.100 77.700 853.100 77.700 848.100 ;
      POLYGON 258.200 1021.100 258.200 1026.400 264.180 1026.400 264.180 1026.100 261.700 1026.100 261.700 1021.100 ;
      POLYGON 47.600 0.000 47.600 27.200 56.200 27.200 56.200 471.600 52.200 471.600 52.200 475.250 20.000 475.250 20.000 471.600 0.000 471.600 0.000 472.600 2.000 472.600 2.000 476.600 0.000 476.600 0.000 499.600 20.000 499.600 20.000 495.950 52.200 495.950 52.200 499.600 90.200 499.600 90.200 512.600 78.200 512.600 78.200 511.600 52.200 511.600 52.200 515.250 20.000 515.250 20.000 511.600 0.000 511.600 0.000 539.600 20.000 539.600 20.000 535.950 46.200 535.950 46.200 846.000 37.600 846.000 37.600 873.200 70.800 873.200 70.800 856.960 80.180 856.960 80.180 854.660 70.800 854.660 70.800 846.000 68.200 846.000 68.200 539.600 78.200 539.600 78.200 538.600 83.200 538.600 83.200 574.600 230.200 574.600 230.200 1019.000 221.600 1019.000 221.600 1046.200 254.800 1046.200 254.800 1029.960 264.180 1029.960 264.180 1027.660 254.800 1027.660 254.800 1019.000 252.200 1019.000 252.200 574.600 276.200 574.600 276.200 570.950 308.400 570.950 308.400 574.600 328.400 574.600 328.400 546.600 308.400 546.600 308.400 550.250 276.200 550.250 276.200 546.600 111.200 546.600 111.200 538.600 224.200 538.600 224.200 472.600 110.200 472.600 110.200 466.600 111.200 466.600 111.200 464.600 276.200 464.600 276.200 460.950 308.400 460.950 308.400 464.600 328.400 464.600 328.400 436.600 308.400 436.600 308.400 440.250 276.200 440.250 276.200 436.600 252.200 436.600 252.200 130.200 254.800 130.200 254.800 121.540 264.180 121.540 264.180 119.240 254.800 119.240 254.800 103.000 221.600 103.000 221.600 130.200 230.200 130.200 230.200 436.600 83.200 436.600 83.200 466.600 84.200 466.600 84.200 471.600 78.200 471.600 78.200 27.200 80.800 27.200 80.800 18.540 90.180 18.540 90.180 16.240 80.800 16.240 80.800 0.000 ;
    LAYER Metal2 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 258.200 124.600 261.700 128.100 ;
      RECT 221.600 103.000 225.600 130.200 ;
      RECT 74.200 848.100 77.700 851.600 ;
      RECT 37.600 846.000 41.600 873.200 ;
      RECT 258.200 1021.100 261.700 1024.600 ;
      RECT 221.600 1019.000 225.600 1046.200 ;
    LAYER Metal3 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 258.200 124.600 261.700 128.100 ;
      RECT 221.600 103.000 225.600 130.200 ;
      RECT 74.200 848.100 77.700 851.600 ;
      RECT 37.600 846.000 41.600 873.200 ;
      RECT 258.200 1021.100 261.700 1024.600 ;
      RECT 221.600 1019.000 225.600 1046.200 ;
    LAYER Metal4 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 51.600 27.200 ;
      RECT 258.200 124.600 261.700 128.100 ;
      RECT 221.600 103.000 225.600 130.200 ;
      RECT 74.200 848.100 77.700 851.600 ;
      RECT 37.600 846.000 41.600 873.200 ;
      RECT 258.200 1021.100 261.700 1024.600 ;
      RECT 221.600 1019.000 225.600 1046.200 ;
    LAYER Metal5 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 47.600 0.000 80.800 27.200 ;
      RECT 258.200 124.600 261.700 128.100 ;
      RECT 221.600 103.000 254.800 130.200 ;
      RECT 276.200 444.250 308.400 456.950 ;
      RECT 20.000 479.250 52.200 491.950 ;
      POLYGON 106.825 503.225 106.825 507.975 107.700 507.975 107.700 517.600 110.700 517.600 110.700 507.975 111.575 507.975 111.575 503.225 ;
      POLYGON 95.750 504.150 95.750 505.600 95.700 505.600 95.700 518.100 98.700 518.100 98.700 505.600 98.650 505.600 98.650 504.150 ;
      RECT 20.000 519.250 52.200 531.950 ;
      RECT 276.200 554.250 308.400 566.950 ;
      RECT 74.200 848.100 77.700 851.600 ;
      RECT 37.600 846.000 70.800 873.200 ;
      RECT 258.200 1021.100 261.700 1024.600 ;
      RECT 221.600 1019.000 254.800 1046.200 ;
    LAYER TopMetal1 ;
      RECT 54.530 0.930 65.870 12.270 ;
      RECT 68.530 0.930 79.870 12.270 ;
      RECT 84.200 21.600 87.700 25.100 ;
      RECT 54.530 14.930 65.870 26.270 ;
      RECT 68.530 14.930 79.870 26.270 ;
      RECT 228.530 103.930 239.870 115.270 ;
      RECT 242.530 103.930 253.870 115.270 ;
      RECT 258.200 124.600 261.700 128.100 ;
      RECT 228.530 117.930 239.870 129.270 ;
      RECT 242.530 117.930 253.870 129.270 ;
      RECT 282.880 444.930 294.220 456.270 ;
      RECT 296.380 444.930 307.720 456.270 ;
      RECT 276.200 444.250 279.400 456.950 ;
      RECT 20.680 479.930 32.020 491.270 ;
      RECT 34.180 479.930 45.520 491.270 ;
      RECT 49.000 479.250 52.200 491.950 ;
      POLYGON 95.700 493.100 95.700 495.600 96.300 495.600 96.300 506.470 98.100 506.470 98.100 495.600 98.700 495.600 98.700 493.100 ;
      RECT 95.700 515.600 98.700 518.100 ;
      POLYGON 92.200 466.600 92.200 490.600 108.300 490.600 108.300 504.340 107.940 504.340 107.940 506.860 110.460 506.860 110.460 504.340 110.100 504.340 110.100 490.600 206.200 490.600 206.200 520.600 110.700 520.600 110.700 514.600 107.700 514.600 107.700 520.600 78.200 520.600 78.200 530.600 216.200 530.600 216.200 480.600 102.200 480.600 102.200 466.600 ;
      RECT 20.680 519.930 32.020 531.270 ;
      RECT 34.180 519.930 45.520 531.270 ;
      RECT 49.000 519.250 52.200 531.950 ;
      RECT 282.880 554.930 294.220 566.270 ;
      RECT 296.380 554.930 307.720 566.270 ;
      RECT 276.200 554.250 279.400 566.950 ;
      RECT 74.200 848.100 77.700 851.600 ;
      RECT 44.530 846.930 55.870 858.270 ;
      RECT 58.530 846.930 69.870 858.270 ;
      RECT 44.530 860.930 55.870 872.270 ;
      RECT 58.530 860.930 69.870 872.270 ;
      RECT 258.200 1021.100 261.700 1024.600 ;
      RECT 228.530 1019.930 239.870 1031.270 ;
      RECT 242.530 1019.930 253.870 1031.270 ;
      RECT 228.530 1033.930 239.870 1045.270 ;
      RECT 242.530 1033.930 253.870 1045.270 ;
    LAYER TopMetal2 ;
      POLYGON 305.800 444.600 305.800 444.850 282.800 444.850 282.800 456.350 305.800 456.350 305.800 456.600 326.400 456.600 326.400 444.600 ;
      POLYGON 228.200 103.600 228.200 129.600 238.200 129.600 238.200 444.600 91.200 444.600 91.200 466.600 92.200 466.600 92.200 470.600 102.200 470.600 102.200 466.600 103.200 466.600 103.200 456.600 276.200 456.600 276.200 456.950 279.400 456.950 279.400 444.250 276.200 444.250 276.200 444.600 244.200 444.600 244.200 129.600 254.200 129.600 254.200 127.600 258.200 127.600 258.200 128.100 261.700 128.100 261.700 127.600 262.200 127.600 262.200 124.600 254.200 124.600 254.200 103.600 ;
      POLYGON 2.000 479.600 2.000 491.600 22.600 491.600 22.600 491.350 45.600 491.350 45.600 479.850 22.600 479.850 22.600 479.600 ;
      POLYGON 2.000 519.600 2.000 531.600 22.600 531.600 22.600 531.350 45.600 531.350 45.600 519.850 22.600 519.850 22.600 519.600 ;
      POLYGON 305.800 554.600 305.800 554.850 282.800 554.850 282.800 566.350 305.800 566.350 305.800 566.600 326.400 566.600 326.400 554.600 ;
      POLYGON 49.000 519.250 49.000 531.950 52.200 531.950 52.200 531.600 54.200 531.600 54.200 846.600 44.200 846.600 44.200 872.600 70.200 872.600 70.200 851.600 78.200 851.600 78.200 848.600 77.700 848.600 77.700 848.100 74.200 848.100 74.200 848.600 70.200 848.600 70.200 846.600 60.200 846.600 60.200 531.600 78.200 531.600 78.200 530.600 82.200 530.600 82.200 520.600 78.200 520.600 78.200 519.600 52.200 519.600 52.200 519.250 ;
      POLYGON 54.200 0.600 54.200 26.600 64.200 26.600 64.200 479.600 52.200 479.600 52.200 479.250 49.000 479.250 49.000 491.950 52.200 491.950 52.200 491.600 92.200 491.600 92.200 490.600 95.700 490.600 95.700 495.600 98.700 495.600 98.700 490.600 206.200 490.600 206.200 520.600 98.700 520.600 98.700 515.600 95.700 515.600 95.700 520.600 92.200 520.600 92.200 530.600 91.200 530.600 91.200 566.600 238.200 566.600 238.200 1019.600 228.200 1019.600 228.200 1045.600 254.200 1045.600 254.200 1024.600 262.200 1024.600 262.200 1021.600 261.700 1021.600 261.700 1021.100 258.200 1021.100 258.200 1021.600 254.200 1021.600 254.200 1019.600 244.200 1019.600 244.200 566.600 276.200 566.600 276.200 566.950 279.400 566.950 279.400 554.250 276.200 554.250 276.200 554.600 103.200 554.600 103.200 530.600 216.200 530.600 216.200 480.600 92.200 480.600 92.200 479.600 70.200 479.600 70.200 26.600 80.200 26.600 80.200 24.600 84.200 24.600 84.200 25.100 87.700 25.100 87.700 24.600 88.200 24.600 88.200 21.600 80.200 21.600 80.200 0.600 ;
  END
END quad_hybrid

END LIBRARY
