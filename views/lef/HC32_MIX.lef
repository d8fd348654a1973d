VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO HC32_MIX
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN HC32_MIX 0 0 ;
  SIZE 171.840 BY 11.340 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 171.260 0.000 171.460 11.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.380 0.000 0.580 11.340 ;
    END
  END VSS
  PIN a0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 19.485 0.000 19.685 0.720 ;
    END
  END a0
  PIN a1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 24.285 0.000 24.485 0.720 ;
    END
  END a1
  PIN a10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 67.485 0.000 67.685 0.720 ;
    END
  END a10
  PIN a11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.285 0.000 72.485 0.720 ;
    END
  END a11
  PIN a12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 77.085 0.000 77.285 0.720 ;
    END
  END a12
  PIN a13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 81.885 0.000 82.085 0.720 ;
    END
  END a13
  PIN a14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 86.685 0.000 86.885 0.720 ;
    END
  END a14
  PIN a15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 91.485 0.000 91.685 0.720 ;
    END
  END a15
  PIN a16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 96.285 0.000 96.485 0.720 ;
    END
  END a16
  PIN a17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 101.085 0.000 101.285 0.720 ;
    END
  END a17
  PIN a18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 105.885 0.000 106.085 0.720 ;
    END
  END a18
  PIN a19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 110.685 0.000 110.885 0.720 ;
    END
  END a19
  PIN a2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 29.085 0.000 29.285 0.720 ;
    END
  END a2
  PIN a20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 115.485 0.000 115.685 0.720 ;
    END
  END a20
  PIN a21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 120.285 0.000 120.485 0.720 ;
    END
  END a21
  PIN a22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 125.085 0.000 125.285 0.720 ;
    END
  END a22
  PIN a23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 129.885 0.000 130.085 0.720 ;
    END
  END a23
  PIN a24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.685 0.000 134.885 0.720 ;
    END
  END a24
  PIN a25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 139.485 0.000 139.685 0.720 ;
    END
  END a25
  PIN a26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 144.285 0.000 144.485 0.720 ;
    END
  END a26
  PIN a27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 149.085 0.000 149.285 0.720 ;
    END
  END a27
  PIN a28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 153.885 0.000 154.085 0.720 ;
    END
  END a28
  PIN a29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 158.685 0.000 158.885 0.720 ;
    END
  END a29
  PIN a3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 33.885 0.000 34.085 0.720 ;
    END
  END a3
  PIN a30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 163.485 0.000 163.685 0.720 ;
    END
  END a30
  PIN a31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 168.285 0.000 168.485 0.720 ;
    END
  END a31
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 38.685 0.000 38.885 0.720 ;
    END
  END a4
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.485 0.000 43.685 0.720 ;
    END
  END a5
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 48.285 0.000 48.485 0.720 ;
    END
  END a6
  PIN a7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.085 0.000 53.285 0.720 ;
    END
  END a7
  PIN a8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.885 0.000 58.085 0.720 ;
    END
  END a8
  PIN a9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.685 0.000 62.885 0.720 ;
    END
  END a9
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 18.360 0.000 18.560 0.720 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 23.160 0.000 23.360 0.720 ;
    END
  END b1
  PIN b10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 66.360 0.000 66.560 0.720 ;
    END
  END b10
  PIN b11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.160 0.000 71.360 0.720 ;
    END
  END b11
  PIN b12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 75.960 0.000 76.160 0.720 ;
    END
  END b12
  PIN b13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 80.760 0.000 80.960 0.720 ;
    END
  END b13
  PIN b14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 85.560 0.000 85.760 0.720 ;
    END
  END b14
  PIN b15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 90.360 0.000 90.560 0.720 ;
    END
  END b15
  PIN b16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 95.160 0.000 95.360 0.720 ;
    END
  END b16
  PIN b17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 99.960 0.000 100.160 0.720 ;
    END
  END b17
  PIN b18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 104.760 0.000 104.960 0.720 ;
    END
  END b18
  PIN b19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 109.560 0.000 109.760 0.720 ;
    END
  END b19
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 27.960 0.000 28.160 0.720 ;
    END
  END b2
  PIN b20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 114.360 0.000 114.560 0.720 ;
    END
  END b20
  PIN b21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 119.160 0.000 119.360 0.720 ;
    END
  END b21
  PIN b22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 123.960 0.000 124.160 0.720 ;
    END
  END b22
  PIN b23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 128.760 0.000 128.960 0.720 ;
    END
  END b23
  PIN b24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 133.560 0.000 133.760 0.720 ;
    END
  END b24
  PIN b25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 138.360 0.000 138.560 0.720 ;
    END
  END b25
  PIN b26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 143.160 0.000 143.360 0.720 ;
    END
  END b26
  PIN b27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 147.960 0.000 148.160 0.720 ;
    END
  END b27
  PIN b28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 152.760 0.000 152.960 0.720 ;
    END
  END b28
  PIN b29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 157.560 0.000 157.760 0.720 ;
    END
  END b29
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 32.760 0.000 32.960 0.720 ;
    END
  END b3
  PIN b30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 162.360 0.000 162.560 0.720 ;
    END
  END b30
  PIN b31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 167.160 0.000 167.360 0.720 ;
    END
  END b31
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 37.560 0.000 37.760 0.720 ;
    END
  END b4
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 42.360 0.000 42.560 0.720 ;
    END
  END b5
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.160 0.000 47.360 0.720 ;
    END
  END b6
  PIN b7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.960 0.000 52.160 0.720 ;
    END
  END b7
  PIN b8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 56.760 0.000 56.960 0.720 ;
    END
  END b8
  PIN b9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 61.560 0.000 61.760 0.720 ;
    END
  END b9
  PIN c12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.210 10.620 47.410 11.340 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.670 10.620 43.870 11.340 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 117.770 10.620 117.970 11.340 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 146.570 10.620 146.770 11.340 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 143.210 10.620 143.410 11.340 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 149.270 10.620 149.470 11.340 ;
    END
  END c32
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 21.285 10.620 21.485 11.340 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 40.970 10.620 41.170 11.340 ;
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
      RECT 0.000 0.000 171.840 11.340 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 171.840 11.340 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 171.840 11.340 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 11.340 ;
      RECT 1.485 0.000 1.685 9.255 ;
      RECT 18.360 0.000 18.560 1.315 ;
      RECT 19.065 1.260 19.265 1.550 ;
      RECT 19.065 1.260 19.265 3.925 ;
      RECT 19.065 3.635 19.265 3.925 ;
      RECT 19.485 0.000 19.685 1.285 ;
      RECT 19.895 0.060 20.095 7.120 ;
      RECT 20.305 0.470 20.505 5.890 ;
      RECT 21.285 8.260 21.485 11.340 ;
      RECT 21.455 0.880 21.655 2.780 ;
      RECT 21.865 1.290 22.065 6.710 ;
      RECT 23.160 0.000 23.360 2.105 ;
      RECT 24.285 0.000 24.485 2.515 ;
      RECT 24.695 1.700 24.895 5.480 ;
      RECT 25.275 1.260 25.475 1.550 ;
      RECT 25.275 1.260 25.475 4.335 ;
      RECT 25.275 4.045 25.475 4.335 ;
      RECT 27.960 0.000 28.160 1.725 ;
      RECT 29.085 0.000 29.285 0.720 ;
      RECT 29.645 5.190 29.845 6.500 ;
      RECT 30.060 3.635 30.260 3.925 ;
      RECT 30.060 3.635 30.260 5.890 ;
      RECT 30.060 5.600 30.260 5.890 ;
      RECT 30.885 5.190 31.085 8.550 ;
      RECT 32.710 4.045 32.910 4.335 ;
      RECT 32.710 4.045 32.910 5.890 ;
      RECT 32.710 5.600 32.910 5.890 ;
      RECT 32.760 0.000 32.960 2.135 ;
      RECT 33.885 0.000 34.085 0.905 ;
      RECT 37.560 0.000 37.760 1.315 ;
      RECT 38.265 1.260 38.465 1.550 ;
      RECT 38.265 1.260 38.465 3.925 ;
      RECT 38.265 3.635 38.465 3.925 ;
      RECT 38.685 0.000 38.885 1.285 ;
      RECT 39.095 0.060 39.295 7.120 ;
      RECT 39.505 0.470 39.705 5.890 ;
      RECT 40.655 0.880 40.855 2.780 ;
      RECT 40.970 10.620 41.170 11.340 ;
      RECT 41.065 1.290 41.265 6.710 ;
      RECT 42.360 0.000 42.560 2.105 ;
      RECT 42.535 7.440 42.735 8.290 ;
      RECT 43.485 0.000 43.685 2.515 ;
      RECT 43.670 9.900 43.870 11.340 ;
      RECT 43.895 1.700 44.095 5.480 ;
      RECT 44.475 1.260 44.675 1.550 ;
      RECT 44.475 1.260 44.675 4.335 ;
      RECT 44.475 4.045 44.675 4.335 ;
      RECT 44.725 9.040 44.925 9.765 ;
      RECT 47.160 0.000 47.360 1.725 ;
      RECT 47.210 10.050 47.410 11.340 ;
      RECT 48.285 0.000 48.485 0.720 ;
      RECT 48.670 6.620 48.870 8.700 ;
      RECT 48.845 5.190 49.045 6.090 ;
      RECT 49.260 3.635 49.460 3.925 ;
      RECT 49.260 3.635 49.460 5.890 ;
      RECT 49.260 5.600 49.460 5.890 ;
      RECT 49.990 8.120 50.190 8.840 ;
      RECT 50.085 5.190 50.285 6.910 ;
      RECT 50.495 5.800 50.695 9.110 ;
      RECT 50.570 10.050 50.770 11.010 ;
      RECT 51.910 4.045 52.110 4.335 ;
      RECT 51.910 4.045 52.110 5.890 ;
      RECT 51.910 5.600 52.110 5.890 ;
      RECT 51.960 0.000 52.160 2.135 ;
      RECT 53.085 0.000 53.285 0.905 ;
      RECT 53.270 9.760 53.470 10.480 ;
      RECT 56.760 0.000 56.960 2.135 ;
      RECT 57.465 1.260 57.665 1.550 ;
      RECT 57.465 1.260 57.665 3.925 ;
      RECT 57.465 3.635 57.665 3.925 ;
      RECT 57.885 0.000 58.085 1.285 ;
      RECT 58.305 7.030 58.505 8.700 ;
      RECT 58.395 0.470 58.595 5.890 ;
      RECT 58.820 6.620 59.020 8.290 ;
      RECT 59.230 0.060 59.430 7.120 ;
      RECT 59.855 0.880 60.055 6.710 ;
      RECT 60.265 1.700 60.465 2.780 ;
      RECT 61.560 0.000 61.760 2.105 ;
      RECT 62.685 0.000 62.885 2.515 ;
      RECT 63.095 1.290 63.295 5.480 ;
      RECT 63.675 1.260 63.875 1.550 ;
      RECT 63.675 1.260 63.875 4.335 ;
      RECT 63.675 4.045 63.875 4.335 ;
      RECT 63.850 8.670 64.050 10.340 ;
      RECT 66.360 0.000 66.560 1.315 ;
      RECT 66.480 6.210 66.680 8.700 ;
      RECT 67.485 0.000 67.685 0.720 ;
      RECT 68.045 5.190 68.245 9.370 ;
      RECT 68.460 3.635 68.660 3.925 ;
      RECT 68.460 3.635 68.660 5.890 ;
      RECT 68.460 5.600 68.660 5.890 ;
      RECT 69.285 5.190 69.485 7.730 ;
      RECT 71.110 4.045 71.310 4.335 ;
      RECT 71.110 4.045 71.310 5.890 ;
      RECT 71.110 5.600 71.310 5.890 ;
      RECT 71.160 0.000 71.360 1.725 ;
      RECT 72.285 0.000 72.485 0.905 ;
      RECT 75.960 0.000 76.160 1.315 ;
      RECT 76.665 1.260 76.865 1.550 ;
      RECT 76.665 1.260 76.865 3.925 ;
      RECT 76.665 3.635 76.865 3.925 ;
      RECT 77.085 0.000 77.285 1.285 ;
      RECT 77.495 0.060 77.695 7.120 ;
      RECT 77.905 0.470 78.105 5.890 ;
      RECT 79.055 0.880 79.255 2.780 ;
      RECT 79.465 1.290 79.665 6.710 ;
      RECT 80.760 0.000 80.960 2.105 ;
      RECT 81.885 0.000 82.085 2.515 ;
      RECT 82.295 1.700 82.495 5.480 ;
      RECT 82.875 1.260 83.075 1.550 ;
      RECT 82.875 1.260 83.075 4.335 ;
      RECT 82.875 4.045 83.075 4.335 ;
      RECT 84.790 8.940 84.990 9.660 ;
      RECT 85.520 7.440 85.720 9.110 ;
      RECT 85.560 0.000 85.760 1.725 ;
      RECT 86.685 0.000 86.885 0.720 ;
      RECT 87.245 5.190 87.445 7.320 ;
      RECT 87.655 7.030 87.855 9.520 ;
      RECT 87.660 3.635 87.860 3.925 ;
      RECT 87.660 3.635 87.860 5.890 ;
      RECT 87.660 5.600 87.860 5.890 ;
      RECT 88.485 5.190 88.685 6.910 ;
      RECT 88.895 6.620 89.095 9.520 ;
      RECT 90.185 7.440 90.385 9.520 ;
      RECT 90.310 4.045 90.510 4.335 ;
      RECT 90.310 4.045 90.510 5.890 ;
      RECT 90.310 5.600 90.510 5.890 ;
      RECT 90.360 0.000 90.560 2.135 ;
      RECT 91.485 0.000 91.685 0.905 ;
      RECT 91.940 8.260 92.140 9.110 ;
      RECT 93.395 7.030 93.595 9.110 ;
      RECT 94.125 5.390 94.325 8.700 ;
      RECT 95.160 0.000 95.360 1.315 ;
      RECT 95.865 1.260 96.065 1.550 ;
      RECT 95.865 1.260 96.065 3.925 ;
      RECT 95.865 3.635 96.065 3.925 ;
      RECT 96.285 0.000 96.485 1.285 ;
      RECT 96.610 6.620 96.810 8.700 ;
      RECT 96.825 9.080 97.025 10.340 ;
      RECT 97.020 0.060 97.220 7.120 ;
      RECT 97.430 0.470 97.630 5.890 ;
      RECT 98.255 0.880 98.455 2.780 ;
      RECT 98.665 1.290 98.865 6.710 ;
      RECT 99.960 0.000 100.160 2.105 ;
      RECT 101.085 0.000 101.285 2.515 ;
      RECT 101.495 1.700 101.695 5.480 ;
      RECT 102.075 1.260 102.275 1.550 ;
      RECT 102.075 1.260 102.275 4.335 ;
      RECT 102.075 4.045 102.275 4.335 ;
      RECT 104.760 0.000 104.960 1.725 ;
      RECT 105.885 0.000 106.085 0.720 ;
      RECT 106.445 5.190 106.645 7.730 ;
      RECT 106.860 3.635 107.060 3.925 ;
      RECT 106.860 3.635 107.060 5.890 ;
      RECT 106.860 5.600 107.060 5.890 ;
      RECT 107.685 5.190 107.885 8.550 ;
      RECT 109.510 4.045 109.710 4.335 ;
      RECT 109.510 4.045 109.710 5.890 ;
      RECT 109.510 5.600 109.710 5.890 ;
      RECT 109.560 0.000 109.760 2.135 ;
      RECT 109.735 6.620 109.935 8.290 ;
      RECT 110.685 0.000 110.885 0.905 ;
      RECT 111.925 7.030 112.125 9.725 ;
      RECT 114.360 0.000 114.560 1.315 ;
      RECT 115.065 1.260 115.265 1.550 ;
      RECT 115.065 1.260 115.265 3.925 ;
      RECT 115.065 3.635 115.265 3.925 ;
      RECT 115.485 0.000 115.685 1.285 ;
      RECT 115.870 8.120 116.070 8.840 ;
      RECT 115.895 0.060 116.095 7.120 ;
      RECT 116.305 0.470 116.505 5.890 ;
      RECT 117.190 8.410 117.390 10.190 ;
      RECT 117.455 0.880 117.655 2.780 ;
      RECT 117.600 7.440 117.800 9.110 ;
      RECT 117.770 10.050 117.970 11.340 ;
      RECT 117.865 1.290 118.065 6.710 ;
      RECT 119.160 0.000 119.360 2.105 ;
      RECT 120.285 0.000 120.485 2.515 ;
      RECT 120.695 1.700 120.895 5.480 ;
      RECT 121.275 1.260 121.475 1.550 ;
      RECT 121.275 1.260 121.475 4.335 ;
      RECT 121.275 4.045 121.475 4.335 ;
      RECT 123.960 0.000 124.160 1.725 ;
      RECT 125.085 0.000 125.285 0.720 ;
      RECT 125.645 5.190 125.845 7.320 ;
      RECT 126.020 7.710 126.220 8.430 ;
      RECT 126.060 3.635 126.260 3.925 ;
      RECT 126.060 3.635 126.260 5.890 ;
      RECT 126.060 5.600 126.260 5.890 ;
      RECT 126.470 5.800 126.670 8.700 ;
      RECT 126.885 5.190 127.085 6.910 ;
      RECT 128.710 4.045 128.910 4.335 ;
      RECT 128.710 4.045 128.910 5.890 ;
      RECT 128.710 5.600 128.910 5.890 ;
      RECT 128.760 0.000 128.960 2.135 ;
      RECT 129.885 0.000 130.085 0.905 ;
      RECT 133.560 0.000 133.760 1.315 ;
      RECT 133.680 8.325 133.880 9.045 ;
      RECT 134.265 1.260 134.465 1.550 ;
      RECT 134.265 1.260 134.465 3.925 ;
      RECT 134.265 3.635 134.465 3.925 ;
      RECT 134.685 0.000 134.885 1.285 ;
      RECT 135.095 0.060 135.295 7.120 ;
      RECT 135.505 0.470 135.705 5.890 ;
      RECT 136.655 0.880 136.855 2.780 ;
      RECT 137.065 1.290 137.265 6.710 ;
      RECT 138.360 0.000 138.560 2.105 ;
      RECT 138.535 7.710 138.735 8.430 ;
      RECT 139.485 0.000 139.685 2.515 ;
      RECT 139.895 1.700 140.095 5.480 ;
      RECT 140.475 1.260 140.675 1.550 ;
      RECT 140.475 1.260 140.675 4.335 ;
      RECT 140.475 4.045 140.675 4.335 ;
      RECT 140.725 5.800 140.925 9.725 ;
      RECT 143.160 0.000 143.360 1.725 ;
      RECT 143.210 10.050 143.410 11.340 ;
      RECT 144.285 0.000 144.485 0.720 ;
      RECT 144.670 8.410 144.870 9.370 ;
      RECT 144.845 5.190 145.045 6.090 ;
      RECT 145.260 3.635 145.460 3.925 ;
      RECT 145.260 3.635 145.460 5.890 ;
      RECT 145.260 5.600 145.460 5.890 ;
      RECT 145.990 8.410 146.190 11.010 ;
      RECT 146.085 5.190 146.285 8.140 ;
      RECT 146.495 5.390 146.695 9.110 ;
      RECT 146.570 10.050 146.770 11.340 ;
      RECT 147.910 4.045 148.110 4.335 ;
      RECT 147.910 4.045 148.110 5.890 ;
      RECT 147.910 5.600 148.110 5.890 ;
      RECT 147.960 0.000 148.160 2.135 ;
      RECT 149.085 0.000 149.285 0.905 ;
      RECT 149.270 10.050 149.470 11.340 ;
      RECT 152.760 0.000 152.960 1.315 ;
      RECT 153.465 1.260 153.665 1.550 ;
      RECT 153.465 1.260 153.665 3.925 ;
      RECT 153.465 3.635 153.665 3.925 ;
      RECT 153.885 0.000 154.085 1.285 ;
      RECT 154.305 6.620 154.505 8.700 ;
      RECT 154.395 0.470 154.595 5.890 ;
      RECT 154.820 6.210 155.020 8.290 ;
      RECT 155.230 0.060 155.430 7.120 ;
      RECT 155.855 0.880 156.055 2.780 ;
      RECT 156.265 1.290 156.465 6.710 ;
      RECT 157.560 0.000 157.760 2.105 ;
      RECT 158.685 0.000 158.885 2.515 ;
      RECT 159.095 1.700 159.295 5.480 ;
      RECT 159.675 1.260 159.875 1.550 ;
      RECT 159.675 1.260 159.875 4.335 ;
      RECT 159.675 4.045 159.875 4.335 ;
      RECT 162.360 0.000 162.560 1.725 ;
      RECT 162.480 8.325 162.680 9.045 ;
      RECT 163.485 0.000 163.685 0.720 ;
      RECT 164.045 5.190 164.245 6.910 ;
      RECT 164.460 3.635 164.660 3.925 ;
      RECT 164.460 3.635 164.660 5.890 ;
      RECT 164.460 5.600 164.660 5.890 ;
      RECT 165.285 5.190 165.485 6.500 ;
      RECT 167.110 4.045 167.310 4.335 ;
      RECT 167.110 4.045 167.310 5.890 ;
      RECT 167.110 5.600 167.310 5.890 ;
      RECT 167.160 0.000 167.360 2.135 ;
      RECT 168.285 0.000 168.485 0.905 ;
      RECT 171.260 0.000 171.460 11.340 ;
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
      RECT 18.315 0.925 21.700 1.125 ;
      RECT 19.020 3.680 19.310 3.880 ;
      RECT 19.020 3.680 30.305 3.880 ;
      RECT 19.850 0.105 29.330 0.305 ;
      RECT 20.260 0.515 34.130 0.715 ;
      RECT 21.240 8.305 50.235 8.505 ;
      RECT 21.820 1.335 28.205 1.535 ;
      RECT 24.650 1.745 33.005 1.945 ;
      RECT 25.230 4.090 25.520 4.290 ;
      RECT 25.230 4.090 32.955 4.290 ;
      RECT 29.600 6.255 66.725 6.455 ;
      RECT 30.015 3.680 30.305 3.880 ;
      RECT 32.665 4.090 32.955 4.290 ;
      RECT 37.515 0.925 40.900 1.125 ;
      RECT 38.220 3.680 38.510 3.880 ;
      RECT 38.220 3.680 49.505 3.880 ;
      RECT 39.050 0.105 48.530 0.305 ;
      RECT 39.460 0.515 53.330 0.715 ;
      RECT 40.925 10.765 146.235 10.965 ;
      RECT 41.020 1.335 47.405 1.535 ;
      RECT 42.490 7.485 85.765 7.685 ;
      RECT 43.625 9.945 117.435 10.145 ;
      RECT 43.850 1.745 52.205 1.945 ;
      RECT 44.430 4.090 44.720 4.290 ;
      RECT 44.430 4.090 52.155 4.290 ;
      RECT 44.680 9.125 85.035 9.325 ;
      RECT 48.625 6.665 50.330 6.865 ;
      RECT 48.800 5.845 50.740 6.045 ;
      RECT 49.215 3.680 49.505 3.880 ;
      RECT 51.865 4.090 52.155 4.290 ;
      RECT 56.715 1.745 60.510 1.945 ;
      RECT 57.420 3.680 57.710 3.880 ;
      RECT 57.420 3.680 68.705 3.880 ;
      RECT 58.260 7.075 87.900 7.275 ;
      RECT 58.350 0.515 72.530 0.715 ;
      RECT 58.775 6.665 89.140 6.865 ;
      RECT 59.185 0.105 67.730 0.305 ;
      RECT 59.810 0.925 66.605 1.125 ;
      RECT 63.050 1.335 71.405 1.535 ;
      RECT 63.630 4.090 63.920 4.290 ;
      RECT 63.630 4.090 71.355 4.290 ;
      RECT 63.805 8.715 162.725 8.915 ;
      RECT 68.415 3.680 68.705 3.880 ;
      RECT 71.065 4.090 71.355 4.290 ;
      RECT 75.915 0.925 79.300 1.125 ;
      RECT 76.620 3.680 76.910 3.880 ;
      RECT 76.620 3.680 87.905 3.880 ;
      RECT 77.450 0.105 86.930 0.305 ;
      RECT 77.860 0.515 91.730 0.715 ;
      RECT 79.420 1.335 85.805 1.535 ;
      RECT 82.250 1.745 90.605 1.945 ;
      RECT 82.830 4.090 83.120 4.290 ;
      RECT 82.830 4.090 90.555 4.290 ;
      RECT 87.615 3.680 87.905 3.880 ;
      RECT 90.140 7.485 117.845 7.685 ;
      RECT 90.265 4.090 90.555 4.290 ;
      RECT 91.895 8.305 116.115 8.505 ;
      RECT 93.350 7.075 125.890 7.275 ;
      RECT 94.080 5.435 146.740 5.635 ;
      RECT 95.115 0.925 98.500 1.125 ;
      RECT 95.820 3.680 96.110 3.880 ;
      RECT 95.820 3.680 107.105 3.880 ;
      RECT 96.565 6.665 127.130 6.865 ;
      RECT 96.780 9.125 144.915 9.325 ;
      RECT 96.975 0.105 106.130 0.305 ;
      RECT 97.385 0.515 110.930 0.715 ;
      RECT 98.620 1.335 105.005 1.535 ;
      RECT 101.450 1.745 109.805 1.945 ;
      RECT 102.030 4.090 102.320 4.290 ;
      RECT 102.030 4.090 109.755 4.290 ;
      RECT 106.815 3.680 107.105 3.880 ;
      RECT 109.465 4.090 109.755 4.290 ;
      RECT 114.315 0.925 117.700 1.125 ;
      RECT 115.020 3.680 115.310 3.880 ;
      RECT 115.020 3.680 126.305 3.880 ;
      RECT 115.850 0.105 125.330 0.305 ;
      RECT 116.260 0.515 130.130 0.715 ;
      RECT 117.820 1.335 124.205 1.535 ;
      RECT 120.650 1.745 129.005 1.945 ;
      RECT 121.230 4.090 121.520 4.290 ;
      RECT 121.230 4.090 128.955 4.290 ;
      RECT 125.975 7.895 146.330 8.095 ;
      RECT 126.015 3.680 126.305 3.880 ;
      RECT 126.425 5.845 145.090 6.045 ;
      RECT 128.665 4.090 128.955 4.290 ;
      RECT 133.515 0.925 136.900 1.125 ;
      RECT 134.220 3.680 134.510 3.880 ;
      RECT 134.220 3.680 145.505 3.880 ;
      RECT 135.050 0.105 144.530 0.305 ;
      RECT 135.460 0.515 149.330 0.715 ;
      RECT 137.020 1.335 143.405 1.535 ;
      RECT 139.850 1.745 148.205 1.945 ;
      RECT 140.430 4.090 140.720 4.290 ;
      RECT 140.430 4.090 148.155 4.290 ;
      RECT 145.215 3.680 145.505 3.880 ;
      RECT 147.865 4.090 148.155 4.290 ;
      RECT 152.715 0.925 156.100 1.125 ;
      RECT 153.420 3.680 153.710 3.880 ;
      RECT 153.420 3.680 164.705 3.880 ;
      RECT 154.260 6.665 164.290 6.865 ;
      RECT 154.350 0.515 168.530 0.715 ;
      RECT 154.775 6.255 165.530 6.455 ;
      RECT 155.185 0.105 163.730 0.305 ;
      RECT 156.220 1.335 162.605 1.535 ;
      RECT 159.050 1.745 167.405 1.945 ;
      RECT 159.630 4.090 159.920 4.290 ;
      RECT 159.630 4.090 167.355 4.290 ;
      RECT 164.415 3.680 164.705 3.880 ;
      RECT 167.065 4.090 167.355 4.290 ;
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
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 11.340 ;
      RECT 169.940 0.000 171.840 11.340 ;
  END
END HC32_MIX

END LIBRARY
