CLK-to-GCLK delay, function and hold of icg_1 against the kit's dlclkp_1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @process@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include icg_1.cir
.temp @temp@
.option gmin=1e-15
.param vdd=@vdd@ own_rise=0 own_fall=0 kit_rise=0 kit_fall=0

* supplies and clock, rising through half supply at 1.05 ns + k 4 ns and falling at 3.05 ns + k 4 ns
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)

* function and delay, GATE rises at 7.5 ns with CLK low, falls at 18 ns and rises at 26 ns with CLK high
vgate gate 0 pwl(0 0 7.45n 0 7.55n {vdd} 17.95n {vdd} 18.05n 0 25.95n 0 26.05n {vdd})
xown clk gate gown vgnd vgnd vpwr vpwr icg_1
xkit clk gate vgnd vgnd vpwr vpwr gkit sky130_fd_sc_hd__dlclkp_1
cown gown 0 5f
ckit gkit 0 5f

* hold, GATE crosses half supply at its offset from the first CLK rise
vgate_own_rise gate_own_rise 0 pwl(0 0 {1n+own_rise} 0 {1.1n+own_rise} {vdd})
vgate_own_fall gate_own_fall 0 pwl(0 {vdd} {1n+own_fall} {vdd} {1.1n+own_fall} 0)
vgate_kit_rise gate_kit_rise 0 pwl(0 0 {1n+kit_rise} 0 {1.1n+kit_rise} {vdd})
vgate_kit_fall gate_kit_fall 0 pwl(0 {vdd} {1n+kit_fall} {vdd} {1.1n+kit_fall} 0)
xown_rise clk gate_own_rise gclk_own_rise vgnd vgnd vpwr vpwr icg_1
xown_fall clk gate_own_fall gclk_own_fall vgnd vgnd vpwr vpwr icg_1
xkit_rise clk gate_kit_rise vgnd vgnd vpwr vpwr gclk_kit_rise sky130_fd_sc_hd__dlclkp_1
xkit_fall clk gate_kit_fall vgnd vgnd vpwr vpwr gclk_kit_fall sky130_fd_sc_hd__dlclkp_1
cown_rise gclk_own_rise 0 5f
cown_fall gclk_own_fall 0 5f
ckit_rise gclk_kit_rise 0 5f
ckit_fall gclk_kit_fall 0 5f

* references with GATE held at the old enable
xown_rise_ref clk vgnd gclk_own_rise_ref vgnd vgnd vpwr vpwr icg_1
xown_fall_ref clk vpwr gclk_own_fall_ref vgnd vgnd vpwr vpwr icg_1
xkit_rise_ref clk vgnd vgnd vgnd vpwr vpwr gclk_kit_rise_ref sky130_fd_sc_hd__dlclkp_1
xkit_fall_ref clk vpwr vgnd vgnd vpwr vpwr gclk_kit_fall_ref sky130_fd_sc_hd__dlclkp_1
cown_rise_ref gclk_own_rise_ref 0 5f
cown_fall_ref gclk_own_fall_ref 0 5f
ckit_rise_ref gclk_kit_rise_ref 0 5f
ckit_fall_ref gclk_kit_fall_ref 0 5f

.control
* Create the shared vectors before the first run, in the const plot. A later
* plot cannot add a vector to const, it can only overwrite one (let const.x).
let supply = @vdd@
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let bounds_ok = 1
foreach h own_rise own_fall kit_rise kit_fall
  let lo_$h = -600p
  let hi_$h = 400p
  let mid_$h = 0
end
echo "supply_v = $&supply"

