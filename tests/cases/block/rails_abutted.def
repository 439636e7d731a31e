# Test input for tests/test_rails.py: the abutted and filled chain block, written by block/pnr.tcl (make block)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 190080 75600 ) ;
ROW ROW_0 weft_cml 6720 18900 N DO 368 BY 1 STEP 480 0 ;
ROW ROW_1 weft_cml 6720 37800 FS DO 368 BY 1 STEP 480 0 ;
TRACKS X 420 DO 452 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 179 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 395 STEP 480 LAYER Metal2 ;
TRACKS Y 480 DO 157 STEP 480 LAYER Metal2 ;
TRACKS X 420 DO 452 STEP 420 LAYER Metal3 ;
TRACKS Y 420 DO 179 STEP 420 LAYER Metal3 ;
TRACKS X 480 DO 395 STEP 480 LAYER Metal4 ;
TRACKS Y 480 DO 157 STEP 480 LAYER Metal4 ;
TRACKS X 420 DO 452 STEP 420 LAYER Metal5 ;
TRACKS Y 420 DO 179 STEP 420 LAYER Metal5 ;
TRACKS X 1640 DO 58 STEP 3280 LAYER TopMetal1 ;
TRACKS Y 1640 DO 23 STEP 3280 LAYER TopMetal1 ;
TRACKS X 2000 DO 47 STEP 4000 LAYER TopMetal2 ;
TRACKS Y 2000 DO 19 STEP 4000 LAYER TopMetal2 ;
GCELLGRID X 0 DO 26 STEP 7200 ;
GCELLGRID Y 0 DO 10 STEP 7200 ;
VIAS 6 ;
    - via1_2_176640_2400_1_431_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 1105 50 5  + ROWCOL 1 431  ;
    - via2_3_176640_2400_1_431_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 50 5 50 1105  + ROWCOL 1 431  ;
    - via2_3_480_480_1_1_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 50 145 50 5  ;
    - via3_4_480_480_1_1_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 145 50  ;
    - via3_4_2400_2400_5_5_480_480 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 145 5 50  + ROWCOL 5 5  ;
    - via4_5_2400_2400_5_5_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 5 50 145 50  + ROWCOL 5 5  ;
END VIAS
COMPONENTS 18 ;
    - FILLER_0_353 cml_fill_8 + SOURCE DIST + PLACED ( 176160 18900 ) N ;
    - FILLER_0_361 cml_fill_4 + SOURCE DIST + PLACED ( 180000 18900 ) N ;
    - FILLER_0_365 cml_fill_2 + SOURCE DIST + PLACED ( 181920 18900 ) N ;
    - FILLER_0_367 cml_fill_1 + SOURCE DIST + PLACED ( 182880 18900 ) N ;
    - FILLER_1_0 cml_fill_8 + SOURCE DIST + PLACED ( 6720 37800 ) FS ;
    - bias cml_bias + FIXED ( 6720 18900 ) N ;
    - stage1 cml_buf + FIXED ( 118560 18900 ) N ;
    - stage10 cml_buf + FIXED ( 48960 37800 ) FS ;
    - stage11 cml_buf + FIXED ( 29760 37800 ) FS ;
    - stage12 cml_buf + FIXED ( 10560 37800 ) FS ;
    - stage2 cml_buf + FIXED ( 137760 18900 ) N ;
    - stage3 cml_buf + FIXED ( 156960 18900 ) N ;
    - stage4 cml_buf + FIXED ( 164160 37800 ) FS ;
    - stage5 cml_buf + FIXED ( 144960 37800 ) FS ;
    - stage6 cml_buf + FIXED ( 125760 37800 ) FS ;
    - stage7 cml_buf + FIXED ( 106560 37800 ) FS ;
    - stage8 cml_buf + FIXED ( 87360 37800 ) FS ;
    - stage9 cml_buf + FIXED ( 68160 37800 ) FS ;
