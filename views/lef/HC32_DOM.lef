VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO HC32_DOM
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN HC32_DOM 0 0 ;
  SIZE 171.840 BY 15.120 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 171.260 0.000 171.460 15.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.380 0.000 0.580 15.120 ;
    END
  END VSS
  PIN a0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 19.135 0.000 19.335 0.720 ;
    END
  END a0
  PIN a1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 23.935 0.000 24.135 0.720 ;
    END
  END a1
  PIN a10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 67.135 0.000 67.335 0.720 ;
    END
  END a10
  PIN a11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.935 0.000 72.135 0.720 ;
    END
  END a11
  PIN a12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 76.735 0.000 76.935 0.720 ;
    END
  END a12
  PIN a13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 81.535 0.000 81.735 0.720 ;
    END
  END a13
  PIN a14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 86.335 0.000 86.535 0.720 ;
    END
  END a14
  PIN a15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 91.135 0.000 91.335 0.720 ;
    END
  END a15
  PIN a16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 95.935 0.000 96.135 0.720 ;
    END
  END a16
  PIN a17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 100.735 0.000 100.935 0.720 ;
    END
  END a17
  PIN a18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 105.535 0.000 105.735 0.720 ;
    END
  END a18
  PIN a19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 110.335 0.000 110.535 0.720 ;
    END
  END a19
  PIN a2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 28.735 0.000 28.935 0.720 ;
    END
  END a2
  PIN a20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 115.135 0.000 115.335 0.720 ;
    END
  END a20
  PIN a21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 119.935 0.000 120.135 0.720 ;
    END
  END a21
  PIN a22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 124.735 0.000 124.935 0.720 ;
    END
  END a22
  PIN a23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 129.535 0.000 129.735 0.720 ;
    END
  END a23
  PIN a24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.335 0.000 134.535 0.720 ;
    END
  END a24
  PIN a25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 139.135 0.000 139.335 0.720 ;
    END
  END a25
  PIN a26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 143.935 0.000 144.135 0.720 ;
    END
  END a26
  PIN a27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 148.735 0.000 148.935 0.720 ;
    END
  END a27
  PIN a28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 153.535 0.000 153.735 0.720 ;
    END
  END a28
  PIN a29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 158.335 0.000 158.535 0.720 ;
    END
  END a29
  PIN a3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 33.535 0.000 33.735 0.720 ;
    END
  END a3
  PIN a30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 163.135 0.000 163.335 0.720 ;
    END
  END a30
  PIN a31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 167.935 0.000 168.135 0.720 ;
    END
  END a31
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 38.335 0.000 38.535 0.720 ;
    END
  END a4
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.135 0.000 43.335 0.720 ;
    END
  END a5
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.935 0.000 48.135 0.720 ;
    END
  END a6
  PIN a7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.735 0.000 52.935 0.720 ;
    END
  END a7
  PIN a8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.535 0.000 57.735 0.720 ;
    END
  END a8
  PIN a9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.335 0.000 62.535 0.720 ;
    END
  END a9
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 19.610 0.000 19.810 0.720 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 24.410 0.000 24.610 0.720 ;
    END
  END b1
  PIN b10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 67.610 0.000 67.810 0.720 ;
    END
  END b10
  PIN b11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.410 0.000 72.610 0.720 ;
    END
  END b11
  PIN b12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 77.210 0.000 77.410 0.720 ;
    END
  END b12
  PIN b13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 82.010 0.000 82.210 0.720 ;
    END
  END b13
  PIN b14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 86.810 0.000 87.010 0.720 ;
    END
  END b14
  PIN b15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 91.610 0.000 91.810 0.720 ;
    END
  END b15
  PIN b16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 96.410 0.000 96.610 0.720 ;
    END
  END b16
  PIN b17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 101.210 0.000 101.410 0.720 ;
    END
  END b17
  PIN b18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 106.010 0.000 106.210 0.720 ;
    END
  END b18
  PIN b19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 110.810 0.000 111.010 0.720 ;
    END
  END b19
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 29.210 0.000 29.410 0.720 ;
    END
  END b2
  PIN b20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 115.610 0.000 115.810 0.720 ;
    END
  END b20
  PIN b21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 120.410 0.000 120.610 0.720 ;
    END
  END b21
  PIN b22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 125.210 0.000 125.410 0.720 ;
    END
  END b22
  PIN b23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 130.010 0.000 130.210 0.720 ;
    END
  END b23
  PIN b24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.810 0.000 135.010 0.720 ;
    END
  END b24
  PIN b25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 139.610 0.000 139.810 0.720 ;
    END
  END b25
  PIN b26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 144.410 0.000 144.610 0.720 ;
    END
  END b26
  PIN b27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 149.210 0.000 149.410 0.720 ;
    END
  END b27
  PIN b28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 154.010 0.000 154.210 0.720 ;
    END
  END b28
  PIN b29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 158.810 0.000 159.010 0.720 ;
    END
  END b29
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 34.010 0.000 34.210 0.720 ;
    END
  END b3
  PIN b30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 163.610 0.000 163.810 0.720 ;
    END
  END b30
  PIN b31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 168.410 0.000 168.610 0.720 ;
    END
  END b31
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 38.810 0.000 39.010 0.720 ;
    END
  END b4
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.610 0.000 43.810 0.720 ;
    END
  END b5
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 48.410 0.000 48.610 0.720 ;
    END
  END b6
  PIN b7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.210 0.000 53.410 0.720 ;
    END
  END b7
  PIN b8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 58.010 0.000 58.210 0.720 ;
    END
  END b8
  PIN b9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.810 0.000 63.010 0.720 ;
    END
  END b9
  PIN c12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.765 14.400 53.965 15.120 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 55.045 14.400 55.245 15.120 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 116.725 14.400 116.925 15.120 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 145.525 14.400 145.725 15.120 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 149.765 14.400 149.965 15.120 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 160.840 14.400 161.040 15.120 ;
    END
  END c32
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 18.495 14.400 18.695 15.120 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.925 14.400 40.125 15.120 ;
    END
  END c8
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal4 ;
        RECT 1.485 0.000 1.685 0.720 ;
    END
  END clk
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 171.840 15.120 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 171.840 15.120 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 171.840 15.120 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 15.120 ;
      RECT 1.485 0.000 1.685 14.005 ;
      RECT 17.690 4.220 17.890 4.510 ;
      RECT 17.690 4.220 17.890 10.900 ;
      RECT 17.690 10.610 17.890 10.900 ;
      RECT 18.145 3.635 18.345 3.925 ;
      RECT 18.145 3.635 18.345 11.485 ;
      RECT 18.145 11.195 18.345 11.485 ;
      RECT 18.495 12.770 18.695 15.120 ;
      RECT 19.135 0.000 19.335 0.905 ;
      RECT 19.265 1.290 19.465 8.700 ;
      RECT 19.610 0.000 19.810 0.720 ;
      RECT 19.995 2.110 20.195 10.340 ;
      RECT 20.020 0.060 20.220 1.550 ;
      RECT 20.430 0.445 20.630 1.165 ;
      RECT 20.430 1.700 20.630 6.710 ;
      RECT 20.840 0.880 21.040 6.300 ;
      RECT 23.935 0.000 24.135 0.720 ;
      RECT 24.285 6.420 24.485 6.710 ;
      RECT 24.285 6.420 24.485 8.700 ;
      RECT 24.285 8.410 24.485 8.700 ;
      RECT 24.410 0.000 24.610 0.905 ;
      RECT 25.215 3.635 25.415 3.925 ;
      RECT 25.215 3.635 25.415 7.120 ;
      RECT 25.215 6.830 25.415 7.120 ;
      RECT 25.395 10.050 25.595 11.830 ;
      RECT 25.725 4.045 25.925 4.335 ;
      RECT 25.725 4.045 25.925 6.710 ;
      RECT 25.725 6.420 25.925 6.710 ;
      RECT 26.255 6.830 26.455 7.120 ;
      RECT 26.255 6.830 26.455 7.705 ;
      RECT 26.255 7.415 26.455 7.705 ;
      RECT 26.785 7.415 26.985 7.705 ;
      RECT 26.785 7.415 26.985 8.290 ;
      RECT 26.785 8.000 26.985 8.290 ;
      RECT 28.095 0.060 28.295 1.140 ;
      RECT 28.095 10.050 28.295 13.060 ;
      RECT 28.735 0.000 28.935 2.135 ;
      RECT 29.210 0.000 29.410 1.315 ;
      RECT 29.620 0.470 29.820 2.370 ;
      RECT 33.115 0.850 33.315 1.140 ;
      RECT 33.115 0.850 33.315 3.925 ;
      RECT 33.115 3.635 33.315 3.925 ;
      RECT 33.535 0.000 33.735 1.725 ;
      RECT 34.010 0.000 34.210 2.545 ;
      RECT 35.085 0.440 35.285 0.730 ;
      RECT 35.085 0.440 35.285 4.335 ;
      RECT 35.085 4.045 35.285 4.335 ;
      RECT 36.890 4.220 37.090 4.510 ;
      RECT 36.890 4.220 37.090 10.900 ;
      RECT 36.890 10.610 37.090 10.900 ;
      RECT 37.345 3.635 37.545 3.925 ;
      RECT 37.345 3.635 37.545 11.485 ;
      RECT 37.345 11.195 37.545 11.485 ;
      RECT 38.335 0.000 38.535 0.905 ;
      RECT 38.465 1.290 38.665 8.700 ;
      RECT 38.810 0.000 39.010 0.720 ;
      RECT 39.195 2.110 39.395 10.340 ;
      RECT 39.220 0.060 39.420 1.550 ;
      RECT 39.630 0.445 39.830 1.165 ;
      RECT 39.630 1.700 39.830 6.710 ;
      RECT 39.925 14.400 40.125 15.120 ;
      RECT 40.040 0.880 40.240 6.300 ;
      RECT 43.135 0.000 43.335 0.720 ;
      RECT 43.485 6.420 43.685 6.710 ;
      RECT 43.485 6.420 43.685 8.700 ;
      RECT 43.485 8.410 43.685 8.700 ;
      RECT 43.610 0.000 43.810 0.905 ;
      RECT 44.415 3.635 44.615 3.925 ;
      RECT 44.415 3.635 44.615 7.120 ;
      RECT 44.415 6.830 44.615 7.120 ;
      RECT 44.595 9.490 44.795 10.340 ;
      RECT 44.925 4.045 45.125 4.335 ;
      RECT 44.925 4.045 45.125 6.710 ;
      RECT 44.925 6.420 45.125 6.710 ;
      RECT 45.455 6.830 45.655 7.120 ;
      RECT 45.455 6.830 45.655 7.705 ;
      RECT 45.455 7.415 45.655 7.705 ;
      RECT 45.985 7.415 46.185 7.705 ;
      RECT 45.985 7.415 46.185 8.290 ;
      RECT 45.985 8.000 46.185 8.290 ;
      RECT 46.605 9.490 46.805 13.040 ;
      RECT 47.120 11.540 47.320 13.450 ;
      RECT 47.295 0.060 47.495 1.140 ;
      RECT 47.295 9.760 47.495 10.480 ;
      RECT 47.935 0.000 48.135 2.135 ;
      RECT 48.065 12.770 48.265 13.860 ;
      RECT 48.410 0.000 48.610 1.315 ;
      RECT 48.820 0.470 49.020 2.370 ;
      RECT 49.525 13.160 49.725 14.700 ;
      RECT 52.305 9.900 52.505 12.630 ;
      RECT 52.315 0.850 52.515 1.140 ;
      RECT 52.315 0.850 52.515 3.925 ;
      RECT 52.315 3.635 52.515 3.925 ;
      RECT 52.735 0.000 52.935 1.725 ;
      RECT 53.210 0.000 53.410 2.545 ;
      RECT 53.765 13.160 53.965 15.120 ;
      RECT 54.285 0.440 54.485 0.730 ;
      RECT 54.285 0.440 54.485 4.335 ;
      RECT 54.285 4.045 54.485 4.335 ;
      RECT 55.045 11.130 55.245 15.120 ;
      RECT 56.090 4.220 56.290 4.510 ;
      RECT 56.090 4.220 56.290 10.900 ;
      RECT 56.090 10.610 56.290 10.900 ;
      RECT 56.545 3.635 56.745 3.925 ;
      RECT 56.545 3.635 56.745 11.485 ;
      RECT 56.545 11.195 56.745 11.485 ;
      RECT 57.275 11.950 57.475 13.450 ;
      RECT 57.535 0.000 57.735 1.725 ;
      RECT 58.005 10.310 58.205 13.860 ;
      RECT 58.010 0.000 58.210 0.720 ;
      RECT 58.415 2.110 58.615 10.340 ;
      RECT 58.420 0.060 58.620 1.550 ;
      RECT 58.830 0.470 59.030 6.710 ;
      RECT 59.240 0.880 59.440 8.700 ;
      RECT 59.650 0.850 59.850 1.580 ;
      RECT 60.060 1.700 60.260 6.300 ;
      RECT 62.335 0.000 62.535 0.720 ;
      RECT 62.685 6.420 62.885 6.710 ;
      RECT 62.685 6.420 62.885 8.700 ;
      RECT 62.685 8.410 62.885 8.700 ;
      RECT 62.810 0.000 63.010 1.725 ;
      RECT 63.615 3.635 63.815 3.925 ;
      RECT 63.615 3.635 63.815 7.120 ;
      RECT 63.615 6.830 63.815 7.120 ;
      RECT 63.795 9.965 63.995 10.685 ;
      RECT 64.125 4.045 64.325 4.335 ;
      RECT 64.125 4.045 64.325 6.710 ;
      RECT 64.125 6.420 64.325 6.710 ;
      RECT 64.430 13.570 64.630 14.290 ;
      RECT 64.645 11.130 64.845 12.630 ;
      RECT 64.655 6.830 64.855 7.120 ;
      RECT 64.655 6.830 64.855 7.705 ;
      RECT 64.655 7.415 64.855 7.705 ;
      RECT 65.055 9.900 65.255 13.860 ;
      RECT 65.185 7.415 65.385 7.705 ;
      RECT 65.185 7.415 65.385 8.290 ;
      RECT 65.185 8.000 65.385 8.290 ;
      RECT 66.495 0.060 66.695 1.140 ;
      RECT 66.495 10.050 66.695 12.240 ;
      RECT 67.135 0.000 67.335 0.905 ;
      RECT 67.345 12.955 67.545 13.675 ;
      RECT 67.610 0.000 67.810 2.135 ;
      RECT 68.020 1.290 68.220 2.370 ;
      RECT 71.515 0.850 71.715 1.140 ;
      RECT 71.515 0.850 71.715 3.925 ;
      RECT 71.515 3.635 71.715 3.925 ;
      RECT 71.935 0.000 72.135 1.315 ;
      RECT 72.410 0.000 72.610 2.545 ;
      RECT 73.485 0.440 73.685 0.730 ;
      RECT 73.485 0.440 73.685 4.335 ;
      RECT 73.485 4.045 73.685 4.335 ;
      RECT 75.290 4.220 75.490 4.510 ;
      RECT 75.290 4.220 75.490 10.900 ;
      RECT 75.290 10.610 75.490 10.900 ;
      RECT 75.745 3.635 75.945 3.925 ;
      RECT 75.745 3.635 75.945 11.485 ;
      RECT 75.745 11.195 75.945 11.485 ;
      RECT 76.735 0.000 76.935 0.905 ;
      RECT 76.865 1.290 77.065 8.700 ;
      RECT 77.210 0.000 77.410 0.720 ;
      RECT 77.595 2.110 77.795 10.340 ;
      RECT 77.620 0.060 77.820 1.550 ;
      RECT 78.030 0.445 78.230 1.165 ;
      RECT 78.030 1.700 78.230 6.710 ;
      RECT 78.440 0.880 78.640 6.300 ;
      RECT 81.535 0.000 81.735 0.720 ;
      RECT 81.885 6.420 82.085 6.710 ;
      RECT 81.885 6.420 82.085 8.700 ;
      RECT 81.885 8.410 82.085 8.700 ;
      RECT 82.010 0.000 82.210 0.905 ;
      RECT 82.815 3.635 83.015 3.925 ;
      RECT 82.815 3.635 83.015 7.120 ;
      RECT 82.815 6.830 83.015 7.120 ;
      RECT 82.995 9.760 83.195 10.480 ;
      RECT 83.325 4.045 83.525 4.335 ;
      RECT 83.325 4.045 83.525 6.710 ;
      RECT 83.325 6.420 83.525 6.710 ;
      RECT 83.855 6.830 84.055 7.120 ;
      RECT 83.855 6.830 84.055 7.705 ;
      RECT 83.855 7.415 84.055 7.705 ;
      RECT 84.385 7.415 84.585 7.705 ;
      RECT 84.385 7.415 84.585 8.290 ;
      RECT 84.385 8.000 84.585 8.290 ;
      RECT 84.790 10.310 84.990 13.450 ;
      RECT 85.520 11.950 85.720 13.860 ;
      RECT 85.695 0.060 85.895 1.140 ;
      RECT 85.930 10.050 86.130 13.880 ;
      RECT 86.335 0.000 86.535 2.135 ;
      RECT 86.810 0.000 87.010 1.315 ;
      RECT 87.220 0.470 87.420 2.370 ;
      RECT 87.380 9.900 87.580 13.450 ;
      RECT 88.730 13.160 88.930 13.880 ;
      RECT 90.185 10.310 90.385 13.450 ;
      RECT 90.715 0.850 90.915 1.140 ;
      RECT 90.715 0.850 90.915 3.925 ;
      RECT 90.715 3.635 90.915 3.925 ;
      RECT 91.135 0.000 91.335 1.725 ;
      RECT 91.610 0.000 91.810 2.545 ;
      RECT 91.940 12.360 92.140 13.860 ;
      RECT 92.685 0.440 92.885 0.730 ;
      RECT 92.685 0.440 92.885 4.335 ;
      RECT 92.685 4.045 92.885 4.335 ;
      RECT 93.395 9.900 93.595 13.860 ;
      RECT 94.125 13.570 94.325 14.290 ;
      RECT 94.490 4.220 94.690 4.510 ;
      RECT 94.490 4.220 94.690 10.900 ;
      RECT 94.490 10.610 94.690 10.900 ;
      RECT 94.945 3.635 95.145 3.925 ;
      RECT 94.945 3.635 95.145 11.485 ;
      RECT 94.945 11.195 95.145 11.485 ;
      RECT 95.935 0.000 96.135 0.905 ;
      RECT 96.065 1.290 96.265 8.700 ;
      RECT 96.410 0.000 96.610 0.720 ;
      RECT 96.610 12.770 96.810 14.270 ;
      RECT 96.795 2.110 96.995 10.340 ;
      RECT 96.820 0.060 97.020 1.550 ;
      RECT 97.020 11.930 97.220 12.650 ;
      RECT 97.230 0.445 97.430 1.165 ;
      RECT 97.230 1.700 97.430 6.710 ;
      RECT 97.640 0.880 97.840 6.300 ;
      RECT 100.735 0.000 100.935 0.720 ;
      RECT 101.085 6.420 101.285 6.710 ;
      RECT 101.085 6.420 101.285 8.700 ;
      RECT 101.085 8.410 101.285 8.700 ;
      RECT 101.210 0.000 101.410 0.905 ;
      RECT 102.015 3.635 102.215 3.925 ;
      RECT 102.015 3.635 102.215 7.120 ;
      RECT 102.015 6.830 102.215 7.120 ;
      RECT 102.195 9.965 102.395 10.685 ;
      RECT 102.525 4.045 102.725 4.335 ;
      RECT 102.525 4.045 102.725 6.710 ;
      RECT 102.525 6.420 102.725 6.710 ;
      RECT 103.055 6.830 103.255 7.120 ;
      RECT 103.055 6.830 103.255 7.705 ;
      RECT 103.055 7.415 103.255 7.705 ;
      RECT 103.585 7.415 103.785 7.705 ;
      RECT 103.585 7.415 103.785 8.290 ;
      RECT 103.585 8.000 103.785 8.290 ;
      RECT 104.895 0.060 105.095 1.140 ;
      RECT 104.895 10.050 105.095 12.650 ;
      RECT 105.535 0.000 105.735 2.135 ;
      RECT 106.010 0.000 106.210 1.315 ;
      RECT 106.420 0.470 106.620 2.370 ;
      RECT 109.915 0.850 110.115 1.140 ;
      RECT 109.915 0.850 110.115 3.925 ;
      RECT 109.915 3.635 110.115 3.925 ;
      RECT 110.335 0.000 110.535 1.725 ;
      RECT 110.810 0.000 111.010 2.545 ;
      RECT 111.885 0.440 112.085 0.730 ;
      RECT 111.885 0.440 112.085 4.335 ;
      RECT 111.885 4.045 112.085 4.335 ;
      RECT 113.690 4.220 113.890 4.510 ;
      RECT 113.690 4.220 113.890 10.900 ;
      RECT 113.690 10.610 113.890 10.900 ;
      RECT 114.145 3.635 114.345 3.925 ;
      RECT 114.145 3.635 114.345 11.485 ;
      RECT 114.145 11.195 114.345 11.485 ;
      RECT 114.320 12.955 114.520 13.675 ;
      RECT 114.730 10.310 114.930 13.040 ;
      RECT 115.135 0.000 115.335 0.905 ;
      RECT 115.265 1.290 115.465 8.700 ;
      RECT 115.265 11.130 115.465 13.860 ;
      RECT 115.610 0.000 115.810 0.720 ;
      RECT 115.995 2.110 116.195 10.340 ;
      RECT 116.020 0.060 116.220 1.550 ;
      RECT 116.430 0.445 116.630 1.165 ;
      RECT 116.430 1.700 116.630 6.710 ;
      RECT 116.725 13.160 116.925 15.120 ;
      RECT 116.840 0.880 117.040 6.300 ;
      RECT 119.505 12.135 119.705 12.855 ;
      RECT 119.935 0.000 120.135 0.720 ;
      RECT 120.285 6.420 120.485 6.710 ;
      RECT 120.285 6.420 120.485 8.700 ;
      RECT 120.285 8.410 120.485 8.700 ;
      RECT 120.410 0.000 120.610 0.905 ;
      RECT 121.215 3.635 121.415 3.925 ;
      RECT 121.215 3.635 121.415 7.120 ;
      RECT 121.215 6.830 121.415 7.120 ;
      RECT 121.395 9.760 121.595 10.480 ;
      RECT 121.725 4.045 121.925 4.335 ;
      RECT 121.725 4.045 121.925 6.710 ;
      RECT 121.725 6.420 121.925 6.710 ;
      RECT 122.255 6.830 122.455 7.120 ;
      RECT 122.255 6.830 122.455 7.705 ;
      RECT 122.255 7.415 122.455 7.705 ;
      RECT 122.785 7.415 122.985 7.705 ;
      RECT 122.785 7.415 122.985 8.290 ;
      RECT 122.785 8.000 122.985 8.290 ;
      RECT 124.095 0.060 124.295 1.140 ;
      RECT 124.095 10.050 124.295 13.060 ;
      RECT 124.505 12.750 124.705 13.470 ;
      RECT 124.735 0.000 124.935 2.135 ;
      RECT 125.205 9.900 125.405 13.860 ;
      RECT 125.210 0.000 125.410 1.315 ;
      RECT 125.620 0.470 125.820 2.370 ;
      RECT 129.115 0.850 129.315 1.140 ;
      RECT 129.115 0.850 129.315 3.925 ;
      RECT 129.115 3.635 129.315 3.925 ;
      RECT 129.535 0.000 129.735 1.725 ;
      RECT 130.010 0.000 130.210 2.545 ;
      RECT 131.085 0.440 131.285 0.730 ;
      RECT 131.085 0.440 131.285 4.335 ;
      RECT 131.085 4.045 131.285 4.335 ;
      RECT 131.115 12.360 131.315 13.860 ;
      RECT 131.630 12.770 131.830 14.270 ;
      RECT 132.890 4.220 133.090 4.510 ;
      RECT 132.890 4.220 133.090 10.900 ;
      RECT 132.890 10.610 133.090 10.900 ;
      RECT 133.345 3.635 133.545 3.925 ;
      RECT 133.345 3.635 133.545 11.485 ;
      RECT 133.345 11.195 133.545 11.485 ;
      RECT 134.335 0.000 134.535 0.905 ;
      RECT 134.465 1.290 134.665 8.700 ;
      RECT 134.810 0.000 135.010 0.720 ;
      RECT 135.195 2.110 135.395 10.340 ;
      RECT 135.220 0.060 135.420 1.550 ;
      RECT 135.630 0.445 135.830 1.165 ;
      RECT 135.630 1.700 135.830 6.710 ;
      RECT 136.040 0.880 136.240 6.300 ;
      RECT 139.135 0.000 139.335 0.720 ;
      RECT 139.485 6.420 139.685 6.710 ;
      RECT 139.485 6.420 139.685 8.700 ;
      RECT 139.485 8.410 139.685 8.700 ;
      RECT 139.610 0.000 139.810 0.905 ;
      RECT 140.415 3.635 140.615 3.925 ;
      RECT 140.415 3.635 140.615 7.120 ;
      RECT 140.415 6.830 140.615 7.120 ;
      RECT 140.595 10.050 140.795 12.650 ;
      RECT 140.925 4.045 141.125 4.335 ;
      RECT 140.925 4.045 141.125 6.710 ;
      RECT 140.925 6.420 141.125 6.710 ;
      RECT 141.455 6.830 141.655 7.120 ;
      RECT 141.455 6.830 141.655 7.705 ;
      RECT 141.455 7.415 141.655 7.705 ;
      RECT 141.985 7.415 142.185 7.705 ;
      RECT 141.985 7.415 142.185 8.290 ;
      RECT 141.985 8.000 142.185 8.290 ;
      RECT 142.605 12.750 142.805 13.880 ;
      RECT 143.120 12.955 143.320 13.675 ;
      RECT 143.295 0.060 143.495 1.140 ;
      RECT 143.530 10.050 143.730 13.060 ;
      RECT 143.935 0.000 144.135 2.135 ;
      RECT 144.065 13.570 144.265 14.700 ;
      RECT 144.410 0.000 144.610 1.315 ;
      RECT 144.820 0.470 145.020 2.370 ;
      RECT 145.525 13.160 145.725 15.120 ;
      RECT 148.305 11.930 148.505 12.650 ;
      RECT 148.315 0.850 148.515 1.140 ;
      RECT 148.315 0.850 148.515 3.925 ;
      RECT 148.315 3.635 148.515 3.925 ;
      RECT 148.735 0.000 148.935 1.725 ;
      RECT 149.210 0.000 149.410 2.545 ;
      RECT 149.765 13.160 149.965 15.120 ;
      RECT 150.285 0.440 150.485 0.730 ;
      RECT 150.285 0.440 150.485 4.335 ;
      RECT 150.285 4.045 150.485 4.335 ;
      RECT 152.090 4.220 152.290 4.510 ;
      RECT 152.090 4.220 152.290 10.900 ;
      RECT 152.090 10.610 152.290 10.900 ;
      RECT 152.545 3.635 152.745 3.925 ;
      RECT 152.545 3.635 152.745 11.485 ;
      RECT 152.545 11.195 152.745 11.485 ;
      RECT 153.275 12.750 153.475 13.470 ;
      RECT 153.535 0.000 153.735 0.905 ;
      RECT 153.665 1.290 153.865 8.700 ;
      RECT 154.005 12.360 154.205 13.860 ;
      RECT 154.010 0.000 154.210 0.720 ;
      RECT 154.395 2.110 154.595 10.340 ;
      RECT 154.420 0.060 154.620 1.550 ;
      RECT 154.830 0.445 155.030 1.165 ;
      RECT 154.830 1.700 155.030 6.710 ;
      RECT 155.240 0.880 155.440 6.300 ;
      RECT 158.335 0.000 158.535 0.720 ;
      RECT 158.685 6.420 158.885 6.710 ;
      RECT 158.685 6.420 158.885 8.700 ;
      RECT 158.685 8.410 158.885 8.700 ;
      RECT 158.810 0.000 159.010 0.905 ;
      RECT 159.615 3.635 159.815 3.925 ;
      RECT 159.615 3.635 159.815 7.120 ;
      RECT 159.615 6.830 159.815 7.120 ;
      RECT 159.915 10.050 160.115 13.860 ;
      RECT 160.125 4.045 160.325 4.335 ;
      RECT 160.125 4.045 160.325 6.710 ;
      RECT 160.125 6.420 160.325 6.710 ;
      RECT 160.430 11.950 160.630 14.270 ;
      RECT 160.655 6.830 160.855 7.120 ;
      RECT 160.655 6.830 160.855 7.705 ;
      RECT 160.655 7.415 160.855 7.705 ;
      RECT 160.840 12.340 161.040 15.120 ;
      RECT 161.185 7.415 161.385 7.705 ;
      RECT 161.185 7.415 161.385 8.290 ;
      RECT 161.185 8.000 161.385 8.290 ;
      RECT 162.495 0.060 162.695 1.140 ;
      RECT 162.495 10.050 162.695 12.240 ;
      RECT 163.135 0.000 163.335 2.135 ;
      RECT 163.610 0.000 163.810 1.315 ;
      RECT 164.020 0.470 164.220 2.370 ;
      RECT 167.515 0.850 167.715 1.140 ;
      RECT 167.515 0.850 167.715 3.925 ;
      RECT 167.515 3.635 167.715 3.925 ;
      RECT 167.935 0.000 168.135 1.725 ;
      RECT 168.410 0.000 168.610 2.545 ;
      RECT 169.485 0.440 169.685 0.730 ;
      RECT 169.485 0.440 169.685 4.335 ;
      RECT 169.485 4.045 169.685 4.335 ;
      RECT 171.260 0.000 171.460 15.120 ;
    LAYER Metal5 ;
      RECT 0.320 0.320 0.940 0.940 ;
      RECT 0.320 1.160 0.940 1.780 ;
      RECT 0.320 2.000 0.940 2.620 ;
      RECT 0.320 2.840 0.940 3.460 ;
      RECT 0.320 3.680 0.940 4.300 ;
      RECT 0.320 4.520 0.940 5.140 ;
      RECT 0.320 5.360 0.940 5.980 ;
      RECT 0.320 6.200 0.940 6.820 ;
      RECT 0.320 7.040 0.940 7.660 ;
      RECT 0.320 7.880 0.940 8.500 ;
      RECT 0.320 8.720 0.940 9.340 ;
      RECT 0.320 9.560 0.940 10.180 ;
      RECT 0.320 10.400 0.940 11.020 ;
      RECT 0.320 11.240 0.940 11.860 ;
      RECT 0.320 12.080 0.940 12.700 ;
      RECT 0.320 12.920 0.940 13.540 ;
      RECT 0.320 13.760 0.940 14.380 ;
      RECT 18.450 12.815 48.310 13.015 ;
      RECT 19.090 0.515 20.675 0.715 ;
      RECT 19.220 1.335 33.780 1.535 ;
      RECT 19.555 0.105 20.275 0.305 ;
      RECT 19.950 2.155 34.255 2.355 ;
      RECT 20.385 1.745 28.980 1.945 ;
      RECT 20.795 0.925 29.455 1.125 ;
      RECT 23.890 0.105 28.340 0.305 ;
      RECT 24.365 0.515 29.865 0.715 ;
      RECT 25.170 3.680 25.460 3.880 ;
      RECT 25.170 3.680 33.360 3.880 ;
      RECT 25.350 11.585 47.365 11.785 ;
      RECT 25.680 4.090 25.970 4.290 ;
      RECT 25.680 4.090 35.330 4.290 ;
      RECT 26.210 7.460 26.500 7.660 ;
      RECT 26.210 7.460 27.030 7.660 ;
      RECT 26.740 7.460 27.030 7.660 ;
      RECT 33.070 3.680 33.360 3.880 ;
      RECT 35.040 4.090 35.330 4.290 ;
      RECT 38.290 0.515 39.875 0.715 ;
      RECT 38.420 1.335 52.980 1.535 ;
      RECT 38.755 0.105 39.475 0.305 ;
      RECT 39.150 2.155 53.455 2.355 ;
      RECT 39.585 1.745 48.180 1.945 ;
      RECT 39.880 14.455 144.310 14.655 ;
      RECT 39.995 0.925 48.655 1.125 ;
      RECT 43.090 0.105 47.540 0.305 ;
      RECT 43.565 0.515 49.065 0.715 ;
      RECT 44.370 3.680 44.660 3.880 ;
      RECT 44.370 3.680 52.560 3.880 ;
      RECT 44.550 9.535 46.850 9.735 ;
      RECT 44.880 4.090 45.170 4.290 ;
      RECT 44.880 4.090 54.530 4.290 ;
      RECT 45.410 7.460 45.700 7.660 ;
      RECT 45.410 7.460 46.230 7.660 ;
      RECT 45.940 7.460 46.230 7.660 ;
      RECT 47.250 9.945 52.550 10.145 ;
      RECT 52.270 3.680 52.560 3.880 ;
      RECT 54.240 4.090 54.530 4.290 ;
      RECT 55.000 11.175 115.510 11.375 ;
      RECT 57.230 11.995 85.765 12.195 ;
      RECT 57.490 1.335 59.895 1.535 ;
      RECT 57.955 0.105 58.675 0.305 ;
      RECT 57.960 10.355 85.035 10.555 ;
      RECT 58.370 2.155 72.655 2.355 ;
      RECT 58.785 0.515 67.380 0.715 ;
      RECT 59.195 0.925 72.180 1.125 ;
      RECT 60.015 1.745 67.855 1.945 ;
      RECT 62.290 0.105 66.740 0.305 ;
      RECT 62.765 1.335 68.265 1.535 ;
      RECT 63.570 3.680 63.860 3.880 ;
      RECT 63.570 3.680 71.760 3.880 ;
      RECT 64.080 4.090 64.370 4.290 ;
      RECT 64.080 4.090 73.730 4.290 ;
      RECT 64.385 13.635 88.975 13.835 ;
      RECT 64.610 7.460 64.900 7.660 ;
      RECT 64.610 7.460 65.430 7.660 ;
      RECT 65.010 9.945 87.625 10.145 ;
      RECT 65.140 7.460 65.430 7.660 ;
      RECT 67.300 13.225 143.365 13.425 ;
      RECT 71.470 3.680 71.760 3.880 ;
      RECT 73.440 4.090 73.730 4.290 ;
      RECT 76.690 0.515 78.275 0.715 ;
      RECT 76.820 1.335 91.380 1.535 ;
      RECT 77.155 0.105 77.875 0.305 ;
      RECT 77.550 2.155 91.855 2.355 ;
      RECT 77.985 1.745 86.580 1.945 ;
      RECT 78.395 0.925 87.055 1.125 ;
      RECT 81.490 0.105 85.940 0.305 ;
      RECT 81.965 0.515 87.465 0.715 ;
      RECT 82.770 3.680 83.060 3.880 ;
      RECT 82.770 3.680 90.960 3.880 ;
      RECT 83.280 4.090 83.570 4.290 ;
      RECT 83.280 4.090 92.930 4.290 ;
      RECT 83.810 7.460 84.100 7.660 ;
      RECT 83.810 7.460 84.630 7.660 ;
      RECT 84.340 7.460 84.630 7.660 ;
      RECT 90.140 10.355 114.975 10.555 ;
      RECT 90.670 3.680 90.960 3.880 ;
      RECT 91.895 12.405 119.750 12.605 ;
      RECT 92.640 4.090 92.930 4.290 ;
      RECT 93.350 9.945 125.450 10.145 ;
      RECT 94.080 13.635 142.850 13.835 ;
      RECT 95.890 0.515 97.475 0.715 ;
      RECT 96.020 1.335 110.580 1.535 ;
      RECT 96.355 0.105 97.075 0.305 ;
      RECT 96.565 12.815 124.750 13.015 ;
      RECT 96.750 2.155 111.055 2.355 ;
      RECT 96.975 11.995 148.550 12.195 ;
      RECT 97.185 1.745 105.780 1.945 ;
      RECT 97.595 0.925 106.255 1.125 ;
      RECT 100.690 0.105 105.140 0.305 ;
      RECT 101.165 0.515 106.665 0.715 ;
      RECT 101.970 3.680 102.260 3.880 ;
      RECT 101.970 3.680 110.160 3.880 ;
      RECT 102.480 4.090 102.770 4.290 ;
      RECT 102.480 4.090 112.130 4.290 ;
      RECT 103.010 7.460 103.300 7.660 ;
      RECT 103.010 7.460 103.830 7.660 ;
      RECT 103.540 7.460 103.830 7.660 ;
      RECT 109.870 3.680 110.160 3.880 ;
      RECT 111.840 4.090 112.130 4.290 ;
      RECT 115.090 0.515 116.675 0.715 ;
      RECT 115.220 1.335 129.780 1.535 ;
      RECT 115.555 0.105 116.275 0.305 ;
      RECT 115.950 2.155 130.255 2.355 ;
      RECT 116.385 1.745 124.980 1.945 ;
      RECT 116.795 0.925 125.455 1.125 ;
      RECT 119.890 0.105 124.340 0.305 ;
      RECT 120.365 0.515 125.865 0.715 ;
      RECT 121.170 3.680 121.460 3.880 ;
      RECT 121.170 3.680 129.360 3.880 ;
      RECT 121.680 4.090 121.970 4.290 ;
      RECT 121.680 4.090 131.330 4.290 ;
      RECT 122.210 7.460 122.500 7.660 ;
      RECT 122.210 7.460 123.030 7.660 ;
      RECT 122.740 7.460 123.030 7.660 ;
      RECT 129.070 3.680 129.360 3.880 ;
      RECT 131.040 4.090 131.330 4.290 ;
      RECT 131.070 12.405 154.250 12.605 ;
      RECT 131.585 12.815 153.520 13.015 ;
      RECT 134.290 0.515 135.875 0.715 ;
      RECT 134.420 1.335 148.980 1.535 ;
      RECT 134.755 0.105 135.475 0.305 ;
      RECT 135.150 2.155 149.455 2.355 ;
      RECT 135.585 1.745 144.180 1.945 ;
      RECT 135.995 0.925 144.655 1.125 ;
      RECT 139.090 0.105 143.540 0.305 ;
      RECT 139.565 0.515 145.065 0.715 ;
      RECT 140.370 3.680 140.660 3.880 ;
      RECT 140.370 3.680 148.560 3.880 ;
      RECT 140.880 4.090 141.170 4.290 ;
      RECT 140.880 4.090 150.530 4.290 ;
      RECT 141.410 7.460 141.700 7.660 ;
      RECT 141.410 7.460 142.230 7.660 ;
      RECT 141.940 7.460 142.230 7.660 ;
      RECT 148.270 3.680 148.560 3.880 ;
      RECT 150.240 4.090 150.530 4.290 ;
      RECT 153.490 0.515 155.075 0.715 ;
      RECT 153.620 1.335 168.180 1.535 ;
      RECT 153.955 0.105 154.675 0.305 ;
      RECT 154.350 2.155 168.655 2.355 ;
      RECT 154.785 1.745 163.380 1.945 ;
      RECT 155.195 0.925 163.855 1.125 ;
      RECT 158.290 0.105 162.740 0.305 ;
      RECT 158.765 0.515 164.265 0.715 ;
      RECT 159.570 3.680 159.860 3.880 ;
      RECT 159.570 3.680 167.760 3.880 ;
      RECT 160.080 4.090 160.370 4.290 ;
      RECT 160.080 4.090 169.730 4.290 ;
      RECT 160.385 11.995 162.740 12.195 ;
      RECT 160.610 7.460 160.900 7.660 ;
      RECT 160.610 7.460 161.430 7.660 ;
      RECT 161.140 7.460 161.430 7.660 ;
      RECT 167.470 3.680 167.760 3.880 ;
      RECT 169.440 4.090 169.730 4.290 ;
      RECT 170.900 0.320 171.520 0.940 ;
      RECT 170.900 1.160 171.520 1.780 ;
      RECT 170.900 2.000 171.520 2.620 ;
      RECT 170.900 2.840 171.520 3.460 ;
      RECT 170.900 3.680 171.520 4.300 ;
      RECT 170.900 4.520 171.520 5.140 ;
      RECT 170.900 5.360 171.520 5.980 ;
      RECT 170.900 6.200 171.520 6.820 ;
      RECT 170.900 7.040 171.520 7.660 ;
      RECT 170.900 7.880 171.520 8.500 ;
      RECT 170.900 8.720 171.520 9.340 ;
      RECT 170.900 9.560 171.520 10.180 ;
      RECT 170.900 10.400 171.520 11.020 ;
      RECT 170.900 11.240 171.520 11.860 ;
      RECT 170.900 12.080 171.520 12.700 ;
      RECT 170.900 12.920 171.520 13.540 ;
      RECT 170.900 13.760 171.520 14.380 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 15.120 ;
      RECT 169.940 0.000 171.840 15.120 ;
  END
END HC32_DOM

END LIBRARY
