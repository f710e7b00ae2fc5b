Setup and hold of the changed probe latch at the closing edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include ../probes/latches.sp
xlatch d gate q vgnd vpwr latch_split_feedback
xopen d2 gate2 q2 vgnd vpwr latch_split_feedback
.include latch_window.inc
.end
