* tie: constant outputs HI and LO, written apart from the layout.
* No gate is tied to a rail. The pfet drives HI with its gate on LO, and the nfet drives LO with its
* gate on HI, so each output holds the other device on.
.SUBCKT tie HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
MN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS tie
