* icg_1: integrated clock gate, written apart from the layout.
* The enable latch is transparent while CLK is low, and GCLK = CLK en, with en the latched GATE.
.SUBCKT icg_1 CLK GATE GCLK VGND VNB VPB VPWR
*.PININFO CLK:I GATE:I GCLK:O VGND:B VNB:B VPB:B VPWR:B
* clock inverter
MNck ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPck ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked input inverter, open while CLK is low
MNid n1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNic s ckb n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPid p1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPic s CLK p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked feedback inverter
MNfd n2 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNfc s CLK n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPfd p2 en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPfc s ckb p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* loop inverter
MNl en s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPl en s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND of CLK and en, CLK next to the output, with two CLK pfet fingers
MNac nb CLK n3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MNae n3 en VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPac1 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPac2 nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPae nb en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* output inverter, one nfet finger and two pfet fingers
MNo1 GCLK nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPo1 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPo2 GCLK nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS icg_1
