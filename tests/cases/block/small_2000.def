VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW ROW_0 monopitch 920 4760 N DO 10 BY 1 STEP 920 0 ;
ROW ROW_1 monopitch 920 9520 FS DO 10 BY 1 STEP 920 0 ;
ROW DOUBLE_0 monopitch_double 920 4760 N DO 10 BY 1 STEP 920 0 ;
COMPONENTS 3 ;
- tap_0 tap + FIXED ( 920 4760 ) N ;
- tap_1 tap + FIXED ( 920 9520 ) FS ;
- inv inv_1 + FIXED ( 1840 4760 ) N ;
END COMPONENTS
PINS 1 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER met3 ( -800 -300 ) ( 800 300 ) + PLACED ( 800 6000 ) N ;
END PINS
END DESIGN
