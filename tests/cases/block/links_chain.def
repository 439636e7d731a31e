# Test input: one link whose complement runs on the next Metal3 track and further across
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN links_chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 18900 ) ;
ROW row0 weft_cml 0 0 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
- bias0 cml_bias + PLACED ( 0 0 ) N ;
- buf0 cml_buf + PLACED ( 12480 0 ) N ;
- buf1 cml_buf + PLACED ( 36480 0 ) N ;
END COMPONENTS
NETS 3 ;
- vbn0 ( bias0 VBN ) ( buf0 VBN ) ( buf1 VBN )
  + ROUTED Metal2 ( 12000 2640 ) ( 37000 * ) ;
- l0 ( buf0 Y ) ( buf1 A )
  + ROUTED Metal2 ( 20640 13000 ) ( * 16000 ) Via2_YX
    NEW Metal3 ( 20640 16000 ) ( 42720 * ) Via2_YX
    NEW Metal2 ( 42720 16000 ) ( * 9000 ) ;
- l0_N ( buf0 Y_N ) ( buf1 A_N )
  + ROUTED Metal2 ( 23520 13000 ) ( * 16480 ) Via2_YX
    NEW Metal3 ( 23520 16480 ) ( 49440 * ) Via2_YX
    NEW Metal2 ( 49440 16480 ) ( * 9000 ) ;
END NETS
END DESIGN
