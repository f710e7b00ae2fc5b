VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 monopitch 460 2380 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 monopitch 460 4760 FS DO 10 BY 1 STEP 460 0 ;
ROW DOUBLE_0 monopitch_double 460 2380 N DO 10 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
- tap_0 tap + FIXED ( 460 2380 ) N ;
- tap_1 tap + FIXED ( 460 4760 ) FS ;
- inv inv_1 + FIXED ( 920 2380 ) N ;
END COMPONENTS
PINS 1 ;
- A + NET A + DIRECTION INPUT + USE SIGNAL
  + PORT + LAYER met3 ( -400 -150 ) ( 400 150 ) + PLACED ( 400 3000 ) N ;
END PINS
END DESIGN
