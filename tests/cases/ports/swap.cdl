* Two-input cell for the port order cases.
.SUBCKT swap A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS swap
