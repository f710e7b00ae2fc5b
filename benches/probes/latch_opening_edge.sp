Latch clock-to-Q against the value stored at closing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.option gmin=1e-15
.include latches.sp

* GATE stores 0, opens at topen for 2 ns, D rises at 2 ns and falls at tfall
.param topen=3n tclose=5n tfall=20n
vpwr vpwr 0 1.6
vgnd vgnd 0 0
vgate gate 0 pwl(0 1.6 0.95n 1.6 1.05n 0 {topen-50p} 0 {topen+50p} 1.6 {tclose-50p} 1.6 {tclose+50p} 0)
vd d 0 pwl(0 0 1.95n 0 2.05n 1.6 {tfall-50p} 1.6 {tfall+50p} 0)
xplan d gate qplan vgnd vpwr latch_q_feedback
xsplit d gate qsplit vgnd vpwr latch_split_feedback
cplan qplan 0 5f
csplit qsplit 0 5f

.control
* let D fall 3 ns and then 1 ns after opening
foreach after 3 1
  let fall = 3n + $after * 1n
  alterparam tfall = $&fall
  reset
  tran 1p 8n
  meas tran c2q_plan trig v(gate) val=0.8 rise=1 targ v(qplan) val=0.8 rise=1
  meas tran c2q_split trig v(gate) val=0.8 rise=1 targ v(qsplit) val=0.8 rise=1
  let c2q_plan_ps = c2q_plan * 1e12
  let c2q_split_ps = c2q_split * 1e12
  let q_plan_end = v(qplan)[length(v(qplan)) - 1]
  let q_split_end = v(qsplit)[length(v(qsplit)) - 1]
  let d_end = v(d)[length(v(d)) - 1]
  echo "d_fall_after_opening_ns = $after"
  echo "clock_to_q_ps_plan = $&c2q_plan_ps"
  echo "clock_to_q_ps_split = $&c2q_split_ps"
  echo "d_after_closing_v = $&d_end"
  echo "q_after_closing_v_plan = $&q_plan_end"
  echo "q_after_closing_v_split = $&q_split_end"
end

* hold against the closing edge, earliest D fall that keeps the 1 and leaves Q within 10 % of supply
foreach latch qplan qsplit
  set lo = -500p
  set hi = 500p
  repeat 13
    let mid = ($lo + $hi) / 2
    let fall = 5n + mid
    set mid = "$&mid"
    alterparam tfall = $&fall
    reset
    tran 1p 8n
    let qend = v($latch)[length(v($latch)) - 1]
    meas tran qmin min v($latch) from=4.5n to=8n
    if qend > 0.8 & qmin > 1.44
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let hold_ps = $hi * 1e12
  echo "hold_ps_$latch = $&hold_ps"
end
.endc
.end
