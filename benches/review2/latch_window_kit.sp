Setup and hold of sky130_fd_sc_hd__dlxtp_1 at the closing edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include kit_cells.sp
xlatch d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
xopen d2 gate2 vgnd vgnd vpwr vpwr q2 sky130_fd_sc_hd__dlxtp_1
.include latch_window.inc
.end
