Design review
=============

The plan of the library went through several reviews, before its central cells
were drawn and after. Each review below is one table that gives every finding
with the case that failed, its severity, the fix or the reason for none, the
test or run that covers it and its status. A finding stays open until that test
or run exists and passes in CI, and where a finding waits for a part that is
not built, its status names that part's row in signoff/pending. The rounds of
each cell's rework, with their figures, are on the page of that cell.

So far CI builds the template, the PCells, the tap cell, fa_1, dbfa_1, dlxtp_1,
dlxtn_1, icg_1, inv_1, tie, fill_1 and fill_2, generates, routes and streams
both arrangements of the 32-bit slice stack, runs the unit tests and the Icarus
benches, and judges the cells and the hybrid block with ``signoff run
signoff/monopitch.toml`` and the sixteen-stage block with a second run.

First review
------------

Three reviewers each looked for one kind of failure (ordinary operation, limits
and mode changes, budgets) and worked each case with short ngspice, Magic,
netgen and KLayout runs.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - Characterisation overran its share of CI.
     - blocker
     - Each ngspice process spent about 9.5 s loading the kit's models. With one process per table, 5 x 5 setup and hold tables and a side-state search, the estimate was 38 to 50 minutes on two cores against a budget of 15.
     - One ngspice process per cell and corner sweeps its tables with ``alterparam`` and ``reset``, and one transient carries several edges. Constraint tables are 3 x 3, the side state is found once, each bisection starts from its neighbour's answer, and decks load only the FET part of the corner (0.2 s). If a corner still does not fit, the ff Liberty leaves CI.
     - The step times that CI prints.
     - Open until the characteriser runs in CI (``release:view:liberty``).
   * - 2
     - The comparison of the two blocks had no room in CI.
     - blocker
     - One transient of a whole extracted block (about 2,200 transistors, 25 ns at a 1 ps step) took about 32 minutes, and the plan asked for 18.
     - Only the carry cone is simulated. CI runs ss_125C_1v60 alone, and ``make compare`` runs the nine points outside CI.
     - The step times that CI prints.
     - Open until the comparison exists (``release:study:compare``).
   * - 3
     - A mirror carry gate cannot meet carry_stage.
     - major
     - A three-high mirror gate and an inverter came to 0.58 to 0.72 of two kit fa_1 stages at schematic level, even with two-finger devices.
     - The carry passes one AOI21 on the precomputed G10 and P10, then one inverter, which came to 0.28 to 0.50 in a chain of three. The limit stays at 0.5, and the area goal of dbfa_1 rises to 1.2 times two kit fa_1.
     - Spec row carry_stage.
     - Open until dbfa_1 and its bench exist (``release:cell:dbfa_1``, ``release:bench:carry``).
   * - 4
     - The pin order of the LEF had no source.
     - major
     - A LEF that lists pins in the order of the layout labels has an arbitrary order, so signoff's ``lvs`` fails every cell on port order.
     - The .subckt line of the CDL is the only port order, and the LEF and Verilog writers take theirs from it.
     - tests/test_ports.py, which compares the three orders of every cell, and the port order in signoff's ``lvs``.
     - Closed. The LEF writer takes its pins from the CDL, tests/test_ports.py runs in ``make test`` in CI on tap and fa_1, and ``lvs`` finds the port order of both cells equal to the LEF's.
   * - 5
     - The comparison probed nets that lose their names.
     - major
     - KLayout's DEF reader labels only pins, so after Magic extraction the output of the B[0] operand latch is an unnamed node.
     - The comparison netlists are built from the routed netlist, the cells' extracted netlists and the SPEF from OpenROAD, so every net keeps its name.
     - A unit test that every probed node exists.
     - Open until the comparison exists (``release:study:compare``).
   * - 6
     - Measured leakage was mostly gmin.
     - major
     - Two kit fa_1 at ss and -40 C read 28.6 pA at the default gmin and 1.9 pA at 1e-15.
     - Every deck that the project writes sets ``.option gmin=1e-15``.
     - tests/test_gmin.py, which measures the kit's fa_1 in one state at tt and ss at 1e-15 and 1e-18 and fails above 1 %.
     - Closed for the spec benches, where every deck of monopitch/study sets 1e-15. The test reads 0.39 % and 0.03 % between the two gmins, and five times high at tt at the default 1e-12. The characteriser will use the same runner (``release:view:liberty``).
   * - 7
     - Narrow nfet fingers extract as another device.
     - major
     - Magic extracts an nfet finger under 0.42 um inside areaid.sc as sky130_fd_pr__special_nfet_01v8, so a CDL that calls a 0.36 um finger nfet_01v8 fails netgen on device kinds.
     - The CDL names such fingers sky130_fd_pr__special_nfet_01v8.
     - tests/test_cdl.py, which checks every device name of every CDL against its width.
     - Closed. The test runs in ``make test`` in CI on every schematic, and a 0.415 um nfet_01v8 and a 0.42 um special_nfet_01v8 fail it. The 0.36 um sum gate fingers of fa_1 are special_nfet_01v8 in its CDL.
   * - 8
     - The RTL and icg_1 treat a late enable differently.
     - major
     - A level AND in the RTL passes an enable that rises while CLK is high, and icg_1 holds it until CLK falls.
     - The RTL gives every bank a clock-gate module with icg_1's behaviour. The block testbench changes each enable in both clock phases and near both edges.
     - The block's Icarus testbench (tb/adder32_tb.v), run by ``make icarus-block`` on both arrangements in ``make test`` and by tests/test_block_bench.py, with the planted case tests/cases/block/adder32_sum_bit_inverted.v.
     - Closed. The bench compares 2,716 cycles with no mismatch on both generated netlists.
   * - 9
     - The glitch figure of icg_1 failed a correct cell and missed a dip.
     - major
     - With the latched enable at 1 and GATE falling, a correct GCLK stays high for half a period and was counted as a glitch, while a dip below half supply read zero.
     - Two figures, each at most 0.1 of the CLK edge's 20 to 80 % time: the widest excursion above half supply with the enable latched at 0, and the widest dip below half supply with it latched at 1.
     - Spec rows icg_glitch_high and icg_glitch_low, and a test in which a model with a planted dip fails.
     - Closed. The icg bench prints both figures at three corners in ``signoff run signoff/monopitch.toml``, and tests/test_icg.py holds a glitch 0.1 ps under and over 0.1 of the slew, a dip below half supply that counts, a planted dip that fails the row and a correct GCLK that reads 0.
   * - 10
     - Spec rows at nine points overran signoff's time.
     - major
     - About 1,440 bisection runs and 36 model loads came to 43 CPU minutes before any other check.
     - Rows bind at the three signoff corners. ``make sweep`` runs the nine points outside CI, and each point that misses a limit has a row in signoff/pending.
     - A unit test that compares the sweep page with signoff/pending.
     - Partly closed. Every spec row binds at the three signoff corners in ``signoff run signoff/monopitch.toml``, where the spec check took 637 s on two cores in CI. The sweep and its test wait for ``make sweep`` (``release:study:sweep``).
   * - 11
     - Only one routed block can be signed off.
     - minor
     - The sixteen-stage block holds no fa_1, so ``routed`` fails it on unused cells, and the arrangement that is not signed off goes unchecked.
     - The hybrid block is signed off. CI checks the sixteen-stage block in a second run with ``-D arrangement=sixteen --only routed``.
     - CI's second signoff run.
     - The second run runs in CI. Its ``uses/fa_1`` item fails by design and stands as a 'tool:' row (Review of the slice stack, finding S2).
   * - 12
     - The technology LEF named in the plan is not in the PDK.
     - minor
     - ``read_lef`` stops, because $PDK_ROOT holds only the __nom, __min and __max technology LEFs.
     - The flow reads $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef, the file that signoff reads for the kit.
     - The block's routing run (flow/route.tcl in ``make``).
     - Closed. ``read_lef`` reads it in every routing run.
   * - 13
     - The middle gap of the template is 0.595 um, not 0.55 um.
     - minor
     - An n finger of 0.52 um with a p finger of 0.84 um puts a poly contact 0.195 um from the p-diffusion, where Magic asks for 0.235 um.
     - The two fingers add up to at most 1.315 um (0.52 um and 0.79 um), and area estimates use 0.48 um for each contacted gate.
     - Signoff ``drc`` on every drawn cell.
     - Closed. fa_1's sum inverter uses fingers of 0.52 um and 0.79 um with its gate contacts at 0.48 um pitch, and passes signoff's ``drc`` and ``abutment`` in CI.
   * - 14
     - The bit-0 fa_1 of the hybrid stack is flipped.
     - minor
     - On its FS row, fa_1's COUT lies a full row away from the CIN of the dbfa_1 above it.
     - fa_1 places COUT where both orientations reach the stage above within one met2 jumper.
     - The routed hybrid block.
     - Open at bit 0. The generator centres fa_1 in its slot, which puts CIN over dbfa_1's COUT at bit 31, and OpenROAD joins bit 0's COUT to the CIN above with a longer wire (Review of the slice stack, finding S6).

