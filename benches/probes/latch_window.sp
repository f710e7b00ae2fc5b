Clock to Q and setup and hold window of @cell@ against the kit's latch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @process@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @cell@.cir
.temp @temp@
.option gmin=1e-15

* open is the level of the clock pin that makes the latch transparent
.param vdd=@vdd@ open=@open@ pol=1 tsuown=1.6n tsukit=1.6n cq=5f
.param tshut=0.2n topen=1.2n tclose=3.2n tstop=5.5n tlong=12n
.param von={vdd*open} voff={vdd*(1-open)} vold={vdd*(1-pol)} vnew={vdd*pol}
.csparam supply={vdd} tclose={tclose} tstop={tstop} tlong={tlong}

* clock, open at the start, shut from tshut to topen, then open until tclose
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 {von} {tshut-50p} {von} {tshut+50p} {voff} {topen-50p} {voff} {topen+50p} {von}
+ {tclose-50p} {von} {tclose+50p} {voff})

* D of each latch changes from vold to vnew at tsu before tclose
vdown down 0 pwl(0 {vold} {tclose-tsuown-50p} {vold} {tclose-tsuown+50p} {vnew})
vdkit dkit 0 pwl(0 {vold} {tclose-tsukit-50p} {vold} {tclose-tsukit+50p} {vnew})
xown down clk qown vgnd vgnd vpwr vpwr @cell@
xkit dkit clk vgnd vgnd vpwr vpwr qkit sky130_fd_sc_hd__@cell@
cown qown 0 {cq}
ckit qkit 0 {cq}

.control
save v(clk) v(down) v(dkit) v(qown) v(qkit) v(xown.s)

* Keep the figures in the constants plot, because each run's plot is destroyed once it is read.
setplot const
let half = supply / 2
let band = 0.1 * supply
echo "supply_v = $&supply"

* Index 0 of each vector is the own latch and index 1 the kit's latch.
let c2q = vector(2)
let reference = vector(2)
let window = vector(2)
let c2q_worse = vector(2) * 0 - 1
let window_worse = vector(2) * 0 - 1

* count the runs that stop short of their end, any of which fails the deck
let aborted = 0

* The bisections run 14 steps between fixed bounds of -1024 ps and 1024 ps,
* which gives a resolution of 0.125 ps.
let bound = 1.024e-9
echo "resolution_ps = 0.125"

