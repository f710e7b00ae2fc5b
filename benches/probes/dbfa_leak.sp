Leakage of dbfa_1 against two chained kit fa_1 over the 32 input states
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @process@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include dbfa_1.cir
.temp @temp@
.option gmin=1e-15
.param vdd=@vdd@

* operands and carry in, each cell on a supply of its own
va1 a1 0 0
va0 a0 0 0
vb1 b1 0 0
vb0 b0 0 0
vcin cin 0 0
vgnd vgnd 0 0
vdbfa pdbfa 0 {vdd}
vkit pkit 0 {vdd}
xdbfa a1 a0 b1 b0 cin dcout dsum1 dsum0 vgnd vgnd pdbfa pdbfa dbfa_1
xk0 a0 b0 cin vgnd vgnd pkit pkit kc0 ks0 sky130_fd_sc_hd__fa_1
xk1 a1 b1 kc0 vgnd vgnd pkit pkit kcout ks1 sky130_fd_sc_hd__fa_1

.control
let supply = @vdd@
let dbfa_sum = 0
let kit_sum = 0
let state = 0
while state < 32
  * set A1 A0 B1 B0 CIN from the bits of the state, A1 first
  let level = (floor(state / 16) % 2) * supply
  alter va1 dc = $&level
  let level = (floor(state / 8) % 2) * supply
  alter va0 dc = $&level
  let level = (floor(state / 4) % 2) * supply
  alter vb1 dc = $&level
  let level = (floor(state / 2) % 2) * supply
  alter vb0 dc = $&level
  let level = (state % 2) * supply
  alter vcin dc = $&level
  op
  let dbfa_pa = -i(vdbfa) * 1e12
  let kit_pa = -i(vkit) * 1e12
  echo "state $&state dbfa_pa $&dbfa_pa kit_pa $&kit_pa"
  let dbfa_sum = dbfa_sum + dbfa_pa
  let kit_sum = kit_sum + kit_pa
  let state = state + 1
end
let dbfa_mean = dbfa_sum / 32
let kit_mean = kit_sum / 32
let ratio = dbfa_sum / kit_sum
echo "dbfa_mean_pa = $&dbfa_mean"
echo "kit_two_mean_pa = $&kit_mean"
echo "leakage_ratio = $&ratio"
.endc
.end
