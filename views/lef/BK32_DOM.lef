VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BK32_DOM
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN BK32_DOM 0 0 ;
  SIZE 366.720 BY 7.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 366.140 0.000 366.340 7.560 ;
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
  PIN GG16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 283.740 6.840 283.940 7.560 ;
    END
  END GG16
  PIN GP16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 280.845 6.840 281.045 7.560 ;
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
        RECT 16.095 0.000 16.295 0.720 ;
    END
  END a1
  PIN a10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 117.365 0.000 117.565 0.720 ;
    END
  END a10
  PIN a11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 127.435 0.000 127.635 0.720 ;
    END
  END a11
  PIN a12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 144.065 0.000 144.265 0.720 ;
    END
  END a12
  PIN a13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 152.895 0.000 153.095 0.720 ;
    END
  END a13
  PIN a14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 162.965 0.000 163.165 0.720 ;
    END
  END a14
  PIN a15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 173.035 0.000 173.235 0.720 ;
    END
  END a15
  PIN a16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 189.665 0.000 189.865 0.720 ;
    END
  END a16
  PIN a17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 198.495 0.000 198.695 0.720 ;
    END
  END a17
  PIN a18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 208.565 0.000 208.765 0.720 ;
    END
  END a18
  PIN a19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 218.635 0.000 218.835 0.720 ;
    END
  END a19
  PIN a2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.165 0.000 26.365 0.720 ;
    END
  END a2
  PIN a20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 235.265 0.000 235.465 0.720 ;
    END
  END a20
  PIN a21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 244.095 0.000 244.295 0.720 ;
    END
  END a21
  PIN a22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 254.165 0.000 254.365 0.720 ;
    END
  END a22
  PIN a23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 264.235 0.000 264.435 0.720 ;
    END
  END a23
  PIN a24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 280.865 0.000 281.065 0.720 ;
    END
  END a24
  PIN a25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 289.695 0.000 289.895 0.720 ;
    END
  END a25
  PIN a26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 299.765 0.000 299.965 0.720 ;
    END
  END a26
  PIN a27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 309.835 0.000 310.035 0.720 ;
    END
  END a27
  PIN a28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 326.465 0.000 326.665 0.720 ;
    END
  END a28
  PIN a29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 335.295 0.000 335.495 0.720 ;
    END
  END a29
  PIN a3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 36.235 0.000 36.435 0.720 ;
    END
  END a3
  PIN a30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 345.365 0.000 345.565 0.720 ;
    END
  END a30
  PIN a31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 355.435 0.000 355.635 0.720 ;
    END
  END a31
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.865 0.000 53.065 0.720 ;
    END
  END a4
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 61.695 0.000 61.895 0.720 ;
    END
  END a5
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.765 0.000 71.965 0.720 ;
    END
  END a6
  PIN a7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 81.835 0.000 82.035 0.720 ;
    END
  END a7
  PIN a8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 98.465 0.000 98.665 0.720 ;
    END
  END a8
  PIN a9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 107.295 0.000 107.495 0.720 ;
    END
  END a9
  PIN b0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.995 0.000 8.195 0.720 ;
    END
  END b0
  PIN b1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.825 0.000 17.025 0.720 ;
    END
  END b1
  PIN b10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 118.095 0.000 118.295 0.720 ;
    END
  END b10
  PIN b11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 128.165 0.000 128.365 0.720 ;
    END
  END b11
  PIN b12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 144.795 0.000 144.995 0.720 ;
    END
  END b12
  PIN b13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 153.625 0.000 153.825 0.720 ;
    END
  END b13
  PIN b14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 163.695 0.000 163.895 0.720 ;
    END
  END b14
  PIN b15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 173.765 0.000 173.965 0.720 ;
    END
  END b15
  PIN b16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 190.395 0.000 190.595 0.720 ;
    END
  END b16
  PIN b17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 199.225 0.000 199.425 0.720 ;
    END
  END b17
  PIN b18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 209.295 0.000 209.495 0.720 ;
    END
  END b18
  PIN b19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 219.365 0.000 219.565 0.720 ;
    END
  END b19
  PIN b2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.895 0.000 27.095 0.720 ;
    END
  END b2
  PIN b20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 235.995 0.000 236.195 0.720 ;
    END
  END b20
  PIN b21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 244.825 0.000 245.025 0.720 ;
    END
  END b21
  PIN b22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 254.895 0.000 255.095 0.720 ;
    END
  END b22
  PIN b23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 264.965 0.000 265.165 0.720 ;
    END
  END b23
  PIN b24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 281.595 0.000 281.795 0.720 ;
    END
  END b24
  PIN b25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 290.425 0.000 290.625 0.720 ;
    END
  END b25
  PIN b26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 300.495 0.000 300.695 0.720 ;
    END
  END b26
  PIN b27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 310.565 0.000 310.765 0.720 ;
    END
  END b27
  PIN b28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 327.195 0.000 327.395 0.720 ;
    END
  END b28
  PIN b29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 336.025 0.000 336.225 0.720 ;
    END
  END b29
  PIN b3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 36.965 0.000 37.165 0.720 ;
    END
  END b3
  PIN b30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 346.095 0.000 346.295 0.720 ;
    END
  END b30
  PIN b31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 356.165 0.000 356.365 0.720 ;
    END
  END b31
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.595 0.000 53.795 0.720 ;
    END
  END b4
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.425 0.000 62.625 0.720 ;
    END
  END b5
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.495 0.000 72.695 0.720 ;
    END
  END b6
  PIN b7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 82.565 0.000 82.765 0.720 ;
    END
  END b7
  PIN b8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 99.195 0.000 99.395 0.720 ;
    END
  END b8
  PIN b9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 108.025 0.000 108.225 0.720 ;
    END
  END b9
  PIN c12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 92.645 6.840 92.845 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 245.825 6.840 246.025 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 247.285 6.840 247.485 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 251.525 6.840 251.725 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 263.220 6.840 263.420 7.560 ;
    END
  END c28
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 86.945 6.840 87.145 7.560 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 88.405 6.840 88.605 7.560 ;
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
      RECT 0.000 0.000 366.720 7.560 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 366.720 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 366.720 7.560 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 7.560 ;
      RECT 1.270 0.000 1.470 1.695 ;
      RECT 7.265 0.000 7.465 1.285 ;
      RECT 7.995 0.000 8.195 1.695 ;
      RECT 16.095 0.000 16.295 1.285 ;
      RECT 16.825 0.000 17.025 2.105 ;
      RECT 26.165 0.000 26.365 1.695 ;
      RECT 26.895 0.000 27.095 2.105 ;
      RECT 36.235 0.000 36.435 1.285 ;
      RECT 36.965 0.000 37.165 2.925 ;
      RECT 42.365 1.260 42.565 4.040 ;
      RECT 45.065 2.490 45.265 3.630 ;
      RECT 46.870 0.060 47.070 1.550 ;
      RECT 52.865 0.000 53.065 1.285 ;
      RECT 53.595 0.000 53.795 1.695 ;
      RECT 61.695 0.000 61.895 1.285 ;
      RECT 62.425 0.000 62.625 2.105 ;
      RECT 71.765 0.000 71.965 1.695 ;
      RECT 72.495 0.000 72.695 2.105 ;
      RECT 80.950 0.060 81.150 6.300 ;
      RECT 81.835 0.000 82.035 1.285 ;
      RECT 82.565 0.000 82.765 2.925 ;
      RECT 85.485 4.160 85.685 5.480 ;
      RECT 86.000 3.750 86.200 6.300 ;
      RECT 86.945 3.340 87.145 7.560 ;
      RECT 87.965 1.260 88.165 4.450 ;
      RECT 88.405 6.010 88.605 7.560 ;
      RECT 90.665 2.490 90.865 4.040 ;
      RECT 91.185 3.750 91.385 5.070 ;
      RECT 92.470 0.060 92.670 1.550 ;
      RECT 92.645 6.010 92.845 7.560 ;
      RECT 96.155 3.340 96.355 6.300 ;
      RECT 96.885 2.930 97.085 5.890 ;
      RECT 98.465 0.000 98.665 1.285 ;
      RECT 99.195 0.000 99.395 1.695 ;
      RECT 103.310 3.750 103.510 6.710 ;
      RECT 103.930 4.570 104.130 7.120 ;
      RECT 104.340 4.160 104.540 5.070 ;
      RECT 106.225 2.520 106.425 6.300 ;
      RECT 107.295 0.000 107.495 1.285 ;
      RECT 108.025 0.000 108.225 2.105 ;
      RECT 117.365 0.000 117.565 1.695 ;
      RECT 118.095 0.000 118.295 2.105 ;
      RECT 127.435 0.000 127.635 1.285 ;
      RECT 128.165 0.000 128.365 2.925 ;
      RECT 133.565 1.260 133.765 3.220 ;
      RECT 136.265 2.490 136.465 3.630 ;
      RECT 138.070 0.060 138.270 1.550 ;
      RECT 144.065 0.000 144.265 1.285 ;
      RECT 144.795 0.000 144.995 1.695 ;
      RECT 152.895 0.000 153.095 1.285 ;
      RECT 153.625 0.000 153.825 2.105 ;
      RECT 162.965 0.000 163.165 1.695 ;
      RECT 163.695 0.000 163.895 2.105 ;
      RECT 173.035 0.000 173.235 1.285 ;
      RECT 173.765 0.000 173.965 2.925 ;
      RECT 179.165 1.260 179.365 4.860 ;
      RECT 181.865 2.490 182.065 4.040 ;
      RECT 183.670 0.060 183.870 1.550 ;
      RECT 189.665 0.000 189.865 1.285 ;
      RECT 190.395 0.000 190.595 1.695 ;
      RECT 198.495 0.000 198.695 1.285 ;
      RECT 199.225 0.000 199.425 2.105 ;
      RECT 208.565 0.000 208.765 1.695 ;
      RECT 209.295 0.000 209.495 2.105 ;
      RECT 218.635 0.000 218.835 1.285 ;
      RECT 219.365 0.000 219.565 2.925 ;
      RECT 224.765 1.260 224.965 4.040 ;
      RECT 227.465 2.490 227.665 3.630 ;
      RECT 229.270 0.060 229.470 1.550 ;
      RECT 235.265 0.000 235.465 1.285 ;
      RECT 235.995 0.000 236.195 1.695 ;
      RECT 239.830 0.060 240.030 6.300 ;
      RECT 244.095 0.000 244.295 1.285 ;
      RECT 244.365 3.750 244.565 5.480 ;
      RECT 244.825 0.000 245.025 2.105 ;
      RECT 244.880 2.520 245.080 6.300 ;
      RECT 245.825 4.160 246.025 7.560 ;
      RECT 247.285 6.010 247.485 7.560 ;
      RECT 250.065 3.340 250.265 5.070 ;
      RECT 251.525 6.010 251.725 7.560 ;
      RECT 254.165 0.000 254.365 1.695 ;
      RECT 254.895 0.000 255.095 2.105 ;
      RECT 255.035 4.160 255.235 6.300 ;
      RECT 255.765 2.930 255.965 5.890 ;
      RECT 262.190 4.570 262.390 6.710 ;
      RECT 262.810 2.520 263.010 7.120 ;
      RECT 263.220 4.780 263.420 7.560 ;
      RECT 264.235 0.000 264.435 1.285 ;
      RECT 264.965 0.000 265.165 2.925 ;
      RECT 267.190 0.060 267.390 6.300 ;
      RECT 270.365 1.260 270.565 3.220 ;
      RECT 271.510 3.750 271.710 6.300 ;
      RECT 272.240 3.340 272.440 5.890 ;
      RECT 273.065 2.490 273.265 4.450 ;
      RECT 274.100 2.930 274.300 5.890 ;
      RECT 274.870 0.060 275.070 1.550 ;
      RECT 275.450 4.160 275.650 5.890 ;
      RECT 276.905 2.520 277.105 5.890 ;
      RECT 278.660 4.570 278.860 6.300 ;
      RECT 280.115 3.750 280.315 6.300 ;
      RECT 280.845 6.420 281.045 7.560 ;
      RECT 280.865 0.000 281.065 1.285 ;
      RECT 281.595 0.000 281.795 1.695 ;
      RECT 283.330 3.340 283.530 6.710 ;
      RECT 283.740 4.780 283.940 7.560 ;
      RECT 289.695 0.000 289.895 1.285 ;
      RECT 290.425 0.000 290.625 2.105 ;
      RECT 299.765 0.000 299.965 1.695 ;
      RECT 300.495 0.000 300.695 2.105 ;
      RECT 309.835 0.000 310.035 1.285 ;
      RECT 310.565 0.000 310.765 2.925 ;
      RECT 315.965 1.260 316.165 2.810 ;
      RECT 318.665 2.490 318.865 4.860 ;
      RECT 320.470 0.060 320.670 1.550 ;
      RECT 326.465 0.000 326.665 1.285 ;
      RECT 327.195 0.000 327.395 1.695 ;
      RECT 335.295 0.000 335.495 1.285 ;
      RECT 336.025 0.000 336.225 2.105 ;
      RECT 345.365 0.000 345.565 1.695 ;
      RECT 346.095 0.000 346.295 2.105 ;
      RECT 355.435 0.000 355.635 1.285 ;
      RECT 356.165 0.000 356.365 2.925 ;
      RECT 361.565 1.260 361.765 4.040 ;
      RECT 364.265 2.490 364.465 3.630 ;
      RECT 366.140 0.000 366.340 7.560 ;
    LAYER Metal5 ;
      RECT 0.320 0.320 0.940 0.940 ;
      RECT 0.320 1.160 0.940 1.780 ;
      RECT 0.320 2.000 0.940 2.620 ;
      RECT 0.320 2.840 0.940 3.460 ;
      RECT 0.320 3.680 0.940 4.300 ;
      RECT 0.320 4.520 0.940 5.140 ;
      RECT 0.320 5.360 0.940 5.980 ;
      RECT 0.320 6.200 0.940 6.820 ;
      RECT 1.170 0.105 320.770 0.305 ;
      RECT 42.265 3.795 86.300 3.995 ;
      RECT 44.965 3.385 87.245 3.585 ;
      RECT 85.385 4.205 88.265 4.405 ;
      RECT 90.565 3.795 91.485 3.995 ;
      RECT 96.055 3.385 136.565 3.585 ;
      RECT 96.785 2.975 133.865 3.175 ;
      RECT 103.210 3.795 182.165 3.995 ;
      RECT 103.830 4.615 179.465 4.815 ;
      RECT 104.240 4.205 246.125 4.405 ;
      RECT 106.125 2.565 245.180 2.765 ;
      RECT 224.665 3.795 271.810 3.995 ;
      RECT 227.365 3.385 272.540 3.585 ;
      RECT 254.935 4.205 275.750 4.405 ;
      RECT 255.665 2.975 274.400 3.175 ;
      RECT 262.090 4.615 318.965 4.815 ;
      RECT 262.710 2.565 316.265 2.765 ;
      RECT 280.015 3.795 361.865 3.995 ;
      RECT 283.230 3.385 364.565 3.585 ;
      RECT 365.780 0.320 366.400 0.940 ;
      RECT 365.780 1.160 366.400 1.780 ;
      RECT 365.780 2.000 366.400 2.620 ;
      RECT 365.780 2.840 366.400 3.460 ;
      RECT 365.780 3.680 366.400 4.300 ;
      RECT 365.780 4.520 366.400 5.140 ;
      RECT 365.780 5.360 366.400 5.980 ;
      RECT 365.780 6.200 366.400 6.820 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 7.560 ;
      RECT 364.820 0.000 366.720 7.560 ;
  END
END BK32_DOM

END LIBRARY
