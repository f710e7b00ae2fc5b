* A 0.415 um finger named nfet_01v8, which Magic extracts as special_nfet_01v8.
.SUBCKT nfet_too_narrow A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS nfet_too_narrow
