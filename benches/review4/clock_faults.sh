#!/bin/sh
# Clock faults planted in a generated netlist, each run through the block bench
# usage: benches/review4/clock_faults.sh NETLIST
set -e
netlist=$1
folder=build/review/clock_faults
mkdir -p "$folder"

# plant one fault a file
sed 's/icg_1 icg_a (.CLK(CLK)/icg_1 icg_a (.CLK(clk_n)/' "$netlist" > "$folder/a_bank_phase.v"
sed 's/icg_1 icg_b (.CLK(CLK)/icg_1 icg_b (.CLK(clk_n)/' "$netlist" > "$folder/b_bank_phase.v"
sed 's/icg_1 icg_sum (.CLK(clk_n)/icg_1 icg_sum (.CLK(CLK)/' "$netlist" > "$folder/result_gate_phase.v"
sed 's/\.GATE_N(gclk_sum_n)/.GATE_N(gclk_sum)/' "$netlist" > "$folder/result_bank_without_inverter.v"
sed '/cout_latch/s/\.GATE_N(gclk_sum_n)/.GATE_N(gclk_sum)/' "$netlist" > "$folder/cout_latch_phase.v"
sed '/bit31_sum/s/\.GATE_N(gclk_sum_n)/.GATE_N(gclk_sum)/' "$netlist" > "$folder/bit31_result_phase.v"
sed '/bit17_b /s/\.GATE(gclk_b)/.GATE(gclk_a)/' "$netlist" > "$folder/bit17_b_on_a_clock.v"
sed '/bit5_b /s/\.GATE(gclk_b)/.GATE(clk_n)/' "$netlist" > "$folder/bit5_b_on_inverted_clock.v"
sed 's/tie carry_tie (.HI(), .LO(carry_in))/tie carry_tie (.HI(carry_in), .LO())/' "$netlist" > "$folder/carry_in_high.v"

# run each planted netlist; every one must mismatch
for planted in "$folder"/*.v; do
  if cmp -s "$planted" "$netlist"; then
    echo "$(basename "$planted"): not planted"
    continue
  fi
  # Keep going when the bench prints no count, and say so, because a bench that did not run caught nothing.
  result=$(benches/review4/icarus_block.sh "$planted" "$folder/build" 2>&1 | grep "cycles compared" || true)
  echo "$(basename "$planted"): ${result:-no closing count, the bench did not run}"
done
