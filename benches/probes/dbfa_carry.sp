Carry stage of dbfa_1 against two stages of the kit's fa_1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @process@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include dbfa_1.cir
.temp @temp@
.option gmin=1e-15
.param vdd=@vdd@ tup=1n tdown=7n

* supplies and carry in
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vcin cin 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)

* three dbfa_1 in propagate, A1 = A0 = 1 and B1 = B0 = 0
xd1 vpwr vpwr vgnd vgnd cin d1 ds11 ds10 vgnd vgnd vpwr vpwr dbfa_1
xd2 vpwr vpwr vgnd vgnd d1 d2 ds21 ds20 vgnd vgnd vpwr vpwr dbfa_1
xd3 vpwr vpwr vgnd vgnd d2 d3 ds31 ds30 vgnd vgnd vpwr vpwr dbfa_1
cd3 d3 0 5f
cds11 ds11 0 5f
cds10 ds10 0 5f
cds21 ds21 0 5f
cds20 ds20 0 5f
cds31 ds31 0 5f
cds30 ds30 0 5f

* six kit fa_1 in propagate, A = 1 and B = 0
xk1 vpwr vgnd cin vgnd vgnd vpwr vpwr k1 ks1 sky130_fd_sc_hd__fa_1
xk2 vpwr vgnd k1 vgnd vgnd vpwr vpwr k2 ks2 sky130_fd_sc_hd__fa_1
xk3 vpwr vgnd k2 vgnd vgnd vpwr vpwr k3 ks3 sky130_fd_sc_hd__fa_1
xk4 vpwr vgnd k3 vgnd vgnd vpwr vpwr k4 ks4 sky130_fd_sc_hd__fa_1
xk5 vpwr vgnd k4 vgnd vgnd vpwr vpwr k5 ks5 sky130_fd_sc_hd__fa_1
xk6 vpwr vgnd k5 vgnd vgnd vpwr vpwr k6 ks6 sky130_fd_sc_hd__fa_1
ck6 k6 0 5f
cks1 ks1 0 5f
cks2 ks2 0 5f
cks3 ks3 0 5f
cks4 ks4 0 5f
cks5 ks5 0 5f
cks6 ks6 0 5f

.control
tran 1p 13n
let supply = v(vpwr)[0]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
echo "supply_v = $&supply"

* check that the last carry of each chain follows CIN to both rails
meas tran dbfa_high find v(d3) at=6.9n
meas tran dbfa_low find v(d3) at=12.9n
meas tran kit_high find v(k6) at=6.9n
meas tran kit_low find v(k6) at=12.9n
let dbfa_propagates = dbfa_high gt 0.9 * supply and dbfa_low lt 0.1 * supply
let kit_propagates = kit_high gt 0.9 * supply and kit_low lt 0.1 * supply
echo "dbfa_cout_high_v = $&dbfa_high"
echo "dbfa_cout_low_v = $&dbfa_low"
echo "kit_cout_high_v = $&kit_high"
echo "kit_cout_low_v = $&kit_low"
echo "dbfa_propagates = $&dbfa_propagates"
echo "kit_propagates = $&kit_propagates"

* measure the stage delays between half-supply crossings
foreach edge rise fall
  meas tran dbfa_$edge trig v(d1) val=$&half $edge=1 targ v(d2) val=$&half $edge=1
  meas tran kit_$edge trig v(k2) val=$&half $edge=1 targ v(k4) val=$&half $edge=1
  meas tran kit3_$edge trig v(k2) val=$&half $edge=1 targ v(k3) val=$&half $edge=1
  meas tran kit4_$edge trig v(k3) val=$&half $edge=1 targ v(k4) val=$&half $edge=1
end

* take the 20 to 80 % transition of the carry into kit stage 3
meas tran slew_rise trig v(k2) val=$&low rise=1 targ v(k2) val=$&high rise=1
meas tran slew_fall trig v(k2) val=$&high fall=1 targ v(k2) val=$&low fall=1

* figures
let dbfa_rise_ps = dbfa_rise * 1e12
let dbfa_fall_ps = dbfa_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let kit3_rise_ps = kit3_rise * 1e12
let kit3_fall_ps = kit3_fall * 1e12
let kit4_rise_ps = kit4_rise * 1e12
let kit4_fall_ps = kit4_fall * 1e12
let slew_rise_ps = slew_rise * 1e12
let slew_fall_ps = slew_fall * 1e12
let ratio_rise = dbfa_rise / kit_rise
let ratio_fall = dbfa_fall / kit_fall
let worse_ratio = ratio_rise
if ratio_fall > ratio_rise
  let worse_ratio = ratio_fall
end
echo "dbfa_stage_rise_ps = $&dbfa_rise_ps"
echo "dbfa_stage_fall_ps = $&dbfa_fall_ps"
echo "kit_two_stages_rise_ps = $&kit_rise_ps"
echo "kit_two_stages_fall_ps = $&kit_fall_ps"
echo "kit_stage3_rise_ps = $&kit3_rise_ps"
echo "kit_stage3_fall_ps = $&kit3_fall_ps"
echo "kit_stage4_rise_ps = $&kit4_rise_ps"
echo "kit_stage4_fall_ps = $&kit4_fall_ps"
echo "kit_stage3_input_slew_rise_ps = $&slew_rise_ps"
echo "kit_stage3_input_slew_fall_ps = $&slew_fall_ps"
echo "ratio_rise = $&ratio_rise"
echo "ratio_fall = $&ratio_fall"
echo "worse_ratio = $&worse_ratio"
.endc
.end
