VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmos_mirror
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN nmos_mirror 0.000 0.000 ;
  SIZE 86.300 BY 66.330 ;
  SYMMETRY X Y ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 1.780 65.330 2.280 66.330 ;
    END
  END ref
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.780 65.330 3.280 66.330 ;
    END
  END out1
  PIN out2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 3.780 65.330 4.280 66.330 ;
    END
  END out2
  PIN out4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.780 65.330 5.280 66.330 ;
    END
  END out4
  PIN out8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 5.780 65.330 6.280 66.330 ;
    END
  END out8
  PIN outf
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 6.780 65.330 7.280 66.330 ;
    END
  END outf
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 42.150 0.030 44.150 1.030 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 19.290 28.990 19.590 32.990 ;
      RECT 25.170 28.990 25.470 32.990 ;
      RECT 31.050 28.990 31.350 32.990 ;
      RECT 36.930 28.990 37.230 32.990 ;
      RECT 42.810 28.990 43.110 32.990 ;
      RECT 48.690 28.990 48.990 32.990 ;
      RECT 54.570 28.990 54.870 32.990 ;
      RECT 60.450 28.990 60.750 32.990 ;
      RECT 66.330 28.990 66.630 32.990 ;
      RECT 72.210 28.990 72.510 32.990 ;
      RECT 78.090 28.990 78.390 32.990 ;
      POLYGON 0.030 0.030 0.030 65.330 86.270 65.330 86.270 0.030 44.150 0.030 44.150 1.030 42.150 1.030 42.150 0.030 ;
      RECT 50.530 33.270 54.530 33.870 ;
      RECT 56.410 33.270 60.410 33.870 ;
      RECT 62.290 33.270 66.290 33.870 ;
      RECT 68.170 33.270 72.170 33.870 ;
      RECT 74.050 33.270 78.050 33.870 ;
      RECT 48.690 41.170 48.990 45.170 ;
      RECT 54.570 41.170 54.870 45.170 ;
      RECT 60.450 41.170 60.750 45.170 ;
      RECT 66.330 41.170 66.630 45.170 ;
      RECT 72.210 41.170 72.510 45.170 ;
      RECT 78.090 41.170 78.390 45.170 ;
      RECT 44.650 45.450 48.650 46.050 ;
      RECT 50.530 45.450 54.530 46.050 ;
      RECT 56.410 45.450 60.410 46.050 ;
      RECT 62.290 45.450 66.290 46.050 ;
      RECT 68.170 45.450 72.170 46.050 ;
      RECT 74.050 45.450 78.050 46.050 ;
      RECT 48.690 53.350 48.990 57.350 ;
      RECT 54.570 53.350 54.870 57.350 ;
      RECT 60.450 53.350 60.750 57.350 ;
      RECT 66.330 53.350 66.630 57.350 ;
      RECT 72.210 53.350 72.510 57.350 ;
      RECT 78.090 53.350 78.390 57.350 ;
      RECT 44.650 57.630 48.650 58.230 ;
      RECT 50.530 57.630 54.530 58.230 ;
      RECT 56.410 57.630 60.410 58.230 ;
      RECT 62.290 57.630 66.290 58.230 ;
      RECT 68.170 57.630 72.170 58.230 ;
      RECT 74.050 57.630 78.050 58.230 ;
      RECT 44.650 33.270 48.650 33.870 ;
      RECT 21.130 33.270 25.130 33.870 ;
      RECT 27.010 33.270 31.010 33.870 ;
      RECT 19.290 53.350 19.590 57.350 ;
      RECT 25.170 53.350 25.470 57.350 ;
      RECT 31.050 53.350 31.350 57.350 ;
      RECT 36.930 53.350 37.230 57.350 ;
      RECT 42.810 53.350 43.110 57.350 ;
      RECT 32.890 33.270 36.890 33.870 ;
      RECT 38.770 33.270 42.770 33.870 ;
      RECT 15.250 33.270 19.250 33.870 ;
      RECT 19.290 41.170 19.590 45.170 ;
      RECT 15.250 45.450 19.250 46.050 ;
      RECT 21.130 45.450 25.130 46.050 ;
      RECT 15.250 57.630 19.250 58.230 ;
      RECT 21.130 57.630 25.130 58.230 ;
      RECT 27.010 57.630 31.010 58.230 ;
      RECT 32.890 57.630 36.890 58.230 ;
      RECT 38.770 57.630 42.770 58.230 ;
      RECT 27.010 45.450 31.010 46.050 ;
      RECT 32.890 45.450 36.890 46.050 ;
      RECT 38.770 45.450 42.770 46.050 ;
      RECT 25.170 41.170 25.470 45.170 ;
      RECT 31.050 41.170 31.350 45.170 ;
      RECT 36.930 41.170 37.230 45.170 ;
      RECT 42.810 41.170 43.110 45.170 ;
      RECT 27.010 7.910 31.010 8.510 ;
      RECT 32.890 7.910 36.890 8.510 ;
      RECT 38.770 7.910 42.770 8.510 ;
      RECT 19.290 16.810 19.590 20.810 ;
      RECT 25.170 16.810 25.470 20.810 ;
      RECT 31.050 16.810 31.350 20.810 ;
      RECT 36.930 16.810 37.230 20.810 ;
      RECT 42.810 16.810 43.110 20.810 ;
      RECT 15.250 21.090 19.250 21.690 ;
      RECT 21.130 21.090 25.130 21.690 ;
      RECT 27.010 21.090 31.010 21.690 ;
      RECT 32.890 21.090 36.890 21.690 ;
      RECT 38.770 21.090 42.770 21.690 ;
      RECT 19.290 3.630 19.590 7.630 ;
      RECT 25.170 3.630 25.470 7.630 ;
      RECT 31.050 3.630 31.350 7.630 ;
      RECT 36.930 3.630 37.230 7.630 ;
      RECT 42.810 3.630 43.110 7.630 ;
      RECT 15.250 7.910 19.250 8.510 ;
      RECT 21.130 7.910 25.130 8.510 ;
      RECT 50.530 21.090 54.530 21.690 ;
      RECT 56.410 21.090 60.410 21.690 ;
      RECT 62.290 21.090 66.290 21.690 ;
      RECT 68.170 21.090 72.170 21.690 ;
      RECT 74.050 21.090 78.050 21.690 ;
      RECT 68.170 7.910 72.170 8.510 ;
      RECT 74.050 7.910 78.050 8.510 ;
      RECT 78.090 3.630 78.390 7.630 ;
      RECT 48.690 3.630 48.990 7.630 ;
      RECT 54.570 3.630 54.870 7.630 ;
      RECT 60.450 3.630 60.750 7.630 ;
      RECT 66.330 3.630 66.630 7.630 ;
      RECT 48.690 16.810 48.990 20.810 ;
      RECT 54.570 16.810 54.870 20.810 ;
      RECT 60.450 16.810 60.750 20.810 ;
      RECT 66.330 16.810 66.630 20.810 ;
      RECT 72.210 16.810 72.510 20.810 ;
      RECT 78.090 16.810 78.390 20.810 ;
      RECT 72.210 3.630 72.510 7.630 ;
      RECT 44.650 7.910 48.650 8.510 ;
      RECT 50.530 7.910 54.530 8.510 ;
      RECT 56.410 7.910 60.410 8.510 ;
      RECT 62.290 7.910 66.290 8.510 ;
      RECT 44.650 21.090 48.650 21.690 ;
    LAYER Metal2 ;
      RECT 17.100 33.270 17.400 34.970 ;
      RECT 22.980 33.270 23.280 34.970 ;
      RECT 25.170 28.990 25.470 34.970 ;
      RECT 28.860 33.270 29.160 34.970 ;
      RECT 34.740 33.270 35.040 34.970 ;
      RECT 40.620 33.270 40.920 34.970 ;
      RECT 46.500 33.270 46.800 34.970 ;
      RECT 52.380 33.270 52.680 34.970 ;
      RECT 58.260 33.270 58.560 34.970 ;
      RECT 64.140 33.270 64.440 34.970 ;
      RECT 70.020 33.270 70.320 34.970 ;
      RECT 72.210 28.990 72.510 34.970 ;
      RECT 75.900 33.270 76.200 34.970 ;
      RECT 48.690 28.990 48.990 35.970 ;
      RECT 36.930 28.990 37.230 36.970 ;
      RECT 60.450 28.990 60.750 36.970 ;
      RECT 19.290 28.990 19.590 37.970 ;
      RECT 31.050 28.990 31.350 37.970 ;
      RECT 42.810 28.990 43.110 37.970 ;
      RECT 54.570 28.990 54.870 37.970 ;
      RECT 66.330 28.990 66.630 37.970 ;
      RECT 78.090 28.990 78.390 37.970 ;
      RECT 48.690 41.170 48.990 47.150 ;
      RECT 52.380 45.450 52.680 47.150 ;
      RECT 58.260 45.450 58.560 47.150 ;
      RECT 64.140 45.450 64.440 47.150 ;
      RECT 70.020 45.450 70.320 47.150 ;
      RECT 75.900 45.450 76.200 47.150 ;
      RECT 72.210 41.170 72.510 49.150 ;
      RECT 54.570 41.170 54.870 50.150 ;
      RECT 60.450 41.170 60.750 50.150 ;
      RECT 66.330 41.170 66.630 50.150 ;
      RECT 78.090 41.170 78.390 50.150 ;
      RECT 52.380 57.630 52.680 59.330 ;
      RECT 58.260 57.630 58.560 59.330 ;
      RECT 64.140 57.630 64.440 59.330 ;
      RECT 70.020 57.630 70.320 59.330 ;
      RECT 72.210 53.350 72.510 59.330 ;
      RECT 75.900 57.630 76.200 59.330 ;
      RECT 60.450 53.350 60.750 62.330 ;
      RECT 48.690 53.350 48.990 63.330 ;
      RECT 54.570 53.350 54.870 63.330 ;
      RECT 66.330 53.350 66.630 63.330 ;
      RECT 78.090 53.350 78.390 63.330 ;
      RECT 17.100 57.630 17.400 59.330 ;
      RECT 19.290 53.350 19.590 59.330 ;
      RECT 22.980 57.630 23.280 59.330 ;
      RECT 28.860 57.630 29.160 59.330 ;
      RECT 34.740 57.630 35.040 59.330 ;
      RECT 40.620 57.630 40.920 59.330 ;
      RECT 46.500 57.630 46.800 59.330 ;
      RECT 46.500 45.450 46.800 47.150 ;
      RECT 25.170 41.170 25.470 48.150 ;
      RECT 42.810 41.170 43.110 49.150 ;
      RECT 17.100 45.450 17.400 47.150 ;
      RECT 19.290 41.170 19.590 50.150 ;
      RECT 31.050 41.170 31.350 50.150 ;
      RECT 31.050 53.350 31.350 60.330 ;
      RECT 42.810 53.350 43.110 61.330 ;
      RECT 36.930 41.170 37.230 50.150 ;
      RECT 25.170 53.350 25.470 63.330 ;
      RECT 36.930 53.350 37.230 63.330 ;
      RECT 22.980 45.450 23.280 47.150 ;
      RECT 28.860 45.450 29.160 47.150 ;
      RECT 34.740 45.450 35.040 47.150 ;
      RECT 40.620 45.450 40.920 47.150 ;
      RECT 17.100 7.910 17.400 9.610 ;
      RECT 22.980 7.910 23.280 9.610 ;
      RECT 25.170 3.630 25.470 9.610 ;
      RECT 28.860 7.910 29.160 9.610 ;
      RECT 34.740 7.910 35.040 9.610 ;
      RECT 40.620 7.910 40.920 9.610 ;
      RECT 46.500 7.910 46.800 9.610 ;
      RECT 36.930 3.630 37.230 12.610 ;
      RECT 19.290 3.630 19.590 13.610 ;
      RECT 31.050 3.630 31.350 13.610 ;
      RECT 42.810 3.630 43.110 13.610 ;
      RECT 17.100 21.090 17.400 22.790 ;
      RECT 22.980 21.090 23.280 22.790 ;
      RECT 28.860 21.090 29.160 22.790 ;
      RECT 34.740 21.090 35.040 22.790 ;
      RECT 40.620 21.090 40.920 22.790 ;
      RECT 46.500 21.090 46.800 22.790 ;
      RECT 25.170 16.810 25.470 24.790 ;
      RECT 19.290 16.810 19.590 25.790 ;
      RECT 31.050 16.810 31.350 25.790 ;
      RECT 36.930 16.810 37.230 25.790 ;
      RECT 42.810 16.810 43.110 25.790 ;
      RECT 75.900 7.910 76.200 9.610 ;
      RECT 78.090 3.630 78.390 9.610 ;
      RECT 66.330 3.630 66.630 10.610 ;
      RECT 54.570 3.630 54.870 11.610 ;
      RECT 52.380 7.910 52.680 9.610 ;
      RECT 58.260 7.910 58.560 9.610 ;
      RECT 48.690 16.810 48.990 22.790 ;
      RECT 52.380 21.090 52.680 22.790 ;
      RECT 58.260 21.090 58.560 22.790 ;
      RECT 64.140 21.090 64.440 22.790 ;
      RECT 70.020 21.090 70.320 22.790 ;
      RECT 75.900 21.090 76.200 22.790 ;
      RECT 72.210 16.810 72.510 23.790 ;
      RECT 64.140 7.910 64.440 9.610 ;
      RECT 54.570 16.810 54.870 24.790 ;
      RECT 70.020 7.910 70.320 9.610 ;
      RECT 48.690 3.630 48.990 13.610 ;
      RECT 60.450 3.630 60.750 13.610 ;
      RECT 72.210 3.630 72.510 13.610 ;
      RECT 60.450 16.810 60.750 25.790 ;
      RECT 66.330 16.810 66.630 25.790 ;
      RECT 78.090 16.810 78.390 25.790 ;
    LAYER Metal3 ;
      RECT 1.780 9.110 84.270 9.610 ;
      RECT 3.780 10.110 84.270 10.610 ;
      RECT 4.780 11.110 84.270 11.610 ;
      RECT 5.780 12.110 84.270 12.610 ;
      RECT 6.780 13.110 84.270 13.610 ;
      RECT 1.780 22.290 84.270 22.790 ;
      RECT 4.780 23.290 84.270 23.790 ;
      RECT 5.780 24.290 84.270 24.790 ;
      RECT 6.780 25.290 84.270 25.790 ;
      RECT 1.780 34.470 84.270 34.970 ;
      RECT 2.780 35.470 84.270 35.970 ;
      RECT 5.780 36.470 84.270 36.970 ;
      RECT 6.780 37.470 84.270 37.970 ;
      RECT 1.780 46.650 84.270 47.150 ;
      RECT 4.780 47.650 84.270 48.150 ;
      RECT 5.780 48.650 84.270 49.150 ;
      RECT 6.780 49.650 84.270 50.150 ;
      RECT 1.780 58.830 84.270 59.330 ;
      RECT 3.780 59.830 84.270 60.330 ;
      RECT 4.780 60.830 84.270 61.330 ;
      RECT 5.780 61.830 84.270 62.330 ;
      RECT 6.780 62.830 84.270 63.330 ;
    LAYER Metal4 ;
      RECT 1.780 3.030 2.280 65.330 ;
      RECT 2.780 3.030 3.280 65.330 ;
      RECT 3.780 3.030 4.280 65.330 ;
      RECT 4.780 3.030 5.280 65.330 ;
      RECT 5.780 3.030 6.280 65.330 ;
      RECT 6.780 3.030 7.280 65.330 ;
  END
END nmos_mirror

END LIBRARY
