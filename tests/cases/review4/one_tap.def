# One tap on one row, no wiring: a placed block with nothing but a cell
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1380 2380 ) ;
ROW ROW_0 monopitch 0 0 N DO 3 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - tap0 tap + FIXED ( 460 0 ) N ;
END COMPONENTS
END DESIGN
