Second deck at tt for the clock-to-Q and CLK-to-GCLK figures of the probes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/probes/dlxtp_1.cir
.include ../../build/probes/dlxtn_1.cir
.include ../../build/probes/icg_1.cir
.temp 27
.option gmin=1e-15

* Each latch holds the old D from 1 ns, D turns at 2 ns and the latch opens at 3 ns.
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vgate gate 0 pwl(0 1.8 0.95n 1.8 1.05n 0 2.95n 0 3.05n 1.8)
vgaten gaten 0 pwl(0 0 0.95n 0 1.05n 1.8 2.95n 1.8 3.05n 0)
vup up 0 pwl(0 0 1.95n 0 2.05n 1.8)
vdown down 0 pwl(0 1.8 1.95n 1.8 2.05n 0)

* one copy of each latch per Q edge
xp_rise up gate qp_rise vgnd vgnd vpwr vpwr dlxtp_1
xp_fall down gate qp_fall vgnd vgnd vpwr vpwr dlxtp_1
xkp_rise up gate vgnd vgnd vpwr vpwr kp_rise sky130_fd_sc_hd__dlxtp_1
xkp_fall down gate vgnd vgnd vpwr vpwr kp_fall sky130_fd_sc_hd__dlxtp_1
xn_rise up gaten qn_rise vgnd vgnd vpwr vpwr dlxtn_1
xn_fall down gaten qn_fall vgnd vgnd vpwr vpwr dlxtn_1
xkn_rise up gaten vgnd vgnd vpwr vpwr kn_rise sky130_fd_sc_hd__dlxtn_1
xkn_fall down gaten vgnd vgnd vpwr vpwr kn_fall sky130_fd_sc_hd__dlxtn_1
cqp_rise qp_rise 0 5f
cqp_fall qp_fall 0 5f
ckp_rise kp_rise 0 5f
ckp_fall kp_fall 0 5f
cqn_rise qn_rise 0 5f
cqn_fall qn_fall 0 5f
ckn_rise kn_rise 0 5f
ckn_fall kn_fall 0 5f

* clock gates with GATE high, measured in the second CLK cycle (rising at 5 ns, falling at 7 ns)
vclk clk 0 pwl(0 0 0.95n 0 1.05n 1.8 2.95n 1.8 3.05n 0 4.95n 0 5.05n 1.8 6.95n 1.8 7.05n 0)
xicg clk vpwr gicg vgnd vgnd vpwr vpwr icg_1
xkicg clk vpwr vgnd vgnd vpwr vpwr gkicg sky130_fd_sc_hd__dlclkp_1
cgicg gicg 0 5f
cgkicg gkicg 0 5f

.control
tran 1p 9n
meas tran dlxtp_own_rise trig v(gate) val=0.9 rise=1 td=2n targ v(qp_rise) val=0.9 rise=1 td=3n
meas tran dlxtp_own_fall trig v(gate) val=0.9 rise=1 td=2n targ v(qp_fall) val=0.9 fall=1 td=3n
meas tran dlxtp_kit_rise trig v(gate) val=0.9 rise=1 td=2n targ v(kp_rise) val=0.9 rise=1 td=3n
meas tran dlxtp_kit_fall trig v(gate) val=0.9 rise=1 td=2n targ v(kp_fall) val=0.9 fall=1 td=3n
meas tran dlxtn_own_rise trig v(gaten) val=0.9 fall=1 td=2n targ v(qn_rise) val=0.9 rise=1 td=3n
meas tran dlxtn_own_fall trig v(gaten) val=0.9 fall=1 td=2n targ v(qn_fall) val=0.9 fall=1 td=3n
meas tran dlxtn_kit_rise trig v(gaten) val=0.9 fall=1 td=2n targ v(kn_rise) val=0.9 rise=1 td=3n
meas tran dlxtn_kit_fall trig v(gaten) val=0.9 fall=1 td=2n targ v(kn_fall) val=0.9 fall=1 td=3n
meas tran icg_own_rise trig v(clk) val=0.9 rise=2 targ v(gicg) val=0.9 rise=2
meas tran icg_own_fall trig v(clk) val=0.9 fall=2 targ v(gicg) val=0.9 fall=2
meas tran icg_kit_rise trig v(clk) val=0.9 rise=2 targ v(gkicg) val=0.9 rise=2
meas tran icg_kit_fall trig v(clk) val=0.9 fall=2 targ v(gkicg) val=0.9 fall=2
foreach name dlxtp_own_rise dlxtp_own_fall dlxtp_kit_rise dlxtp_kit_fall dlxtn_own_rise dlxtn_own_fall dlxtn_kit_rise dlxtn_kit_fall icg_own_rise icg_own_fall icg_kit_rise icg_kit_fall
  let ps = $name * 1e12
  echo "{$name}_ps = $&ps"
end
.endc
.end