Second review
-------------

A second reading of the plan raised five cases, and each was held for the plan
without a severity. Cases 1 and 2 were simulated on probe latches, whose decks
and the command that runs them are on the dlxtp_1 page, section Probe latches.
Cases 3 to 5 were judged against the plan's text.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - The latch's Q pin is part of its storage loop, so a heavy load on Q can lose a value that arrived within the setup measured at 5 fF.
     - not graded
     - At ss_125C_1v60 with 50 fF on Q and D arriving 133 ps before GATE falls (the setup at 5 fF), the plan's latch stores the old 0 and the changed latch stores the 1. Decks latch_q_feedback.sp and latch_split_feedback.sp.
     - Both latches close their loop with a small inverter of their own on the storage node, and a separate output inverter drives Q. Setup is also checked at the largest Liberty load.
     - The latch bench, which applies the setup found at 5 fF with 160 fF on Q, the spec rows dlxtp_setup_max_load and dlxtn_setup_max_load, which require the new value on the storage node at every corner, and tests/test_latch.py.
     - Built.
   * - 2
     - Push-out of clock-to-Q from the opening edge does not measure setup and hold at the closing edge.
     - not graded
     - With GATE high for 2 ns, D falling 1 ns after opening leaves clock-to-Q the same as D falling after closing, so the push-out is zero, yet the latch stores the new 0. Deck latch_opening_edge.sp.
     - Setup and hold are searched against the closing edge for each D edge. Setup lets D-to-Q grow by at most 10 % with the new value held, hold is signed and keeps the old value with Q within 10 % of the supply, and the window pairs setup and hold of one D edge and reports the worse edge (finding R2).
     - monopitch/study/latch.py, and tests/test_latch.py, which holds the rules just inside and past their bounds and a sweep of D at a fixed 0.5 ps step that agrees with the bisected setup at tt.
     - Built.
   * - 3
     - The operand latches open on the edge that closes the result latches, and nothing checks the race.
     - not graded
     - The fastest operand-to-SUM path (one sum gate of bit 0) races that edge, with the skew of icg_1 and the result clock's inverter between them. The block testbench has no parasitics and the comparison holds the operand latches open, so neither sees the path. Judged from the plan's clocking, not simulated.
     - A simulation of that path against the closing of the result latches, with routed parasitics, at the three signoff corners and in both arrangements, fails on a negative hold margin. CI lumps the clock loads as pin capacitance on the routed clock nets, and ``make sweep`` compares that once with the full deck (finding R3).
     - The race simulation, not written yet.
     - Not built (``release:check:result_race``).
   * - 4
     - The glitch sweep of icg_1 starts at the cell's own hold time, which no spec row limits.
     - not graded
     - A clock gate with a longer hold time shortens its own sweep, so a glitch from a GATE edge soon after CLK rises is never looked for. Judged from the plan's bench, not simulated.
     - The sweep starts at the later of the kit's sky130_fd_sc_hd__dlclkp_1 hold, measured in the same bench at the same corner, and the half-supply crossing of the rising CLK. icg_1's own hold is printed beside the kit's, and a hold later than the sweep start fails on its own (finding R1).
     - The icg bench, the spec row icg_hold_before_sweep, which fails when icg_1's own hold is later, and tests/test_icg.py, which checks the later-of and smaller-of choices in both orders.
     - Built.
   * - 5
     - The RTL has three clock-gated banks, but the clock row has two icg_1.
     - not graded
     - The RTL holds one clock-gate module for each of the A, B and result banks, and the generator maps each module to icg_1, which needs three cells where the clock row places two. Judged from the plan's text, not simulated.
     - The RTL and both builds have three clock-gate modules with three enables (EN_A, EN_B, EN_SUM), so the clock row holds three icg_1. It may take two rows, and the generator checks that the clock cells fit the row width (finding R4).
     - The generator's check of the clock rows (tests/test_block.py, test_clock_stretch_that_fits_exactly_passes_and_one_site_over_fails and test_right_stretch_that_fits_exactly_passes_and_one_site_over_fails).
     - Closed. The RTL and both netlists hold three clock gates, and the Icarus bench passes on both.

