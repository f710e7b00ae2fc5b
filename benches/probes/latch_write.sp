Write and hold of @cell@ with D toggling while it is shut
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @process@
.include @cell@.cir
.temp @temp@
.option gmin=1e-15

* open is the level of the clock pin that makes the latch transparent
.param vdd=@vdd@ open=@open@
.param von={vdd*open} voff={vdd*(1-open)}
.csparam supply={vdd}

* store 0, write 1 at 2 ns and 0 at 5 ns, hold 0 while D toggles, store 1 at 10 ns and hold it while D toggles
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 {von} 0.45n {von} 0.55n {voff} 1.95n {voff} 2.05n {von} 3.45n {von} 3.55n {voff}
+ 4.95n {voff} 5.05n {von} 6.45n {von} 6.55n {voff} 9.95n {voff} 10.05n {von} 10.95n {von} 11.05n {voff})
vd d 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.95n {vdd} 4.05n 0
+ 6.95n 0 7.05n {vdd} 7.45n {vdd} 7.55n 0 7.95n 0 8.05n {vdd} 8.45n {vdd} 8.55n 0 8.95n 0 9.05n {vdd}
+ 11.45n {vdd} 11.55n 0 11.95n 0 12.05n {vdd} 12.45n {vdd} 12.55n 0 12.95n 0 13.05n {vdd} 13.45n {vdd}
+ 13.55n 0 13.95n 0 14.05n {vdd})
xown d clk q vgnd vgnd vpwr vpwr @cell@
cq q 0 5f

.control
save v(clk) v(d) v(q) v(xown.s)
tran 1p 15n
let half = supply / 2
let band = 0.1 * supply
echo "supply_v = $&supply"
let finished = time[length(time) - 1] gt 14.999e-9
echo "finished = $&finished"

* write 1 over a stored 0 and 0 over a stored 1, from the opening edge to s at half supply
meas tran write_1 trig v(clk) val=$&half cross=2 targ v(xown.s) val=$&half rise=1
meas tran write_0 trig v(clk) val=$&half cross=4 targ v(xown.s) val=$&half fall=1
meas tran q_1 find v(q) at=3.9n
meas tran q_0 find v(q) at=6.9n
let write_1_ps = write_1 * 1e12
let write_0_ps = write_0 * 1e12
let written_1 = abs(q_1 - supply) lt band
let written_0 = abs(q_0) lt band
echo "write_1_ps = $&write_1_ps"
echo "write_0_ps = $&write_0_ps"
echo "q_after_write_1_v = $&q_1"
echo "q_after_write_0_v = $&q_0"
echo "written_1 = $&written_1"
echo "written_0 = $&written_0"

* hold 0 and then 1 while D toggles four times
meas tran s_max_0 max v(xown.s) from=6.7n to=9.9n
meas tran q_max_0 max v(q) from=6.7n to=9.9n
meas tran s_min_1 min v(xown.s) from=11.2n to=15n
meas tran q_min_1 min v(q) from=11.2n to=15n
let s_drift_0 = s_max_0 * 1e3
let q_drift_0 = q_max_0 * 1e3
let s_drift_1 = (supply - s_min_1) * 1e3
let q_drift_1 = (supply - q_min_1) * 1e3
let held_0 = (s_max_0 lt band) & (q_max_0 lt band)
let held_1 = (supply - s_min_1 lt band) & (supply - q_min_1 lt band)
echo "s_drift_holding_0_mv = $&s_drift_0"
echo "q_drift_holding_0_mv = $&q_drift_0"
echo "s_drift_holding_1_mv = $&s_drift_1"
echo "q_drift_holding_1_mv = $&q_drift_1"
echo "held_0 = $&held_0"
echo "held_1 = $&held_1"
.endc
.end
