# Slice stack review probes

These probes checked the 32-bit slice stack of the changed plan before its own race simulation existed, and before inv_1, tie, fill_1 and fill_2 were drawn. The review ran them with stand-in abstracts and models of those four cells, which are now replaced by the drawn cells' views. Run them from the project's root after `make views extract`.

| probe | does |
|---|---|
| `icarus_block.sh NETLIST FOLDER` | runs tb/adder32_tb.v on a generated netlist with the cells' models and the stand-ins |
| `clock_faults.sh NETLIST` | plants nine clock and carry-in faults in a generated netlist and runs the bench on each |
| `race.py` | the fastest operand-to-SUM path of bit 0 against the result bank's closing, at one corner, with the closing path moved by each `--tau` |
| `pincap.py` | the clock pin capacitance of the extracted latches and of the kit's latches, charge over swing |
| `carry_under_strap.py DEF` | lists the carry jumpers between dbfa_1 stages that cross a rail under a power strap's via stack |

## Race deck

The deck holds the three icg_1, the two inv_1 of the result clock, bit 0's operand latches, adder and result latch, all extracted with resistance except inv_1, which is drawn at the template's largest single fingers (nfet 0.52 um, pfet 0.79 um). The other latches of each bank load the clock nets as their measured pin capacitance, and the wires as 25 fF (gclk_a, gclk_b) and 30 fF (gclk_sum_n). A[0] changes while the operand bank is closed, and the result latch must keep its old value when CLK rises. `--loads latches` puts every latch in instead.

Results with a 10 ns period (ff, 1.95 V, -40 C), hybrid unless stated:

| case | gclk_sum_n at half supply after CLK | SUM[0] at half supply after CLK | result kept |
|---|---|---|---|
| inv_1, SUM falling | 1,809 ps | 1,434 ps | no |
| inv_1, SUM falling, sixteen | 1,815 ps | 1,398 ps | no |
| inv_1, SUM falling, no wire capacitance | 1,580 ps | 1,335 ps | no |
| inv_1, SUM falling, closing 300 ps earlier | 1,518 ps | 1,434 ps | yes |
| inv_1, SUM rising | 1,824 ps | 1,379 ps | yes, and no at 300 ps later |
| kit-sized inverter (0.65 and 1.0 um), SUM falling | 1,575 ps | 1,434 ps | yes, and no at 150 ps later |
| four fingers each side, SUM falling | 616 ps | 1,434 ps | yes, also at 300 ps later |
