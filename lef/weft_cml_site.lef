# Written by gen/weft.tcl site
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE weft_cml
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 18.90 ;
END weft_cml

END LIBRARY
