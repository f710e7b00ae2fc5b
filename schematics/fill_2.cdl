* fill_2: rails and wells only, two sites.
.SUBCKT fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fill_2