* Comparisons in let are written gt and lt, because ngspice reads > there as a redirection.
foreach pol 1 0
  alterparam pol = $pol
  if $pol = 1
    set edge = rise
    let vnew = supply
  else
    set edge = fall
    let vnew = 0
  end
  let vold = supply - vnew

  * clock to Q, D changes while the latch is shut and the latch opens at topen
  alterparam cq = 5f
  let tsu = tclose - 0.6e-9
  alterparam tsuown = $&tsu
  alterparam tsukit = $&tsu
  reset
  tran 1p $&tstop
  let aborted = aborted + (time[length(time) - 1] lt tstop)
  meas tran c2qown trig v(clk) val=$&half cross=2 targ v(qown) val=$&half cross=1
  meas tran c2qkit trig v(clk) val=$&half cross=2 targ v(qkit) val=$&half cross=1
  let c2q[0] = c2qown
  let c2q[1] = c2qkit
  let c2q_worse = c2q_worse * (c2q_worse ge c2q) + c2q * (c2q gt c2q_worse)
  let own_ps = c2q[0] * 1e12
  let kit_ps = c2q[1] * 1e12
  echo "own_c2q_q_{$edge}_ps = $&own_ps"
  echo "kit_c2q_q_{$edge}_ps = $&kit_ps"
  destroy all

  * reference D to Q with D well inside the open phase
  alterparam tsuown = 1.6n
  alterparam tsukit = 1.6n
  reset
  tran 1p $&tstop
  let aborted = aborted + (time[length(time) - 1] lt tstop)
  meas tran dqown trig v(down) val=$&half cross=1 targ v(qown) val=$&half cross=1
  meas tran dqkit trig v(dkit) val=$&half cross=1 targ v(qkit) val=$&half cross=1
  let reference[0] = dqown
  let reference[1] = dqkit
  let own_ps = reference[0] * 1e12
  let kit_ps = reference[1] * 1e12
  echo "own_d_to_q_d_{$edge}_ps = $&own_ps"
  echo "kit_d_to_q_d_{$edge}_ps = $&kit_ps"
  destroy all

  * search 0 is setup and search 1 hold, both with the passing side in high
  foreach search 0 1
    let low = vector(2) * 0 - bound
    let high = vector(2) * 0 + bound
    let bracket = vector(2) * 0 + 1

    * step -1 tries the passing bound, step 0 the failing one, and steps 1 to 14 bisect
    foreach step -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let try = (low + high) / 2
      if $step = -1
        let try = high
      end
      if $step = 0
        let try = low
      end

      * setup moves D ahead of the closing edge, hold after it
      let tsu = try * (1 - 2 * $search)
      let tsu_own = tsu[0]
      let tsu_kit = tsu[1]
      alterparam tsuown = $&tsu_own
      alterparam tsukit = $&tsu_kit
      reset
      tran 1p $&tstop
      let aborted = aborted + (time[length(time) - 1] lt tstop)

      * pass on the new value within 10 % push-out for setup, on an undisturbed old value for hold
      let pass = vector(2) * 0
      let k = 0
      foreach side own kit
        let q_end = v(q$side)[length(v(q$side)) - 1]
        if $search = 0
          if abs(q_end - vnew) lt band
            meas tran dq trig v(d$side) val=$&half cross=1 targ v(q$side) val=$&half cross=1
            if dq le 1.1 * reference[$&k]
              let pass[$&k] = 1
            end
          end
        else
          meas tran q_max max v(q$side) from=1.6n to=$&tstop
          meas tran q_min min v(q$side) from=1.6n to=$&tstop
          if abs(q_end - vold) lt band & abs(q_max - vold) lt band & abs(q_min - vold) lt band
            let pass[$&k] = 1
          end
        end
        let k = k + 1
      end

      if $step = -1
        let bracket = bracket * pass
      end
      if $step = 0
        let bracket = bracket * (1 - pass)
      end
      if $step gt 0
        let high = pass * try + (1 - pass) * high
        let low = pass * low + (1 - pass) * try
      end
      destroy all
    end

    * print a bound that does not bracket as a word, which fails the run
    if $search = 0
      set name = setup
      let setup = high
    else
      set name = hold
      let hold = high
    end
    let own_ps = high[0] * 1e12
    let kit_ps = high[1] * 1e12
    if bracket[0] = 1
      echo "own_{$name}_d_{$edge}_ps = $&own_ps"
    else
      echo "own_{$name}_d_{$edge}_ps = bounds_do_not_bracket"
    end
    if bracket[1] = 1
      echo "kit_{$name}_d_{$edge}_ps = $&kit_ps"
    else
      echo "kit_{$name}_d_{$edge}_ps = bounds_do_not_bracket"
    end
  end

  * window of this D edge
  let window = setup + hold
  let window_worse = window_worse * (window_worse ge window) + window * (window gt window_worse)
  let own_ps = window[0] * 1e12
  let kit_ps = window[1] * 1e12
  echo "own_window_d_{$edge}_ps = $&own_ps"
  echo "kit_window_d_{$edge}_ps = $&kit_ps"

  * apply the setup found at 5 fF with 50 fF on Q, and run long enough for Q to settle
  alterparam cq = 50f
  let tsu_own = setup[0]
  let tsu_kit = setup[1]
  alterparam tsuown = $&tsu_own
  alterparam tsukit = $&tsu_kit
  reset
  tran 1p $&tlong
  let aborted = aborted + (time[length(time) - 1] lt tlong)
  let s_end = v(xown.s)[length(v(xown.s)) - 1]
  let own_end = v(qown)[length(v(qown)) - 1]
  let kit_end = v(qkit)[length(v(qkit)) - 1]
  let own_stored = (abs(s_end - vnew) lt band) & (abs(own_end - vnew) lt band)
  let kit_stored = abs(kit_end - vnew) lt band
  echo "own_stored_50ff_d_{$edge} = $&own_stored"
  echo "kit_stored_50ff_d_{$edge} = $&kit_stored"
  destroy all
end

* worse edges and ratios
let own_ps = c2q_worse[0] * 1e12
let kit_ps = c2q_worse[1] * 1e12
let ratio = c2q_worse[0] / c2q_worse[1]
echo "own_c2q_ps = $&own_ps"
echo "kit_c2q_ps = $&kit_ps"
echo "c2q_ratio = $&ratio"
let own_ps = window_worse[0] * 1e12
let kit_ps = window_worse[1] * 1e12
let ratio = window_worse[0] / window_worse[1]
echo "own_window_ps = $&own_ps"
echo "kit_window_ps = $&kit_ps"
echo "window_ratio = $&ratio"
echo "aborted_runs = $&aborted"
.endc
.end
