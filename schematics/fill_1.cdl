* fill_1: rails and wells only, one site.
.SUBCKT fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fill_1