END COMPONENTS
PINS 6 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -300 ) ( 100 300 )
        + FIXED ( 124800 300 ) N ;
    - A_N + NET A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -300 ) ( 100 300 )
        + FIXED ( 131520 300 ) N ;
    - VCC + NET VCC + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -1200 -100 ) ( 1200 100 )
        + LAYER Metal5 ( -1200 -75500 ) ( 1200 -75300 )
        + LAYER Metal5 ( -1200 -75500 ) ( 1200 100 )
        + LAYER Metal5 ( -41200 -100 ) ( -38800 100 )
        + LAYER Metal5 ( -41200 -75500 ) ( -38800 -75300 )
        + LAYER Metal5 ( -41200 -75500 ) ( -38800 100 )
        + LAYER Metal5 ( -81200 -100 ) ( -78800 100 )
        + LAYER Metal5 ( -81200 -75500 ) ( -78800 -75300 )
        + LAYER Metal5 ( -81200 -75500 ) ( -78800 100 )
        + LAYER Metal5 ( -121200 -100 ) ( -118800 100 )
        + LAYER Metal5 ( -121200 -75500 ) ( -118800 -75300 )
        + LAYER Metal5 ( -121200 -75500 ) ( -118800 100 )
        + LAYER Metal5 ( -161200 -100 ) ( -158800 100 )
        + LAYER Metal5 ( -161200 -75500 ) ( -158800 -75300 )
        + LAYER Metal5 ( -161200 -75500 ) ( -158800 100 )
        + FIXED ( 176720 75500 ) N ;
    - VEE + NET VEE + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal5 ( -1200 -100 ) ( 1200 100 )
        + LAYER Metal5 ( -1200 -75500 ) ( 1200 -75300 )
        + LAYER Metal5 ( -1200 -75500 ) ( 1200 100 )
        + LAYER Metal5 ( -41200 -100 ) ( -38800 100 )
        + LAYER Metal5 ( -41200 -75500 ) ( -38800 -75300 )
        + LAYER Metal5 ( -41200 -75500 ) ( -38800 100 )
        + LAYER Metal5 ( -81200 -100 ) ( -78800 100 )
        + LAYER Metal5 ( -81200 -75500 ) ( -78800 -75300 )
        + LAYER Metal5 ( -81200 -75500 ) ( -78800 100 )
        + LAYER Metal5 ( -121200 -100 ) ( -118800 100 )
        + LAYER Metal5 ( -121200 -75500 ) ( -118800 -75300 )
        + LAYER Metal5 ( -121200 -75500 ) ( -118800 100 )
        + FIXED ( 150050 75500 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -300 ) ( 100 300 )
        + FIXED ( 16800 75300 ) N ;
    - Y_N + NET Y_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -300 ) ( 100 300 )
        + FIXED ( 23520 75300 ) N ;
END PINS
SPECIALNETS 3 ;
    - VBN + USE ANALOG
      + ROUTED Metal4 480 + SHAPE STRIPE ( 7680 17700 ) ( 7680 57900 )
      NEW Metal2 480 + SHAPE STRIPE ( 6720 54060 ) ( 183360 54060 )
      NEW Metal2 480 + SHAPE STRIPE ( 6720 21540 ) ( 183360 21540 )
      NEW Metal3 200 + SHAPE DRCFILL ( 7320 54060 ) ( 8040 54060 )
      NEW Metal3 0 + SHAPE STRIPE ( 7680 54060 ) via3_4_480_480_1_1_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7680 54060 ) via2_3_480_480_1_1_410_410
      NEW Metal3 200 + SHAPE DRCFILL ( 7320 21540 ) ( 8040 21540 )
      NEW Metal3 0 + SHAPE STRIPE ( 7680 21540 ) via3_4_480_480_1_1_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7680 21540 ) via2_3_480_480_1_1_410_410 ;
    - VCC ( PIN VCC ) ( * VCC ) + USE POWER
      + ROUTED Metal5 2400 + SHAPE STRIPE ( 176720 0 ) ( 176720 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 136720 0 ) ( 136720 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 96720 0 ) ( 96720 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 56720 0 ) ( 56720 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 16720 0 ) ( 16720 75600 )
      NEW Metal3 2400 + SHAPE FOLLOWPIN ( 6720 37800 ) ( 183360 37800 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 6720 37800 ) ( 183360 37800 )
      NEW Metal4 0 + SHAPE STRIPE ( 176720 37800 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 176720 37800 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 136720 37800 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 136720 37800 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 96720 37800 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 96720 37800 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 56720 37800 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 56720 37800 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 16720 37800 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 16720 37800 ) via3_4_2400_2400_5_5_480_480
      NEW Metal2 0 + SHAPE FOLLOWPIN ( 95040 37800 ) via2_3_176640_2400_1_431_410_410
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 95040 37800 ) via1_2_176640_2400_1_431_410_410 ;
    - VEE ( PIN VEE ) ( * VEE ) + USE GROUND
      + ROUTED Metal5 2400 + SHAPE STRIPE ( 150050 0 ) ( 150050 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 110050 0 ) ( 110050 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 70050 0 ) ( 70050 75600 )
      NEW Metal5 2400 + SHAPE STRIPE ( 30050 0 ) ( 30050 75600 )
      NEW Metal3 2400 + SHAPE FOLLOWPIN ( 6720 56700 ) ( 183360 56700 )
      NEW Metal3 2400 + SHAPE FOLLOWPIN ( 6720 18900 ) ( 183360 18900 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 6720 56700 ) ( 183360 56700 )
      NEW Metal1 2400 + SHAPE FOLLOWPIN ( 6720 18900 ) ( 183360 18900 )
      NEW Metal4 0 + SHAPE STRIPE ( 150050 56700 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 150050 56700 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 150050 18900 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 150050 18900 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 110050 56700 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 110050 56700 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 110050 18900 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 110050 18900 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 70050 56700 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 70050 56700 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 70050 18900 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 70050 18900 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 30050 56700 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 30050 56700 ) via3_4_2400_2400_5_5_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 30050 18900 ) via4_5_2400_2400_5_5_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 30050 18900 ) via3_4_2400_2400_5_5_480_480
      NEW Metal2 0 + SHAPE FOLLOWPIN ( 95040 56700 ) via2_3_176640_2400_1_431_410_410
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 95040 56700 ) via1_2_176640_2400_1_431_410_410
      NEW Metal2 0 + SHAPE FOLLOWPIN ( 95040 18900 ) via2_3_176640_2400_1_431_410_410
      NEW Metal1 0 + SHAPE FOLLOWPIN ( 95040 18900 ) via1_2_176640_2400_1_431_410_410 ;
