VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN felane_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 124800 70560 ) ;
ROW row0 LaneSite 4800 5040 N DO 240 BY 1 STEP 480 0 ;
ROW row1 LaneSite 4800 35280 FS DO 240 BY 1 STEP 480 0 ;
TRACKS X 480 DO 259 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 167 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 259 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 167 STEP 420 LAYER Metal2 ;
TRACKS X 480 DO 259 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 167 STEP 420 LAYER Metal3 ;
TRACKS X 480 DO 259 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 167 STEP 420 LAYER Metal4 ;
TRACKS X 480 DO 259 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 167 STEP 420 LAYER Metal5 ;
TRACKS X 1640 DO 38 STEP 3280 LAYER TopMetal1 ;
TRACKS Y 1640 DO 21 STEP 3280 LAYER TopMetal1 ;
GCELLGRID X 0 DO 17 STEP 7200 ;
GCELLGRID Y 0 DO 9 STEP 7200 ;
VIAS 3 ;
    - via3_4_1800_1260_3_4_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 55 5 50  + ROWCOL 3 4  ;
    - via4_5_1800_1260_3_4_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 50 5  + ROWCOL 3 4  ;
    - via5_6_1800_1260_1_1_840_840 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 690 420  ;
END VIAS
COMPONENTS 10 ;
    - buf0 cml_buf_x1 + PLACED ( 39360 5040 ) N ;
    - buf1 cml_buf_x1 + PLACED ( 54720 5040 ) N ;
    - buf2 cml_buf_x1 + PLACED ( 72960 35280 ) FS ;
    - buf3 cml_buf_x1 + PLACED ( 26880 35280 ) FS ;
    - buf4 cml_buf_x1 + PLACED ( 42240 35280 ) FS ;
    - buf5 cml_buf_x1 + PLACED ( 57600 35280 ) FS ;
    - tap0_left lane_tap + FIXED ( 4800 5040 ) N ;
    - tap0_right lane_tap + FIXED ( 105600 5040 ) N ;
    - tap1_left lane_tap + FIXED ( 4800 35280 ) FS ;
    - tap1_right lane_tap + FIXED ( 105600 35280 ) FS ;
END COMPONENTS
PINS 7 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 68160 70200 ) N ;
    - A_N + NET A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 58560 70200 ) N ;
    - VBN + NET VBN + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 63360 70200 ) N ;
    - VCC + NET VCC + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -900 -30870 ) ( 900 30870 )
        + LAYER TopMetal1 ( -29700 -30870 ) ( -27900 30870 )
        + LAYER TopMetal1 ( -58500 -30870 ) ( -56700 30870 )
        + LAYER TopMetal1 ( -87300 -30870 ) ( -85500 30870 )
        + LAYER TopMetal1 ( -116100 -30870 ) ( -114300 30870 )
        + FIXED ( 120000 35280 ) N ;
    - VEE + NET VEE + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal1 ( -900 -30870 ) ( 900 30870 )
        + LAYER TopMetal1 ( -29700 -30870 ) ( -27900 30870 )
        + LAYER TopMetal1 ( -58500 -30870 ) ( -56700 30870 )
        + LAYER TopMetal1 ( -87300 -30870 ) ( -85500 30870 )
        + FIXED ( 105600 35280 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 60960 70200 ) N ;
    - Y_N + NET Y_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -360 ) ( 100 360 )
        + PLACED ( 65760 70200 ) N ;