* function and delay
tran 1p 32n
foreach cell own kit
  * measure CLK-to-GCLK in the second cycle with GATE high
  meas tran rise_$cell trig v(clk) val=$&half td=12n rise=1 targ v(g$cell) val=$&half td=12n rise=1
  meas tran fall_$cell trig v(clk) val=$&half td=14n fall=1 targ v(g$cell) val=$&half td=14n fall=1
  let rise_ps = rise_$cell * 1e12
  let fall_ps = fall_$cell * 1e12
  let worse_$cell = rise_$cell
  if fall_$cell gt rise_$cell
    let worse_$cell = fall_$cell
  end
  let worse_ps = worse_$cell * 1e12
  echo "{$cell}_rise_ps = $&rise_ps"
  echo "{$cell}_fall_ps = $&fall_ps"
  echo "{$cell}_worse_ps = $&worse_ps"

  * take the GCLK peak of each phase, and its low while GATE falls with CLK high
  meas tran gate_low max v(g$cell) from=0 to=8.5n
  meas tran high2 max v(g$cell) from=8.5n to=12.5n
  meas tran high3 max v(g$cell) from=12.5n to=16.5n
  meas tran fall_held min v(g$cell) from=17.95n to=19.05n
  meas tran after_fall max v(g$cell) from=20.5n to=24.5n
  meas tran rise_held max v(g$cell) from=24.5n to=28.5n
  meas tran after_rise max v(g$cell) from=28.5n to=32n
  let gate_high = high2
  if high3 lt high2
    let gate_high = high3
  end
  let functional = gate_low lt low and gate_high gt high and fall_held gt high and after_fall lt low
  let functional = functional and rise_held lt low and after_rise gt high
  echo "{$cell}_peak_gate_low_v = $&gate_low"
  echo "{$cell}_peak_gate_high_v = $&gate_high"
  echo "{$cell}_low_after_gate_fall_with_clk_high_v = $&fall_held"
  echo "{$cell}_peak_next_cycle_after_fall_v = $&after_fall"
  echo "{$cell}_peak_after_gate_rise_with_clk_high_v = $&rise_held"
  echo "{$cell}_peak_next_cycle_after_rise_v = $&after_rise"
  echo "{$cell}_functional = $&functional"
end
let ratio_rise = rise_own / rise_kit
let ratio_fall = fall_own / fall_kit
let worse_ratio = worse_own / worse_kit
echo "ratio_rise = $&ratio_rise"
echo "ratio_fall = $&ratio_fall"
echo "worse_ratio = $&worse_ratio"

* hold, GCLK of the first cycle against the reference up to the falling CLK
* check that the lower bound (0) fails and the upper bound (1) passes
foreach bound 0 1
  foreach h own_rise own_fall kit_rise kit_fall
    let at = lo_$h + $bound * (hi_$h - lo_$h)
    alterparam $h = $&at
  end
  reset
  tran 1p 3.1n
  let window = time le 3.05n
  foreach h own_rise own_fall kit_rise kit_fall
    let dev = vecmax(abs(v(gclk_$h) - v(gclk_{$h}_ref)) * window)
    let passed = dev lt low
    if passed ne $bound
      let const.bounds_ok = 0
      echo "hold bound $bound of $h gives a GCLK deviation of $&dev V"
    end
  end
end
echo "hold_bounds_ok = $&bounds_ok"

* bisect the four holds together, one run per step
repeat 12
  foreach h own_rise own_fall kit_rise kit_fall
    let mid = (lo_$h + hi_$h) / 2
    let const.mid_$h = mid
    alterparam $h = $&mid
  end
  reset
  tran 1p 3.1n
  let window = time le 3.05n
  foreach h own_rise own_fall kit_rise kit_fall
    let dev = vecmax(abs(v(gclk_$h) - v(gclk_{$h}_ref)) * window)
    if dev lt low
      let const.hi_$h = mid_$h
    else
      let const.lo_$h = mid_$h
    end
  end
end
foreach cell own kit
  foreach edge rise fall
    let hold_ps = hi_{$cell}_$edge * 1e12
    echo "{$cell}_hold_gate_{$edge}_ps = $&hold_ps"
  end
end
.endc
.end