Review of the changes
---------------------

A reviewer who had no part in the five changes ran schematic-level decks with
kit devices at ss_125C_1v60 (``make -C benches/review2``, one thread, ``.option
gmin=1e-15``, 100 ps ramps, 5 fF loads). The fixes are part of the changed
plan, and each finding stays open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - Starting the icg_1 sweep at the kit's hold time fails a good clock gate.
     - major
     - The kit's dlclkp_1 holds are negative, so the sweep starts while CLK is still low, and a test gate made from dlclkp_1 takes the new enable there and reads 81.6 and 75 against 0.1 (icg_1 page, section Glitch sweep start). Deck icg_sweep_start.sp.
     - The sweep starts no earlier than the half-supply crossing of CLK, and icg_1's own hold is judged apart from the glitch rows.
     - The icg bench and the spec row icg_hold_before_sweep, as for case 4.
     - Built, as case 4. The kit's holds are negative at every corner, so each sweep starts at the CLK rise.
   * - R2
     - The latch window cannot be measured as first written, and the same latch reads from 0.67 to 2.08 of the kit.
     - major
     - Both latches keep the old value with D changing up to 212 ps before closing, so a hold searched only after closing is always 0, and "undisturbed" had no number (dlxtp_1 page, section Probe latches). Decks latch_window_kit.sp and latch_window_split.sp.
     - Signed hold on both sides of the closing edge, Q within 10 % of the supply, setup and hold paired per D edge and the worse edge reported. The probe latch fails dlxtp_window under every signed reading, so the latches must be sized again before they are drawn.
     - Spec rows dlxtp_window and dlxtn_window in the latch bench, whose figures are on the page Specification figures.
     - Built, as case 2, on the drawn latches. The sizing attempts are on the dlxtp_1 and dlxtn_1 pages, section After extraction.
   * - R3
     - The race simulation does not fit CI as written.
     - major
     - One ss transient of the bit-0 path with the three clock nets loaded by the other 96 latches (about 1,800 devices, no parasitics, kit cells standing in) took 232 s and read a hold margin of 846 ps, so six runs take about 12 minutes on two cores. With the loads lumped as their Liberty GATE capacitance (1.635 fF each) it took 5.2 s and read 926 ps. Decks race_timing.sp and race_timing_lumped.sp.
     - Lumped clock loads on the routed clock nets in CI, the three corners in one process per arrangement, a row in the CI budget, and one comparison with the full deck in ``make sweep``.
     - The race simulation and its step time in CI, not written yet.
     - Not built (``release:check:result_race``).
   * - R4
     - Three icg_1 and the clock cells do not fit one slice row's width.
     - minor
     - At the area goals a slice row is at most 62 sites (two taps, three latches of 13 sites and half a dbfa_1 of 21 sites), while the clock row needs 61 sites for three icg_1 (48 sites), two taps, the tie, inv_1 and inv_4, and 65 with one buf_2. Reasoned, not simulated.
     - The plan lists the clock row's cells and widths and allows a second clock row, and the generator checks that the clock cells fit.
     - The generator's check of the clock rows (tests/test_block.py).
     - Closed. The hybrid's clock row holds the three icg_1, clock_inv and the tie in its left stretch and the four result inverters in its right stretch. Sixteen uses two clock rows.
   * - R5
     - The plan's own text still carries the old rules.
     - minor
     - The sections on the latches and clock gate, characterisation, the slice stack and the specification describe the latch without a loop inverter, the push-out search, two icg_1 and a sweep from icg_1's own hold. Reasoned, not simulated.
     - The adopted changes are recorded in this document. The plan's text lies outside the project and was not edited here.
     - No test, because the plan lies outside the project.
     - Open until the plan's text is updated.

Review of the dbfa_1 circuit
----------------------------

