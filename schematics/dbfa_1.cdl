* dbfa_1: dual-bit full adder with embedded carry look-ahead, written apart from the layout.
* Group terms G10 = A1 B1 + (A1 + B1) A0 B0 and P10 = (A1 + B1)(A0 + B0) are formed off the carry path.
* Carry: COUTB = not (G10 + P10 CIN), COUT = not COUTB. CIN drives only that AOI21 and its own inverter.
* Bit 0: C0 = not (G0B (P0B + CINB)), SUM0 = not (P0B CINB + C0 (G0B + CINB)).
* Bit 1: SUM1 = not (P1B C0B + COUT (G1B + C0B)).
.SUBCKT dbfa_1 A1 A0 B1 B0 CIN COUT SUM1 SUM0 VGND VNB VPB VPWR
*.PININFO A1:I A0:I B1:I B0:I CIN:I COUT:O SUM1:O SUM0:O VGND:B VNB:B VPB:B VPWR:B
* bit 0 operands: G0B = nand (A0, B0), P0B = nor (A0, B0)
MNg0a G0B A0 e0 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNg0b e0 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPg0a G0B A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPg0b G0B B0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MNp0a P0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNp0b P0B B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPp0a f0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPp0b P0B B0 f0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* bit 1 operands: G1B = nand (A1, B1), P1B = nor (A1, B1)
MNg1a G1B A1 e1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNg1b e1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPg1a G1B A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPg1b G1B B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MNp1a P1B A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNp1b P1B B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPp1a f1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPp1b P1B B1 f1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* group propagate: P10 = nor (P1B, P0B)
MNP1 P10 P1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNP0 P10 P0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPP1 h P1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPP0 P10 P0B h VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* group generate: G10 = not (G1B (P1B + G0B))
MNG1 G10 G1B k VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNGp k P1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNGg k G0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPG1 G10 G1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPGp m P1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPGg G10 G0B m VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* carry in inverter, small to keep the load on CIN down
MNci CINB CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPci CINB CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* carry AOI21, two fingers each, CIN next to COUTB, each n finger pair in a stack of its own
MNcin1 COUTB CIN x1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcin2 COUTB CIN x2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcp1 x1 P10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcp2 x2 P10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcg1 COUTB G10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNcg2 COUTB G10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPcg1 y G10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPcg2 y G10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPcp1 COUTB P10 y VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPcp2 COUTB P10 y VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPcin1 COUTB CIN y VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPcin2 COUTB CIN y VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* carry out inverter, two n and three p fingers
MNco1 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNco2 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPco1 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPco2 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPco3 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* bit 0 carry: C0 = not (G0B (P0B + CINB))
MNc0g C0 G0B z VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNc0p z P0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNc0c z CINB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPc0g C0 G0B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPc0p w P0B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPc0c C0 CINB w VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* bit 0 sum: SUM0 = not (P0B CINB + C0 (G0B + CINB))
MNs0p SUM0 P0B n0a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs0c n0a CINB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs0k SUM0 C0 n0b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs0g n0b G0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs0d n0b CINB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPs0p p0c P0B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs0c p0c CINB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs0k SUM0 C0 p0c VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs0g p0d G0B p0c VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs0d SUM0 CINB p0d VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* bit 0 carry inverted for the bit 1 sum
MNc0i C0B C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPc0i C0B C0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* bit 1 sum: SUM1 = not (P1B C0B + COUT (G1B + C0B))
MNs1p SUM1 P1B n1a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs1c n1a C0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs1k SUM1 COUT n1b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs1g n1b G1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNs1d n1b C0B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPs1p p1c P1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs1c p1c C0B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs1k SUM1 COUT p1c VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs1g p1d G1B p1c VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPs1d SUM1 C0B p1d VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS dbfa_1
