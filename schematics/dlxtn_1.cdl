* dlxtn_1: static latch, transparent while GATE_N is low, written apart from the layout.
* s follows D while GATE_N is low and is held by the clocked feedback inverter while it is high. Q = not l = s.
.SUBCKT dlxtn_1 D GATE_N Q VGND VNB VPB VPWR
*.PININFO D:I GATE_N:I Q:O VGND:B VNB:B VPB:B VPWR:B
* clock inverter, short strip
MNgn g GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPgn g GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* input inverter, main strip
MNdi db D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPdi db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* clocked input inverter, main strip, clock devices at the rails
MNic n1 g VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNid s db n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPic p1 GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPid s db p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* clocked feedback inverter, main strip, clock devices at the rails
MNfd s l n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNfc n2 GATE_N VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPfd s l p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
MPfc p2 g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* loop inverter, main strip
MNl l s VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPl l s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* output inverter, short strip
MNq Q l VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
MPq Q l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS dlxtn_1
