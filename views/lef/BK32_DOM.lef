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
        RECT 146.540 0.000 146.740 7.560 ;
        RECT 220.460 0.000 220.660 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 146.060 0.000 146.260 7.560 ;
        RECT 219.980 0.000 220.180 7.560 ;
    END
  END VSS
  PIN GG16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 218.460 6.840 218.660 7.560 ;
    END
  END GG16
  PIN GP16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 215.565 6.840 215.765 7.560 ;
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
        RECT 158.885 6.840 159.085 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 180.545 6.840 180.745 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 182.005 6.840 182.205 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 186.245 6.840 186.445 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 197.320 6.840 197.520 7.560 ;
    END
  END c28
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 153.185 6.840 153.385 7.560 ;
    END
  END c4
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 154.645 6.840 154.845 7.560 ;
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
      RECT 1.270 0.000 1.470 4.185 ;
      RECT 7.265 0.000 7.465 1.285 ;
      RECT 7.995 0.000 8.195 1.695 ;
      RECT 16.095 0.000 16.295 1.285 ;
      RECT 16.825 0.000 17.025 2.105 ;
      RECT 26.165 0.000 26.365 1.695 ;
      RECT 26.895 0.000 27.095 2.105 ;
      RECT 36.235 0.000 36.435 1.285 ;
      RECT 36.965 0.000 37.165 2.925 ;
      RECT 42.365 1.260 42.565 3.630 ;
      RECT 45.065 2.490 45.265 4.450 ;
      RECT 46.870 1.670 47.070 4.040 ;
      RECT 52.865 0.000 53.065 1.285 ;
      RECT 53.595 0.000 53.795 1.695 ;
      RECT 61.695 0.000 61.895 1.285 ;
      RECT 62.425 0.000 62.625 2.105 ;
      RECT 71.765 0.000 71.965 1.695 ;
      RECT 72.495 0.000 72.695 2.105 ;
      RECT 81.835 0.000 82.035 1.285 ;
      RECT 82.565 0.000 82.765 2.925 ;
      RECT 87.965 1.260 88.165 3.220 ;
      RECT 90.665 2.490 90.865 4.860 ;
      RECT 92.470 1.670 92.670 4.040 ;
      RECT 98.465 0.000 98.665 1.285 ;
      RECT 99.195 0.000 99.395 1.695 ;
      RECT 107.295 0.000 107.495 1.285 ;
      RECT 108.025 0.000 108.225 2.105 ;
      RECT 117.365 0.000 117.565 1.695 ;
      RECT 118.095 0.000 118.295 2.105 ;
      RECT 127.435 0.000 127.635 1.285 ;
      RECT 128.165 0.000 128.365 2.925 ;
      RECT 133.565 1.260 133.765 2.810 ;
      RECT 136.265 2.490 136.465 5.270 ;
      RECT 138.070 1.670 138.270 4.040 ;
      RECT 144.065 0.000 144.265 1.285 ;
      RECT 144.795 0.000 144.995 1.695 ;
      RECT 146.060 0.000 146.260 7.560 ;
      RECT 146.540 0.000 146.740 7.560 ;
      RECT 147.190 3.750 147.390 5.890 ;
      RECT 151.725 2.930 151.925 5.070 ;
      RECT 152.240 3.340 152.440 5.890 ;
      RECT 152.895 0.000 153.095 1.285 ;
      RECT 153.185 4.160 153.385 7.560 ;
      RECT 153.625 0.000 153.825 2.105 ;
      RECT 154.645 5.190 154.845 7.560 ;
      RECT 157.425 4.570 157.625 5.480 ;
      RECT 158.885 5.600 159.085 7.560 ;
      RECT 162.395 4.980 162.595 5.890 ;
      RECT 162.965 0.000 163.165 1.695 ;
      RECT 163.125 2.520 163.325 6.300 ;
      RECT 163.695 0.000 163.895 2.105 ;
      RECT 169.035 3.340 169.235 6.300 ;
      RECT 169.550 4.160 169.750 6.710 ;
      RECT 169.960 2.930 170.160 5.480 ;
      RECT 172.465 4.570 172.665 5.890 ;
      RECT 173.035 0.000 173.235 1.285 ;
      RECT 173.765 0.000 173.965 2.925 ;
      RECT 174.550 3.750 174.750 5.890 ;
      RECT 179.165 1.260 179.365 3.630 ;
      RECT 179.600 4.570 179.800 5.890 ;
      RECT 180.010 2.520 180.210 5.070 ;
      RECT 180.545 2.930 180.745 7.560 ;
      RECT 181.865 2.490 182.065 4.450 ;
      RECT 182.005 5.190 182.205 7.560 ;
      RECT 183.670 1.670 183.870 4.040 ;
      RECT 184.785 3.340 184.985 5.480 ;
      RECT 186.245 5.600 186.445 7.560 ;
      RECT 189.665 0.000 189.865 1.285 ;
      RECT 189.755 4.160 189.955 5.890 ;
      RECT 190.395 0.000 190.595 1.695 ;
      RECT 190.485 2.930 190.685 6.300 ;
      RECT 196.395 4.570 196.595 6.300 ;
      RECT 196.910 4.980 197.110 6.710 ;
      RECT 197.320 5.190 197.520 7.560 ;
      RECT 198.495 0.000 198.695 1.285 ;
      RECT 199.225 0.000 199.425 2.105 ;
      RECT 201.910 3.750 202.110 5.890 ;
      RECT 206.230 2.520 206.430 5.890 ;
      RECT 206.960 3.340 207.160 6.300 ;
      RECT 208.415 2.930 208.615 5.480 ;
      RECT 208.565 0.000 208.765 1.695 ;
      RECT 209.295 0.000 209.495 2.105 ;
      RECT 210.170 4.160 210.370 5.890 ;
      RECT 211.625 4.570 211.825 5.890 ;
      RECT 213.380 4.980 213.580 6.300 ;
      RECT 214.835 2.110 215.035 6.300 ;
      RECT 215.565 5.190 215.765 7.560 ;
      RECT 218.050 5.390 218.250 6.710 ;
      RECT 218.460 5.190 218.660 7.560 ;
      RECT 218.635 0.000 218.835 1.285 ;
      RECT 219.365 0.000 219.565 2.925 ;
      RECT 219.980 0.000 220.180 7.560 ;
      RECT 220.460 0.000 220.660 7.560 ;
      RECT 224.765 1.260 224.965 2.810 ;
      RECT 227.465 2.490 227.665 3.630 ;
      RECT 229.270 1.670 229.470 4.040 ;
      RECT 235.265 0.000 235.465 1.285 ;
      RECT 235.995 0.000 236.195 1.695 ;
      RECT 244.095 0.000 244.295 1.285 ;
      RECT 244.825 0.000 245.025 2.105 ;
      RECT 254.165 0.000 254.365 1.695 ;
      RECT 254.895 0.000 255.095 2.105 ;
      RECT 264.235 0.000 264.435 1.285 ;
      RECT 264.965 0.000 265.165 2.925 ;
      RECT 270.365 1.260 270.565 3.220 ;
      RECT 273.065 2.490 273.265 4.450 ;
      RECT 274.870 1.670 275.070 4.040 ;
      RECT 280.865 0.000 281.065 1.285 ;
      RECT 281.595 0.000 281.795 1.695 ;
      RECT 289.695 0.000 289.895 1.285 ;
      RECT 290.425 0.000 290.625 2.105 ;
      RECT 299.765 0.000 299.965 1.695 ;
      RECT 300.495 0.000 300.695 2.105 ;
      RECT 309.835 0.000 310.035 1.285 ;
      RECT 310.565 0.000 310.765 2.925 ;
      RECT 315.965 1.260 316.165 4.860 ;
      RECT 318.665 2.490 318.865 5.270 ;
      RECT 320.470 1.670 320.670 4.040 ;
      RECT 326.465 0.000 326.665 1.285 ;
      RECT 327.195 0.000 327.395 1.695 ;
      RECT 335.295 0.000 335.495 1.285 ;
      RECT 336.025 0.000 336.225 2.105 ;
      RECT 345.365 0.000 345.565 1.695 ;
      RECT 346.095 0.000 346.295 2.105 ;
      RECT 355.435 0.000 355.635 1.285 ;
      RECT 356.165 0.000 356.365 2.925 ;
      RECT 361.565 1.260 361.765 2.400 ;
      RECT 364.265 2.490 364.465 5.680 ;
    LAYER Metal5 ;
      RECT 1.170 3.795 320.770 3.995 ;
      RECT 42.265 3.385 152.540 3.585 ;
      RECT 44.965 4.205 153.485 4.405 ;
      RECT 87.865 2.975 152.025 3.175 ;
      RECT 90.565 4.615 157.725 4.815 ;
      RECT 133.465 2.565 163.425 2.765 ;
      RECT 136.165 5.025 162.695 5.225 ;
      RECT 168.935 3.385 179.465 3.585 ;
      RECT 169.450 4.205 182.165 4.405 ;
      RECT 169.860 2.975 180.845 3.175 ;
      RECT 172.365 4.615 179.900 4.815 ;
      RECT 179.910 2.565 225.065 2.765 ;
      RECT 184.685 3.385 227.765 3.585 ;
      RECT 189.655 4.205 273.365 4.405 ;
      RECT 190.385 2.975 270.665 3.175 ;
      RECT 196.295 4.615 316.265 4.815 ;
      RECT 196.810 5.025 318.965 5.225 ;
      RECT 214.735 2.155 361.865 2.355 ;
      RECT 217.950 5.435 364.565 5.635 ;
  END
END BK32_DOM

END LIBRARY
