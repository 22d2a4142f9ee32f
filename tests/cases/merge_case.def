VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 40320 ) ;
COMPONENTS 2 ;
    - u0 case_cell + PLACED ( 4800 5040 ) N ;
    - u1 case_cell + PLACED ( 19200 5040 ) N ;
END COMPONENTS
PINS 1 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + PLACED ( 100 14280 ) N ;
END PINS
NETS 1 ;
    - A ( PIN A ) ( u0 A ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal3 ( 0 14280 ) ( 24000 * )
      NEW Metal2 ( 9600 14280 ) Via2_YX
      NEW Metal2 ( 24000 14280 ) Via2_YX ;
END NETS
END DESIGN
