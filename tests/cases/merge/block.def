# Test input written for tests/test_merge.py: a tap and two atoll_inv_1 in two rows, one routed net with a pin, rails, straps and a via stack
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 10080 ) ;

ROW row_0 atoll_site 0 0 N DO 12 BY 1 STEP 480 0 ;
ROW row_1 atoll_site 0 5040 FS DO 12 BY 1 STEP 480 0 ;

VIAS 4 ;
- via1_stack
  + RECT Metal1 ( -145 -95 ) ( 145 95 )
  + RECT Via1 ( -95 -95 ) ( 95 95 )
  + RECT Metal2 ( -95 -145 ) ( 95 145 ) ;
- via2_stack
  + RECT Metal2 ( -95 -145 ) ( 95 145 )
  + RECT Via2 ( -95 -95 ) ( 95 95 )
  + RECT Metal3 ( -145 -95 ) ( 145 95 ) ;
- via3_stack
  + RECT Metal3 ( -145 -95 ) ( 145 95 )
  + RECT Via3 ( -95 -95 ) ( 95 95 )
  + RECT Metal4 ( -95 -145 ) ( 95 145 ) ;
- via4_stack
  + RECT Metal4 ( -95 -145 ) ( 95 145 )
  + RECT Via4 ( -95 -95 ) ( 95 95 )
  + RECT Metal5 ( -145 -95 ) ( 145 95 ) ;
END VIAS

COMPONENTS 3 ;
- tap_0 atoll_tap_1 + PLACED ( 0 0 ) N ;
- inv_0 atoll_inv_1 + PLACED ( 960 0 ) N ;
- inv_1 atoll_inv_1 + PLACED ( 960 5040 ) FS ;
END COMPONENTS

PINS 1 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + PORT
    + LAYER Metal2 ( -100 0 ) ( 100 400 )
    + PLACED ( 2160 0 ) N ;
END PINS

SPECIALNETS 2 ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 5760 0 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 10080 ) ( 5760 10080 )
    NEW Metal4 400 + SHAPE STRIPE ( 5280 0 ) ( 5280 10080 )
    NEW Metal5 400 + SHAPE STRIPE ( 0 2520 ) ( 5760 2520 )
    NEW Metal1 0 + SHAPE STRIPE ( 5280 0 ) via1_stack
    NEW Metal2 0 + SHAPE STRIPE ( 5280 0 ) via2_stack
    NEW Metal3 0 + SHAPE STRIPE ( 5280 0 ) via3_stack
    NEW Metal4 0 + SHAPE STRIPE ( 5280 2520 ) via4_stack ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 5040 ) ( 5760 5040 ) ;
END SPECIALNETS

NETS 1 ;
- A ( PIN A ) ( inv_0 A ) + USE SIGNAL
  + ROUTED Metal2 ( 2160 0 ) ( * 2520 ) via1_stack ;
END NETS

END DESIGN
