VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO quad_hybrid
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN quad_hybrid 0.000 0.000 ;
  SIZE 431.950 BY 703.200 ;
  SYMMETRY X Y ;
  PIN p1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 326.600 2.000 336.600 ;
    END
  END p1
  PIN p2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 0.000 366.600 2.000 376.600 ;
    END
  END p2
  PIN p3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 157.350 526.950 167.350 528.950 ;
    END
  END p3
  PIN p4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
      RECT 157.350 174.250 167.350 176.250 ;
    END
  END p4
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 113.350 314.600 115.350 318.600 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      POLYGON 132.350 19.800 132.350 25.100 135.850 25.100 135.850 20.100 138.330 20.100 138.330 19.800 ;
      POLYGON 411.850 266.620 411.850 269.100 406.850 269.100 406.850 272.600 412.150 272.600 412.150 266.620 ;
      POLYGON 411.850 390.620 411.850 393.100 406.850 393.100 406.850 396.600 412.150 396.600 412.150 390.620 ;
      POLYGON 132.350 678.100 132.350 683.400 138.330 683.400 138.330 683.100 135.850 683.100 135.850 678.100 ;
      POLYGON 95.750 0.000 95.750 27.200 104.350 27.200 104.350 318.600 35.350 318.600 35.350 321.625 20.000 321.625 20.000 318.600 0.000 318.600 0.000 344.600 20.000 344.600 20.000 341.575 35.350 341.575 35.350 344.600 155.350 344.600 155.350 358.600 35.350 358.600 35.350 361.625 20.000 361.625 20.000 358.600 0.000 358.600 0.000 384.600 20.000 384.600 20.000 381.575 35.350 381.575 35.350 384.600 104.350 384.600 104.350 676.000 95.750 676.000 95.750 703.200 128.950 703.200 128.950 686.960 138.330 686.960 138.330 684.660 128.950 684.660 128.950 676.000 126.350 676.000 126.350 384.600 149.350 384.600 149.350 493.600 152.375 493.600 152.375 508.950 149.350 508.950 149.350 528.950 175.350 528.950 175.350 508.950 172.325 508.950 172.325 493.600 175.350 493.600 175.350 424.600 404.750 424.600 404.750 433.200 431.950 433.200 431.950 400.000 415.710 400.000 415.710 390.620 413.410 390.620 413.410 400.000 404.750 400.000 404.750 402.600 175.350 402.600 175.350 384.600 318.350 384.600 318.350 318.600 175.350 318.600 175.350 300.600 404.750 300.600 404.750 309.200 431.950 309.200 431.950 276.000 415.710 276.000 415.710 266.620 413.410 266.620 413.410 276.000 404.750 276.000 404.750 278.600 175.350 278.600 175.350 209.600 172.325 209.600 172.325 194.250 175.350 194.250 175.350 174.250 149.350 174.250 149.350 194.250 152.375 194.250 152.375 209.600 149.350 209.600 149.350 318.600 126.350 318.600 126.350 27.200 128.950 27.200 128.950 18.540 138.330 18.540 138.330 16.240 128.950 16.240 128.950 0.000 ;
    LAYER Metal2 ;
      RECT 132.350 21.600 135.850 25.100 ;
      RECT 95.750 0.000 99.750 27.200 ;
      RECT 406.850 269.100 410.350 272.600 ;
      RECT 404.750 305.200 431.950 309.200 ;
      RECT 406.850 393.100 410.350 396.600 ;
      RECT 404.750 429.200 431.950 433.200 ;
      RECT 132.350 678.100 135.850 681.600 ;
      RECT 95.750 676.000 99.750 703.200 ;
    LAYER Metal3 ;
      RECT 132.350 21.600 135.850 25.100 ;
      RECT 95.750 0.000 99.750 27.200 ;
      RECT 406.850 269.100 410.350 272.600 ;
      RECT 404.750 305.200 431.950 309.200 ;
      RECT 406.850 393.100 410.350 396.600 ;
      RECT 404.750 429.200 431.950 433.200 ;
      RECT 132.350 678.100 135.850 681.600 ;
      RECT 95.750 676.000 99.750 703.200 ;
    LAYER Metal4 ;
      RECT 132.350 21.600 135.850 25.100 ;
      RECT 95.750 0.000 99.750 27.200 ;
      RECT 406.850 269.100 410.350 272.600 ;
      RECT 404.750 305.200 431.950 309.200 ;
      RECT 406.850 393.100 410.350 396.600 ;
      RECT 404.750 429.200 431.950 433.200 ;
      RECT 132.350 678.100 135.850 681.600 ;
      RECT 95.750 676.000 99.750 703.200 ;
    LAYER Metal5 ;
      RECT 132.350 21.600 135.850 25.100 ;
      RECT 95.750 0.000 128.950 27.200 ;
      RECT 156.375 191.650 168.325 209.600 ;
      RECT 406.850 269.100 410.350 272.600 ;
      RECT 404.750 276.000 431.950 309.200 ;
      RECT 17.400 325.625 35.350 337.575 ;
      POLYGON 169.200 349.450 169.200 353.750 169.850 353.750 169.850 363.600 172.850 363.600 172.850 353.750 173.500 353.750 173.500 349.450 ;
      POLYGON 161.170 350.420 161.170 351.600 160.850 351.600 160.850 364.100 163.850 364.100 163.850 351.600 163.530 351.600 163.530 350.420 ;
      RECT 17.400 365.625 35.350 377.575 ;
      RECT 406.850 393.100 410.350 396.600 ;
      RECT 404.750 400.000 431.950 433.200 ;
      RECT 156.375 493.600 168.325 511.550 ;
      RECT 132.350 678.100 135.850 681.600 ;
      RECT 95.750 676.000 128.950 703.200 ;
    LAYER TopMetal1 ;
      RECT 102.680 0.930 114.020 12.270 ;
      RECT 116.680 0.930 128.020 12.270 ;
      RECT 132.350 21.600 135.850 25.100 ;
      RECT 102.680 14.930 114.020 26.270 ;
      RECT 116.680 14.930 128.020 26.270 ;
      RECT 157.310 192.585 167.390 202.665 ;
      RECT 156.375 206.400 168.325 209.600 ;
      RECT 406.850 269.100 410.350 272.600 ;
      RECT 405.680 276.930 417.020 288.270 ;
      RECT 419.680 276.930 431.020 288.270 ;
      RECT 405.680 290.930 417.020 302.270 ;
      RECT 419.680 290.930 431.020 302.270 ;
      RECT 18.335 326.560 28.415 336.640 ;
      RECT 32.150 325.625 35.350 337.575 ;
      POLYGON 160.850 339.100 160.850 341.600 161.450 341.600 161.450 352.580 163.250 352.580 163.250 341.600 163.850 341.600 163.850 339.100 ;
      RECT 160.850 361.600 163.850 364.100 ;
      RECT 18.335 366.560 28.415 376.640 ;
      RECT 32.150 365.625 35.350 377.575 ;
      POLYGON 157.350 312.600 157.350 336.600 170.450 336.600 170.450 350.340 170.090 350.340 170.090 352.860 172.610 352.860 172.610 350.340 172.250 350.340 172.250 336.600 300.350 336.600 300.350 366.600 172.850 366.600 172.850 360.600 169.850 360.600 169.850 366.600 157.350 366.600 157.350 390.600 167.350 390.600 167.350 376.600 310.350 376.600 310.350 326.600 167.350 326.600 167.350 312.600 ;
      RECT 406.850 393.100 410.350 396.600 ;
      RECT 405.680 400.930 417.020 412.270 ;
      RECT 419.680 400.930 431.020 412.270 ;
      RECT 405.680 414.930 417.020 426.270 ;
      RECT 419.680 414.930 431.020 426.270 ;
      RECT 156.375 493.600 168.325 496.800 ;
      RECT 157.310 500.535 167.390 510.615 ;
      RECT 132.350 678.100 135.850 681.600 ;
      RECT 102.680 676.930 114.020 688.270 ;
      RECT 116.680 676.930 128.020 688.270 ;
      RECT 102.680 690.930 114.020 702.270 ;
      RECT 116.680 690.930 128.020 702.270 ;
    LAYER TopMetal2 ;
      POLYGON 157.350 176.250 157.350 192.250 156.975 192.250 156.975 203.000 167.725 203.000 167.725 192.250 167.350 192.250 167.350 176.250 ;
      POLYGON 156.375 206.400 156.375 209.600 157.350 209.600 157.350 316.600 167.350 316.600 167.350 292.600 405.350 292.600 405.350 302.600 431.350 302.600 431.350 276.600 410.350 276.600 410.350 268.600 407.350 268.600 407.350 269.100 406.850 269.100 406.850 272.600 407.350 272.600 407.350 276.600 405.350 276.600 405.350 286.600 167.350 286.600 167.350 209.600 168.325 209.600 168.325 206.400 ;
      POLYGON 18.000 326.225 18.000 326.600 2.000 326.600 2.000 336.600 18.000 336.600 18.000 336.975 28.750 336.975 28.750 326.225 ;
      POLYGON 18.000 366.225 18.000 366.600 2.000 366.600 2.000 376.600 18.000 376.600 18.000 376.975 28.750 376.975 28.750 366.225 ;
      POLYGON 157.350 386.600 157.350 493.600 156.375 493.600 156.375 496.800 168.325 496.800 168.325 493.600 167.350 493.600 167.350 416.600 405.350 416.600 405.350 426.600 431.350 426.600 431.350 400.600 410.350 400.600 410.350 392.600 407.350 392.600 407.350 393.100 406.850 393.100 406.850 396.600 407.350 396.600 407.350 400.600 405.350 400.600 405.350 410.600 167.350 410.600 167.350 386.600 ;
      POLYGON 156.975 500.200 156.975 510.950 157.350 510.950 157.350 526.950 167.350 526.950 167.350 510.950 167.725 510.950 167.725 500.200 ;
      POLYGON 102.350 0.600 102.350 26.600 112.350 26.600 112.350 326.600 35.350 326.600 35.350 325.625 32.150 325.625 32.150 337.575 35.350 337.575 35.350 336.600 160.850 336.600 160.850 341.600 163.850 341.600 163.850 336.600 300.350 336.600 300.350 366.600 163.850 366.600 163.850 361.600 160.850 361.600 160.850 366.600 35.350 366.600 35.350 365.625 32.150 365.625 32.150 377.575 35.350 377.575 35.350 376.600 112.350 376.600 112.350 676.600 102.350 676.600 102.350 702.600 128.350 702.600 128.350 681.600 136.350 681.600 136.350 678.600 135.850 678.600 135.850 678.100 132.350 678.100 132.350 678.600 128.350 678.600 128.350 676.600 118.350 676.600 118.350 376.600 310.350 376.600 310.350 326.600 118.350 326.600 118.350 26.600 128.350 26.600 128.350 24.600 132.350 24.600 132.350 25.100 135.850 25.100 135.850 24.600 136.350 24.600 136.350 21.600 128.350 21.600 128.350 0.600 ;
  END
END quad_hybrid

END LIBRARY
