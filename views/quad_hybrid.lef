VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 326.950 BY 553.200 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 251.600 2.000 261.600 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 291.600 2.000 301.600 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 122.850 417.450 132.850 419.450 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 122.850 133.750 132.850 135.750 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 78.850 239.600 80.850 243.600 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 97.850 19.800 97.850 25.100 101.350 25.100 101.350 20.100 103.830 20.100 103.830 19.800 ;
      POLYGON 306.850 191.620 306.850 194.100 301.850 194.100 301.850 197.600 307.150 197.600 307.150 191.620 ;
      POLYGON 306.850 315.620 306.850 318.100 301.850 318.100 301.850 321.600 307.150 321.600 307.150 315.620 ;
      POLYGON 97.850 528.100 97.850 533.400 103.830 533.400 103.830 533.100 101.350 533.100 101.350 528.100 ;
      POLYGON 61.250 0.000 61.250 27.200 69.850 27.200 69.850 243.600 40.850 243.600 40.850 243.875 20.000 243.875 20.000 243.600 0.000 243.600 0.000 269.600 20.000 269.600 20.000 269.325 40.850 269.325 40.850 269.600 120.850 269.600 120.850 283.600 40.850 283.600 40.850 283.875 20.000 283.875 20.000 283.600 0.000 283.600 0.000 309.600 20.000 309.600 20.000 309.325 40.850 309.325 40.850 309.600 69.850 309.600 69.850 526.000 61.250 526.000 61.250 553.200 94.450 553.200 94.450 536.960 103.830 536.960 103.830 534.660 94.450 534.660 94.450 526.000 91.850 526.000 91.850 309.600 114.850 309.600 114.850 378.600 115.125 378.600 115.125 399.450 114.850 399.450 114.850 419.450 140.850 419.450 140.850 399.450 140.575 399.450 140.575 378.600 140.850 378.600 140.850 349.600 299.750 349.600 299.750 358.200 326.950 358.200 326.950 325.000 310.710 325.000 310.710 315.620 308.410 315.620 308.410 325.000 299.750 325.000 299.750 327.600 140.850 327.600 140.850 309.600 256.850 309.600 256.850 243.600 140.850 243.600 140.850 225.600 299.750 225.600 299.750 234.200 326.950 234.200 326.950 201.000 310.710 201.000 310.710 191.620 308.410 191.620 308.410 201.000 299.750 201.000 299.750 203.600 140.850 203.600 140.850 174.600 140.575 174.600 140.575 153.750 140.850 153.750 140.850 133.750 114.850 133.750 114.850 153.750 115.125 153.750 115.125 174.600 114.850 174.600 114.850 243.600 91.850 243.600 91.850 27.200 94.450 27.200 94.450 18.540 103.830 18.540 103.830 16.240 94.450 16.240 94.450 0.000 ;
    LAYER Metal2 ;
      RECT 97.850 21.600 101.350 25.100 ;
      RECT 61.250 0.000 65.250 27.200 ;
      RECT 301.850 194.100 305.350 197.600 ;
      RECT 299.750 230.200 326.950 234.200 ;
      RECT 301.850 318.100 305.350 321.600 ;
      RECT 299.750 354.200 326.950 358.200 ;
      RECT 97.850 528.100 101.350 531.600 ;
      RECT 61.250 526.000 65.250 553.200 ;
    LAYER Metal3 ;
      RECT 97.850 21.600 101.350 25.100 ;
      RECT 61.250 0.000 65.250 27.200 ;
      RECT 301.850 194.100 305.350 197.600 ;
      RECT 299.750 230.200 326.950 234.200 ;
      RECT 301.850 318.100 305.350 321.600 ;
      RECT 299.750 354.200 326.950 358.200 ;
      RECT 97.850 528.100 101.350 531.600 ;
      RECT 61.250 526.000 65.250 553.200 ;
    LAYER Metal4 ;
      RECT 97.850 21.600 101.350 25.100 ;
      RECT 61.250 0.000 65.250 27.200 ;
      RECT 301.850 194.100 305.350 197.600 ;
      RECT 299.750 230.200 326.950 234.200 ;
      RECT 301.850 318.100 305.350 321.600 ;
      RECT 299.750 354.200 326.950 358.200 ;
      RECT 97.850 528.100 101.350 531.600 ;
      RECT 61.250 526.000 65.250 553.200 ;
    LAYER Metal5 ;
      RECT 97.850 21.600 101.350 25.100 ;
      RECT 61.250 0.000 94.450 27.200 ;
      RECT 119.125 151.150 136.575 174.600 ;
      RECT 301.850 194.100 305.350 197.600 ;
      RECT 299.750 201.000 326.950 234.200 ;
      RECT 17.400 247.875 40.850 265.325 ;
      POLYGON 134.370 274.120 134.370 279.080 135.350 279.080 135.350 288.600 138.350 288.600 138.350 279.080 139.330 279.080 139.330 274.120 ;
      POLYGON 126.670 275.420 126.670 276.600 126.350 276.600 126.350 289.100 129.350 289.100 129.350 276.600 129.030 276.600 129.030 275.420 ;
      RECT 17.400 287.875 40.850 305.325 ;
      RECT 301.850 318.100 305.350 321.600 ;
      RECT 299.750 325.000 326.950 358.200 ;
      RECT 119.125 378.600 136.575 402.050 ;
      RECT 97.850 528.100 101.350 531.600 ;
      RECT 61.250 526.000 94.450 553.200 ;
    LAYER TopMetal1 ;
      RECT 68.180 0.930 79.520 12.270 ;
      RECT 82.180 0.930 93.520 12.270 ;
      RECT 97.850 21.600 101.350 25.100 ;
      RECT 68.180 14.930 79.520 26.270 ;
      RECT 82.180 14.930 93.520 26.270 ;
      RECT 120.075 152.100 135.625 167.650 ;
      RECT 119.125 171.400 136.575 174.600 ;
      RECT 301.850 194.100 305.350 197.600 ;
      RECT 300.680 201.930 312.020 213.270 ;
      RECT 314.680 201.930 326.020 213.270 ;
      RECT 300.680 215.930 312.020 227.270 ;
      RECT 314.680 215.930 326.020 227.270 ;
      RECT 18.350 248.825 33.900 264.375 ;
      RECT 37.650 247.875 40.850 265.325 ;
      POLYGON 126.350 264.100 126.350 266.600 126.950 266.600 126.950 277.580 128.750 277.580 128.750 266.600 129.350 266.600 129.350 264.100 ;
      RECT 126.350 286.600 129.350 289.100 ;
      RECT 18.350 288.825 33.900 304.375 ;
      RECT 37.650 287.875 40.850 305.325 ;
      POLYGON 122.850 237.600 122.850 261.600 135.950 261.600 135.950 274.710 134.960 274.710 134.960 278.490 138.740 278.490 138.740 274.710 137.750 274.710 137.750 261.600 238.850 261.600 238.850 291.600 138.350 291.600 138.350 285.600 135.350 285.600 135.350 291.600 122.850 291.600 122.850 315.600 132.850 315.600 132.850 301.600 248.850 301.600 248.850 251.600 132.850 251.600 132.850 237.600 ;
      RECT 301.850 318.100 305.350 321.600 ;
      RECT 300.680 325.930 312.020 337.270 ;
      RECT 314.680 325.930 326.020 337.270 ;
      RECT 300.680 339.930 312.020 351.270 ;
      RECT 314.680 339.930 326.020 351.270 ;
      RECT 119.125 378.600 136.575 381.800 ;
      RECT 120.075 385.550 135.625 401.100 ;
      RECT 97.850 528.100 101.350 531.600 ;
      RECT 68.180 526.930 79.520 538.270 ;
      RECT 82.180 526.930 93.520 538.270 ;
      RECT 68.180 540.930 79.520 552.270 ;
      RECT 82.180 540.930 93.520 552.270 ;
    LAYER TopMetal2 ;
      POLYGON 122.850 135.750 122.850 151.750 119.725 151.750 119.725 168.000 135.975 168.000 135.975 151.750 132.850 151.750 132.850 135.750 ;
      POLYGON 119.125 171.400 119.125 174.600 122.850 174.600 122.850 241.600 132.850 241.600 132.850 217.600 300.350 217.600 300.350 227.600 326.350 227.600 326.350 201.600 305.350 201.600 305.350 193.600 302.350 193.600 302.350 194.100 301.850 194.100 301.850 197.600 302.350 197.600 302.350 201.600 300.350 201.600 300.350 211.600 132.850 211.600 132.850 174.600 136.575 174.600 136.575 171.400 ;
      POLYGON 18.000 248.475 18.000 251.600 2.000 251.600 2.000 261.600 18.000 261.600 18.000 264.725 34.250 264.725 34.250 248.475 ;
      POLYGON 18.000 288.475 18.000 291.600 2.000 291.600 2.000 301.600 18.000 301.600 18.000 304.725 34.250 304.725 34.250 288.475 ;
      POLYGON 122.850 311.600 122.850 378.600 119.125 378.600 119.125 381.800 136.575 381.800 136.575 378.600 132.850 378.600 132.850 341.600 300.350 341.600 300.350 351.600 326.350 351.600 326.350 325.600 305.350 325.600 305.350 317.600 302.350 317.600 302.350 318.100 301.850 318.100 301.850 321.600 302.350 321.600 302.350 325.600 300.350 325.600 300.350 335.600 132.850 335.600 132.850 311.600 ;
      POLYGON 119.725 385.200 119.725 401.450 122.850 401.450 122.850 417.450 132.850 417.450 132.850 401.450 135.975 401.450 135.975 385.200 ;
      POLYGON 67.850 0.600 67.850 26.600 77.850 26.600 77.850 251.600 40.850 251.600 40.850 247.875 37.650 247.875 37.650 265.325 40.850 265.325 40.850 261.600 126.350 261.600 126.350 266.600 129.350 266.600 129.350 261.600 238.850 261.600 238.850 291.600 129.350 291.600 129.350 286.600 126.350 286.600 126.350 291.600 40.850 291.600 40.850 287.875 37.650 287.875 37.650 305.325 40.850 305.325 40.850 301.600 77.850 301.600 77.850 526.600 67.850 526.600 67.850 552.600 93.850 552.600 93.850 531.600 101.850 531.600 101.850 528.600 101.350 528.600 101.350 528.100 97.850 528.100 97.850 528.600 93.850 528.600 93.850 526.600 83.850 526.600 83.850 301.600 248.850 301.600 248.850 251.600 83.850 251.600 83.850 26.600 93.850 26.600 93.850 24.600 97.850 24.600 97.850 25.100 101.350 25.100 101.350 24.600 101.850 24.600 101.850 21.600 93.850 21.600 93.850 0.600 ;
  END
END quad_hybrid

END LIBRARY
