Fastest operand-to-SUM path against the closing of the result latches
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

* the other 31 bits load the three clocks
xa1 vgnd gclka vgnd vgnd vpwr vpwr qa1 sky130_fd_sc_hd__dlxtp_1
xb1 vgnd gclkb vgnd vgnd vpwr vpwr qb1 sky130_fd_sc_hd__dlxtp_1
xs1 vgnd gaten vgnd vgnd vpwr vpwr s1 sky130_fd_sc_hd__dlxtn_1
xa2 vgnd gclka vgnd vgnd vpwr vpwr qa2 sky130_fd_sc_hd__dlxtp_1
xb2 vgnd gclkb vgnd vgnd vpwr vpwr qb2 sky130_fd_sc_hd__dlxtp_1
xs2 vgnd gaten vgnd vgnd vpwr vpwr s2 sky130_fd_sc_hd__dlxtn_1
xa3 vgnd gclka vgnd vgnd vpwr vpwr qa3 sky130_fd_sc_hd__dlxtp_1
xb3 vgnd gclkb vgnd vgnd vpwr vpwr qb3 sky130_fd_sc_hd__dlxtp_1
xs3 vgnd gaten vgnd vgnd vpwr vpwr s3 sky130_fd_sc_hd__dlxtn_1
xa4 vgnd gclka vgnd vgnd vpwr vpwr qa4 sky130_fd_sc_hd__dlxtp_1
xb4 vgnd gclkb vgnd vgnd vpwr vpwr qb4 sky130_fd_sc_hd__dlxtp_1
xs4 vgnd gaten vgnd vgnd vpwr vpwr s4 sky130_fd_sc_hd__dlxtn_1
xa5 vgnd gclka vgnd vgnd vpwr vpwr qa5 sky130_fd_sc_hd__dlxtp_1
xb5 vgnd gclkb vgnd vgnd vpwr vpwr qb5 sky130_fd_sc_hd__dlxtp_1
xs5 vgnd gaten vgnd vgnd vpwr vpwr s5 sky130_fd_sc_hd__dlxtn_1
xa6 vgnd gclka vgnd vgnd vpwr vpwr qa6 sky130_fd_sc_hd__dlxtp_1
xb6 vgnd gclkb vgnd vgnd vpwr vpwr qb6 sky130_fd_sc_hd__dlxtp_1
xs6 vgnd gaten vgnd vgnd vpwr vpwr s6 sky130_fd_sc_hd__dlxtn_1
xa7 vgnd gclka vgnd vgnd vpwr vpwr qa7 sky130_fd_sc_hd__dlxtp_1
xb7 vgnd gclkb vgnd vgnd vpwr vpwr qb7 sky130_fd_sc_hd__dlxtp_1
xs7 vgnd gaten vgnd vgnd vpwr vpwr s7 sky130_fd_sc_hd__dlxtn_1
xa8 vgnd gclka vgnd vgnd vpwr vpwr qa8 sky130_fd_sc_hd__dlxtp_1
xb8 vgnd gclkb vgnd vgnd vpwr vpwr qb8 sky130_fd_sc_hd__dlxtp_1
xs8 vgnd gaten vgnd vgnd vpwr vpwr s8 sky130_fd_sc_hd__dlxtn_1
xa9 vgnd gclka vgnd vgnd vpwr vpwr qa9 sky130_fd_sc_hd__dlxtp_1
xb9 vgnd gclkb vgnd vgnd vpwr vpwr qb9 sky130_fd_sc_hd__dlxtp_1
xs9 vgnd gaten vgnd vgnd vpwr vpwr s9 sky130_fd_sc_hd__dlxtn_1
xa10 vgnd gclka vgnd vgnd vpwr vpwr qa10 sky130_fd_sc_hd__dlxtp_1
xb10 vgnd gclkb vgnd vgnd vpwr vpwr qb10 sky130_fd_sc_hd__dlxtp_1
xs10 vgnd gaten vgnd vgnd vpwr vpwr s10 sky130_fd_sc_hd__dlxtn_1
xa11 vgnd gclka vgnd vgnd vpwr vpwr qa11 sky130_fd_sc_hd__dlxtp_1
xb11 vgnd gclkb vgnd vgnd vpwr vpwr qb11 sky130_fd_sc_hd__dlxtp_1
xs11 vgnd gaten vgnd vgnd vpwr vpwr s11 sky130_fd_sc_hd__dlxtn_1
xa12 vgnd gclka vgnd vgnd vpwr vpwr qa12 sky130_fd_sc_hd__dlxtp_1
xb12 vgnd gclkb vgnd vgnd vpwr vpwr qb12 sky130_fd_sc_hd__dlxtp_1
xs12 vgnd gaten vgnd vgnd vpwr vpwr s12 sky130_fd_sc_hd__dlxtn_1
xa13 vgnd gclka vgnd vgnd vpwr vpwr qa13 sky130_fd_sc_hd__dlxtp_1
xb13 vgnd gclkb vgnd vgnd vpwr vpwr qb13 sky130_fd_sc_hd__dlxtp_1
xs13 vgnd gaten vgnd vgnd vpwr vpwr s13 sky130_fd_sc_hd__dlxtn_1
xa14 vgnd gclka vgnd vgnd vpwr vpwr qa14 sky130_fd_sc_hd__dlxtp_1
xb14 vgnd gclkb vgnd vgnd vpwr vpwr qb14 sky130_fd_sc_hd__dlxtp_1
xs14 vgnd gaten vgnd vgnd vpwr vpwr s14 sky130_fd_sc_hd__dlxtn_1
xa15 vgnd gclka vgnd vgnd vpwr vpwr qa15 sky130_fd_sc_hd__dlxtp_1
xb15 vgnd gclkb vgnd vgnd vpwr vpwr qb15 sky130_fd_sc_hd__dlxtp_1
xs15 vgnd gaten vgnd vgnd vpwr vpwr s15 sky130_fd_sc_hd__dlxtn_1
xa16 vgnd gclka vgnd vgnd vpwr vpwr qa16 sky130_fd_sc_hd__dlxtp_1
xb16 vgnd gclkb vgnd vgnd vpwr vpwr qb16 sky130_fd_sc_hd__dlxtp_1
xs16 vgnd gaten vgnd vgnd vpwr vpwr s16 sky130_fd_sc_hd__dlxtn_1
xa17 vgnd gclka vgnd vgnd vpwr vpwr qa17 sky130_fd_sc_hd__dlxtp_1
xb17 vgnd gclkb vgnd vgnd vpwr vpwr qb17 sky130_fd_sc_hd__dlxtp_1
xs17 vgnd gaten vgnd vgnd vpwr vpwr s17 sky130_fd_sc_hd__dlxtn_1
xa18 vgnd gclka vgnd vgnd vpwr vpwr qa18 sky130_fd_sc_hd__dlxtp_1
xb18 vgnd gclkb vgnd vgnd vpwr vpwr qb18 sky130_fd_sc_hd__dlxtp_1
xs18 vgnd gaten vgnd vgnd vpwr vpwr s18 sky130_fd_sc_hd__dlxtn_1
xa19 vgnd gclka vgnd vgnd vpwr vpwr qa19 sky130_fd_sc_hd__dlxtp_1
xb19 vgnd gclkb vgnd vgnd vpwr vpwr qb19 sky130_fd_sc_hd__dlxtp_1
xs19 vgnd gaten vgnd vgnd vpwr vpwr s19 sky130_fd_sc_hd__dlxtn_1
xa20 vgnd gclka vgnd vgnd vpwr vpwr qa20 sky130_fd_sc_hd__dlxtp_1
xb20 vgnd gclkb vgnd vgnd vpwr vpwr qb20 sky130_fd_sc_hd__dlxtp_1
xs20 vgnd gaten vgnd vgnd vpwr vpwr s20 sky130_fd_sc_hd__dlxtn_1
xa21 vgnd gclka vgnd vgnd vpwr vpwr qa21 sky130_fd_sc_hd__dlxtp_1
xb21 vgnd gclkb vgnd vgnd vpwr vpwr qb21 sky130_fd_sc_hd__dlxtp_1
xs21 vgnd gaten vgnd vgnd vpwr vpwr s21 sky130_fd_sc_hd__dlxtn_1
xa22 vgnd gclka vgnd vgnd vpwr vpwr qa22 sky130_fd_sc_hd__dlxtp_1
xb22 vgnd gclkb vgnd vgnd vpwr vpwr qb22 sky130_fd_sc_hd__dlxtp_1
xs22 vgnd gaten vgnd vgnd vpwr vpwr s22 sky130_fd_sc_hd__dlxtn_1
xa23 vgnd gclka vgnd vgnd vpwr vpwr qa23 sky130_fd_sc_hd__dlxtp_1
xb23 vgnd gclkb vgnd vgnd vpwr vpwr qb23 sky130_fd_sc_hd__dlxtp_1
xs23 vgnd gaten vgnd vgnd vpwr vpwr s23 sky130_fd_sc_hd__dlxtn_1
xa24 vgnd gclka vgnd vgnd vpwr vpwr qa24 sky130_fd_sc_hd__dlxtp_1
xb24 vgnd gclkb vgnd vgnd vpwr vpwr qb24 sky130_fd_sc_hd__dlxtp_1
xs24 vgnd gaten vgnd vgnd vpwr vpwr s24 sky130_fd_sc_hd__dlxtn_1
xa25 vgnd gclka vgnd vgnd vpwr vpwr qa25 sky130_fd_sc_hd__dlxtp_1
xb25 vgnd gclkb vgnd vgnd vpwr vpwr qb25 sky130_fd_sc_hd__dlxtp_1
xs25 vgnd gaten vgnd vgnd vpwr vpwr s25 sky130_fd_sc_hd__dlxtn_1
xa26 vgnd gclka vgnd vgnd vpwr vpwr qa26 sky130_fd_sc_hd__dlxtp_1
xb26 vgnd gclkb vgnd vgnd vpwr vpwr qb26 sky130_fd_sc_hd__dlxtp_1
xs26 vgnd gaten vgnd vgnd vpwr vpwr s26 sky130_fd_sc_hd__dlxtn_1
xa27 vgnd gclka vgnd vgnd vpwr vpwr qa27 sky130_fd_sc_hd__dlxtp_1
xb27 vgnd gclkb vgnd vgnd vpwr vpwr qb27 sky130_fd_sc_hd__dlxtp_1
xs27 vgnd gaten vgnd vgnd vpwr vpwr s27 sky130_fd_sc_hd__dlxtn_1
xa28 vgnd gclka vgnd vgnd vpwr vpwr qa28 sky130_fd_sc_hd__dlxtp_1
xb28 vgnd gclkb vgnd vgnd vpwr vpwr qb28 sky130_fd_sc_hd__dlxtp_1
xs28 vgnd gaten vgnd vgnd vpwr vpwr s28 sky130_fd_sc_hd__dlxtn_1
xa29 vgnd gclka vgnd vgnd vpwr vpwr qa29 sky130_fd_sc_hd__dlxtp_1
xb29 vgnd gclkb vgnd vgnd vpwr vpwr qb29 sky130_fd_sc_hd__dlxtp_1
xs29 vgnd gaten vgnd vgnd vpwr vpwr s29 sky130_fd_sc_hd__dlxtn_1
xa30 vgnd gclka vgnd vgnd vpwr vpwr qa30 sky130_fd_sc_hd__dlxtp_1
xb30 vgnd gclkb vgnd vgnd vpwr vpwr qb30 sky130_fd_sc_hd__dlxtp_1
xs30 vgnd gaten vgnd vgnd vpwr vpwr s30 sky130_fd_sc_hd__dlxtn_1
xa31 vgnd gclka vgnd vgnd vpwr vpwr qa31 sky130_fd_sc_hd__dlxtp_1
xb31 vgnd gclkb vgnd vgnd vpwr vpwr qb31 sky130_fd_sc_hd__dlxtp_1
xs31 vgnd gaten vgnd vgnd vpwr vpwr s31 sky130_fd_sc_hd__dlxtn_1
xs32 vgnd gaten vgnd vgnd vpwr vpwr s32 sky130_fd_sc_hd__dlxtn_1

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
