VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO BK64_DOM
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN BK64_DOM 0 0 ;
  SIZE 731.520 BY 7.560 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 730.460 0.000 730.660 7.560 ;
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
  PIN a32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 372.065 0.000 372.265 0.720 ;
    END
  END a32
  PIN a33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 380.895 0.000 381.095 0.720 ;
    END
  END a33
  PIN a34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 390.965 0.000 391.165 0.720 ;
    END
  END a34
  PIN a35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 401.035 0.000 401.235 0.720 ;
    END
  END a35
  PIN a36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 417.665 0.000 417.865 0.720 ;
    END
  END a36
  PIN a37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 426.495 0.000 426.695 0.720 ;
    END
  END a37
  PIN a38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 436.565 0.000 436.765 0.720 ;
    END
  END a38
  PIN a39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 446.635 0.000 446.835 0.720 ;
    END
  END a39
  PIN a4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.865 0.000 53.065 0.720 ;
    END
  END a4
  PIN a40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 463.265 0.000 463.465 0.720 ;
    END
  END a40
  PIN a41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 472.095 0.000 472.295 0.720 ;
    END
  END a41
  PIN a42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 482.165 0.000 482.365 0.720 ;
    END
  END a42
  PIN a43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 492.235 0.000 492.435 0.720 ;
    END
  END a43
  PIN a44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 508.865 0.000 509.065 0.720 ;
    END
  END a44
  PIN a45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 517.695 0.000 517.895 0.720 ;
    END
  END a45
  PIN a46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 527.765 0.000 527.965 0.720 ;
    END
  END a46
  PIN a47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 537.835 0.000 538.035 0.720 ;
    END
  END a47
  PIN a48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 554.465 0.000 554.665 0.720 ;
    END
  END a48
  PIN a49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 563.295 0.000 563.495 0.720 ;
    END
  END a49
  PIN a5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 61.695 0.000 61.895 0.720 ;
    END
  END a5
  PIN a50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 573.365 0.000 573.565 0.720 ;
    END
  END a50
  PIN a51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 583.435 0.000 583.635 0.720 ;
    END
  END a51
  PIN a52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 600.065 0.000 600.265 0.720 ;
    END
  END a52
  PIN a53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 608.895 0.000 609.095 0.720 ;
    END
  END a53
  PIN a54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 618.965 0.000 619.165 0.720 ;
    END
  END a54
  PIN a55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 629.035 0.000 629.235 0.720 ;
    END
  END a55
  PIN a56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 645.665 0.000 645.865 0.720 ;
    END
  END a56
  PIN a57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 654.495 0.000 654.695 0.720 ;
    END
  END a57
  PIN a58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 664.565 0.000 664.765 0.720 ;
    END
  END a58
  PIN a59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 674.635 0.000 674.835 0.720 ;
    END
  END a59
  PIN a6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.765 0.000 71.965 0.720 ;
    END
  END a6
  PIN a60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 691.265 0.000 691.465 0.720 ;
    END
  END a60
  PIN a61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 700.095 0.000 700.295 0.720 ;
    END
  END a61
  PIN a62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 710.165 0.000 710.365 0.720 ;
    END
  END a62
  PIN a63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 720.235 0.000 720.435 0.720 ;
    END
  END a63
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
  PIN b32
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 372.795 0.000 372.995 0.720 ;
    END
  END b32
  PIN b33
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 381.625 0.000 381.825 0.720 ;
    END
  END b33
  PIN b34
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 391.695 0.000 391.895 0.720 ;
    END
  END b34
  PIN b35
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 401.765 0.000 401.965 0.720 ;
    END
  END b35
  PIN b36
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 418.395 0.000 418.595 0.720 ;
    END
  END b36
  PIN b37
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 427.225 0.000 427.425 0.720 ;
    END
  END b37
  PIN b38
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 437.295 0.000 437.495 0.720 ;
    END
  END b38
  PIN b39
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 447.365 0.000 447.565 0.720 ;
    END
  END b39
  PIN b4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.595 0.000 53.795 0.720 ;
    END
  END b4
  PIN b40
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 463.995 0.000 464.195 0.720 ;
    END
  END b40
  PIN b41
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 472.825 0.000 473.025 0.720 ;
    END
  END b41
  PIN b42
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 482.895 0.000 483.095 0.720 ;
    END
  END b42
  PIN b43
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 492.965 0.000 493.165 0.720 ;
    END
  END b43
  PIN b44
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 509.595 0.000 509.795 0.720 ;
    END
  END b44
  PIN b45
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 518.425 0.000 518.625 0.720 ;
    END
  END b45
  PIN b46
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 528.495 0.000 528.695 0.720 ;
    END
  END b46
  PIN b47
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 538.565 0.000 538.765 0.720 ;
    END
  END b47
  PIN b48
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 555.195 0.000 555.395 0.720 ;
    END
  END b48
  PIN b49
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 564.025 0.000 564.225 0.720 ;
    END
  END b49
  PIN b5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.425 0.000 62.625 0.720 ;
    END
  END b5
  PIN b50
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 574.095 0.000 574.295 0.720 ;
    END
  END b50
  PIN b51
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 584.165 0.000 584.365 0.720 ;
    END
  END b51
  PIN b52
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 600.795 0.000 600.995 0.720 ;
    END
  END b52
  PIN b53
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 609.625 0.000 609.825 0.720 ;
    END
  END b53
  PIN b54
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 619.695 0.000 619.895 0.720 ;
    END
  END b54
  PIN b55
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 629.765 0.000 629.965 0.720 ;
    END
  END b55
  PIN b56
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 646.535 0.000 646.735 0.720 ;
    END
  END b56
  PIN b57
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 655.225 0.000 655.425 0.720 ;
    END
  END b57
  PIN b58
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 665.295 0.000 665.495 0.720 ;
    END
  END b58
  PIN b59
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 675.365 0.000 675.565 0.720 ;
    END
  END b59
  PIN b6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 72.495 0.000 72.695 0.720 ;
    END
  END b6
  PIN b60
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 691.995 0.000 692.195 0.720 ;
    END
  END b60
  PIN b61
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 700.825 0.000 701.025 0.720 ;
    END
  END b61
  PIN b62
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 710.895 0.000 711.095 0.720 ;
    END
  END b62
  PIN b63
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 720.965 0.000 721.165 0.720 ;
    END
  END b63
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
        RECT 92.165 6.840 92.365 7.560 ;
    END
  END c12
  PIN c16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.265 6.840 7.465 7.560 ;
    END
  END c16
  PIN c20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 247.765 6.840 247.965 7.560 ;
    END
  END c20
  PIN c24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 252.005 6.840 252.205 7.560 ;
    END
  END c24
  PIN c28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 263.700 6.840 263.900 7.560 ;
    END
  END c28
  PIN c32
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 8.725 6.840 8.925 7.560 ;
    END
  END c32
  PIN c36
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 429.685 6.840 429.885 7.560 ;
    END
  END c36
  PIN c4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 86.465 6.840 86.665 7.560 ;
    END
  END c4
  PIN c40
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 433.925 6.840 434.125 7.560 ;
    END
  END c40
  PIN c44
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 445.620 6.840 445.820 7.560 ;
    END
  END c44
  PIN c48
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 12.965 6.840 13.165 7.560 ;
    END
  END c48
  PIN c52
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 612.565 6.840 612.765 7.560 ;
    END
  END c52
  PIN c56
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 616.805 6.840 617.005 7.560 ;
    END
  END c56
  PIN c60
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 628.500 6.840 628.700 7.560 ;
    END
  END c60
  PIN c64
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 24.660 6.840 24.860 7.560 ;
    END
  END c64
  PIN c8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 87.925 6.840 88.125 7.560 ;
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
      RECT 0.000 0.000 731.520 7.560 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 731.520 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 731.520 7.560 ;
    LAYER Metal4 ;
      RECT 0.380 0.000 0.580 7.560 ;
      RECT 1.270 0.000 1.470 1.695 ;
      RECT 1.680 0.060 1.880 6.300 ;
      RECT 5.805 3.750 6.005 5.480 ;
      RECT 6.320 3.340 6.520 6.300 ;
      RECT 7.265 0.000 7.465 1.285 ;
      RECT 7.265 4.160 7.465 7.560 ;
      RECT 7.995 0.000 8.195 1.695 ;
      RECT 8.725 2.930 8.925 7.560 ;
      RECT 11.505 4.460 11.705 5.180 ;
      RECT 12.965 2.520 13.165 7.560 ;
      RECT 16.095 0.000 16.295 1.285 ;
      RECT 16.475 4.980 16.675 6.300 ;
      RECT 16.825 0.000 17.025 2.105 ;
      RECT 17.235 2.110 17.435 5.890 ;
      RECT 23.630 5.390 23.830 6.710 ;
      RECT 24.250 1.700 24.450 7.120 ;
      RECT 24.660 4.780 24.860 7.560 ;
      RECT 26.165 0.000 26.365 1.695 ;
      RECT 26.895 0.000 27.095 2.105 ;
      RECT 36.235 0.000 36.435 1.285 ;
      RECT 36.965 0.000 37.165 2.925 ;
      RECT 42.365 1.260 42.565 6.090 ;
      RECT 45.065 1.290 45.265 2.780 ;
      RECT 46.870 0.060 47.070 1.550 ;
      RECT 52.865 0.000 53.065 1.285 ;
      RECT 53.595 0.000 53.795 1.695 ;
      RECT 61.695 0.000 61.895 1.285 ;
      RECT 62.425 0.000 62.625 2.105 ;
      RECT 71.765 0.000 71.965 1.695 ;
      RECT 72.495 0.000 72.695 2.105 ;
      RECT 80.470 0.060 80.670 6.300 ;
      RECT 81.835 0.000 82.035 1.285 ;
      RECT 82.565 0.000 82.765 2.925 ;
      RECT 85.005 5.190 85.205 6.500 ;
      RECT 85.520 5.690 85.720 6.410 ;
      RECT 86.465 1.290 86.665 7.560 ;
      RECT 87.925 6.010 88.125 7.560 ;
      RECT 88.335 1.260 88.535 6.500 ;
      RECT 90.665 2.490 90.865 6.090 ;
      RECT 91.075 4.780 91.275 6.090 ;
      RECT 92.165 6.010 92.365 7.560 ;
      RECT 92.470 0.060 92.670 1.550 ;
      RECT 95.675 1.290 95.875 6.300 ;
      RECT 96.405 0.880 96.605 5.890 ;
      RECT 98.465 0.000 98.665 1.285 ;
      RECT 99.195 0.000 99.395 1.695 ;
      RECT 102.830 5.800 103.030 6.710 ;
      RECT 103.045 4.160 103.245 5.070 ;
      RECT 103.450 6.210 103.650 7.120 ;
      RECT 105.745 3.340 105.945 6.300 ;
      RECT 107.295 0.000 107.495 1.285 ;
      RECT 108.025 0.000 108.225 2.105 ;
      RECT 117.365 0.000 117.565 1.695 ;
      RECT 118.095 0.000 118.295 2.105 ;
      RECT 127.435 0.000 127.635 1.285 ;
      RECT 128.165 0.000 128.365 2.925 ;
      RECT 133.565 0.855 133.765 1.575 ;
      RECT 136.265 1.290 136.465 2.780 ;
      RECT 138.070 0.060 138.270 1.550 ;
      RECT 144.065 0.000 144.265 1.285 ;
      RECT 144.795 0.000 144.995 1.695 ;
      RECT 152.895 0.000 153.095 1.285 ;
      RECT 153.625 0.000 153.825 2.105 ;
      RECT 162.965 0.000 163.165 1.695 ;
      RECT 163.695 0.000 163.895 2.105 ;
      RECT 173.035 0.000 173.235 1.285 ;
      RECT 173.765 0.000 173.965 2.925 ;
      RECT 179.165 1.260 179.365 6.500 ;
      RECT 181.865 2.490 182.065 6.090 ;
      RECT 183.670 0.060 183.870 1.550 ;
      RECT 189.665 0.000 189.865 1.285 ;
      RECT 190.395 0.000 190.595 1.695 ;
      RECT 198.495 0.000 198.695 1.285 ;
      RECT 199.225 0.000 199.425 2.105 ;
      RECT 208.565 0.000 208.765 1.695 ;
      RECT 209.295 0.000 209.495 2.105 ;
      RECT 218.635 0.000 218.835 1.285 ;
      RECT 219.365 0.000 219.565 2.925 ;
      RECT 224.765 1.260 224.965 6.090 ;
      RECT 227.465 1.290 227.665 2.780 ;
      RECT 229.270 0.060 229.470 1.550 ;
      RECT 235.265 0.000 235.465 1.285 ;
      RECT 235.995 0.000 236.195 1.695 ;
      RECT 240.310 0.060 240.510 6.300 ;
      RECT 244.095 0.000 244.295 1.285 ;
      RECT 244.825 0.000 245.025 2.105 ;
      RECT 244.845 5.190 245.045 6.090 ;
      RECT 245.360 3.340 245.560 6.300 ;
      RECT 246.305 4.160 246.505 5.890 ;
      RECT 247.765 6.010 247.965 7.560 ;
      RECT 250.545 1.290 250.745 5.070 ;
      RECT 252.005 6.010 252.205 7.560 ;
      RECT 254.165 0.000 254.365 1.695 ;
      RECT 254.895 0.000 255.095 2.105 ;
      RECT 255.515 3.340 255.715 6.300 ;
      RECT 256.245 4.160 256.445 5.890 ;
      RECT 262.670 6.100 262.870 6.820 ;
      RECT 263.290 0.880 263.490 7.120 ;
      RECT 263.700 4.780 263.900 7.560 ;
      RECT 264.235 0.000 264.435 1.285 ;
      RECT 264.965 0.000 265.165 2.925 ;
      RECT 267.670 0.060 267.870 6.300 ;
      RECT 270.365 1.260 270.565 4.450 ;
      RECT 271.990 5.690 272.190 6.410 ;
      RECT 272.720 1.290 272.920 5.890 ;
      RECT 273.130 2.490 273.330 3.630 ;
      RECT 274.580 4.160 274.780 5.890 ;
      RECT 274.870 0.060 275.070 1.550 ;
      RECT 275.930 3.340 276.130 5.890 ;
      RECT 277.385 0.880 277.585 5.890 ;
      RECT 279.140 5.895 279.340 6.615 ;
      RECT 280.595 3.340 280.795 6.300 ;
      RECT 280.865 0.000 281.065 1.285 ;
      RECT 281.325 3.750 281.525 6.710 ;
      RECT 281.595 0.000 281.795 1.695 ;
      RECT 283.810 4.160 284.010 6.710 ;
      RECT 284.220 4.460 284.420 5.180 ;
      RECT 289.695 0.000 289.895 1.285 ;
      RECT 290.425 0.000 290.625 2.105 ;
      RECT 299.765 0.000 299.965 1.695 ;
      RECT 300.495 0.000 300.695 2.105 ;
      RECT 309.835 0.000 310.035 1.285 ;
      RECT 310.565 0.000 310.765 2.925 ;
      RECT 315.965 0.855 316.165 1.575 ;
      RECT 318.665 2.490 318.865 6.500 ;
      RECT 320.470 0.060 320.670 1.550 ;
      RECT 326.465 0.000 326.665 1.285 ;
      RECT 327.195 0.000 327.395 1.695 ;
      RECT 335.295 0.000 335.495 1.285 ;
      RECT 336.025 0.000 336.225 2.105 ;
      RECT 345.365 0.000 345.565 1.695 ;
      RECT 346.095 0.000 346.295 2.105 ;
      RECT 355.435 0.000 355.635 1.285 ;
      RECT 356.165 0.000 356.365 2.925 ;
      RECT 361.565 1.260 361.765 3.630 ;
      RECT 364.265 2.490 364.465 4.450 ;
      RECT 366.070 0.060 366.270 1.550 ;
      RECT 372.065 0.000 372.265 1.285 ;
      RECT 372.795 0.000 372.995 1.695 ;
      RECT 380.895 0.000 381.095 1.285 ;
      RECT 381.625 0.000 381.825 2.105 ;
      RECT 390.965 0.000 391.165 1.695 ;
      RECT 391.695 0.000 391.895 2.105 ;
      RECT 401.035 0.000 401.235 1.285 ;
      RECT 401.765 0.000 401.965 2.925 ;
      RECT 407.165 1.260 407.365 3.630 ;
      RECT 409.865 2.490 410.065 4.450 ;
      RECT 411.670 0.060 411.870 1.550 ;
      RECT 417.665 0.000 417.865 1.285 ;
      RECT 418.395 0.000 418.595 1.695 ;
      RECT 422.230 0.060 422.430 6.300 ;
      RECT 426.495 0.000 426.695 1.285 ;
      RECT 426.765 3.340 426.965 5.480 ;
      RECT 427.225 0.000 427.425 2.105 ;
      RECT 427.280 3.750 427.480 6.300 ;
      RECT 428.225 2.930 428.425 5.890 ;
      RECT 429.685 6.010 429.885 7.560 ;
      RECT 432.465 4.160 432.665 5.070 ;
      RECT 433.925 6.010 434.125 7.560 ;
      RECT 436.565 0.000 436.765 1.695 ;
      RECT 437.295 0.000 437.495 2.105 ;
      RECT 437.435 3.750 437.635 6.300 ;
      RECT 438.165 2.930 438.365 5.890 ;
      RECT 444.590 4.570 444.790 6.710 ;
      RECT 445.210 5.800 445.410 7.120 ;
      RECT 445.620 4.780 445.820 7.560 ;
      RECT 446.635 0.000 446.835 1.285 ;
      RECT 447.365 0.000 447.565 2.925 ;
      RECT 449.590 0.060 449.790 6.300 ;
      RECT 452.765 1.260 452.965 3.220 ;
      RECT 453.910 3.340 454.110 6.300 ;
      RECT 454.640 4.160 454.840 5.890 ;
      RECT 455.465 2.490 455.665 4.040 ;
      RECT 456.500 2.930 456.700 5.890 ;
      RECT 457.270 0.060 457.470 1.550 ;
      RECT 457.850 3.750 458.050 5.890 ;
      RECT 459.305 5.485 459.505 6.205 ;
      RECT 461.060 4.570 461.260 6.300 ;
      RECT 462.515 3.750 462.715 6.300 ;
      RECT 463.245 2.110 463.445 6.710 ;
      RECT 463.265 0.000 463.465 1.285 ;
      RECT 463.995 0.000 464.195 1.695 ;
      RECT 465.730 3.340 465.930 6.710 ;
      RECT 466.140 4.665 466.340 5.385 ;
      RECT 472.095 0.000 472.295 1.285 ;
      RECT 472.825 0.000 473.025 2.105 ;
      RECT 482.165 0.000 482.365 1.695 ;
      RECT 482.895 0.000 483.095 2.105 ;
      RECT 492.235 0.000 492.435 1.285 ;
      RECT 492.965 0.000 493.165 2.925 ;
      RECT 498.365 1.260 498.565 6.090 ;
      RECT 501.065 2.490 501.265 4.860 ;
      RECT 502.870 0.060 503.070 1.550 ;
      RECT 508.865 0.000 509.065 1.285 ;
      RECT 509.595 0.000 509.795 1.695 ;
      RECT 517.695 0.000 517.895 1.285 ;
      RECT 518.425 0.000 518.625 2.105 ;
      RECT 527.765 0.000 527.965 1.695 ;
      RECT 528.495 0.000 528.695 2.105 ;
      RECT 537.835 0.000 538.035 1.285 ;
      RECT 538.565 0.000 538.765 2.925 ;
      RECT 543.965 1.260 544.165 4.040 ;
      RECT 546.665 2.490 546.865 3.630 ;
      RECT 548.470 0.060 548.670 1.550 ;
      RECT 554.465 0.000 554.665 1.285 ;
      RECT 555.195 0.000 555.395 1.695 ;
      RECT 563.295 0.000 563.495 1.285 ;
      RECT 564.025 0.000 564.225 2.105 ;
      RECT 573.365 0.000 573.565 1.695 ;
      RECT 574.095 0.000 574.295 2.105 ;
      RECT 583.435 0.000 583.635 1.285 ;
      RECT 584.165 0.000 584.365 2.925 ;
      RECT 589.565 1.260 589.765 4.040 ;
      RECT 592.265 2.490 592.465 3.630 ;
      RECT 594.070 0.060 594.270 1.550 ;
      RECT 600.065 0.000 600.265 1.285 ;
      RECT 600.795 0.000 600.995 1.695 ;
      RECT 605.110 0.060 605.310 6.300 ;
      RECT 608.895 0.000 609.095 1.285 ;
      RECT 609.625 0.000 609.825 2.105 ;
      RECT 609.645 3.750 609.845 5.480 ;
      RECT 610.160 2.110 610.360 6.300 ;
      RECT 611.105 2.520 611.305 5.890 ;
      RECT 612.565 6.010 612.765 7.560 ;
      RECT 615.345 3.340 615.545 5.070 ;
      RECT 616.805 6.010 617.005 7.560 ;
      RECT 618.965 0.000 619.165 1.695 ;
      RECT 619.695 0.000 619.895 2.105 ;
      RECT 620.315 4.160 620.515 6.300 ;
      RECT 621.045 2.930 621.245 5.890 ;
      RECT 627.470 4.570 627.670 6.710 ;
      RECT 628.090 2.520 628.290 7.120 ;
      RECT 628.500 4.780 628.700 7.560 ;
      RECT 629.035 0.000 629.235 1.285 ;
      RECT 629.765 0.000 629.965 2.925 ;
      RECT 632.470 0.060 632.670 6.300 ;
      RECT 635.165 1.260 635.365 3.220 ;
      RECT 636.790 3.750 636.990 6.300 ;
      RECT 637.520 3.340 637.720 5.890 ;
      RECT 637.930 2.490 638.130 4.450 ;
      RECT 639.380 2.930 639.580 5.890 ;
      RECT 639.670 0.060 639.870 1.550 ;
      RECT 640.730 4.160 640.930 5.890 ;
      RECT 642.185 2.520 642.385 5.890 ;
      RECT 643.940 4.570 644.140 6.300 ;
      RECT 645.395 3.750 645.595 6.300 ;
      RECT 645.665 0.000 645.865 1.285 ;
      RECT 646.125 1.700 646.325 6.710 ;
      RECT 646.535 0.000 646.735 1.695 ;
      RECT 648.610 3.340 648.810 6.710 ;
      RECT 649.020 4.780 649.220 5.680 ;
      RECT 654.495 0.000 654.695 1.285 ;
      RECT 655.225 0.000 655.425 2.105 ;
      RECT 664.565 0.000 664.765 1.695 ;
      RECT 665.295 0.000 665.495 2.105 ;
      RECT 674.635 0.000 674.835 1.285 ;
      RECT 675.365 0.000 675.565 2.925 ;
      RECT 680.765 1.260 680.965 2.810 ;
      RECT 683.465 2.490 683.665 4.860 ;
      RECT 685.270 0.060 685.470 1.550 ;
      RECT 691.265 0.000 691.465 1.285 ;
      RECT 691.995 0.000 692.195 1.695 ;
      RECT 700.095 0.000 700.295 1.285 ;
      RECT 700.825 0.000 701.025 2.105 ;
      RECT 710.165 0.000 710.365 1.695 ;
      RECT 710.895 0.000 711.095 2.105 ;
      RECT 720.235 0.000 720.435 1.285 ;
      RECT 720.965 0.000 721.165 2.925 ;
      RECT 726.365 1.260 726.565 4.040 ;
      RECT 729.065 2.490 729.265 3.630 ;
      RECT 730.460 0.000 730.660 7.560 ;
    LAYER Metal5 ;
      RECT 0.320 0.320 0.940 0.940 ;
      RECT 0.320 1.160 0.940 1.780 ;
      RECT 0.320 2.000 0.940 2.620 ;
      RECT 0.320 2.840 0.940 3.460 ;
      RECT 0.320 3.680 0.940 4.300 ;
      RECT 0.320 4.520 0.940 5.140 ;
      RECT 0.320 5.360 0.940 5.980 ;
      RECT 0.320 6.200 0.940 6.820 ;
      RECT 1.170 0.105 685.570 0.305 ;
      RECT 5.705 3.795 427.580 3.995 ;
      RECT 6.220 3.385 245.660 3.585 ;
      RECT 7.165 4.205 246.605 4.405 ;
      RECT 8.625 2.975 428.525 3.175 ;
      RECT 11.405 4.615 284.520 4.815 ;
      RECT 12.865 2.565 611.405 2.765 ;
      RECT 16.375 5.025 466.440 5.225 ;
      RECT 17.135 2.155 610.460 2.355 ;
      RECT 23.530 5.435 649.320 5.635 ;
      RECT 24.150 1.745 646.425 1.945 ;
      RECT 42.265 5.845 85.820 6.045 ;
      RECT 44.965 1.335 86.765 1.535 ;
      RECT 84.905 6.255 88.635 6.455 ;
      RECT 90.565 5.845 91.375 6.045 ;
      RECT 95.575 1.335 136.565 1.535 ;
      RECT 96.305 0.925 133.865 1.125 ;
      RECT 102.730 5.845 182.165 6.045 ;
      RECT 103.350 6.255 179.465 6.455 ;
      RECT 224.665 5.845 272.290 6.045 ;
      RECT 227.365 1.335 273.020 1.535 ;
      RECT 255.415 3.385 276.230 3.585 ;
      RECT 256.145 4.205 274.880 4.405 ;
      RECT 262.570 6.255 318.965 6.455 ;
      RECT 263.190 0.925 316.265 1.125 ;
      RECT 280.495 3.385 361.865 3.585 ;
      RECT 283.710 4.205 364.565 4.405 ;
      RECT 407.065 3.385 454.210 3.585 ;
      RECT 409.765 4.205 454.940 4.405 ;
      RECT 437.335 3.795 458.150 3.995 ;
      RECT 438.065 2.975 456.800 3.175 ;
      RECT 444.490 4.615 501.365 4.815 ;
      RECT 445.110 5.845 498.665 6.045 ;
      RECT 462.415 3.795 544.265 3.995 ;
      RECT 465.630 3.385 546.965 3.585 ;
      RECT 589.465 3.795 637.090 3.995 ;
      RECT 592.165 3.385 637.820 3.585 ;
      RECT 620.215 4.205 641.030 4.405 ;
      RECT 620.945 2.975 639.680 3.175 ;
      RECT 627.370 4.615 683.765 4.815 ;
      RECT 627.990 2.565 681.065 2.765 ;
      RECT 645.295 3.795 726.665 3.995 ;
      RECT 648.510 3.385 729.365 3.585 ;
      RECT 730.415 0.320 731.200 0.940 ;
      RECT 730.415 1.160 731.200 1.780 ;
      RECT 730.415 2.000 731.200 2.620 ;
      RECT 730.415 2.840 731.200 3.460 ;
      RECT 730.415 3.680 731.200 4.300 ;
      RECT 730.415 4.520 731.200 5.140 ;
      RECT 730.415 5.360 731.200 5.980 ;
      RECT 730.415 6.200 731.200 6.820 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 1.900 7.560 ;
      RECT 729.620 0.000 731.520 7.560 ;
  END
END BK64_DOM

END LIBRARY
