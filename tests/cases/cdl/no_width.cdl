* A transistor without w.
.SUBCKT no_width A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ENDS no_width
