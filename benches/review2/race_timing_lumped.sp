Fastest operand-to-SUM path with the clock loads lumped
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include kit_cells.sp

* CLK rises through half supply at 2 ns, A0 changed while the operand latches were closed
vpwr vpwr 0 1.6
vgnd vgnd 0 0
vclk clk 0 pwl(0 1.6 0.45n 1.6 0.55n 0 1.95n 0 2.05n 1.6)
va0 a0 0 pwl(0 0 0.95n 0 1.05n 1.6)
ven en 0 1.6

* clock row, kit cells standing in for icg_1, inv_1 and inv_4
xclkb clk vgnd vgnd vpwr vpwr clkb sky130_fd_sc_hd__inv_1
xicga clk en vgnd vgnd vpwr vpwr gclka sky130_fd_sc_hd__dlclkp_1
xicgb clk en vgnd vgnd vpwr vpwr gclkb sky130_fd_sc_hd__dlclkp_1
xicgs clkb en vgnd vgnd vpwr vpwr gclks sky130_fd_sc_hd__dlclkp_1
xgaten gclks vgnd vgnd vpwr vpwr gaten sky130_fd_sc_hd__inv_4

* bit 0 operand latches, sum and result latch
xa0 a0 gclka vgnd vgnd vpwr vpwr qa0 sky130_fd_sc_hd__dlxtp_1
xb0 vgnd gclkb vgnd vgnd vpwr vpwr qb0 sky130_fd_sc_hd__dlxtp_1
xfa0 qa0 qb0 vgnd vgnd vgnd vpwr vpwr c0 sum0 sky130_fd_sc_hd__fa_1
xs0 sum0 gaten vgnd vgnd vpwr vpwr s0 sky130_fd_sc_hd__dlxtn_1

* the other 31 bits as Liberty pin capacitance
cla gclka 0 {31*1.635f}
clb gclkb 0 {31*1.635f}
cls gaten 0 {32*1.634f}

.control
echo "corner = ss_125C_1v60"
tran 1p 5n
meas tran close_ps trig v(clk) val=0.8 rise=1 targ v(gaten) val=0.8 rise=1
meas tran sum_ps trig v(clk) val=0.8 rise=1 targ v(sum0) val=0.8 rise=1
let close = close_ps * 1e12
let arrive = sum_ps * 1e12
let margin = (sum_ps - close_ps) * 1e12
echo "result_close_after_clk_ps = $&close"
echo "sum_after_clk_ps = $&arrive"
echo "race_margin_before_hold_ps = $&margin"
rusage time
.endc
.end
