Latch with Q in its storage loop, setup against Q load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include latches.sp
xlatch d gate q vgnd vpwr latch_q_feedback
.include setup_bench.inc
.end
