# Test input for tests/test_rails.py: two flipped rows with two cml_buf between the straps, one cml_bias right of them, and Metal5 straps
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 250000 37800 ) ;
ROW row0 weft_cml 0 0 N DO 520 BY 1 STEP 480 0 ;
ROW row1 weft_cml 0 18900 FS DO 520 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- bias0 cml_bias + PLACED ( 120000 0 ) N ;
- buf0 cml_buf + PLACED ( 24000 0 ) N ;
- buf1 cml_buf + PLACED ( 60000 18900 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 18900 ) ( 250000 18900 )
  NEW Metal3 2400 + SHAPE FOLLOWPIN ( 0 18900 ) ( 250000 18900 )
  NEW Metal5 2000 + SHAPE STRIPE ( 10000 0 ) ( 10000 37800 )
  NEW Metal5 2000 + SHAPE STRIPE ( 110000 0 ) ( 110000 37800 )
  NEW Metal3 0 + SHAPE STRIPE ( 10000 18900 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 10000 18900 ) Via4_YX
  NEW Metal3 0 + SHAPE STRIPE ( 110000 18900 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 110000 18900 ) Via4_YX ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED Metal1 2400 + SHAPE FOLLOWPIN ( 0 0 ) ( 250000 0 )
  NEW Metal3 2400 + SHAPE FOLLOWPIN ( 0 0 ) ( 250000 0 )
  NEW Metal1 2400 + SHAPE FOLLOWPIN ( 0 37800 ) ( 250000 37800 )
  NEW Metal3 2400 + SHAPE FOLLOWPIN ( 0 37800 ) ( 250000 37800 )
  NEW Metal5 2000 + SHAPE STRIPE ( 20000 0 ) ( 20000 37800 )
  NEW Metal5 2000 + SHAPE STRIPE ( 100000 0 ) ( 100000 37800 )
  NEW Metal3 0 + SHAPE STRIPE ( 20000 0 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 20000 0 ) Via4_YX
  NEW Metal3 0 + SHAPE STRIPE ( 20000 37800 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 20000 37800 ) Via4_YX
  NEW Metal3 0 + SHAPE STRIPE ( 100000 0 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 100000 0 ) Via4_YX
  NEW Metal3 0 + SHAPE STRIPE ( 100000 37800 ) Via3_YX
  NEW Metal4 0 + SHAPE STRIPE ( 100000 37800 ) Via4_YX ;
END SPECIALNETS
NETS 4 ;
- vbn0 ( bias0 VBN ) ( buf0 VBN ) ;
- vbn1 ( buf1 VBN ) ;
- l0 ( buf0 Y ) ( buf1 A ) ;
- l0_N ( buf0 Y_N ) ( buf1 A_N ) ;
END NETS
END DESIGN
