* Small cells for the LEF writer cases. order_ya lists Y before A, order_ay the other way round.
.SUBCKT order_ya Y A VGND VNB VPB VPWR
*.PININFO Y:O A:I VGND:B VNB:B VPB:B VPWR:B
.ENDS order_ya

.SUBCKT order_ay A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS order_ay

.SUBCKT wide A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS wide

.SUBCKT off_track A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS off_track

.SUBCKT stray_label A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS stray_label

.SUBCKT bare_label A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS bare_label

.SUBCKT unpinned A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS unpinned

* mcon_pin holds the li1 pin cases of the mcon rule, met1_pin a signal pin drawn on met1 alone.
.SUBCKT mcon_pin A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS mcon_pin

.SUBCKT met1_pin A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
.ENDS met1_pin

* Cells without signal ports, for the macro classes. bare_spacer holds no device and is left out of
* the writer's classes on purpose.
.SUBCKT tap VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS tap

.SUBCKT fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fill_1

.SUBCKT fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fill_2

.SUBCKT bare_spacer VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS bare_spacer