The schematic of dbfa_1 departs from the plan in four ways (dbfa_1 page, section
Departures from the plan). A reviewer who had no part in the change ran
schematic-level decks of their own at the three signoff corners, kept outside
the project, so no target reproduces their figures. The cases in which the
reviewer found no failure are on the dbfa_1 page, section Review of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - dbfa_1 leaks more than two kit fa_1, so carry_leakage fails.
     - blocker
     - The mean over the 32 input states is 1.57, 2.06 and 1.81 times two kit fa_1 at tt, ss and ff, against a limit of 1.0. Neither one finger per carry device nor 0.42 um fingers off the carry path brings it under (dbfa_1 page, section Leakage).
     - Cut the device count well below 64, or the plan must reopen the limit, which is the specification's and is not eased here.
     - ``make -C benches/probes -j3 dbfa_leak``, which reproduces the three ratios on the committed schematic, and ``dbfa_leak_extracted``, which reads 1.57, 2.39 and 1.81 on the extracted cells.
     - Open. The row monopitch:spec:carry_leakage stays in signoff/pending until the carry bench measures the extracted cells.
   * - D2
     - The area goal is out of reach with 73 devices.
     - major
     - Pairing n and p fingers by gate, the netlist needs at least 37 gate columns (17.76 um at the 0.48 um pitch), and with the column overhead of fa_1 the two rows need about 23 sites (52 um2) against 21 sites for 48.046 um2. Reasoned, not drawn.
     - The same cut in devices as D1, then a drawn cell.
     - The area goal in ``signoff run signoff/monopitch.toml``.
     - Open. The drawn cell is 28 sites wide, 61.309 um2, and the row monopitch:goals:dbfa_1.area_um2 stays in signoff/pending.
   * - D3
     - The sum outputs have slow edges.
     - minor
     - With 5 fF, SUM1 rises in 334 ps at tt and 468 ps at ss (10 to 90 %), and SUM0 in 244 ps and 343 ps. No limit covers it, but the result latch's setup grows with the slew on D.
     - Characterise the latch's setup at these slews, or buffer the sums, which works against D1.
     - The latch's setup at these slews, not measured yet.
     - Open (``release:bench:latch``).

Review of the changed plan
--------------------------

A reviewer who had no part in the second review's changes read the
requirements and the changed plan and ran schematic-level window decks at
ss_125C_1v60. The plan's text carries the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1
     - The clock rows decide which arrangement can be placed.
     - blocker
     - A double row exists only on an N row with an FS row above it, so one count of clock rows under bit 0 leaves every dbfa_1 of one arrangement on FS and N rows with VPWR on its outer rails.
     - The number of clock rows under bit 0 is even for sixteen and odd for the hybrid, and the generator refuses a dbfa_1 lower half off an N row.
     - tests/test_block.py::test_written_def_puts_every_dbfa_1_on_a_double_row_over_an_N_row, check_placement in flow/route.tcl before and after routing, and ``routed`` on both blocks in CI.
     - Closed for the generator and check_placement. The routed check's own status is in signoff/pending.
   * - C2
     - Delay-matching D does not shrink the latch window, and a kit-style D inverter inverts Q in the stated topology.
     - major
     - The probe latch read 1.89 and 1.86 of the kit's window, and 1.71 and 1.60 with two inverters in front of D.
     - D passes an input inverter and a clocked inverter, the loop inverter drives the feedback and the output inverter, and the latches are sized against the window and clock-to-Q rows at three corners before they are drawn.
     - The schematic probe ``make -C benches/probes -j6 latch_window latch_write``, ``logic`` on both drawn latches, and the window rows of the latch bench after extraction (dlxtp_1 and dlxtn_1 pages, sections Schematic probe and After extraction).
     - Closed for the window rows. With the kit's latches extracted with resistance, the redrawn latches read 0.960, 0.980 and 0.953 (dlxtp_1) and 0.623, 0.726 and 0.707 (dlxtn_1) at tt, ss and ff (page Specification figures). Against the kit extracted with capacitance only, dlxtp_1 read 0.990, 1.016 and 1.000.
   * - C3
     - The CI budget had no margin.
     - major
     - The rows added up to exactly 60 minutes.
     - Rows re-budgeted to 54 minutes, with searches that share transients and stop after a fixed count of steps.
     - The step times that CI prints.
     - Open until the characteriser runs in CI (``release:view:liberty``). With the spec benches, ``.ci/run`` on a clean clone on two cores took 1,095 s (install 13 s, build 8 s, test 1,074 s). Of the test step, the unit tests took 137 s, over their row of 2 minutes because the second methods of the spec benches run ngspice, and ``signoff run`` about 930 s, inside its row of 17 minutes, with spec (637 s), logic (480 s) and faults (289 s) side by side.
   * - C4
     - fa_1's pins break the li1 pin rule.
     - minor
     - A and B are met1-only PORTs, and the first li1 pads of A and CIN lie off the track grid.
     - Every signal pin holds li1 over a vertical track in its PORT.
     - tests/test_lef.py (a signal pin without li1 that holds an mcon on a vertical track is refused, with cases 5 nm off either side and 5 nm short), ``rebuilt`` and ``lef``.
     - Closed. fa_1's A and B hold li1 on the tracks at 7.13 and 3.45 um beside their met1 lanes (fa_1 page).

Spec benches after extraction
-----------------------------