END PINS
SPECIALNETS 2 ;
    - VCC ( PIN VCC ) ( * VCC ) + USE POWER
      + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 120000 4410 ) ( 120000 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 91200 4410 ) ( 91200 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 62400 4410 ) ( 62400 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 33600 4410 ) ( 33600 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 4800 4410 ) ( 4800 66150 )
      NEW Metal3 1260 + SHAPE FOLLOWPIN ( 3900 35280 ) ( 120900 35280 )
      NEW Metal5 0 + SHAPE STRIPE ( 120000 35280 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 120000 35280 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 120000 35280 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 91200 35280 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 91200 35280 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 91200 35280 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 62400 35280 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 62400 35280 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 62400 35280 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 33600 35280 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 33600 35280 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 33600 35280 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 4800 35280 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 4800 35280 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 4800 35280 ) via3_4_1800_1260_3_4_480_480 ;
    - VEE ( PIN VEE ) ( * VEE ) + USE GROUND
      + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 105600 4410 ) ( 105600 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 76800 4410 ) ( 76800 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 48000 4410 ) ( 48000 66150 )
      NEW TopMetal1 1800 + SHAPE STRIPE ( 19200 4410 ) ( 19200 66150 )
      NEW Metal3 1260 + SHAPE FOLLOWPIN ( 4800 65520 ) ( 120000 65520 )
      NEW Metal3 1260 + SHAPE FOLLOWPIN ( 4800 5040 ) ( 120000 5040 )
      NEW Metal5 0 + SHAPE STRIPE ( 105600 65520 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 105600 65520 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 105600 65520 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 105600 5040 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 105600 5040 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 105600 5040 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 76800 65520 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 76800 65520 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 76800 65520 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 76800 5040 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 76800 5040 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 76800 5040 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 48000 65520 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 48000 65520 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 48000 65520 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 48000 5040 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 48000 5040 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 48000 5040 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 19200 65520 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 19200 65520 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 19200 65520 ) via3_4_1800_1260_3_4_480_480
      NEW Metal5 0 + SHAPE STRIPE ( 19200 5040 ) via5_6_1800_1260_1_1_840_840
      NEW Metal4 0 + SHAPE STRIPE ( 19200 5040 ) via4_5_1800_1260_3_4_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 19200 5040 ) via3_4_1800_1260_3_4_480_480 ;
