VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO HC32_MIX
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN HC32_MIX 0 0 ;
  SIZE 263.040 BY 7.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 261.980 0.000 262.180 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.380 0.000 0.580 7.560 ;
    END
  END VSS
  PIN a0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.265 0.000 7.465 0.720 ;
    END
  END a0
  PIN a1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.995 0.000 8.195 0.720 ;
    END
  END a1
  PIN a10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 88.905 0.000 89.105 0.720 ;
    END
  END a10
  PIN a11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 89.635 0.000 89.835 0.720 ;
    END
  END a11
  PIN a12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 105.185 0.000 105.385 0.720 ;
    END
  END a12
  PIN a13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 105.915 0.000 106.115 0.720 ;
    END
  END a13
  PIN a14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 121.545 0.000 121.745 0.720 ;
    END
  END a14
  PIN a15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 122.275 0.000 122.475 0.720 ;
    END
  END a15
  PIN a16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 137.825 0.000 138.025 0.720 ;
    END
  END a16
  PIN a17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 138.555 0.000 138.755 0.720 ;
    END
  END a17
  PIN a18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 154.185 0.000 154.385 0.720 ;
    END
  END a18
  PIN a19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 154.915 0.000 155.115 0.720 ;
    END
  END a19
  PIN a2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 23.625 0.000 23.825 0.720 ;
    END
  END a2
  PIN a20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 170.465 0.000 170.665 0.720 ;
    END
  END a20
  PIN a21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 171.195 0.000 171.395 0.720 ;
    END
  END a21
  PIN a22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 186.825 0.000 187.025 0.720 ;
    END
  END a22
  PIN a23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 187.555 0.000 187.755 0.720 ;
    END
  END a23
  PIN a24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 203.105 0.000 203.305 0.720 ;
    END
  END a24
  PIN a25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 203.835 0.000 204.035 0.720 ;
    END
  END a25
  PIN a26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 219.465 0.000 219.665 0.720 ;
    END
  END a26
  PIN a27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 220.195 0.000 220.395 0.720 ;
    END
  END a27
  PIN a28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 235.745 0.000 235.945 0.720 ;
    END
  END a28
  PIN a29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 236.475 0.000 236.675 0.720 ;
    END
  END a29
  PIN a3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 24.355 0.000 24.555 0.720 ;
    END
  END a3
  PIN a30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 252.105 0.000 252.305 0.720 ;
    END
  END a30
  PIN a31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 252.835 0.000 253.035 0.720 ;
    END
  END a31
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.905 0.000 40.105 0.720 ;
    END
  END a4
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 40.635 0.000 40.835 0.720 ;
    END
  END a5
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 56.265 0.000 56.465 0.720 ;
    END
  END a6
  PIN a7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 56.995 0.000 57.195 0.720 ;
    END
  END a7
  PIN a8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.545 0.000 72.745 0.720 ;
    END
  END a8
  PIN a9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 73.275 0.000 73.475 0.720 ;
    END
  END a9
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 9.455 0.000 9.655 0.720 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 8.725 0.000 8.925 0.720 ;
    END
  END b1
  PIN b10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 91.095 0.000 91.295 0.720 ;
    END
  END b10
  PIN b11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 90.365 0.000 90.565 0.720 ;
    END
  END b11
  PIN b12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 107.375 0.000 107.575 0.720 ;
    END
  END b12
  PIN b13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 106.645 0.000 106.845 0.720 ;
    END
  END b13
  PIN b14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 123.735 0.000 123.935 0.720 ;
    END
  END b14
  PIN b15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 123.005 0.000 123.205 0.720 ;
    END
  END b15
  PIN b16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 140.015 0.000 140.215 0.720 ;
    END
  END b16
  PIN b17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 139.285 0.000 139.485 0.720 ;
    END
  END b17
  PIN b18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 156.375 0.000 156.575 0.720 ;
    END
  END b18
  PIN b19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 155.645 0.000 155.845 0.720 ;
    END
  END b19
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.815 0.000 26.015 0.720 ;
    END
  END b2
  PIN b20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 172.655 0.000 172.855 0.720 ;
    END
  END b20
  PIN b21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 171.925 0.000 172.125 0.720 ;
    END
  END b21
  PIN b22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 189.015 0.000 189.215 0.720 ;
    END
  END b22
  PIN b23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 188.285 0.000 188.485 0.720 ;
    END
  END b23
  PIN b24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 205.295 0.000 205.495 0.720 ;
    END
  END b24
  PIN b25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 204.565 0.000 204.765 0.720 ;
    END
  END b25
  PIN b26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 221.655 0.000 221.855 0.720 ;
    END
  END b26
  PIN b27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 220.925 0.000 221.125 0.720 ;
    END
  END b27
  PIN b28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 237.935 0.000 238.135 0.720 ;
    END
  END b28
  PIN b29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 237.205 0.000 237.405 0.720 ;
    END
  END b29
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.085 0.000 25.285 0.720 ;
    END
  END b3
  PIN b30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 254.295 0.000 254.495 0.720 ;
    END
  END b30
  PIN b31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 253.565 0.000 253.765 0.720 ;
    END
  END b31
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 42.095 0.000 42.295 0.720 ;
    END
  END b4
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 41.365 0.000 41.565 0.720 ;
    END
  END b5
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 58.455 0.000 58.655 0.720 ;
    END
  END b6
  PIN b7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.725 0.000 57.925 0.720 ;
    END
  END b7
  PIN b8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 74.735 0.000 74.935 0.720 ;
    END
  END b8
  PIN b9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 74.005 0.000 74.205 0.720 ;
    END
  END b9
  PIN c12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 68.985 6.840 69.185 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 177.850 6.840 178.050 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 179.130 6.840 179.330 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 227.610 6.840 227.810 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 231.225 6.840 231.425 7.560 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 234.140 6.840 234.340 7.560 ;
    END
  END c32
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 64.090 6.840 64.290 7.560 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 226.330 6.840 226.530 7.560 ;
    END
  END c8
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal4 ;
        RECT 1.270 0.000 1.470 0.720 ;
    END
  END clk
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 263.040 7.560 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 263.040 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 263.040 7.560 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 7.560 ;
      RECT 1.270 0.000 1.470 2.105 ;
      RECT 7.265 0.000 7.465 0.875 ;
      RECT 7.995 0.000 8.195 2.105 ;
      RECT 8.725 0.000 8.925 2.515 ;
      RECT 9.455 0.000 9.655 1.285 ;
      RECT 17.860 2.080 18.060 4.040 ;
      RECT 19.980 2.490 20.180 3.630 ;
      RECT 23.625 0.000 23.825 1.695 ;
      RECT 24.355 0.000 24.555 1.285 ;
      RECT 25.085 0.000 25.285 2.925 ;
      RECT 25.815 0.000 26.015 2.105 ;
      RECT 33.910 0.060 34.110 1.960 ;
      RECT 39.905 0.000 40.105 0.875 ;
      RECT 40.635 0.000 40.835 2.105 ;
      RECT 41.365 0.000 41.565 2.515 ;
      RECT 42.095 0.000 42.295 1.285 ;
      RECT 50.500 2.080 50.700 4.450 ;
      RECT 52.620 2.490 52.820 3.220 ;
      RECT 54.070 0.060 54.270 5.890 ;
      RECT 56.265 0.000 56.465 1.695 ;
      RECT 56.995 0.000 57.195 1.285 ;
      RECT 57.725 0.000 57.925 2.925 ;
      RECT 58.455 0.000 58.655 2.105 ;
      RECT 60.580 3.750 60.780 6.300 ;
      RECT 61.385 4.160 61.585 6.710 ;
      RECT 64.090 3.340 64.290 7.560 ;
      RECT 65.370 3.750 65.570 5.890 ;
      RECT 65.780 2.930 65.980 6.300 ;
      RECT 66.550 0.060 66.750 1.960 ;
      RECT 66.865 3.340 67.065 6.300 ;
      RECT 67.595 4.160 67.795 7.120 ;
      RECT 68.985 5.600 69.185 7.560 ;
      RECT 70.660 2.930 70.860 5.890 ;
      RECT 71.900 4.570 72.100 5.480 ;
      RECT 72.545 0.000 72.745 0.875 ;
      RECT 73.275 0.000 73.475 2.105 ;
      RECT 74.005 0.000 74.205 2.515 ;
      RECT 74.735 0.000 74.935 1.285 ;
      RECT 77.745 2.520 77.945 5.890 ;
      RECT 81.770 4.980 81.970 6.300 ;
      RECT 83.140 2.080 83.340 4.450 ;
      RECT 85.260 2.490 85.460 3.630 ;
      RECT 88.905 0.000 89.105 1.695 ;
      RECT 89.635 0.000 89.835 1.285 ;
      RECT 90.365 0.000 90.565 2.925 ;
      RECT 91.095 0.000 91.295 2.105 ;
      RECT 99.190 0.060 99.390 1.960 ;
      RECT 105.185 0.000 105.385 0.875 ;
      RECT 105.915 0.000 106.115 2.105 ;
      RECT 106.645 0.000 106.845 2.515 ;
      RECT 107.375 0.000 107.575 1.285 ;
      RECT 115.780 2.080 115.980 2.810 ;
      RECT 117.900 2.490 118.100 5.270 ;
      RECT 121.545 0.000 121.745 1.695 ;
      RECT 122.275 0.000 122.475 1.285 ;
      RECT 123.005 0.000 123.205 2.925 ;
      RECT 123.735 0.000 123.935 2.105 ;
      RECT 124.630 0.060 124.830 5.890 ;
      RECT 128.950 4.160 129.150 5.890 ;
      RECT 129.680 3.340 129.880 6.300 ;
      RECT 131.135 2.520 131.335 5.480 ;
      RECT 131.830 0.060 132.030 1.960 ;
      RECT 132.890 4.980 133.090 5.890 ;
      RECT 134.345 3.340 134.545 5.890 ;
      RECT 136.100 4.160 136.300 6.300 ;
      RECT 137.555 2.520 137.755 6.300 ;
      RECT 137.825 0.000 138.025 0.875 ;
      RECT 138.285 4.870 138.485 5.590 ;
      RECT 138.555 0.000 138.755 2.105 ;
      RECT 139.285 0.000 139.485 2.515 ;
      RECT 140.015 0.000 140.215 1.285 ;
      RECT 140.770 2.110 140.970 6.710 ;
      RECT 141.180 5.075 141.380 5.795 ;
      RECT 148.420 2.080 148.620 3.630 ;
      RECT 150.540 2.490 150.740 4.450 ;
      RECT 154.185 0.000 154.385 1.695 ;
      RECT 154.915 0.000 155.115 1.285 ;
      RECT 155.645 0.000 155.845 2.925 ;
      RECT 156.375 0.000 156.575 2.105 ;
      RECT 164.470 0.060 164.670 1.960 ;
      RECT 167.830 0.060 168.030 5.890 ;
      RECT 170.465 0.000 170.665 0.875 ;
      RECT 171.195 0.000 171.395 2.105 ;
      RECT 171.925 0.000 172.125 2.515 ;
      RECT 172.655 0.000 172.855 1.285 ;
      RECT 174.340 2.930 174.540 6.300 ;
      RECT 175.145 3.340 175.345 6.710 ;
      RECT 177.850 4.570 178.050 7.560 ;
      RECT 179.130 5.600 179.330 7.560 ;
      RECT 179.540 4.160 179.740 6.300 ;
      RECT 180.625 2.110 180.825 6.300 ;
      RECT 181.060 2.080 181.260 2.810 ;
      RECT 181.470 2.520 181.670 7.120 ;
      RECT 183.180 2.085 183.380 2.805 ;
      RECT 186.825 0.000 187.025 1.695 ;
      RECT 187.555 0.000 187.755 1.285 ;
      RECT 188.285 0.000 188.485 2.925 ;
      RECT 189.015 0.000 189.215 2.105 ;
      RECT 191.505 3.340 191.705 5.890 ;
      RECT 195.530 4.160 195.730 6.300 ;
      RECT 197.110 0.060 197.310 1.960 ;
      RECT 203.105 0.000 203.305 0.875 ;
      RECT 203.835 0.000 204.035 2.105 ;
      RECT 204.565 0.000 204.765 2.515 ;
      RECT 205.295 0.000 205.495 1.285 ;
      RECT 213.700 2.080 213.900 3.630 ;
      RECT 215.820 2.490 216.020 4.450 ;
      RECT 216.310 0.060 216.510 5.890 ;
      RECT 219.465 0.000 219.665 1.695 ;
      RECT 220.195 0.000 220.395 1.285 ;
      RECT 220.925 0.000 221.125 2.925 ;
      RECT 221.655 0.000 221.855 2.105 ;
      RECT 222.820 2.930 223.020 6.300 ;
      RECT 223.625 4.980 223.825 6.710 ;
      RECT 226.330 3.750 226.530 7.560 ;
      RECT 227.610 5.600 227.810 7.560 ;
      RECT 228.020 5.390 228.220 6.300 ;
      RECT 229.105 4.160 229.305 6.300 ;
      RECT 229.750 0.060 229.950 1.960 ;
      RECT 229.835 3.340 230.035 7.120 ;
      RECT 231.225 5.600 231.425 7.560 ;
      RECT 234.140 5.190 234.340 7.560 ;
      RECT 235.745 0.000 235.945 0.875 ;
      RECT 236.475 0.000 236.675 2.105 ;
      RECT 237.205 0.000 237.405 2.515 ;
      RECT 237.935 0.000 238.135 1.285 ;
      RECT 239.985 3.750 240.185 5.890 ;
      RECT 244.010 3.340 244.210 6.300 ;
      RECT 246.340 2.080 246.540 4.040 ;
      RECT 248.460 2.490 248.660 3.630 ;
      RECT 252.105 0.000 252.305 1.695 ;
      RECT 252.835 0.000 253.035 1.285 ;
      RECT 253.565 0.000 253.765 2.925 ;
      RECT 254.295 0.000 254.495 2.105 ;
      RECT 261.980 0.000 262.180 7.560 ;
    LAYER Metal5 ;
      RECT 0.320 0.320 0.940 0.940 ;
      RECT 0.320 1.160 0.940 1.780 ;
      RECT 0.320 2.000 0.940 2.620 ;
      RECT 0.320 2.840 0.940 3.460 ;
      RECT 0.320 3.680 0.940 4.300 ;
      RECT 0.320 4.520 0.940 5.140 ;
      RECT 0.320 5.360 0.940 5.980 ;
      RECT 0.320 6.200 0.940 6.820 ;
      RECT 1.170 0.105 230.050 0.305 ;
      RECT 17.760 3.795 60.880 3.995 ;
      RECT 19.880 3.385 64.390 3.585 ;
      RECT 50.400 4.205 61.685 4.405 ;
      RECT 52.520 2.975 66.080 3.175 ;
      RECT 65.270 3.795 226.630 3.995 ;
      RECT 66.765 3.385 129.980 3.585 ;
      RECT 67.495 4.205 129.250 4.405 ;
      RECT 70.560 2.975 223.120 3.175 ;
      RECT 71.800 4.615 178.150 4.815 ;
      RECT 77.645 2.565 131.435 2.765 ;
      RECT 81.670 5.025 133.190 5.225 ;
      RECT 134.245 3.385 175.445 3.585 ;
      RECT 136.000 4.205 179.840 4.405 ;
      RECT 137.455 2.565 181.770 2.765 ;
      RECT 138.185 5.025 223.925 5.225 ;
      RECT 140.670 2.155 183.480 2.355 ;
      RECT 141.080 5.435 228.320 5.635 ;
      RECT 191.405 3.385 230.135 3.585 ;
      RECT 195.430 4.205 229.405 4.405 ;
      RECT 239.885 3.795 246.640 3.995 ;
      RECT 243.910 3.385 248.760 3.585 ;
      RECT 261.935 0.320 262.720 0.940 ;
      RECT 261.935 1.160 262.720 1.780 ;
      RECT 261.935 2.000 262.720 2.620 ;
      RECT 261.935 2.840 262.720 3.460 ;
      RECT 261.935 3.680 262.720 4.300 ;
      RECT 261.935 4.520 262.720 5.140 ;
      RECT 261.935 5.360 262.720 5.980 ;
      RECT 261.935 6.200 262.720 6.820 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 7.560 ;
      RECT 261.140 0.000 263.040 7.560 ;
  END
END HC32_MIX

END LIBRARY