END SPECIALNETS
NETS 29 ;
    - A ( PIN A ) ( stage1 A ) + USE SIGNAL
      + ROUTED Metal4 ( 124800 420 0 ) ( * 27720 )
      NEW Metal2 ( 124800 27720 ) Via2_YX
      NEW Metal3 ( 124800 27720 ) Via3_XY
      NEW Metal3 ( 124800 27720 ) RECT ( -570 -100 0 100 )  ;
    - A_N ( PIN A_N ) ( stage1 A_N ) + USE SIGNAL
      + ROUTED Metal4 ( 131520 420 0 ) ( * 27720 )
      NEW Metal2 ( 131520 27720 ) Via2_YX
      NEW Metal3 ( 131520 27720 ) Via3_XY
      NEW Metal3 ( 131520 27720 ) RECT ( -570 -100 0 100 )  ;
    - VBN ( FILLER_1_0 VBN ) ( FILLER_0_367 VBN ) ( FILLER_0_365 VBN ) ( FILLER_0_361 VBN ) ( FILLER_0_353 VBN ) ( stage9 VBN ) ( stage8 VBN )
      ( stage7 VBN ) ( stage6 VBN ) ( stage5 VBN ) ( stage4 VBN ) ( stage3 VBN ) ( stage2 VBN ) ( stage12 VBN ) ( stage11 VBN )
      ( stage10 VBN ) ( stage1 VBN ) ( bias VBN ) + USE ANALOG ;
    - VCC ( PIN VCC ) ( stage9 VCC ) ( stage8 VCC ) ( stage7 VCC ) ( stage6 VCC ) ( stage5 VCC ) ( stage4 VCC )
      ( stage3 VCC ) ( stage2 VCC ) ( stage12 VCC ) ( stage11 VCC ) ( stage10 VCC ) ( stage1 VCC ) ( bias VCC ) + USE POWER ;
    - VEE ( PIN VEE ) ( stage9 VEE ) ( stage8 VEE ) ( stage7 VEE ) ( stage6 VEE ) ( stage5 VEE ) ( stage4 VEE )
      ( stage3 VEE ) ( stage2 VEE ) ( stage12 VEE ) ( stage11 VEE ) ( stage10 VEE ) ( stage1 VEE ) ( bias VEE ) + USE GROUND ;
    - Y ( PIN Y ) ( stage12 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 16800 42840 ) ( * 75180 0 )
      NEW Metal2 ( 16800 42840 ) Via2_YX
      NEW Metal3 ( 16800 42840 ) Via3_XY
      NEW Metal3 ( 16800 42840 ) RECT ( -570 -100 0 100 )  ;
    - Y_N ( PIN Y_N ) ( stage12 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 23520 42840 ) ( * 75180 0 )
      NEW Metal2 ( 23520 42840 ) Via2_YX
      NEW Metal3 ( 23520 42840 ) Via3_XY
      NEW Metal3 ( 23520 42840 ) RECT ( -570 -100 0 100 )  ;
    - link1 ( stage2 A ) ( stage1 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 144000 28560 ) ( * 32340 )
      NEW Metal3 ( 124800 32340 ) ( 144000 * )
      NEW Metal2 ( 144000 28560 ) Via2_YX
      NEW Metal3 ( 144000 28560 ) Via3_XY
      NEW Metal3 ( 144000 32340 ) Via3_XY
      NEW Metal2 ( 124800 32340 ) Via2_YX
      NEW Metal3 ( 144000 28560 ) RECT ( -570 -100 0 100 )  ;
    - link10 ( stage11 A ) ( stage10 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 36000 45360 ) ( * 46620 )
      NEW Metal3 ( 55200 44100 ) ( * 45360 )
      NEW Metal3 ( 36000 45360 ) ( 55200 * )
      NEW Metal2 ( 36000 46620 ) Via2_YX
      NEW Metal2 ( 55200 44100 ) Via2_XX ;
    - link10_N ( stage11 A_N ) ( stage10 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 50400 46200 ) ( * 46620 )
      NEW Metal3 ( 42720 46620 ) ( 50400 * )
      NEW Metal4 ( 61920 42840 ) ( * 46200 )
      NEW Metal3 ( 50400 46200 ) ( 61920 * )
      NEW Metal2 ( 42720 46620 ) Via2_YX
      NEW Metal2 ( 61920 42840 ) Via2_YX
      NEW Metal3 ( 61920 42840 ) Via3_XY
      NEW Metal3 ( 61920 46200 ) Via3_XY
      NEW Metal3 ( 61920 42840 ) RECT ( -570 -100 0 100 )  ;
    - link11 ( stage12 A ) ( stage11 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 36000 42840 ) ( * 47040 )
      NEW Metal3 ( 16800 47040 ) ( 36000 * )
      NEW Metal2 ( 36000 42840 ) Via2_YX
      NEW Metal3 ( 36000 42840 ) Via3_XY
      NEW Metal3 ( 36000 47040 ) Via3_XY
      NEW Metal2 ( 16800 47040 ) Via2_YX
      NEW Metal3 ( 36000 42840 ) RECT ( -570 -100 0 100 )  ;
    - link11_N ( stage12 A_N ) ( stage11 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 42720 42840 ) ( * 47460 )
      NEW Metal3 ( 23520 47460 ) ( 42720 * )
      NEW Metal2 ( 42720 42840 ) Via2_YX
      NEW Metal3 ( 42720 42840 ) Via3_XY
      NEW Metal3 ( 42720 47460 ) Via3_XY
      NEW Metal2 ( 23520 47460 ) Via2_YX
      NEW Metal3 ( 42720 42840 ) RECT ( -570 -100 0 100 )  ;
    - link1_N ( stage2 A_N ) ( stage1 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 149760 28560 ) ( 150720 * )
      NEW Metal4 ( 149760 28560 ) ( * 31500 )
      NEW Metal3 ( 131520 31500 ) ( 149760 * )
      NEW Metal2 ( 150720 28560 ) Via2_YX
      NEW Metal3 ( 149760 28560 ) Via3_XY
      NEW Metal3 ( 149760 31500 ) Via3_XY
      NEW Metal2 ( 131520 31500 ) Via2_XX ;
    - link2 ( stage3 A ) ( stage2 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 151200 31500 ) ( * 31920 )
      NEW Metal3 ( 144000 31920 ) ( 151200 * )
      NEW Metal3 ( 162240 28560 ) ( 163200 * )
      NEW Metal4 ( 162240 28560 ) ( * 31500 )
      NEW Metal3 ( 151200 31500 ) ( 162240 * )
      NEW Metal2 ( 144000 31920 ) Via2_YX
      NEW Metal2 ( 163200 28560 ) Via2_YX
      NEW Metal3 ( 162240 28560 ) Via3_XY
      NEW Metal3 ( 162240 31500 ) Via3_XY ;
    - link2_N ( stage3 A_N ) ( stage2 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 150720 31080 ) ( * 31500 )
      NEW Metal4 ( 169920 28560 ) ( * 31080 )
      NEW Metal3 ( 150720 31080 ) ( 169920 * )
      NEW Metal2 ( 150720 31500 ) Via2_XX
      NEW Metal2 ( 169920 28560 ) Via2_YX
      NEW Metal3 ( 169920 28560 ) Via3_XY
      NEW Metal3 ( 169920 31080 ) Via3_XY
      NEW Metal3 ( 169920 28560 ) RECT ( -570 -100 0 100 )  ;
    - link3 ( stage4 A ) ( stage3 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 163200 34020 ) ( 170400 * )
      NEW Metal4 ( 170400 34020 ) ( * 46620 )
      NEW Metal2 ( 163200 34020 ) Via2_YX
      NEW Metal3 ( 170400 34020 ) Via3_XY
      NEW Metal2 ( 170400 46620 ) Via2_YX
      NEW Metal3 ( 170400 46620 ) Via3_XY
      NEW Metal3 ( 170400 46620 ) RECT ( -570 -100 0 100 )  ;
    - link3_N ( stage4 A_N ) ( stage3 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 169920 33600 ) ( 172800 * )
      NEW Metal4 ( 172800 33600 ) ( * 46620 )
      NEW Metal3 ( 172800 46620 ) ( 177120 * )
      NEW Metal2 ( 169920 33600 ) Via2_YX
      NEW Metal3 ( 172800 33600 ) Via3_XY
      NEW Metal3 ( 172800 46620 ) Via3_XY
      NEW Metal2 ( 177120 46620 ) Via2_YX ;
    - link4 ( stage5 A ) ( stage4 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 169920 42840 ) ( 170400 * )
      NEW Metal4 ( 169920 42840 ) ( * 47460 )
      NEW Metal3 ( 151200 47460 ) ( 169920 * )
      NEW Metal2 ( 170400 42840 ) Via2_YX
      NEW Metal3 ( 169920 42840 ) Via3_XY
      NEW Metal3 ( 169920 47460 ) Via3_XY
      NEW Metal2 ( 151200 47460 ) Via2_YX ;
    - link4_N ( stage5 A_N ) ( stage4 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 177120 42840 ) ( * 47040 )
      NEW Metal3 ( 157920 47040 ) ( 177120 * )
      NEW Metal2 ( 177120 42840 ) Via2_YX
      NEW Metal3 ( 177120 42840 ) Via3_XY
      NEW Metal3 ( 177120 47040 ) Via3_XY
      NEW Metal2 ( 157920 47040 ) Via2_YX
      NEW Metal3 ( 177120 42840 ) RECT ( -570 -100 0 100 )  ;
    - link5 ( stage6 A ) ( stage5 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 151200 46620 ) ( * 47040 )
      NEW Metal3 ( 132000 47040 ) ( 151200 * )
      NEW Metal3 ( 151200 42840 ) ( 151680 * )
      NEW Metal4 ( 151680 42840 ) ( * 46200 )
      NEW Metal3 ( 151200 46200 ) ( 151680 * )
      NEW Metal3 ( 151200 46200 ) ( * 46620 )
      NEW Metal2 ( 132000 47040 ) Via2_YX
      NEW Metal2 ( 151200 42840 ) Via2_YX
      NEW Metal3 ( 151680 42840 ) Via3_XY
      NEW Metal3 ( 151680 46200 ) Via3_XY ;
    - link5_N ( stage6 A_N ) ( stage5 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 138720 45780 ) ( * 46620 )
      NEW Metal3 ( 157920 44100 ) ( * 45780 )
      NEW Metal3 ( 138720 45780 ) ( 157920 * )
      NEW Metal2 ( 138720 46620 ) Via2_YX
      NEW Metal2 ( 157920 44100 ) Via2_XX ;
    - link6 ( stage7 A ) ( stage6 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 131040 42840 ) ( 132000 * )
      NEW Metal4 ( 131040 42840 ) ( * 47040 )
      NEW Metal3 ( 112800 47040 ) ( 131040 * )
      NEW Metal2 ( 132000 42840 ) Via2_YX
      NEW Metal3 ( 131040 42840 ) Via3_XY
      NEW Metal3 ( 131040 47040 ) Via3_XY
      NEW Metal2 ( 112800 47040 ) Via2_YX ;
    - link6_N ( stage7 A_N ) ( stage6 Y_N ) + USE SIGNAL
      + ROUTED Metal3 ( 137760 42840 ) ( 138720 * )
      NEW Metal4 ( 137760 42840 ) ( * 46620 )
      NEW Metal3 ( 119520 46620 ) ( 137760 * )
      NEW Metal2 ( 138720 42840 ) Via2_YX
      NEW Metal3 ( 137760 42840 ) Via3_XY
      NEW Metal3 ( 137760 46620 ) Via3_XY
      NEW Metal2 ( 119520 46620 ) Via2_YX ;
    - link7 ( stage8 A ) ( stage7 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 100800 44100 ) ( * 45360 )
      NEW Metal3 ( 100800 44100 ) ( 112800 * )
      NEW Metal3 ( 93600 45360 ) ( 100800 * )
      NEW Metal3 ( 93600 45360 ) ( * 46620 )
      NEW Metal2 ( 112800 44100 ) Via2_XX
      NEW Metal2 ( 93600 46620 ) Via2_YX ;
    - link7_N ( stage8 A_N ) ( stage7 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 119520 42840 ) ( * 46200 )
      NEW Metal3 ( 100800 46200 ) ( 119520 * )
      NEW Metal3 ( 100800 46200 ) ( * 46620 )
      NEW Metal3 ( 100320 46620 ) ( 100800 * )
      NEW Metal2 ( 119520 42840 ) Via2_YX
      NEW Metal3 ( 119520 42840 ) Via3_XY
      NEW Metal3 ( 119520 46200 ) Via3_XY
      NEW Metal2 ( 100320 46620 ) Via2_YX
      NEW Metal3 ( 119520 42840 ) RECT ( -570 -100 0 100 )  ;
    - link8 ( stage9 A ) ( stage8 Y ) + USE SIGNAL
      + ROUTED Metal4 ( 93600 42840 ) ( * 47040 )
      NEW Metal3 ( 74400 47040 ) ( 93600 * )
      NEW Metal2 ( 93600 42840 ) Via2_YX
      NEW Metal3 ( 93600 42840 ) Via3_XY
      NEW Metal3 ( 93600 47040 ) Via3_XY
      NEW Metal2 ( 74400 47040 ) Via2_YX
      NEW Metal3 ( 93600 42840 ) RECT ( -570 -100 0 100 )  ;
    - link8_N ( stage9 A_N ) ( stage8 Y_N ) + USE SIGNAL
      + ROUTED Metal4 ( 100320 42840 ) ( * 47460 )
      NEW Metal3 ( 81120 47460 ) ( 100320 * )
      NEW Metal2 ( 100320 42840 ) Via2_YX
      NEW Metal3 ( 100320 42840 ) Via3_XY
      NEW Metal3 ( 100320 47460 ) Via3_XY
      NEW Metal2 ( 81120 47460 ) Via2_YX
      NEW Metal3 ( 100320 42840 ) RECT ( -570 -100 0 100 )  ;
    - link9 ( stage9 Y ) ( stage10 A ) + USE SIGNAL
      + ROUTED Metal3 ( 73440 42840 ) ( 74400 * )
      NEW Metal4 ( 73440 42840 ) ( * 47040 )
      NEW Metal3 ( 55200 47040 ) ( 73440 * )
      NEW Metal2 ( 74400 42840 ) Via2_YX
      NEW Metal3 ( 73440 42840 ) Via3_XY
      NEW Metal3 ( 73440 47040 ) Via3_XY
      NEW Metal2 ( 55200 47040 ) Via2_YX ;
    - link9_N ( stage9 Y_N ) ( stage10 A_N ) + USE SIGNAL
      + ROUTED Metal4 ( 81120 42840 ) ( * 46620 )
      NEW Metal3 ( 61920 46620 ) ( 81120 * )
      NEW Metal2 ( 81120 42840 ) Via2_YX
      NEW Metal3 ( 81120 42840 ) Via3_XY
      NEW Metal3 ( 81120 46620 ) Via3_XY
      NEW Metal2 ( 61920 46620 ) Via2_YX
      NEW Metal3 ( 81120 42840 ) RECT ( -570 -100 0 100 )  ;
END NETS
END DESIGN
