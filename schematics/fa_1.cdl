* fa_1: 28-transistor mirror full adder, written apart from the layout.
* Carry: COUTB = not (A B + CIN (A + B)); sum: SUMB = not (A B CIN + COUTB (A + B + CIN)).
.SUBCKT fa_1 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* carry, n side
MNicb COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNca n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcb COUTB B n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcc COUTB CIN X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNpa X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNpb X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* carry, p side
MPicb COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPca p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPcb COUTB B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPcc COUTB CIN XP VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPpa XP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPpb XP B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* sum, n side
MNqc Z CIN VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNqb Z B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNqa Z A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNscb SUMB COUTB Z VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNsb SUMB B m2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNsc m2 CIN m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNsa m1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNisb SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* sum, p side
MPqc ZP CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPqb ZP B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPqa ZP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPscb SUMB COUTB ZP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPsb SUMB B q2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPsc q2 CIN q1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPsa q1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPisb SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS fa_1