The spec benches measure the drawn cells extracted with resistance and
capacitance against the kit's cells. Every attempt was drawn, extracted with
``signoff extract`` and run with ``signoff sim signoff/monopitch.toml BENCH
--corner CORNER``, and each cell that missed a row was reworked as far as its
area goal allows.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E1
     - signoff extracts the kit's cells with capacitance only.
     - major
     - ``signoff extract`` and the cells that signoff gives a deck bench hold no resistor for sky130_fd_sc_hd__fa_1, dlxtp_1, dlxtn_1 or dlclkp_1, and no setting of the configuration changes that. Resistance made dlxtp_1's clock-to-Q 7 % slower than capacitance alone (467 against 436 ps at tt).
     - The kit's capacitance extraction stood in, which favoured the kit in every ratio. The 'tool:' row did not hold (finding K1).
     - See finding K1.
     - Closed by K1. The row ``release:check:kit_rc_extraction`` is dropped.
   * - E2
     - fa_1's rising carry is slower than the kit's.
     - major
     - As first drawn, fa_stage read 1.316, 1.216 and 1.329 at tt, ss and ff.
     - Resized within its 18 sites to 1.159, 1.065 and 1.179 against the kit extracted with capacitance only (fa_1 page, section After extraction). The rest of the gap needs a new routing of the cell.
     - Spec row fa_stage in the fa bench.
     - Open (``monopitch:spec:fa_stage``). With the kit extracted with resistance the row reads 1.046, 0.992 and 1.046, missed at tt and ff.
   * - E3
     - icg_1's CLK-to-GCLK misses at one corner.
     - minor
     - As first drawn (15 sites), the ratio read 0.972, 0.906 and 1.033 at tt, ss and ff.
     - A second CLK pfet finger in the NAND and one output nfet finger, in 16 sites, read 1.0045, 0.950 and 0.998 against the kit extracted with capacitance only (icg_1 page, section After extraction).
     - Spec row icg_clock_to_gclk in the icg bench.
     - Closed. With dlclkp_1 extracted with resistance the row reads 0.919, 0.888 and 0.907 (page Specification figures).
   * - E4
     - The drawn latches are slower than the kit's after extraction.
     - major
     - As first drawn, dlxtp_1 read clock-to-Q 1.385, 1.352 and 1.355 and window 1.796, 1.813 and 1.689 at tt, ss and ff, and dlxtn_1 read 1.189 and 1.252 at tt. The schematic probes had none of the diffusion and wiring capacitance.
     - Two rounds. The kept latches have their clock devices at the rails and their data devices next to s, so s is one shared contact on each strip (dlxtp_1 and dlxtn_1 pages, section After extraction).
     - Spec rows dlxtp_clock_to_q, dlxtp_window, dlxtn_clock_to_q and dlxtn_window in the latch bench.
     - dlxtn_1 closed, and dlxtp_window closed. With the kit's latches extracted with resistance, dlxtp_1 reads clock-to-Q 1.059, 1.061 and 1.074 and window 0.960, 0.980 and 0.953 (page Specification figures). dlxtp_clock_to_q stays open (``monopitch:spec:dlxtp_clock_to_q``).

Review of the third change
--------------------------

The third change added the plan's section Leakage, the kit's resistance
extraction through signoff/kit.toml, a measured CI budget and the two steps of
characterisation. A reviewer who had no part in it ran leakage decks on the
extracted netlists and timed spec decks taken from a CI run.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - Width and length cannot meet carry_leakage at ss.
     - blocker
     - At ss_125C_1v60, 78 % of dbfa_1's 265.3 pA and 74 % of the kit pair's 110.8 pA is junction current (58.5 and 28.4 pA remain with every drain and source area and perimeter set to zero). dbfa_1 has 80.4 and 108.1 um of n and p diffusion perimeter against 48.7 and 54.3 um, and with every nfet at 0.42 um and every pfet at 0.25 um it still read 1.95 at ss.
     - The plan's section Leakage names junction current as the ss term and diffusion perimeter as its lever (fewer devices, narrower fingers, more shared diffusion), and width and length as the levers at tt and ff. The limit stays at 1.0, and a miss stays pending with its best attempt.
     - Spec row carry_leakage in ``signoff run signoff/monopitch.toml``.
     - Open. The row stands in signoff/pending (``monopitch:spec:carry_leakage``) until dbfa_1 is redrawn with less diffusion perimeter.
   * - F2
     - The CI budget had nothing left to cut.
     - major
     - The spec benches spent about 1,650 CPU-s, and sharing transients saves about 3 %, because a transient's time grows with its instances. faults runs after logic and spec, not beside them, and 54 closing-edge searches at the first method's 126 s take 57 minutes on two cores, not 19.
     - A measured budget table and parallel unit tests. The kit's bench figures are computed once per netlist, header and deck as a fixture with hashes, and the searches stop at a stated resolution rounded against the project's cell, with the fine search once in ``make sweep``. The ff Liberty leaves CI last.
     - The step times that .ci/run prints and the spec check's time per bench.
     - Open until the characteriser runs in CI. The kit's figures now come from a committed fixture written by ``make kit-figures`` (benches/kit_figures.toml), and the unit tests run in parallel with pytest-xdist. The constraint searches' stated resolution and the ff Liberty wait for the characteriser (``release:view:liberty``).
   * - F3
     - A longer nfet gate raises leakage, and decks without ``set ngbehavior=hsa`` read other leakage.
     - major
     - At ss a 0.42 um nfet leaks 0.389 pA with a 0.15 um gate and 12.2 pA with a 0.25 um gate. The reviewer's other disagreements came from decks without hsa, which read 0.023 pA for the 0.42 um nfet with a 0.18 um gate where hsa gives 0.233 pA.
     - Longer gates for the pfets only, the plan's table gives the nfet at 0.25 um, and every deck sets hsa, as the kit's spinit does.
     - tests/test_study_spice.py::test_run_refuses_folder_without_hsa, which fails a run folder whose .spiceinit lacks it, and the header test of the same file.
     - Closed for the benches.
   * - F4
     - Taking the ff Liberty out of CI breaks ``rebuilt`` or goes unjudged.
     - minor
     - A committed ff file that CI no longer builds fails ``rebuilt`` (three committed, two built), and a corner without ``lib`` is only noted by signoff.
     - If ff leaves CI, ``make sweep`` builds its Liberty under build/lib without committing it, with a pending row of its own.
     - Nothing yet, because the characteriser does not exist.
     - Open until the characteriser exists (``release:view:liberty``).
   * - F5
     - signoff/kit.toml gives resistance only to the cells it lists.
     - minor
     - A kit cell missing from the file (sky130_fd_sc_hd__buf_2) came out with 0 resistors and no warning, and both configurations write to build/extracted.
     - Every kit cell is extracted through kit.toml alone, every reader refuses a kit netlist with no resistor, and the comparison extracts exactly the reference netlist's kit cells.
     - tests/test_study_spice.py::test_kit_netlist_refuses_capacitance_only, which feeds a netlist without resistors to the kit-netlist reader. ``make extract`` extracts every kit cell through signoff/kit.toml alone.
     - Closed for the spec benches and the probes. The comparison's own extraction waits for it (``release:study:compare``).