END SPECIALNETS
NETS 15 ;
    - A ( PIN A ) ( buf0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 44160 15120 0 ) ( * 19320 )
      NEW Metal4 ( 68160 19320 ) ( * 70140 0 )
      NEW Metal3 ( 44160 19320 ) ( 68160 * )
      NEW Metal2 ( 44160 19320 ) Via2_YX
      NEW Metal3 ( 68160 19320 ) Via3_XY ;
    - A_N ( PIN A_N ) ( buf0 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 45120 15120 0 ) ( * 15960 )
      NEW Metal3 ( 45120 15960 ) ( 58560 * )
      NEW Metal4 ( 58560 15960 ) ( * 70140 0 )
      NEW Metal2 ( 45120 15960 ) Via2_YX
      NEW Metal3 ( 58560 15960 ) Via3_XY ;
    - VBN ( PIN VBN ) ( tap1_right VBN ) ( tap1_left VBN ) ( tap0_right VBN ) ( tap0_left VBN ) ( buf5 VBN ) ( buf4 VBN )
      ( buf3 VBN ) ( buf2 VBN ) ( buf1 VBN ) ( buf0 VBN ) + USE SIGNAL
      + ROUTED Metal3 ( 19200 63840 0 ) ( 26880 * 0 )
      NEW Metal3 ( 53760 6720 0 ) ( 54720 * 0 )
      NEW Metal3 ( 19200 6720 0 ) ( 39360 * 0 )
      NEW Metal3 ( 69120 6720 0 ) ( 105600 * 0 )
      NEW Metal3 ( 56640 63840 0 ) ( 57600 * 0 )
      NEW Metal4 ( 63360 63840 ) ( * 70140 0 )
      NEW Metal3 ( 41280 63840 0 ) ( 42240 * 0 )
      NEW Metal4 ( 57600 63840 ) ( 58080 * )
      NEW Metal4 ( 57600 6720 ) ( * 63840 )
      NEW Metal3 ( 87360 63840 0 ) ( 105600 * 0 )
      NEW Metal3 ( 72000 63840 0 ) ( 72960 * 0 )
      NEW Metal3 ( 57600 6720 ) Via3_XY
      NEW Metal3 ( 63360 63840 ) Via3_XY
      NEW Metal3 ( 58080 63840 ) Via3_XY ;
    - Y ( PIN Y ) ( buf5 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 60960 59640 ) ( * 70140 0 )
      NEW Metal3 ( 60960 59640 ) ( 64320 * )
      NEW Metal2 ( 64320 54180 ) ( * 59640 )
      NEW Metal2 ( 64320 54180 ) ( 65280 * 0 )
      NEW Metal3 ( 60960 59640 ) Via3_XY
      NEW Metal2 ( 64320 59640 ) Via2_YX ;
    - Y_N ( PIN Y_N ) ( buf5 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 65760 63000 ) ( * 70140 0 )
      NEW Metal3 ( 65760 63000 ) ( 67200 * )
      NEW Metal2 ( 67200 53760 ) ( * 63000 )
      NEW Metal2 ( 66720 53760 0 ) ( 67200 * )
      NEW Metal3 ( 65760 63000 ) Via3_XY
      NEW Metal2 ( 67200 63000 ) Via2_YX ;
    - s0 ( buf1 A ) ( buf0 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 59520 15120 0 ) ( * 16380 )
      NEW Metal3 ( 48000 16380 ) ( 59520 * )
      NEW Metal2 ( 59520 16380 ) Via2_YX
      NEW Metal2 ( 48000 16380 ) Via2_YX ;
    - s0_n ( buf1 A_N ) ( buf0 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 48960 15120 ) ( 60480 * )
      NEW Metal2 ( 48960 15120 ) ( * 16800 )
      NEW Metal2 ( 48480 16800 0 ) ( 48960 * )
      NEW Metal2 ( 60480 15120 ) Via2_YX
      NEW Metal2 ( 48960 15120 ) Via2_YX ;
    - s1 ( buf2 A ) ( buf1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 72480 19740 ) ( * 55440 )
      NEW Metal3 ( 72480 55440 ) ( 77760 * )
      NEW Metal3 ( 63840 19740 ) ( 72480 * )
      NEW Metal2 ( 63840 19740 ) Via2_XX
      NEW Metal2 ( 72480 19740 ) Via2_YX
      NEW Metal2 ( 72480 55440 ) Via2_YX
      NEW Metal2 ( 77760 55440 ) Via2_YX ;
    - s1_n ( buf2 A_N ) ( buf1 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 63840 18480 0 ) ( 64320 * )
      NEW Metal4 ( 78720 18480 ) ( * 55440 )
      NEW Metal3 ( 64320 18480 ) ( 78720 * )
      NEW Metal2 ( 64320 18480 ) Via2_YX
      NEW Metal3 ( 78720 18480 ) Via3_XY
      NEW Metal2 ( 78720 55440 ) Via2_YX
      NEW Metal3 ( 78720 55440 ) Via3_XY
      NEW Metal3 ( 78720 55440 ) RECT ( -570 -100 0 100 )  ;
    - s2 ( buf3 A ) ( buf2 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 31680 55020 ) ( * 55440 )
      NEW Metal3 ( 31680 55020 ) ( 64800 * )
      NEW Metal3 ( 64800 54180 ) ( * 55020 )
      NEW Metal3 ( 64800 54180 ) ( 80640 * )
      NEW Metal2 ( 31680 55440 ) Via2_YX
      NEW Metal2 ( 80640 54180 ) Via2_YX ;
    - s2_n ( buf3 A_N ) ( buf2 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 32640 55440 ) ( 36000 * )
      NEW Metal3 ( 36000 55440 ) ( * 55860 )
      NEW Metal2 ( 82080 53760 0 ) ( 82560 * )
      NEW Metal2 ( 82560 53760 ) ( * 55860 )
      NEW Metal3 ( 36000 55860 ) ( 82560 * )
      NEW Metal2 ( 32640 55440 ) Via2_YX
      NEW Metal2 ( 82560 55860 ) Via2_YX ;
    - s3 ( buf4 A ) ( buf3 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 35520 54180 ) ( * 54600 )
      NEW Metal2 ( 47040 54600 ) ( * 55440 0 )
      NEW Metal3 ( 35520 54600 ) ( 47040 * )
      NEW Metal2 ( 35520 54180 ) Via2_YX
      NEW Metal2 ( 47040 54600 ) Via2_YX ;
    - s3_n ( buf4 A_N ) ( buf3 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 36000 53760 0 ) ( 36480 * )
      NEW Metal2 ( 36480 53760 ) ( * 55440 )
      NEW Metal3 ( 36480 55440 ) ( 48000 * )
      NEW Metal2 ( 36480 55440 ) Via2_YX
      NEW Metal2 ( 48000 55440 ) Via2_YX ;
    - s4 ( buf5 A ) ( buf4 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 50880 54180 ) ( * 54600 )
      NEW Metal3 ( 50880 54600 ) ( 62400 * )
      NEW Metal2 ( 62400 54600 ) ( * 55440 0 )
      NEW Metal2 ( 50880 54180 ) Via2_YX
      NEW Metal2 ( 62400 54600 ) Via2_YX ;
    - s4_n ( buf5 A_N ) ( buf4 Y_N ) + USE SIGNAL
      + ROUTED Metal2 ( 51360 53760 0 ) ( * 54180 )
      NEW Metal2 ( 51360 54180 ) ( 51840 * )
      NEW Metal3 ( 51840 54180 ) ( 63360 * )
      NEW Metal2 ( 63360 54180 ) ( * 55440 0 )
      NEW Metal2 ( 51840 54180 ) Via2_YX
      NEW Metal2 ( 63360 54180 ) Via2_YX ;
END NETS
END DESIGN
