* Probe latches, transparent while GATE is high

* plan latch, the feedback inverter is driven by Q
.subckt latch_q_feedback D GATE Q VGND VPWR
* local clock inverter
xcn gate_n GATE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcp gate_n GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* clocked input inverter
xip1 ip D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xip2 store gate_n ip VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xin2 store GATE in VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xin1 in D VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* clocked feedback inverter
xfp1 fp Q VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfp2 store GATE fp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfn2 store gate_n fn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfn1 fn Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
xon Q store VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xop Q store VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends

* changed latch, the loop is closed by its own inverter and Q is outside it
.subckt latch_split_feedback D GATE Q VGND VPWR
* local clock inverter
xcn gate_n GATE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xcp gate_n GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* clocked input inverter
xip1 ip D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xip2 store gate_n ip VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xin2 store GATE in VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xin1 in D VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* loop inverter
xln loop store VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlp loop store VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked feedback inverter
xfp1 fp loop VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfp2 store GATE fp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfn2 store gate_n fn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xfn1 fn loop VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
xon Q store VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xop Q store VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
