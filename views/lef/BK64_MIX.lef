VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BK64_MIX
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN BK64_MIX 0 0 ;
  SIZE 524.160 BY 7.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 523.100 0.000 523.300 7.560 ;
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
  PIN a32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 268.385 0.000 268.585 0.720 ;
    END
  END a32
  PIN a33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 269.115 0.000 269.315 0.720 ;
    END
  END a33
  PIN a34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 284.745 0.000 284.945 0.720 ;
    END
  END a34
  PIN a35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 285.475 0.000 285.675 0.720 ;
    END
  END a35
  PIN a36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 301.025 0.000 301.225 0.720 ;
    END
  END a36
  PIN a37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 301.755 0.000 301.955 0.720 ;
    END
  END a37
  PIN a38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 317.385 0.000 317.585 0.720 ;
    END
  END a38
  PIN a39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 318.115 0.000 318.315 0.720 ;
    END
  END a39
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.905 0.000 40.105 0.720 ;
    END
  END a4
  PIN a40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 333.665 0.000 333.865 0.720 ;
    END
  END a40
  PIN a41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 334.395 0.000 334.595 0.720 ;
    END
  END a41
  PIN a42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 350.025 0.000 350.225 0.720 ;
    END
  END a42
  PIN a43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 350.755 0.000 350.955 0.720 ;
    END
  END a43
  PIN a44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 366.305 0.000 366.505 0.720 ;
    END
  END a44
  PIN a45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 367.035 0.000 367.235 0.720 ;
    END
  END a45
  PIN a46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 382.665 0.000 382.865 0.720 ;
    END
  END a46
  PIN a47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 383.395 0.000 383.595 0.720 ;
    END
  END a47
  PIN a48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 398.945 0.000 399.145 0.720 ;
    END
  END a48
  PIN a49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 399.675 0.000 399.875 0.720 ;
    END
  END a49
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 40.635 0.000 40.835 0.720 ;
    END
  END a5
  PIN a50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 415.305 0.000 415.505 0.720 ;
    END
  END a50
  PIN a51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 416.035 0.000 416.235 0.720 ;
    END
  END a51
  PIN a52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 431.585 0.000 431.785 0.720 ;
    END
  END a52
  PIN a53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 432.315 0.000 432.515 0.720 ;
    END
  END a53
  PIN a54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 447.945 0.000 448.145 0.720 ;
    END
  END a54
  PIN a55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 448.675 0.000 448.875 0.720 ;
    END
  END a55
  PIN a56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 464.225 0.000 464.425 0.720 ;
    END
  END a56
  PIN a57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 464.955 0.000 465.155 0.720 ;
    END
  END a57
  PIN a58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 480.585 0.000 480.785 0.720 ;
    END
  END a58
  PIN a59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 481.315 0.000 481.515 0.720 ;
    END
  END a59
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 56.265 0.000 56.465 0.720 ;
    END
  END a6
  PIN a60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 496.865 0.000 497.065 0.720 ;
    END
  END a60
  PIN a61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 497.595 0.000 497.795 0.720 ;
    END
  END a61
  PIN a62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 513.225 0.000 513.425 0.720 ;
    END
  END a62
  PIN a63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 513.955 0.000 514.155 0.720 ;
    END
  END a63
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
  PIN b32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 270.575 0.000 270.775 0.720 ;
    END
  END b32
  PIN b33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 273.395 0.000 273.595 0.720 ;
    END
  END b33
  PIN b34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 289.095 0.000 289.295 0.720 ;
    END
  END b34
  PIN b35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 289.755 0.000 289.955 0.720 ;
    END
  END b35
  PIN b36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 303.215 0.000 303.415 0.720 ;
    END
  END b36
  PIN b37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 306.035 0.000 306.235 0.720 ;
    END
  END b37
  PIN b38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 321.735 0.000 321.935 0.720 ;
    END
  END b38
  PIN b39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 322.395 0.000 322.595 0.720 ;
    END
  END b39
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 42.095 0.000 42.295 0.720 ;
    END
  END b4
  PIN b40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 335.855 0.000 336.055 0.720 ;
    END
  END b40
  PIN b41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 338.675 0.000 338.875 0.720 ;
    END
  END b41
  PIN b42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 354.375 0.000 354.575 0.720 ;
    END
  END b42
  PIN b43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 355.035 0.000 355.235 0.720 ;
    END
  END b43
  PIN b44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 368.495 0.000 368.695 0.720 ;
    END
  END b44
  PIN b45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 371.315 0.000 371.515 0.720 ;
    END
  END b45
  PIN b46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 387.015 0.000 387.215 0.720 ;
    END
  END b46
  PIN b47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 387.675 0.000 387.875 0.720 ;
    END
  END b47
  PIN b48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 401.135 0.000 401.335 0.720 ;
    END
  END b48
  PIN b49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 403.955 0.000 404.155 0.720 ;
    END
  END b49
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 44.915 0.000 45.115 0.720 ;
    END
  END b5
  PIN b50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 419.655 0.000 419.855 0.720 ;
    END
  END b50
  PIN b51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 420.315 0.000 420.515 0.720 ;
    END
  END b51
  PIN b52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 433.775 0.000 433.975 0.720 ;
    END
  END b52
  PIN b53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 436.595 0.000 436.795 0.720 ;
    END
  END b53
  PIN b54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 452.295 0.000 452.495 0.720 ;
    END
  END b54
  PIN b55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 452.955 0.000 453.155 0.720 ;
    END
  END b55
  PIN b56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 466.415 0.000 466.615 0.720 ;
    END
  END b56
  PIN b57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 469.235 0.000 469.435 0.720 ;
    END
  END b57
  PIN b58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 484.935 0.000 485.135 0.720 ;
    END
  END b58
  PIN b59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 485.595 0.000 485.795 0.720 ;
    END
  END b59
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 60.615 0.000 60.815 0.720 ;
    END
  END b6
  PIN b60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 499.055 0.000 499.255 0.720 ;
    END
  END b60
  PIN b61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 501.875 0.000 502.075 0.720 ;
    END
  END b61
  PIN b62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 517.575 0.000 517.775 0.720 ;
    END
  END b62
  PIN b63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 518.235 0.000 518.435 0.720 ;
    END
  END b63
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
        RECT 62.570 6.840 62.770 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.990 6.840 14.190 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 179.690 6.840 179.890 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 176.330 6.840 176.530 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 182.390 6.840 182.590 7.560 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 310.150 6.840 310.350 7.560 ;
    END
  END c32
  PIN c36
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 310.730 6.840 310.930 7.560 ;
    END
  END c36
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 65.350 6.840 65.550 7.560 ;
    END
  END c4
  PIN c40
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 307.370 6.840 307.570 7.560 ;
    END
  END c40
  PIN c44
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 313.430 6.840 313.630 7.560 ;
    END
  END c44
  PIN c48
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 440.230 6.840 440.430 7.560 ;
    END
  END c48
  PIN c52
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 440.810 6.840 441.010 7.560 ;
    END
  END c52
  PIN c56
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 437.450 6.840 437.650 7.560 ;
    END
  END c56
  PIN c60
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 443.510 6.840 443.710 7.560 ;
    END
  END c60
  PIN c64
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 17.270 6.840 17.470 7.560 ;
    END
  END c64
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 65.930 6.840 66.130 7.560 ;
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
      RECT 0.000 0.000 524.160 7.560 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 524.160 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 524.160 7.560 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 7.560 ;
      RECT 1.270 0.000 1.470 1.695 ;
      RECT 1.680 0.060 1.880 6.300 ;
      RECT 6.535 3.750 6.735 7.120 ;
      RECT 7.265 0.000 7.465 0.875 ;
      RECT 7.995 0.000 8.195 2.105 ;
      RECT 8.725 3.340 8.925 5.685 ;
      RECT 9.455 0.000 9.655 1.285 ;
      RECT 11.210 4.160 11.410 5.070 ;
      RECT 12.275 0.000 12.475 2.515 ;
      RECT 12.670 2.930 12.870 6.710 ;
      RECT 13.990 2.520 14.190 7.560 ;
      RECT 14.570 4.665 14.770 5.385 ;
      RECT 14.980 4.570 15.180 6.300 ;
      RECT 17.270 4.780 17.470 7.560 ;
      RECT 18.375 1.670 18.575 2.400 ;
      RECT 19.980 1.670 20.180 5.680 ;
      RECT 22.305 1.700 22.505 6.710 ;
      RECT 22.820 5.800 23.020 7.120 ;
      RECT 23.625 0.000 23.825 1.695 ;
      RECT 24.355 0.000 24.555 2.105 ;
      RECT 27.975 0.000 28.175 2.515 ;
      RECT 28.635 0.000 28.835 1.285 ;
      RECT 30.480 1.290 30.680 6.710 ;
      RECT 33.910 0.060 34.110 1.550 ;
      RECT 39.905 0.000 40.105 0.875 ;
      RECT 40.635 0.000 40.835 2.105 ;
      RECT 42.095 0.000 42.295 1.285 ;
      RECT 44.915 0.000 45.115 2.515 ;
      RECT 51.015 1.670 51.215 6.500 ;
      RECT 52.620 0.880 52.820 1.960 ;
      RECT 53.030 0.060 53.230 6.300 ;
      RECT 56.265 0.000 56.465 1.695 ;
      RECT 56.995 0.000 57.195 2.105 ;
      RECT 57.895 6.510 58.095 7.230 ;
      RECT 60.085 5.395 60.285 7.320 ;
      RECT 60.615 0.000 60.815 2.515 ;
      RECT 61.275 0.000 61.475 1.285 ;
      RECT 62.570 4.780 62.770 7.560 ;
      RECT 64.030 0.880 64.230 6.710 ;
      RECT 65.350 5.390 65.550 7.560 ;
      RECT 65.930 4.780 66.130 7.560 ;
      RECT 66.340 5.895 66.540 6.615 ;
      RECT 66.550 0.060 66.750 1.550 ;
      RECT 68.630 2.520 68.830 5.070 ;
      RECT 72.545 0.000 72.745 0.875 ;
      RECT 73.275 0.000 73.475 2.105 ;
      RECT 73.665 5.390 73.865 6.710 ;
      RECT 74.180 0.880 74.380 7.120 ;
      RECT 74.735 0.000 74.935 1.285 ;
      RECT 77.555 0.000 77.755 2.515 ;
      RECT 79.210 1.290 79.410 5.070 ;
      RECT 81.840 2.110 82.040 6.710 ;
      RECT 83.655 1.670 83.855 7.320 ;
      RECT 85.260 1.670 85.460 6.910 ;
      RECT 88.905 0.000 89.105 1.695 ;
      RECT 89.635 0.000 89.835 2.105 ;
      RECT 93.255 0.000 93.455 2.515 ;
      RECT 93.915 0.000 94.115 1.285 ;
      RECT 99.190 0.060 99.390 1.550 ;
      RECT 105.185 0.000 105.385 0.875 ;
      RECT 105.915 0.000 106.115 2.105 ;
      RECT 107.375 0.000 107.575 1.285 ;
      RECT 110.195 0.000 110.395 2.515 ;
      RECT 116.295 1.670 116.495 5.680 ;
      RECT 117.900 0.880 118.100 1.960 ;
      RECT 121.545 0.000 121.745 1.695 ;
      RECT 122.275 0.000 122.475 2.105 ;
      RECT 125.895 0.000 126.095 2.515 ;
      RECT 126.555 0.000 126.755 1.285 ;
      RECT 131.830 0.060 132.030 1.550 ;
      RECT 137.825 0.000 138.025 0.875 ;
      RECT 138.555 0.000 138.755 2.105 ;
      RECT 140.015 0.000 140.215 1.285 ;
      RECT 142.835 0.000 143.035 2.515 ;
      RECT 148.935 1.670 149.135 2.400 ;
      RECT 150.540 1.670 150.740 5.680 ;
      RECT 154.185 0.000 154.385 1.695 ;
      RECT 154.915 0.000 155.115 2.105 ;
      RECT 158.535 0.000 158.735 2.515 ;
      RECT 159.195 0.000 159.395 1.285 ;
      RECT 164.470 0.060 164.670 1.550 ;
      RECT 166.390 0.060 166.590 6.300 ;
      RECT 170.465 0.000 170.665 0.875 ;
      RECT 171.195 0.000 171.395 2.105 ;
      RECT 171.655 6.210 171.855 7.120 ;
      RECT 172.655 0.000 172.855 1.285 ;
      RECT 173.845 0.880 174.045 5.685 ;
      RECT 175.475 0.000 175.675 2.515 ;
      RECT 176.330 4.780 176.530 7.560 ;
      RECT 177.790 5.390 177.990 6.710 ;
      RECT 179.110 2.520 179.310 6.710 ;
      RECT 179.690 4.780 179.890 7.560 ;
      RECT 180.100 2.110 180.300 6.300 ;
      RECT 181.575 0.880 181.775 1.960 ;
      RECT 182.390 4.780 182.590 7.560 ;
      RECT 183.180 1.670 183.380 6.500 ;
      RECT 186.825 0.000 187.025 1.695 ;
      RECT 187.425 2.520 187.625 6.710 ;
      RECT 187.555 0.000 187.755 2.105 ;
      RECT 187.940 6.510 188.140 7.230 ;
      RECT 191.175 0.000 191.375 2.515 ;
      RECT 191.835 0.000 192.035 1.285 ;
      RECT 195.600 1.290 195.800 6.710 ;
      RECT 197.110 0.060 197.310 1.550 ;
      RECT 197.590 0.060 197.790 6.300 ;
      RECT 201.910 2.110 202.110 6.300 ;
      RECT 202.640 5.280 202.840 6.000 ;
      RECT 203.105 0.000 203.305 0.875 ;
      RECT 203.835 0.000 204.035 2.105 ;
      RECT 204.500 0.880 204.700 5.890 ;
      RECT 205.295 0.000 205.495 1.285 ;
      RECT 205.850 5.600 206.050 6.500 ;
      RECT 207.305 2.520 207.505 5.890 ;
      RECT 208.115 0.000 208.315 2.515 ;
      RECT 209.060 6.010 209.260 6.910 ;
      RECT 210.515 2.110 210.715 6.300 ;
      RECT 211.245 4.570 211.445 6.710 ;
      RECT 213.730 5.390 213.930 6.710 ;
      RECT 214.215 1.670 214.415 2.810 ;
      RECT 214.625 2.930 214.825 5.070 ;
      RECT 215.820 1.670 216.020 6.910 ;
      RECT 219.465 0.000 219.665 1.695 ;
      RECT 220.195 0.000 220.395 2.105 ;
      RECT 223.815 0.000 224.015 2.515 ;
      RECT 224.475 0.000 224.675 1.285 ;
      RECT 229.750 0.060 229.950 1.550 ;
      RECT 235.745 0.000 235.945 0.875 ;
      RECT 236.475 0.000 236.675 2.105 ;
      RECT 237.935 0.000 238.135 1.285 ;
      RECT 240.755 0.000 240.955 2.515 ;
      RECT 246.855 1.670 247.055 2.400 ;
      RECT 248.460 1.670 248.660 5.680 ;
      RECT 252.105 0.000 252.305 1.695 ;
      RECT 252.835 0.000 253.035 2.105 ;
      RECT 256.455 0.000 256.655 2.515 ;
      RECT 257.115 0.000 257.315 1.285 ;
      RECT 262.390 0.060 262.590 1.550 ;
      RECT 268.385 0.000 268.585 0.875 ;
      RECT 269.115 0.000 269.315 2.105 ;
      RECT 270.575 0.000 270.775 1.285 ;
      RECT 273.395 0.000 273.595 2.515 ;
      RECT 279.495 1.670 279.695 3.220 ;
      RECT 281.100 1.670 281.300 2.810 ;
      RECT 284.745 0.000 284.945 1.695 ;
      RECT 285.475 0.000 285.675 2.105 ;
      RECT 289.095 0.000 289.295 2.515 ;
      RECT 289.755 0.000 289.955 1.285 ;
      RECT 295.030 0.060 295.230 1.550 ;
      RECT 297.430 0.060 297.630 6.300 ;
      RECT 301.025 0.000 301.225 0.875 ;
      RECT 301.755 0.000 301.955 2.105 ;
      RECT 302.695 2.110 302.895 7.120 ;
      RECT 303.215 0.000 303.415 1.285 ;
      RECT 304.885 5.180 305.085 5.900 ;
      RECT 306.035 0.000 306.235 2.515 ;
      RECT 307.370 4.780 307.570 7.560 ;
      RECT 308.830 2.520 309.030 6.710 ;
      RECT 310.150 4.980 310.350 7.560 ;
      RECT 310.730 4.780 310.930 7.560 ;
      RECT 311.140 2.930 311.340 6.300 ;
      RECT 312.135 1.670 312.335 5.680 ;
      RECT 313.430 4.780 313.630 7.560 ;
      RECT 313.740 1.670 313.940 2.400 ;
      RECT 317.385 0.000 317.585 1.695 ;
      RECT 318.115 0.000 318.315 2.105 ;
      RECT 318.465 4.980 318.665 6.710 ;
      RECT 318.980 1.290 319.180 7.120 ;
      RECT 321.735 0.000 321.935 2.515 ;
      RECT 322.395 0.000 322.595 1.285 ;
      RECT 326.640 4.570 326.840 6.710 ;
      RECT 327.670 0.060 327.870 1.550 ;
      RECT 328.630 0.060 328.830 6.300 ;
      RECT 332.950 2.930 333.150 6.300 ;
      RECT 333.665 0.000 333.865 0.875 ;
      RECT 333.680 2.520 333.880 5.890 ;
      RECT 334.395 0.000 334.595 2.105 ;
      RECT 335.540 5.280 335.740 6.000 ;
      RECT 335.855 0.000 336.055 1.285 ;
      RECT 336.890 2.110 337.090 5.890 ;
      RECT 338.345 4.980 338.545 5.890 ;
      RECT 338.675 0.000 338.875 2.515 ;
      RECT 340.100 1.290 340.300 6.300 ;
      RECT 341.555 2.930 341.755 6.300 ;
      RECT 342.285 3.340 342.485 6.710 ;
      RECT 344.770 4.570 344.970 6.710 ;
      RECT 345.180 1.670 345.380 5.270 ;
      RECT 345.590 3.750 345.790 5.070 ;
      RECT 346.380 1.265 346.580 1.985 ;
      RECT 350.025 0.000 350.225 1.695 ;
      RECT 350.755 0.000 350.955 2.105 ;
      RECT 354.375 0.000 354.575 2.515 ;
      RECT 355.035 0.000 355.235 1.285 ;
      RECT 360.310 0.060 360.510 1.550 ;
      RECT 366.305 0.000 366.505 0.875 ;
      RECT 367.035 0.000 367.235 2.105 ;
      RECT 368.495 0.000 368.695 1.285 ;
      RECT 371.315 0.000 371.515 2.515 ;
      RECT 377.415 1.670 377.615 3.220 ;
      RECT 379.020 1.670 379.220 4.860 ;
      RECT 382.665 0.000 382.865 1.695 ;
      RECT 383.395 0.000 383.595 2.105 ;
      RECT 387.015 0.000 387.215 2.515 ;
      RECT 387.675 0.000 387.875 1.285 ;
      RECT 392.950 0.060 393.150 1.550 ;
      RECT 398.945 0.000 399.145 0.875 ;
      RECT 399.675 0.000 399.875 2.105 ;
      RECT 401.135 0.000 401.335 1.285 ;
      RECT 403.955 0.000 404.155 2.515 ;
      RECT 410.055 1.670 410.255 4.040 ;
      RECT 411.660 1.670 411.860 3.220 ;
      RECT 415.305 0.000 415.505 1.695 ;
      RECT 416.035 0.000 416.235 2.105 ;
      RECT 419.655 0.000 419.855 2.515 ;
      RECT 420.315 0.000 420.515 1.285 ;
      RECT 425.590 0.060 425.790 1.550 ;
      RECT 427.510 0.060 427.710 6.300 ;
      RECT 431.585 0.000 431.785 0.875 ;
      RECT 432.315 0.000 432.515 2.105 ;
      RECT 432.775 4.570 432.975 7.120 ;
      RECT 433.775 0.000 433.975 1.285 ;
      RECT 434.965 2.520 435.165 5.685 ;
      RECT 436.595 0.000 436.795 2.515 ;
      RECT 437.450 4.780 437.650 7.560 ;
      RECT 438.910 2.930 439.110 6.710 ;
      RECT 440.230 4.160 440.430 7.560 ;
      RECT 440.810 4.780 441.010 7.560 ;
      RECT 441.220 3.750 441.420 6.300 ;
      RECT 442.695 1.670 442.895 2.810 ;
      RECT 443.510 4.780 443.710 7.560 ;
      RECT 444.300 1.670 444.500 4.860 ;
      RECT 447.945 0.000 448.145 1.695 ;
      RECT 448.545 4.160 448.745 6.710 ;
      RECT 448.675 0.000 448.875 2.105 ;
      RECT 449.060 4.980 449.260 7.120 ;
      RECT 452.295 0.000 452.495 2.515 ;
      RECT 452.955 0.000 453.155 1.285 ;
      RECT 456.720 3.340 456.920 6.710 ;
      RECT 458.230 0.060 458.430 1.550 ;
      RECT 458.710 0.060 458.910 6.300 ;
      RECT 463.030 3.750 463.230 6.300 ;
      RECT 463.760 2.930 463.960 5.890 ;
      RECT 464.225 0.000 464.425 0.875 ;
      RECT 464.955 0.000 465.155 2.105 ;
      RECT 465.620 2.520 465.820 5.890 ;
      RECT 466.415 0.000 466.615 1.285 ;
      RECT 466.970 4.570 467.170 5.890 ;
      RECT 468.425 4.160 468.625 5.890 ;
      RECT 469.235 0.000 469.435 2.515 ;
      RECT 470.180 4.980 470.380 6.300 ;
      RECT 471.635 3.750 471.835 6.300 ;
      RECT 472.365 1.700 472.565 6.710 ;
      RECT 474.850 3.340 475.050 6.710 ;
      RECT 475.260 4.780 475.460 6.090 ;
      RECT 475.335 1.670 475.535 4.450 ;
      RECT 476.940 1.670 477.140 5.270 ;
      RECT 480.585 0.000 480.785 1.695 ;
      RECT 481.315 0.000 481.515 2.105 ;
      RECT 484.935 0.000 485.135 2.515 ;
      RECT 485.595 0.000 485.795 1.285 ;
      RECT 490.870 0.060 491.070 1.550 ;
      RECT 496.865 0.000 497.065 0.875 ;
      RECT 497.595 0.000 497.795 2.105 ;
      RECT 499.055 0.000 499.255 1.285 ;
      RECT 501.875 0.000 502.075 2.515 ;
      RECT 507.975 1.670 508.175 4.040 ;
      RECT 509.580 1.670 509.780 3.630 ;
      RECT 513.225 0.000 513.425 1.695 ;
      RECT 513.955 0.000 514.155 2.105 ;
      RECT 517.575 0.000 517.775 2.515 ;
      RECT 518.235 0.000 518.435 1.285 ;
      RECT 523.100 0.000 523.300 7.560 ;
    LAYER Metal5 ;
      RECT 0.320 0.320 0.940 0.940 ;
      RECT 0.320 1.160 0.940 1.780 ;
      RECT 0.320 2.000 0.940 2.620 ;
      RECT 0.320 2.840 0.940 3.460 ;
      RECT 0.320 3.680 0.940 4.300 ;
      RECT 0.320 4.520 0.940 5.140 ;
      RECT 0.320 5.360 0.940 5.980 ;
      RECT 0.320 6.200 0.940 6.820 ;
      RECT 1.170 0.105 491.170 0.305 ;
      RECT 6.435 3.795 345.890 3.995 ;
      RECT 8.625 3.385 457.020 3.585 ;
      RECT 11.110 4.205 440.530 4.405 ;
      RECT 12.570 2.975 214.925 3.175 ;
      RECT 13.890 2.565 179.410 2.765 ;
      RECT 14.470 5.025 310.450 5.225 ;
      RECT 14.880 4.615 326.940 4.815 ;
      RECT 18.275 2.155 82.140 2.355 ;
      RECT 19.880 5.435 65.650 5.635 ;
      RECT 22.205 1.745 472.665 1.945 ;
      RECT 22.720 5.845 475.560 6.045 ;
      RECT 30.380 1.335 195.900 1.535 ;
      RECT 50.915 6.255 66.640 6.455 ;
      RECT 52.520 0.925 64.330 1.125 ;
      RECT 57.795 6.665 85.560 6.865 ;
      RECT 59.985 7.075 83.955 7.275 ;
      RECT 73.565 5.435 116.595 5.635 ;
      RECT 74.080 0.925 118.200 1.125 ;
      RECT 148.835 2.155 202.210 2.355 ;
      RECT 150.440 5.435 202.940 5.635 ;
      RECT 171.555 6.255 206.150 6.455 ;
      RECT 173.745 0.925 204.800 1.125 ;
      RECT 187.325 2.565 214.515 2.765 ;
      RECT 187.840 6.665 216.120 6.865 ;
      RECT 210.415 2.155 247.155 2.355 ;
      RECT 213.630 5.435 248.760 5.635 ;
      RECT 279.395 2.975 333.250 3.175 ;
      RECT 281.000 2.565 333.980 2.765 ;
      RECT 302.595 2.155 337.190 2.355 ;
      RECT 304.785 5.435 335.840 5.635 ;
      RECT 318.365 5.025 345.480 5.225 ;
      RECT 318.880 1.335 346.680 1.535 ;
      RECT 341.455 2.975 377.715 3.175 ;
      RECT 344.670 4.615 379.320 4.815 ;
      RECT 409.955 3.795 463.330 3.995 ;
      RECT 411.560 2.975 464.060 3.175 ;
      RECT 432.675 4.615 467.270 4.815 ;
      RECT 434.865 2.565 465.920 2.765 ;
      RECT 448.445 4.205 475.635 4.405 ;
      RECT 448.960 5.025 477.240 5.225 ;
      RECT 471.535 3.795 508.275 3.995 ;
      RECT 474.750 3.385 509.880 3.585 ;
      RECT 523.055 0.320 523.840 0.940 ;
      RECT 523.055 1.160 523.840 1.780 ;
      RECT 523.055 2.000 523.840 2.620 ;
      RECT 523.055 2.840 523.840 3.460 ;
      RECT 523.055 3.680 523.840 4.300 ;
      RECT 523.055 4.520 523.840 5.140 ;
      RECT 523.055 5.360 523.840 5.980 ;
      RECT 523.055 6.200 523.840 6.820 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 7.560 ;
      RECT 522.260 0.000 524.160 7.560 ;
  END
END BK64_MIX

END LIBRARY
