* Inverters with fingers just either side of the special_nfet limit, each named for its width.
.SUBCKT names_at_limits A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.79 l=0.15
.ENDS names_at_limits