Kit cells with resistance
-------------------------

The 'tool:' row that kept the kit's cells at capacitance only did not hold,
so the kit's cells are now extracted with resistance through signoff/kit.toml
and every spec row was measured again. The kit's side of the benches moved
into a committed fixture (benches/kit_figures.toml) to save CI time. One
reviewer who had no part in the change then read the requirements and the
new code and showed faults K3 to K11 with failing cases, each mended here.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - K1
     - The 'tool:' row for the kit's resistance did not hold.
     - major
     - A second configuration whose ``[library]`` lists the kit cells with the kit's GDS and CDL and ``parasitics = "rc"`` makes ``signoff extract`` write sky130_fd_sc_hd__fa_1 with 183 resistors. Two kit fa_1 carry stages at tt then read 430 / 824 ps (rise / fall) against 388 / 757 ps with capacitance alone.
     - signoff/kit.toml, which only ``signoff extract`` reads. ``make extract`` extracts every kit cell through it, every reader of a kit netlist refuses one without a resistor, the row ``release:check:kit_rc_extraction`` is dropped, and every spec row was measured again.
     - ``grep -c '^R' build/extracted/sky130_fd_sc_hd__fa_1.spice`` (183 after ``make``), tests/test_study_spice.py::test_kit_netlist_refuses_capacitance_only, and the spec check of CI (page Specification figures).
     - Closed. dlxtp_window and icg_clock_to_gclk now meet their limits, and the other misses keep their new values in signoff/pending.
   * - K2
     - CI left no room for the Liberty, the arcs, the block and the race.
     - major
     - CI on a clean clone of 324bb32, two cores of an idle 2.0 GHz machine, took 2,151 s. The unit tests took 375 s in one process, the spec check 1,234 s beside logic's 1,072 s, and faults 490 s after both. The spec benches spent about 1,650 CPU-s, half of it on the kit's cells.
     - The kit's side of every spec bench comes from ``make kit-figures``, which writes benches/kit_figures.toml with digests of its inputs, and the unit tests run over the cores with pytest-xdist.
     - The step times and spec bench times that .ci/run prints. Two clean clones ran side by side on two cores each of one 8-core machine, 324bb32 and fb5782f. The spec benches took 2,069 and 1,238 CPU-s, the spec check 1,438 and 1,050 s, logic 1,337 and 853 s, and CI 2,472 and 2,109 s. With the unit tests over two workers, CI at 9f731c6 took 1,744 s beside other runs, its unit tests 202 s.
     - Open until the characteriser runs in CI (``release:view:liberty``), where the plan's next steps (searches at a stated resolution, the ff Liberty out of CI) apply.
   * - K3
     - A model file reached through a nested include was in no digest.
     - blocker
     - The kit's latches and dlclkp_1 use sky130_fd_pr__special_nfet_01v8, whose model only corners/tt.spice includes. With its vth0 shifted by 50 mV in a copy of the PDK, the header digest stayed the same and dlxtp_1's falling clock-to-Q moved from 324.7 to 330.3 ps.
     - The header digest follows ``.include`` and ``.lib`` lines through every model file that the header reaches.
     - tests/test_kit_figures.py::test_a_nested_include_counts
     - Closed.
   * - K4
     - The header digest held the PDK's absolute path.
     - major
     - The same model files under a PDK_ROOT of another name failed every bench on the header digest.
     - The PDK root is named by a token in the digest.
     - tests/test_kit_figures.py::test_same_models_under_another_root
     - Closed.
   * - K5
     - A header that signoff writes in another form could never match again.
     - major
     - ``.temp 27.0`` in place of ``.temp 27`` failed every bench, and ``make kit-figures``, which writes its own header, could not mend it.
     - The header digest folds blanks and reads numbers as numbers. A header that differs in content (``spice.options``, corner ``params``, ``spice.include``) still fails every bench until ``monopitch.study.spice.header`` writes the same lines (Spec benches, section Kit figures).
     - tests/test_kit_figures.py::test_numbers_are_read_as_numbers and test_own_header_and_signoff_header_agree, and tests/test_study_spice.py::test_header_holds_the_library_section.
     - Closed for the form of the header. A change of content fails loudly, which is intended.
   * - K6
     - A netlist without resistors passed if it held an empty line.
     - major
     - The capacitance-only case with a trailing empty line was taken, because the first character of an empty line is found in any string.
     - A line must start with R or r.
     - tests/test_study_spice.py::test_kit_netlist_refuses_capacitance_only
     - Closed.
   * - K7
     - The .spiceinit check only looked for the hsa line.
     - minor
     - ``set ngbehavior=hsa`` followed by ``set ngbehavior=ps`` or ``unset ngbehavior`` passed, and the kit's leakage moved in the fifth digit.
     - The last setting counts, as in ngspice.
     - tests/test_study_spice.py::test_run_refuses_folder_without_hsa and test_hsa_set_last_is_taken
     - Closed.
   * - K8
     - The runner's .spiceinit lines and the ngspice version were in no digest.
     - minor
     - Changing the runner's start-up lines left every digest the same.
     - Both are part of the deck digest.
     - tests/test_kit_figures.py::test_start_up_lines_and_version_count
     - Closed.
   * - K9
     - The deck check of ``make kit-figures`` accepted decks of an earlier run.
     - minor
     - A kit run that wrote no deck passed, because its folder still held the last run's decks.
     - Each run starts in an empty folder.
     - tests/test_kit_figures.py::test_decks_of_an_earlier_run_do_not_count
     - Closed.
   * - K10
     - Own figures moved when the kit left the transients.
     - minor
     - 18 of 180 own figures differ between the CI run at 006530a and a sign-off run at f1b5657, delays by at most 0.05 ps and one dlxtn_1 search by one step.
     - None, because ngspice's time step follows every node of a run. The shift is stated in Spec benches, section Kit figures.
     - The spec check of CI.
     - Closed.
   * - K11
     - The fixture named its generator only in a comment.
     - minor
     - A fixture without its comment lines was read.
     - The fixture holds a ``generator`` key, which the reader requires.
     - tests/test_kit_figures.py::test_a_garbled_fixture_fails
     - Closed.

