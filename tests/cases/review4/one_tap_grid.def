# One tap under a met4 strap joined to its VGND rail, with a via of the kind that pdngen writes
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_tap_grid ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 2380 ) ;
ROW ROW_0 monopitch 0 0 N DO 6 BY 1 STEP 460 0 ;
VIAS 1 ;
    - via4_5_1600_480_1_4_400_400 + VIARULE M3M4_PR + CUTSIZE 200 200  + LAYERS met3 via3 met4  + CUTSPACING 200 200  + ENCLOSURE 90 60 100 65  + ROWCOL 1 4  ;
END VIAS
COMPONENTS 1 ;
    - tap0 tap + FIXED ( 460 0 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met4 1600 + SHAPE STRIPE ( 1380 0 ) ( 1380 2380 )
      NEW met3 480 + SHAPE STRIPE ( 0 0 ) ( 2760 0 )
      NEW met3 0 + SHAPE STRIPE ( 1380 0 ) via4_5_1600_480_1_4_400_400 ;
END SPECIALNETS
END DESIGN
