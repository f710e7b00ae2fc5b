* Well tap: ties VPB to VPWR and VNB to VGND through its taps, which are wires.
.SUBCKT tap VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS tap