Review of the slice stack
-------------------------

Building the 32-bit slice stack changed the plan in a few places. Each bit row
holds a third tap between the adder and the result latch, the taps stand in
the same three columns of every row with the met4 straps over them, the 33rd
result latch (COUT) sits in a top row above bit 31, the result bank's clock
runs through a clock inverter, icg_1 and four inv_1 in parallel, and the
sign-off configuration is named ``monopitch-$arrangement``. One reviewer who
had no part in the change read the requirements and the changed plan, ran the
generator, OpenROAD, Icarus and ngspice on the unrouted block (inv_1 and tie
were not drawn yet, so stand-ins were used), and showed the faults below with
failing cases. The probes are in benches/review4, with their commands and
results in its README.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - One inv_1 on the 33 GATE_N pins closes the result bank too late at ff.
     - blocker
     - ``benches/review4/race.py --corner ff_n40C_1v95 --falling --period 10 --tau 0``: the result latch of bit 0 held 1.95 V before the rising CLK and ended at 23 uV, because SUM[0] crossed half supply at 1,434 ps and gclk_sum_n only at 1,809 ps. The latches' clock pins read 5.2 to 5.7 fF each (``pincap.py``), against 1.95 to 2.0 fF for the kit's latches, so the earlier review's 846 ps of margin (kit cells, 1.635 fF per latch) does not hold. The same deck with four fingers on each side of the inverter kept the value with the closing 300 ps late.
     - Four inv_1 in parallel drive gclk_sum_n, placed under the result latches' column, until inv_4 exists.
     - tests/test_block.py (four inv_1 on gclk_sum_n in both arrangements); the race simulation itself is not built.
     - Open until the race simulation runs at the three corners (``release:check:result_race``).
   * - S2
     - The second CI run fails ``routed`` for the sixteen block.
     - major
     - ``signoff run signoff/monopitch.toml -D arrangement=sixteen --only routed`` on a placeholder ODB reported ``fail uses/fa_1: monopitch_adder32 has no instance of it``, because ``routed`` asks every cell of ``[library]`` in the block, and sixteen holds no fa_1 by design.
     - The item stands as a 'tool:' row narrowed to the sixteen variant, and the generator's test that sixteen holds every row cell but fa_1 stands in for it.
     - tests/test_block.py::test_sixteen_uses_sixteen_dbfa_1_and_every_row_cell_but_fa_1 and CI's second signoff run.
     - Open (``monopitch-sixteen:routed:uses/fa_1``).
   * - S3
     - The GDS stream refused every block with a power grid and lost the cells' layouts on relative paths.
     - blocker
     - The DEF's vias came in as cells and were refused as cells without a layout, and KLayout resolved relative LEF and GDS paths from the DEF's folder, so every macro became an empty dummy while the name check passed.
     - Every path is made absolute, only the library's macros are checked, and each placed cell must equal its GDS shape for shape on every layer.
     - tests/test_review4_stream.py
     - Closed.
   * - S4
     - ``make test`` rebuilt all that ``make`` had built.
     - major
     - ``make -n test`` after ``make`` listed the views, both extractions and both routes again.
     - ``make test`` builds the extraction and the blocks only when their stamps under build/stamps are missing.
     - The step times that .ci/run prints.
     - Closed.
   * - S5
     - Every dbfa_1 carry jumper crossed a rail under a strap's via stack.
     - minor
     - ``carry_under_strap.py`` found 14 of 14 junctions of the hybrid and 15 of 15 of sixteen at x = 25.99 um, under the VGND strap at 24.5 to 26.1 um. Reasoned, not routed.
     - The met4 straps sit over the tap columns, which hold no signal pin.
     - flow/route.tcl prints the strap columns; the routing run.
     - Closed for the straps.
   * - S6
     - The hybrid's bit-0 carry needs a long wire.
     - minor
     - fa_1's COUT is 8.74 um left of dbfa_1's CIN above it, where the plan asks for one met2 jumper. Reasoned from the LEFs.
     - fa_1 is centred in its slot, which puts its CIN over dbfa_1's COUT at bit 31. At bit 0 the router joins COUT to the CIN above with a longer wire, because no offset within the slot closes that gap.
     - tests/test_block.py::test_fa_1_is_centred_in_its_slot_with_its_cin_over_the_dbfa_1_cout_below
     - Open at bit 0 (finding 14). Moving fa_1's COUT pin is cell work.
   * - S7
     - The tap reach was measured short.
     - minor
     - The plan's two-tap row was reported at 15.18 um instead of 15.41 um, because the reach was sampled at site edges and from the tap's outline.
     - The reach is measured exactly, at cell ends and midpoints between taps, from the tap's centre.
     - tests/test_review4_stack.py and tests/test_block.py::test_reach_between_two_taps_is_measured_at_their_midpoint
     - Closed.
   * - S8
     - The generator placed clock rows that left a clock cell out.
     - minor
     - A row list without the tie was accepted and left carry_in undriven.
     - The generator refuses unless every clock cell is placed exactly once.
     - tests/test_review4_stack.py::test_clock_rows_without_the_tie_are_refused and tests/test_block.py
     - Closed.
   * - S9
     - The cell lists left out inv_1, tie and the fills.
     - minor
     - The Makefile's lists and signoff's ``library.cells`` omitted the four cells that route.tcl reads.
     - The four cells were drawn and added to every list.
     - ``routed``, which asks every listed cell in the hybrid block.
     - Closed.

