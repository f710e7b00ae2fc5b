* A cell whose schematic holds a line that is not CDL.
.SUBCKT order_ay A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
X0 Y A inverter
.ENDS order_ay
