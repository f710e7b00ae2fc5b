* A resistor, which a cell schematic never holds.
.SUBCKT unknown_line A Y VGND VNB VPB VPWR
R0 Y A 1k
.ENDS unknown_line
