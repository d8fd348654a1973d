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
        RECT 12.275 0.000 12.475 0.720 ;
    END
  END b1
  PIN b10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 93.255 0.000 93.455 0.720 ;
    END
  END b10
  PIN b11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 93.915 0.000 94.115 0.720 ;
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
        RECT 110.195 0.000 110.395 0.720 ;
    END
  END b13
  PIN b14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 125.895 0.000 126.095 0.720 ;
    END
  END b14
  PIN b15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 126.555 0.000 126.755 0.720 ;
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
        RECT 142.835 0.000 143.035 0.720 ;
    END
  END b17
  PIN b18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 158.535 0.000 158.735 0.720 ;
    END
  END b18
  PIN b19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 159.195 0.000 159.395 0.720 ;
    END
  END b19
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 27.975 0.000 28.175 0.720 ;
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
        RECT 175.475 0.000 175.675 0.720 ;
    END
  END b21
  PIN b22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 191.175 0.000 191.375 0.720 ;
    END
  END b22
  PIN b23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 191.835 0.000 192.035 0.720 ;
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
        RECT 208.115 0.000 208.315 0.720 ;
    END
  END b25
  PIN b26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 223.815 0.000 224.015 0.720 ;
    END
  END b26
  PIN b27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 224.475 0.000 224.675 0.720 ;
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
        RECT 240.755 0.000 240.955 0.720 ;
    END
  END b29
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 28.635 0.000 28.835 0.720 ;
    END
  END b3
  PIN b30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 256.455 0.000 256.655 0.720 ;
    END
  END b30
  PIN b31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 257.115 0.000 257.315 0.720 ;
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
        RECT 44.915 0.000 45.115 0.720 ;
    END
  END b5
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 60.615 0.000 60.815 0.720 ;
    END
  END b6
  PIN b7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 61.275 0.000 61.475 0.720 ;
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
        RECT 77.555 0.000 77.755 0.720 ;
    END
  END b9
  PIN c12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 63.050 6.840 63.250 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 179.590 6.840 179.790 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 180.170 6.840 180.370 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 228.650 6.840 228.850 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 225.290 6.840 225.490 7.560 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 231.350 6.840 231.550 7.560 ;
    END
  END c32
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 65.830 6.840 66.030 7.560 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 228.070 6.840 228.270 7.560 ;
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
      RECT 1.270 0.000 1.470 1.695 ;
      RECT 7.265 0.000 7.465 0.875 ;
      RECT 7.995 0.000 8.195 2.105 ;
      RECT 9.455 0.000 9.655 1.285 ;
      RECT 12.275 0.000 12.475 2.515 ;
      RECT 18.375 1.670 18.575 4.040 ;
      RECT 19.980 1.670 20.180 3.630 ;
      RECT 23.625 0.000 23.825 1.695 ;
      RECT 24.355 0.000 24.555 2.105 ;
      RECT 27.975 0.000 28.175 2.515 ;
      RECT 28.635 0.000 28.835 1.285 ;
      RECT 33.910 0.060 34.110 1.550 ;
      RECT 39.905 0.000 40.105 0.875 ;
      RECT 40.635 0.000 40.835 2.105 ;
      RECT 42.095 0.000 42.295 1.285 ;
      RECT 44.915 0.000 45.115 2.515 ;
      RECT 51.015 1.670 51.215 4.450 ;
      RECT 52.620 1.670 52.820 3.220 ;
      RECT 53.110 0.060 53.310 6.300 ;
      RECT 56.265 0.000 56.465 1.695 ;
      RECT 56.995 0.000 57.195 2.105 ;
      RECT 58.375 4.570 58.575 7.120 ;
      RECT 60.615 0.000 60.815 2.515 ;
      RECT 61.025 2.520 61.225 5.685 ;
      RECT 61.275 0.000 61.475 1.285 ;
      RECT 63.050 4.780 63.250 7.560 ;
      RECT 64.510 2.930 64.710 6.710 ;
      RECT 65.830 3.340 66.030 7.560 ;
      RECT 66.410 2.930 66.610 5.070 ;
      RECT 66.550 0.060 66.750 1.550 ;
      RECT 66.820 4.160 67.020 6.300 ;
      RECT 69.110 3.340 69.310 5.070 ;
      RECT 72.545 0.000 72.745 0.875 ;
      RECT 73.275 0.000 73.475 2.105 ;
      RECT 74.145 4.980 74.345 6.710 ;
      RECT 74.660 2.110 74.860 7.120 ;
      RECT 74.735 0.000 74.935 1.285 ;
      RECT 77.555 0.000 77.755 2.515 ;
      RECT 79.690 4.780 79.890 5.680 ;
      RECT 82.320 3.750 82.520 6.710 ;
      RECT 83.655 1.670 83.855 2.810 ;
      RECT 85.260 1.670 85.460 4.860 ;
      RECT 88.905 0.000 89.105 1.695 ;
      RECT 89.635 0.000 89.835 2.105 ;
      RECT 93.255 0.000 93.455 2.515 ;
      RECT 93.915 0.000 94.115 1.285 ;
      RECT 99.190 0.060 99.390 1.550 ;
      RECT 105.185 0.000 105.385 0.875 ;
      RECT 105.915 0.000 106.115 2.105 ;
      RECT 107.375 0.000 107.575 1.285 ;
      RECT 110.195 0.000 110.395 2.515 ;
      RECT 116.295 1.670 116.495 5.270 ;
      RECT 117.900 1.670 118.100 2.400 ;
      RECT 121.545 0.000 121.745 1.695 ;
      RECT 122.275 0.000 122.475 2.105 ;
      RECT 124.630 0.060 124.830 6.300 ;
      RECT 125.895 0.000 126.095 2.515 ;
      RECT 126.555 0.000 126.755 1.285 ;
      RECT 128.950 2.520 129.150 6.300 ;
      RECT 129.680 4.570 129.880 5.890 ;
      RECT 131.540 4.980 131.740 5.890 ;
      RECT 131.830 0.060 132.030 1.550 ;
      RECT 132.890 2.110 133.090 5.890 ;
      RECT 134.345 3.750 134.545 5.890 ;
      RECT 136.100 4.160 136.300 6.300 ;
      RECT 137.555 4.570 137.755 6.300 ;
      RECT 137.825 0.000 138.025 0.875 ;
      RECT 138.285 2.520 138.485 6.710 ;
      RECT 138.555 0.000 138.755 2.105 ;
      RECT 140.015 0.000 140.215 1.285 ;
      RECT 140.770 4.980 140.970 6.710 ;
      RECT 141.180 2.110 141.380 5.070 ;
      RECT 142.835 0.000 143.035 2.515 ;
      RECT 148.935 1.670 149.135 4.040 ;
      RECT 150.540 1.670 150.740 4.450 ;
      RECT 154.185 0.000 154.385 1.695 ;
      RECT 154.915 0.000 155.115 2.105 ;
      RECT 158.535 0.000 158.735 2.515 ;
      RECT 159.195 0.000 159.395 1.285 ;
      RECT 164.470 0.060 164.670 1.550 ;
      RECT 166.870 0.060 167.070 6.300 ;
      RECT 170.465 0.000 170.665 0.875 ;
      RECT 171.195 0.000 171.395 2.105 ;
      RECT 172.135 4.980 172.335 7.120 ;
      RECT 172.655 0.000 172.855 1.285 ;
      RECT 174.325 4.570 174.525 5.685 ;
      RECT 175.475 0.000 175.675 2.515 ;
      RECT 178.270 4.160 178.470 6.710 ;
      RECT 179.590 3.340 179.790 7.560 ;
      RECT 180.170 4.780 180.370 7.560 ;
      RECT 180.580 3.750 180.780 6.300 ;
      RECT 181.575 1.670 181.775 4.860 ;
      RECT 183.180 1.670 183.380 5.270 ;
      RECT 186.825 0.000 187.025 1.695 ;
      RECT 187.555 0.000 187.755 2.105 ;
      RECT 187.905 3.340 188.105 6.710 ;
      RECT 188.420 4.160 188.620 7.120 ;
      RECT 191.175 0.000 191.375 2.515 ;
      RECT 191.835 0.000 192.035 1.285 ;
      RECT 196.080 5.390 196.280 6.710 ;
      RECT 197.110 0.060 197.310 1.550 ;
      RECT 203.105 0.000 203.305 0.875 ;
      RECT 203.835 0.000 204.035 2.105 ;
      RECT 205.295 0.000 205.495 1.285 ;
      RECT 208.115 0.000 208.315 2.515 ;
      RECT 214.215 1.670 214.415 3.630 ;
      RECT 215.350 0.060 215.550 6.300 ;
      RECT 215.820 1.670 216.020 4.450 ;
      RECT 219.465 0.000 219.665 1.695 ;
      RECT 220.195 0.000 220.395 2.105 ;
      RECT 220.615 4.160 220.815 7.120 ;
      RECT 222.805 3.340 223.005 5.685 ;
      RECT 223.815 0.000 224.015 2.515 ;
      RECT 224.475 0.000 224.675 1.285 ;
      RECT 225.290 4.780 225.490 7.560 ;
      RECT 226.750 2.110 226.950 6.710 ;
      RECT 228.070 2.930 228.270 7.560 ;
      RECT 228.650 4.780 228.850 7.560 ;
      RECT 229.060 2.520 229.260 6.300 ;
      RECT 229.750 0.060 229.950 1.550 ;
      RECT 231.350 4.780 231.550 7.560 ;
      RECT 235.745 0.000 235.945 0.875 ;
      RECT 236.385 3.750 236.585 6.710 ;
      RECT 236.475 0.000 236.675 2.105 ;
      RECT 236.900 4.160 237.100 7.120 ;
      RECT 237.935 0.000 238.135 1.285 ;
      RECT 240.755 0.000 240.955 2.515 ;
      RECT 244.560 5.390 244.760 6.710 ;
      RECT 246.855 1.670 247.055 4.040 ;
      RECT 248.460 1.670 248.660 4.450 ;
      RECT 252.105 0.000 252.305 1.695 ;
      RECT 252.835 0.000 253.035 2.105 ;
      RECT 256.455 0.000 256.655 2.515 ;
      RECT 257.115 0.000 257.315 1.285 ;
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
      RECT 18.275 3.795 82.620 3.995 ;
      RECT 19.880 3.385 66.130 3.585 ;
      RECT 50.915 4.205 67.120 4.405 ;
      RECT 52.520 2.975 64.810 3.175 ;
      RECT 58.275 4.615 129.980 4.815 ;
      RECT 60.925 2.565 129.250 2.765 ;
      RECT 66.310 2.975 228.370 3.175 ;
      RECT 69.010 3.385 179.890 3.585 ;
      RECT 74.045 5.025 131.840 5.225 ;
      RECT 74.560 2.155 133.190 2.355 ;
      RECT 79.590 5.435 244.860 5.635 ;
      RECT 134.245 3.795 180.880 3.995 ;
      RECT 136.000 4.205 178.570 4.405 ;
      RECT 137.455 4.615 181.875 4.815 ;
      RECT 138.185 2.565 229.360 2.765 ;
      RECT 140.670 5.025 183.480 5.225 ;
      RECT 141.080 2.155 227.050 2.355 ;
      RECT 187.805 3.385 223.105 3.585 ;
      RECT 188.320 4.205 220.915 4.405 ;
      RECT 236.285 3.795 247.155 3.995 ;
      RECT 236.800 4.205 248.760 4.405 ;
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
