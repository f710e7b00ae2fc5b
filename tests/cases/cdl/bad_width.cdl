* A width that is not a number.
.SUBCKT bad_width A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15
.ENDS bad_width
