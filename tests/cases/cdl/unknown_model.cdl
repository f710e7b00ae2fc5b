* A transistor of a kit that is not on this machine.
.SUBCKT unknown_model A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB nokit_nfet w=0.42 l=0.15
.ENDS unknown_model
