VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BK32_MIX
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN BK32_MIX 0 0 ;
  SIZE 263.040 BY 7.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 92.780 0.000 92.980 7.560 ;
        RECT 170.540 0.000 170.740 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 92.300 0.000 92.500 7.560 ;
        RECT 170.060 0.000 170.260 7.560 ;
    END
  END VSS
  PIN GG16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 168.540 6.840 168.740 7.560 ;
    END
  END GG16
  PIN GP16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 165.645 6.840 165.845 7.560 ;
    END
  END GP16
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
        RECT 170.950 0.000 171.150 0.720 ;
    END
  END a20
  PIN a21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 171.360 0.000 171.560 0.720 ;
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
        RECT 108.345 6.840 108.545 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 132.730 6.840 132.930 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.010 6.840 134.210 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 137.625 6.840 137.825 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 140.540 6.840 140.740 7.560 ;
    END
  END c28
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 103.450 6.840 103.650 7.560 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 104.730 6.840 104.930 7.560 ;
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
      RECT 1.270 0.000 1.470 4.185 ;
      RECT 7.265 0.000 7.465 0.875 ;
      RECT 7.995 0.000 8.195 2.105 ;
      RECT 8.725 0.000 8.925 2.515 ;
      RECT 9.455 0.000 9.655 1.285 ;
      RECT 17.860 2.080 18.060 3.630 ;
      RECT 19.980 2.490 20.180 4.450 ;
      RECT 23.625 0.000 23.825 1.695 ;
      RECT 24.355 0.000 24.555 1.285 ;
      RECT 25.085 0.000 25.285 2.925 ;
      RECT 25.815 0.000 26.015 2.105 ;
      RECT 33.910 1.670 34.110 4.040 ;
      RECT 39.905 0.000 40.105 0.875 ;
      RECT 40.635 0.000 40.835 2.105 ;
      RECT 41.365 0.000 41.565 2.515 ;
      RECT 42.095 0.000 42.295 1.285 ;
      RECT 50.500 2.080 50.700 3.220 ;
      RECT 52.620 2.490 52.820 4.860 ;
      RECT 56.265 0.000 56.465 1.695 ;
      RECT 56.995 0.000 57.195 1.285 ;
      RECT 57.725 0.000 57.925 2.925 ;
      RECT 58.455 0.000 58.655 2.105 ;
      RECT 66.550 1.670 66.750 4.040 ;
      RECT 72.545 0.000 72.745 0.875 ;
      RECT 73.275 0.000 73.475 2.105 ;
      RECT 74.005 0.000 74.205 2.515 ;
      RECT 74.735 0.000 74.935 1.285 ;
      RECT 83.140 2.080 83.340 2.810 ;
      RECT 85.260 2.490 85.460 5.270 ;
      RECT 88.905 0.000 89.105 1.695 ;
      RECT 89.635 0.000 89.835 1.285 ;
      RECT 90.365 0.000 90.565 2.925 ;
      RECT 91.095 0.000 91.295 2.105 ;
      RECT 92.300 0.000 92.500 7.560 ;
      RECT 92.780 0.000 92.980 7.560 ;
      RECT 93.430 3.750 93.630 5.890 ;
      RECT 99.190 1.670 99.390 4.040 ;
      RECT 99.940 3.340 100.140 6.300 ;
      RECT 100.745 2.930 100.945 6.710 ;
      RECT 103.450 4.160 103.650 7.560 ;
      RECT 104.730 5.600 104.930 7.560 ;
      RECT 105.140 4.570 105.340 6.300 ;
      RECT 105.185 0.000 105.385 0.875 ;
      RECT 105.915 0.000 106.115 2.105 ;
      RECT 106.225 4.980 106.425 6.300 ;
      RECT 106.645 0.000 106.845 2.515 ;
      RECT 107.055 2.520 107.255 7.120 ;
      RECT 107.375 0.000 107.575 1.285 ;
      RECT 108.345 5.600 108.545 7.560 ;
      RECT 110.020 3.340 110.220 5.890 ;
      RECT 111.260 4.160 111.460 5.480 ;
      RECT 115.780 2.080 115.980 3.220 ;
      RECT 117.105 2.930 117.305 5.890 ;
      RECT 117.900 2.490 118.100 4.860 ;
      RECT 121.130 4.570 121.330 6.300 ;
      RECT 121.545 0.000 121.745 1.695 ;
      RECT 122.275 0.000 122.475 1.285 ;
      RECT 122.710 3.750 122.910 5.890 ;
      RECT 123.005 0.000 123.205 2.925 ;
      RECT 123.735 0.000 123.935 2.105 ;
      RECT 129.220 3.340 129.420 6.300 ;
      RECT 130.025 2.930 130.225 6.710 ;
      RECT 131.830 1.670 132.030 4.040 ;
      RECT 132.730 4.160 132.930 7.560 ;
      RECT 134.010 5.600 134.210 7.560 ;
      RECT 134.420 3.340 134.620 6.300 ;
      RECT 135.505 4.160 135.705 6.300 ;
      RECT 136.235 4.570 136.435 7.120 ;
      RECT 137.625 5.600 137.825 7.560 ;
      RECT 137.825 0.000 138.025 0.875 ;
      RECT 138.555 0.000 138.755 2.105 ;
      RECT 139.285 0.000 139.485 2.515 ;
      RECT 140.015 0.000 140.215 1.285 ;
      RECT 140.540 5.190 140.740 7.560 ;
      RECT 146.385 2.520 146.585 5.890 ;
      RECT 148.420 2.080 148.620 3.220 ;
      RECT 150.410 4.980 150.610 6.300 ;
      RECT 150.540 2.490 150.740 3.630 ;
      RECT 151.990 3.750 152.190 5.890 ;
      RECT 154.185 0.000 154.385 1.695 ;
      RECT 154.915 0.000 155.115 1.285 ;
      RECT 155.645 0.000 155.845 2.925 ;
      RECT 156.310 2.930 156.510 5.890 ;
      RECT 156.375 0.000 156.575 2.105 ;
      RECT 157.040 3.340 157.240 6.300 ;
      RECT 158.495 4.570 158.695 5.480 ;
      RECT 160.250 4.160 160.450 5.890 ;
      RECT 161.705 2.520 161.905 5.890 ;
      RECT 163.460 4.980 163.660 6.300 ;
      RECT 164.470 1.670 164.670 4.040 ;
      RECT 164.915 3.340 165.115 6.300 ;
      RECT 165.645 5.190 165.845 7.560 ;
      RECT 168.130 2.930 168.330 6.710 ;
      RECT 168.540 5.190 168.740 7.560 ;
      RECT 170.060 0.000 170.260 7.560 ;
      RECT 170.540 0.000 170.740 7.560 ;
      RECT 170.950 0.000 171.150 0.875 ;
      RECT 171.360 0.000 171.560 2.105 ;
      RECT 171.925 0.000 172.125 2.515 ;
      RECT 172.655 0.000 172.855 1.285 ;
      RECT 181.060 2.080 181.260 4.860 ;
      RECT 183.180 2.490 183.380 4.450 ;
      RECT 186.825 0.000 187.025 1.695 ;
      RECT 187.555 0.000 187.755 1.285 ;
      RECT 188.285 0.000 188.485 2.925 ;
      RECT 189.015 0.000 189.215 2.105 ;
      RECT 197.110 1.670 197.310 4.040 ;
      RECT 203.105 0.000 203.305 0.875 ;
      RECT 203.835 0.000 204.035 2.105 ;
      RECT 204.565 0.000 204.765 2.515 ;
      RECT 205.295 0.000 205.495 1.285 ;
      RECT 213.700 2.080 213.900 2.810 ;
      RECT 215.820 2.490 216.020 5.270 ;
      RECT 219.465 0.000 219.665 1.695 ;
      RECT 220.195 0.000 220.395 1.285 ;
      RECT 220.925 0.000 221.125 2.925 ;
      RECT 221.655 0.000 221.855 2.105 ;
      RECT 229.750 1.670 229.950 4.040 ;
      RECT 235.745 0.000 235.945 0.875 ;
      RECT 236.475 0.000 236.675 2.105 ;
      RECT 237.205 0.000 237.405 2.515 ;
      RECT 237.935 0.000 238.135 1.285 ;
      RECT 246.340 2.080 246.540 3.630 ;
      RECT 248.460 2.490 248.660 3.220 ;
      RECT 252.105 0.000 252.305 1.695 ;
      RECT 252.835 0.000 253.035 1.285 ;
      RECT 253.565 0.000 253.765 2.925 ;
      RECT 254.295 0.000 254.495 2.105 ;
    LAYER Metal5 ;
      RECT 1.170 3.795 230.050 3.995 ;
      RECT 17.760 3.385 100.240 3.585 ;
      RECT 19.880 4.205 103.750 4.405 ;
      RECT 50.400 2.975 101.045 3.175 ;
      RECT 52.520 4.615 105.440 4.815 ;
      RECT 83.040 2.565 107.355 2.765 ;
      RECT 85.160 5.025 106.525 5.225 ;
      RECT 109.920 3.385 129.520 3.585 ;
      RECT 111.160 4.205 133.030 4.405 ;
      RECT 115.680 2.975 117.405 3.175 ;
      RECT 117.800 4.615 121.430 4.815 ;
      RECT 129.925 2.975 156.610 3.175 ;
      RECT 134.320 3.385 157.340 3.585 ;
      RECT 135.405 4.205 183.480 4.405 ;
      RECT 136.135 4.615 181.360 4.815 ;
      RECT 146.285 2.565 214.000 2.765 ;
      RECT 150.310 5.025 216.120 5.225 ;
      RECT 164.815 3.385 246.640 3.585 ;
      RECT 168.030 2.975 248.760 3.175 ;
  END
END BK32_MIX

END LIBRARY
