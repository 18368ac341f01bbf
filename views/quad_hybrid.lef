VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 505.200 BY 316.700 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 118.750 133.350 120.750 143.350 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 118.750 173.350 120.750 183.350 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 257.100 314.700 267.100 316.700 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 257.100 0.000 267.100 2.000 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 213.100 121.350 215.100 125.350 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 19.800 60.350 19.800 66.330 20.100 66.330 20.100 63.850 25.100 63.850 25.100 60.350 ;
      POLYGON 485.100 73.370 485.100 75.850 480.100 75.850 480.100 79.350 485.400 79.350 485.400 73.370 ;
      POLYGON 480.100 237.350 480.100 240.850 485.100 240.850 485.100 243.330 485.400 243.330 485.400 237.350 ;
      POLYGON 19.800 250.370 19.800 256.350 25.100 256.350 25.100 252.850 20.100 252.850 20.100 250.370 ;
      POLYGON 249.100 0.000 249.100 20.000 251.125 20.000 251.125 37.350 249.100 37.350 249.100 125.350 226.100 125.350 226.100 32.350 27.200 32.350 27.200 23.750 0.000 23.750 0.000 56.950 16.240 56.950 16.240 66.330 18.540 66.330 18.540 56.950 27.200 56.950 27.200 54.350 204.100 54.350 204.100 125.350 156.100 125.350 156.100 127.375 138.750 127.375 138.750 125.350 118.750 125.350 118.750 151.350 138.750 151.350 138.750 149.325 156.100 149.325 156.100 151.350 255.100 151.350 255.100 165.350 156.100 165.350 156.100 167.375 138.750 167.375 138.750 165.350 118.750 165.350 118.750 191.350 138.750 191.350 138.750 189.325 156.100 189.325 156.100 191.350 204.100 191.350 204.100 262.350 27.200 262.350 27.200 259.750 18.540 259.750 18.540 250.370 16.240 250.370 16.240 259.750 0.000 259.750 0.000 292.950 27.200 292.950 27.200 284.350 226.100 284.350 226.100 191.350 249.100 191.350 249.100 279.350 251.125 279.350 251.125 296.700 249.100 296.700 249.100 316.700 275.100 316.700 275.100 296.700 273.075 296.700 273.075 279.350 275.100 279.350 275.100 231.350 478.000 231.350 478.000 233.950 486.660 233.950 486.660 243.330 488.960 243.330 488.960 233.950 505.200 233.950 505.200 200.750 478.000 200.750 478.000 209.350 275.100 209.350 275.100 191.350 407.350 191.350 407.350 125.350 275.100 125.350 275.100 107.350 478.000 107.350 478.000 115.950 505.200 115.950 505.200 82.750 488.960 82.750 488.960 73.370 486.660 73.370 486.660 82.750 478.000 82.750 478.000 85.350 275.100 85.350 275.100 37.350 273.075 37.350 273.075 20.000 275.100 20.000 275.100 0.000 ;
    LAYER Metal2 ;
      RECT 0.000 23.750 27.200 27.750 ;
      RECT 21.600 60.350 25.100 63.850 ;
      RECT 480.100 75.850 483.600 79.350 ;
      RECT 478.000 111.950 505.200 115.950 ;
      RECT 478.000 200.750 505.200 204.750 ;
      RECT 480.100 237.350 483.600 240.850 ;
      RECT 21.600 252.850 25.100 256.350 ;
      RECT 0.000 288.950 27.200 292.950 ;
    LAYER Metal3 ;
      RECT 0.000 23.750 27.200 27.750 ;
      RECT 21.600 60.350 25.100 63.850 ;
      RECT 480.100 75.850 483.600 79.350 ;
      RECT 478.000 111.950 505.200 115.950 ;
      RECT 478.000 200.750 505.200 204.750 ;
      RECT 480.100 237.350 483.600 240.850 ;
      RECT 21.600 252.850 25.100 256.350 ;
      RECT 0.000 288.950 27.200 292.950 ;
    LAYER Metal4 ;
      RECT 0.000 23.750 27.200 27.750 ;
      RECT 21.600 60.350 25.100 63.850 ;
      RECT 480.100 75.850 483.600 79.350 ;
      RECT 478.000 111.950 505.200 115.950 ;
      RECT 478.000 200.750 505.200 204.750 ;
      RECT 480.100 237.350 483.600 240.850 ;
      RECT 21.600 252.850 25.100 256.350 ;
      RECT 0.000 288.950 27.200 292.950 ;
    LAYER Metal5 ;
      RECT 255.125 17.400 269.075 37.350 ;
      RECT 0.000 23.750 27.200 56.950 ;
      RECT 21.600 60.350 25.100 63.850 ;
      RECT 480.100 75.850 483.600 79.350 ;
      RECT 478.000 82.750 505.200 115.950 ;
      RECT 136.150 131.375 156.100 145.325 ;
      POLYGON 268.830 156.080 268.830 160.620 269.600 160.620 269.600 170.350 272.600 170.350 272.600 160.620 273.370 160.620 273.370 156.080 ;
      POLYGON 260.920 157.170 260.920 158.350 260.600 158.350 260.600 170.850 263.600 170.850 263.600 158.350 263.280 158.350 263.280 157.170 ;
      RECT 136.150 171.375 156.100 185.325 ;
      RECT 478.000 200.750 505.200 233.950 ;
      RECT 480.100 237.350 483.600 240.850 ;
      RECT 21.600 252.850 25.100 256.350 ;
      RECT 0.000 259.750 27.200 292.950 ;
      RECT 255.125 279.350 269.075 299.300 ;
    LAYER TopMetal1 ;
      RECT 255.800 18.075 268.400 30.675 ;
      RECT 255.125 34.150 269.075 37.350 ;
      RECT 0.930 30.680 12.270 42.020 ;
      RECT 14.930 30.680 26.270 42.020 ;
      RECT 0.930 44.680 12.270 56.020 ;
      RECT 14.930 44.680 26.270 56.020 ;
      RECT 21.600 60.350 25.100 63.850 ;
      RECT 480.100 75.850 483.600 79.350 ;
      RECT 478.930 83.680 490.270 95.020 ;
      RECT 492.930 83.680 504.270 95.020 ;
      RECT 478.930 97.680 490.270 109.020 ;
      RECT 492.930 97.680 504.270 109.020 ;
      RECT 136.825 132.050 149.425 144.650 ;
      RECT 152.900 131.375 156.100 145.325 ;
      POLYGON 260.600 145.850 260.600 148.350 261.200 148.350 261.200 159.330 263.000 159.330 263.000 148.350 263.600 148.350 263.600 145.850 ;
      RECT 260.600 168.350 263.600 170.850 ;
      RECT 136.825 172.050 149.425 184.650 ;
      RECT 152.900 171.375 156.100 185.325 ;
      POLYGON 257.100 119.350 257.100 143.350 270.200 143.350 270.200 157.090 269.840 157.090 269.840 159.610 272.360 159.610 272.360 157.090 272.000 157.090 272.000 143.350 389.350 143.350 389.350 173.350 272.600 173.350 272.600 167.350 269.600 167.350 269.600 173.350 257.100 173.350 257.100 197.350 267.100 197.350 267.100 183.350 399.350 183.350 399.350 133.350 267.100 133.350 267.100 119.350 ;
      RECT 478.930 207.680 490.270 219.020 ;
      RECT 492.930 207.680 504.270 219.020 ;
      RECT 478.930 221.680 490.270 233.020 ;
      RECT 492.930 221.680 504.270 233.020 ;
      RECT 480.100 237.350 483.600 240.850 ;
      RECT 21.600 252.850 25.100 256.350 ;
      RECT 0.930 260.680 12.270 272.020 ;
      RECT 14.930 260.680 26.270 272.020 ;
      RECT 255.125 279.350 269.075 282.550 ;
      RECT 0.930 274.680 12.270 286.020 ;
      RECT 14.930 274.680 26.270 286.020 ;
      RECT 255.800 286.025 268.400 298.625 ;
    LAYER TopMetal2 ;
      POLYGON 257.100 2.000 257.100 18.000 255.725 18.000 255.725 30.750 268.475 30.750 268.475 18.000 267.100 18.000 267.100 2.000 ;
      POLYGON 255.125 34.150 255.125 37.350 257.100 37.350 257.100 123.350 267.100 123.350 267.100 99.350 478.600 99.350 478.600 109.350 504.600 109.350 504.600 83.350 483.600 83.350 483.600 75.350 480.600 75.350 480.600 75.850 480.100 75.850 480.100 79.350 480.600 79.350 480.600 83.350 478.600 83.350 478.600 93.350 267.100 93.350 267.100 37.350 269.075 37.350 269.075 34.150 ;
      POLYGON 136.750 131.975 136.750 133.350 120.750 133.350 120.750 143.350 136.750 143.350 136.750 144.725 149.500 144.725 149.500 131.975 ;
      POLYGON 136.750 171.975 136.750 173.350 120.750 173.350 120.750 183.350 136.750 183.350 136.750 184.725 149.500 184.725 149.500 171.975 ;
      POLYGON 257.100 193.350 257.100 279.350 255.125 279.350 255.125 282.550 269.075 282.550 269.075 279.350 267.100 279.350 267.100 223.350 478.600 223.350 478.600 233.350 480.600 233.350 480.600 237.350 480.100 237.350 480.100 240.850 480.600 240.850 480.600 241.350 483.600 241.350 483.600 233.350 504.600 233.350 504.600 207.350 478.600 207.350 478.600 217.350 267.100 217.350 267.100 193.350 ;
      POLYGON 0.600 30.350 0.600 56.350 21.600 56.350 21.600 64.350 24.600 64.350 24.600 63.850 25.100 63.850 25.100 60.350 24.600 60.350 24.600 56.350 26.600 56.350 26.600 46.350 212.100 46.350 212.100 133.350 156.100 133.350 156.100 131.375 152.900 131.375 152.900 145.325 156.100 145.325 156.100 143.350 260.600 143.350 260.600 148.350 263.600 148.350 263.600 143.350 389.350 143.350 389.350 173.350 263.600 173.350 263.600 168.350 260.600 168.350 260.600 173.350 156.100 173.350 156.100 171.375 152.900 171.375 152.900 185.325 156.100 185.325 156.100 183.350 212.100 183.350 212.100 270.350 26.600 270.350 26.600 260.350 24.600 260.350 24.600 256.350 25.100 256.350 25.100 252.850 24.600 252.850 24.600 252.350 21.600 252.350 21.600 260.350 0.600 260.350 0.600 286.350 26.600 286.350 26.600 276.350 218.100 276.350 218.100 183.350 399.350 183.350 399.350 133.350 218.100 133.350 218.100 40.350 26.600 40.350 26.600 30.350 ;
      POLYGON 255.725 285.950 255.725 298.700 257.100 298.700 257.100 314.700 267.100 314.700 267.100 298.700 268.475 298.700 268.475 285.950 ;
  END
END quad_hybrid

END LIBRARY
