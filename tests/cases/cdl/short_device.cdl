* A transistor with three nets.
.SUBCKT short_device A Y VGND VNB VPB VPWR
MN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS short_device