Routing the blocks showed one more fault, listed as S10.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S10
     - The router's contact overlaps dbfa_1's own contact at B0 and B1.
     - major
     - ``signoff run signoff/monopitch.toml --only routed`` on the hybrid block of ``make block`` at 2b8887e: Magic reports 3 of mcon.1 and KLayout 2 of ct.1 and ct.1_a at x = 18.18 um, where the router put an mcon on the pin's vertical track at 1.15 um and the cell's own gate contact sits at 1.17 um. The same run on sixteen found no DRC error. Listing every contact under a signal pin's li1 as an mcon obstruction kept detailed_route at 15 shorts, and listing only the contacts off the tracks at 16 shorts, so neither was kept.
     - After a cell is routed, each of its contacts in a pin's li1 moves sideways onto the pin's vertical track, with li1 under it and a met1 landing around it (dbfa_1's B0, B1 and CIN, the latches' clock pins, icg_1's CLK and GCLK, 20 to 120 nm each). Where a pin's li1 holds a contact of the cell, its LEF PORT offers only that contact's square in li1, so the router's cut lands on it exactly, and the rest of that li1 is an obstruction. The LEF writer refuses a pin whose own contact is off the tracks, not one mcon, or reaches past the pin's li1. fa_1's input PORTs hold their whole met1, landings included.
     - ``routed`` on both blocks in CI; tests/test_rowplan.py (contacts 20 and 120 nm either side move onto the track) and tests/test_lef.py (a contact 5 nm either side of the track, a narrow contact and one past the pin's end are refused)
     - Closed. In the CI run at 64cdf58 ``routed`` found no DRC error in either block.

The reviewer found no fault in the block testbench, which caught nine clock and
carry-in faults planted in generated netlists of both arrangements
(``clock_faults.sh``) with 260 to 2,716 mismatches each. With zero-delay models
it cannot see the race of finding S1, which only the race simulation guards.

Review of the pin contact rule
------------------------------

The fix of S10 changes the plan's pin rule. Where a signal pin's li1 holds a
contact of the cell, that contact lies on the pin's vertical track and the LEF
PORT offers only its square in li1, so the router's contact lands on it
exactly. A pin without a contact of its own keeps all of its li1 in the PORT.
A reviewer who had no part in the change read the requirements and the changed
rule, and ran probes of its own (benches/review5, with the commands and what
they printed in its README). The failing cases are in
tests/test_review5_lef.py and tests/test_review5_snap.py.

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R5-1
     - A contact just outside a pin's li1 is not seen.
     - minor
     - A crafted cell with a contact of A 50 nm past the end of A's li1, its met1 in A's PORT, left 28 places in the li1 where the router's mcon would come under mcon.2 spacing. A contact of A 340 nm beside the track, drawn through ``draw_pins``, left 4 such places. No cell drawn today has either.
     - The LEF writer refuses an abstract that lets the router put an mcon (in a pin's li1, with a met1 pad clear of other metal) or a via1 (on a pin's met1, with both pads clear) nearer than the cut spacing to a cut of the cell, other than one it lands on exactly.
     - tests/test_review5_lef.py (both crafted cells are refused) and tests/test_lef.py (a cell contact at 190 and 185 nm from the li1, a cell via at 170 and 165 nm from the met1, the nearest of two clashes in both orders, a garbled abstract)
     - Closed.
   * - R5-2
     - The contact snap does not check spacing.
     - minor
     - Crafted rows in which the moved contact's met1 landing came 20 nm from another net's met1, the stretched li1 50 nm from another net's li1, two moved contacts 105 nm apart and a moved contact 160 nm from one beside the strip.
     - After a snap, the cell is refused where the moved contact, its landing or the stretched li1 breaks mcon, li1 or met1 spacing. The cells drawn today pass unchanged.
     - tests/test_review5_snap.py (each crafted row is refused)
     - Closed.
   * - R5-3
     - Several pins reach one met1 track, under the plan's two.
     - minor
     - ``python -m monopitch.layout.access lef/*.lef --tracks 2`` finds 13 pins that reach one track at b6bd096. The reviewer counted 14 at 6b00ea3, before the change. The change moved dlxtp_1 GATE from one track to two and icg_1 GCLK lost its contact on the track at 0.51 um (its contact square is centred at 0.495 um). dbfa_1 B0, B1 and CIN, dlxtn_1 GATE_N and icg_1 GCLK offer one contact square and a landing that one track crosses. The others (dbfa_1 COUT, SUM0 and SUM1, the latches' D and fa_1's three input lanes) reached one track before the change.
     - None yet. A second track needs each landing or lane widened over it in the cell's own routing, which is cell work. A trial on 88f896b, not kept, held a second access track for dbfa_1's B0 (1.53 um, west), B1 (1.53 um, east) and CIN (0.85 um, east) and joined it to the pin's contact landing in met1. The cell then routed and those three pins reached two tracks, but A0 and A1 fell to one. Six pairs of second access tracks for A0 and A1 (0.85 or 1.53 um, east or west) each left the cell router with clashes after 40 rounds.
     - tests/test_review5_lef.py::test_pins_with_one_contact_square_reach_two_met1_tracks (xfail, strict)
     - Open. Both blocks route with no violation as they are.

The reviewer found no router cut too near a cell's own cut in the 31 signal
pins of the seven routed cells, including dbfa_1's middle rail and every via1
under a met1 PORT. The same probe flags B0 and B1 at the S10 places in the cells
drawn before the change. In both streamed blocks every mcon and via1 merged to
squares with no pair under the cut spacing (``routed_cuts.py``).

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 3 14 7 22 22 16 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - U1
     - Three statements misled.
     - minor
     - Operands changing after CLK fell were summed, a GATE rise after a slow CLK's midpoint reached GCLK, and tie's recovery time depended on start and gmin.
     - Three pages reworded.
     - None, documents only.
     - Closed.
