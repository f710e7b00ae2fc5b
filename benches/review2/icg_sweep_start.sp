Clock gate glitch sweep started at the kit's hold time
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include kit_cells.sp

* CLK rises through half supply at 2 ns and falls at 7 ns, GATE changes tg after the rise
.param pol=1 tg=1n tr=2n tf=7n
.param g0={1.6*(1-pol)} g1={1.6*pol}
vpwr vpwr 0 1.6
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {tr-50p} 0 {tr+50p} 1.6 {tf-50p} 1.6 {tf+50p} 0)
vgate gate 0 pwl(0 {g0} {tr+tg-50p} {g0} {tr+tg+50p} {g1})
xkit clk gate vgnd vgnd vpwr vpwr gkit sky130_fd_sc_hd__dlclkp_1
xlate clk gate vgnd vgnd vpwr vpwr glate icg_late_close
ckit gkit 0 5f
clate glate 0 5f

* time above half supply over the whole run, and below it from 0.5 ns after the rise to the fall, in ns
bakit 0 akit i={1e9 * (v(gkit) > 0.8 ? 1 : 0)}
calate_int akit 0 1
rakit akit 0 1e12
balate 0 alate i={1e9 * (v(glate) > 0.8 ? 1 : 0)}
calate alate 0 1
ralate alate 0 1e12
bbkit 0 bkit i={1e9 * ((v(gkit) < 0.8 && time > tr + 0.5n && time < tf) ? 1 : 0)}
cbkit bkit 0 1
rbkit bkit 0 1e12
bblate 0 blate i={1e9 * ((v(glate) < 0.8 && time > tr + 0.5n && time < tf) ? 1 : 0)}
cblate blate 0 1
rblate blate 0 1e12

.control
echo "corner = ss_125C_1v60"
echo "clk_slew_20_80_ps = 60"

* clock to GCLK with GATE held high
alterparam pol = 1
alterparam tg = -1n
reset
tran 1p 8n
meas tran c2g_kit trig v(clk) val=0.8 rise=1 targ v(gkit) val=0.8 rise=1
meas tran c2g_late trig v(clk) val=0.8 rise=1 targ v(glate) val=0.8 rise=1
let c2g_kit_ps = c2g_kit * 1e12
let c2g_late_ps = c2g_late * 1e12
echo "clock_to_gclk_ps_kit = $&c2g_kit_ps"
echo "clock_to_gclk_ps_late = $&c2g_late_ps"

* hold, earliest GATE edge after the rise at which GCLK keeps the old enable
foreach p 1 0
  alterparam pol = $p
  if $p = 1
    set dir = rise
  else
    set dir = fall
  end
  foreach cell kit late
    set lo = -600p
    set hi = 400p
    repeat 13
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alterparam tg = $mid
      reset
      tran 1p 8n
      if $p = 1
        let wid = v(a$cell)[length(v(a$cell)) - 1]
      else
        let wid = v(b$cell)[length(v(b$cell)) - 1]
      end
      if wid < 0.0005
        set hi = $mid
      else
        set lo = $mid
      end
    end
    let hold_ps = $hi * 1e12
    echo "hold_ps_gate_{$dir}_$cell = $&hold_ps"
    set hold_$cell = $hi
  end

  * the late-closing gate swept from the kit's hold, then from the CLK rise on
  foreach at $hold_kit 0 50p 100p 200p 1n 4n
    alterparam tg = $at
    reset
    tran 1p 8n
    let at_ps = $at * 1e12
    if $p = 1
      let wid = v(alate)[length(v(alate)) - 1]
    else
      let wid = v(blate)[length(v(blate)) - 1]
    end
    let ratio = wid * 1000 / 60
    echo "gate_edge_ps = $&at_ps"
    echo "excursion_ns_gate_{$dir}_late = $&wid"
    echo "glitch_ratio_gate_{$dir}_late = $&ratio"
  end
end
.endc
.end
