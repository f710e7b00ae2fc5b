* A 0.355 um finger, under the kit's smallest special_nfet_01v8.
.SUBCKT special_under_minimum A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.355 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS special_under_minimum
