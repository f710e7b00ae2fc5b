Design review
=============

The plan of the library went through two reviews before its central cells were
drawn. Every finding below gives the case that failed, the change made to the
plan and the test or run that shows the change holds. A finding stays open
until that test or run exists and passes in CI. So far CI builds the template,
the PCells, the tap cell, fa_1, dbfa_1, dlxtp_1, dlxtn_1 and icg_1, runs the
unit tests and the Icarus bench, and judges the cells with ``signoff run
signoff/monopitch.toml``.
Where a finding waits for a part that is not built, the status names the part
and its row in signoff/pending.

First review
------------

The first review looked for three kinds of failure (ordinary operation, limits
and mode changes, budgets) and worked each case with short ngspice, Magic,
netgen and KLayout runs.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 24 14 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 1
     - Characterisation overran its share of CI.
     - Every ngspice process spent about 9.5 s loading the kit's models. With
       one process per table, 5 x 5 setup and hold tables and a side-state
       search, the estimate was 38 to 50 minutes on two cores against a
       budget of 15.
     - blocker
     - One ngspice process per cell and corner sweeps all its tables with
       ``alterparam`` and ``reset``, and one transient carries several edges.
       Constraint tables are 3 x 3, the side state is found once, and each
       bisection starts from its neighbour's answer. Decks load only the FET
       part of the corner (0.2 s). If a corner still does not fit, the ff
       Liberty leaves CI.
     - The step times that CI prints.
     - Open until the characteriser runs in CI (``release:view:liberty``).
   * - 2
     - The comparison of the two blocks had no room in CI.
     - One transient of a whole extracted block (about 2,200 transistors,
       25 ns at a 1 ps step) took about 32 minutes, and the plan asked for 18.
     - blocker
     - Only the carry cone is simulated. CI runs ss_125C_1v60 alone, and
       ``make compare`` runs the nine points outside CI.
     - The step times that CI prints.
     - Open until the comparison exists (``release:study:compare``).
   * - 3
     - A mirror carry gate cannot meet carry_stage.
     - A three-high mirror gate and an inverter came to 0.58 to 0.72 of two
       kit fa_1 stages at schematic level, even with two-finger devices.
     - major
     - The carry passes one AOI21 on the precomputed G10 and P10, then one
       inverter. In a chain of three this came to 0.28 to 0.50. The limit
       stays at 0.5, and the area goal of dbfa_1 rises to 1.2 times two kit
       fa_1.
     - Spec row carry_stage.
     - Open until dbfa_1 and its bench exist (``release:cell:dbfa_1``,
       ``release:bench:carry``).
   * - 4
     - The pin order of the LEF had no source.
     - A LEF that lists pins in the order of the layout labels has an
       arbitrary order, and signoff's ``lvs`` then fails every cell on port
       order.
     - major
     - The .subckt line of the CDL is the only port order. The LEF writer and
       the Verilog writer take theirs from it.
     - tests/test_ports.py, which compares the three orders of every cell,
       and the port order in signoff's ``lvs``.
     - Closed. The LEF writer takes its pins from the CDL, tests/test_ports.py
       runs in ``make test`` in CI on tap and fa_1, and signoff's ``lvs``
       finds the port order of both cells equal to the LEF's.
   * - 5
     - The comparison probed nets that lose their names.
     - KLayout's DEF reader labels only pins, so after Magic extraction the
       output of the B[0] operand latch is an unnamed node.
     - major
     - The comparison netlists are built from the routed netlist, the cells'
       extracted netlists and the SPEF from OpenROAD, so every net keeps its
       name.
     - A unit test that every probed node exists.
     - Open until the comparison exists (``release:study:compare``).
   * - 6
     - Measured leakage was mostly gmin.
     - Two kit fa_1 at ss and -40 C read 28.6 pA at the default gmin and
       1.9 pA at 1e-15.
     - major
     - Every deck that the project writes sets ``.option gmin=1e-15``.
     - A unit test that measures one cell at 1e-15 and at 1e-18 and fails
       above 1 %.
     - Closed for the spec benches. tests/test_gmin.py measures the kit's
       fa_1 in one state at tt and ss, at 1e-15 and at 1e-18 (0.39 % and
       0.03 % apart), and shows that the default 1e-12 reads five times
       high at tt. Every deck of monopitch/study sets 1e-15. The
       characteriser will use the same runner (``release:view:liberty``).
   * - 7
     - Narrow nfet fingers extract as another device.
     - Magic extracts an nfet finger under 0.42 um inside areaid.sc as
       sky130_fd_pr__special_nfet_01v8, so a CDL that calls a 0.36 um finger
       nfet_01v8 fails netgen on device kinds.
     - major
     - The CDL names such fingers sky130_fd_pr__special_nfet_01v8.
     - tests/test_cdl.py, which checks every device name of every CDL against
       its width.
     - Closed. tests/test_cdl.py runs in ``make test`` in CI on every
       schematic, and the cases of a 0.415 um nfet_01v8 and a 0.42 um
       special_nfet_01v8 fail it. fa_1's sum gate uses 0.36 um fingers,
       which its CDL names special_nfet_01v8.
   * - 8
     - The RTL and icg_1 treat a late enable differently.
     - A level AND in the RTL passes an enable that rises while CLK is high,
       and icg_1 holds it until CLK falls.
     - major
     - The RTL gives every bank a clock-gate module with icg_1's behaviour.
       The block testbench changes each enable in both clock phases and near
       both edges.
     - The block's Icarus testbench.
     - Open until the testbench exists (``release:block:equivalence``).
   * - 9
     - The glitch figure of icg_1 failed a correct cell and missed a dip.
     - With the latched enable at 1 and GATE falling, a correct GCLK stays
       high for half a period and was counted as a glitch, while a dip below
       half supply read zero.
     - major
     - Two figures, each at most 0.1 of the CLK edge's 20 to 80 % time: the
       widest excursion above half supply with the enable latched at 0, and
       the widest dip below half supply with it latched at 1.
     - Spec rows icg_glitch_high and icg_glitch_low, and a test in which a
       model with a planted dip fails.
     - Closed. The icg bench prints both figures at three corners in
       ``signoff run signoff/monopitch.toml`` (doc/spec.rst), and
       tests/test_icg.py holds a glitch 0.1 ps under and over 0.1 of the
       slew, a dip below half supply that counts, a planted dip that fails
       the row, and a correct GCLK that reads 0.
   * - 10
     - Spec rows at nine points overran signoff's time.
     - About 1,440 bisection runs and 36 model loads came to 43 CPU minutes
       before any other check.
     - major
     - Rows bind at the three signoff corners. ``make sweep`` runs the nine
       points outside CI, and each point that misses a limit has a row in
       signoff/pending.
     - A unit test that compares the sweep page with signoff/pending.
     - Partly closed. Every spec row binds at the three signoff corners in
       ``signoff run signoff/monopitch.toml``, where the spec check took
       637 s on two cores in CI. The nine-point sweep and its
       test wait for ``make sweep`` (``release:study:sweep``).
   * - 11
     - Only one routed block can be signed off.
     - The sixteen-stage block holds no fa_1, so ``routed`` fails it on
       unused cells, and whichever arrangement is not signed off goes
       unchecked.
     - minor
     - The hybrid block is signed off. CI checks the sixteen-stage block in a
       second run with ``-D arrangement=sixteen --only routed``.
     - CI's second signoff run.
     - Open until both blocks exist (``release:block:hybrid``,
       ``release:block:sixteen``).
   * - 12
     - The technology LEF named in the plan is not in the PDK.
     - ``read_lef`` stops, because $PDK_ROOT holds only the __nom, __min and
       __max technology LEFs.
     - minor
     - The flow reads
       $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef, the file that
       signoff reads for the kit.
     - The block's routing run.
     - Open until the routing run exists (``release:block:hybrid``).
   * - 13
     - The middle gap of the template is 0.595 um, not 0.55 um.
     - An n finger of 0.52 um with a p finger of 0.84 um puts a poly contact
       0.195 um from the p-diffusion, where Magic asks for 0.235 um.
     - minor
     - The two fingers add up to at most 1.315 um (0.52 um and 0.79 um), and
       area estimates use 0.48 um for each contacted gate.
     - Signoff ``drc`` on every drawn cell.
     - Closed. fa_1's sum inverter uses fingers of 0.52 um and 0.79 um with
       its gate contacts at 0.48 um pitch, and passes signoff's ``drc`` and
       ``abutment`` in CI.
   * - 14
     - The bit-0 fa_1 of the hybrid stack is flipped.
     - On its FS row, fa_1's COUT lies a full row away from the CIN of the
       dbfa_1 above it.
     - minor
     - fa_1 places COUT where both orientations reach the stage above within
       one met2 jumper.
     - The routed hybrid block.
     - Open. fa_1 has COUT as a full-height li1 pin on the vertical track at
       0.23 um and CIN on the track at 6.67 um, so a vertical met2 wire on
       either track reaches the pin in both orientations. The two pins are
       not on one track, so the stack generator must offset fa_1 against
       dbfa_1, whose CIN and COUT share the track at 8.97 um. Open until the
       hybrid block is routed (``release:block:hybrid``).

Second review
-------------

The second review raised five cases. Cases 1 and 2 concern the latches and
were simulated on probe latches. Cases 3 to 5 concern parts that do not exist
yet and were judged against the text of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 30 22 12

   * - #
     - Case
     - Held for the plan
     - Evidence
     - Change to the plan
     - Status
   * - 1
     - The latch's Q pin is part of its storage loop, so a heavy load on Q
       can lose a value that arrived within the setup time measured at 5 fF.
     - yes
     - With 50 fF on Q and D arriving 133 ps before GATE falls (the setup at
       5 fF), the plan's latch stores the old 0. The changed latch stores the
       1, and the latest D it still stores is the same at 5 fF and 50 fF.
       Run with ``make -C benches/probes`` (decks latch_q_feedback.sp and
       latch_split_feedback.sp). The figures are in the tables below.
     - Both latches close their loop with a small inverter of their own from
       the storage node, and Q is driven by a separate output inverter from
       the storage node. Setup is also checked at the largest Liberty load.
     - Built. The latch bench applies the setup found at 5 fF with 160 fF
       on Q (doc/characterisation.rst) and the project's rows
       dlxtp_setup_max_load and dlxtn_setup_max_load require the new value
       on the storage node at every corner (doc/spec.rst).
       tests/test_latch.py covers the rule.
   * - 2
     - Push-out of clock-to-Q from the opening edge does not measure setup
       and hold at the closing edge.
     - yes
     - With GATE high for 2 ns, D falling 1 ns after opening leaves
       clock-to-Q the same as D falling after closing, so the push-out is
       zero, yet the latch stores the new 0. Run with ``make -C benches/probes`` (deck
       latch_opening_edge.sp).
     - For latches, setup and hold are searched against the closing edge,
       for each D edge. Setup is the latest D arrival before closing at which
       D-to-Q grows by at most 10 % and the new value is still held after
       closing. Hold is signed and searched on both sides of the closing
       edge: the earliest D change at which the old value stays stored and Q
       stays within 10 % of the supply. The window pairs setup and hold of the
       same D edge, and the worse of the two edges is reported (finding R2
       below).
     - Built. monopitch/study/latch.py searches setup and hold against the
       closing edge for each D edge, and tests/test_latch.py holds the
       rules just inside and past their bounds and a sweep of D at a fixed
       0.5 ps step that agrees with the bisected setup at tt.
   * - 3
     - The operand latches open on the edge that closes the result latches,
       and nothing checks the race.
     - yes, from the plan's clocking (not simulated)
     - The operand banks are transparent while their gated CLK is high and
       the result bank while CLK is low, so the result latches close as the
       operand latches open. The fastest operand-to-SUM path (one sum gate of
       bit 0) races that edge, with the skew of icg_1 and the result clock's
       inverter between them. The block testbench uses the cells' Verilog
       models without parasitics, and the comparison holds the operand
       latches open, so neither sees this path.
     - The block gets a simulation of the fastest operand-to-SUM path
       against the closing of the result latches, with routed parasitics, at
       the three signoff corners and in both arrangements. It fails on a
       negative hold margin. In CI the clock loads are lumped as pin
       capacitance on the routed clock nets, and ``make sweep`` compares the
       lumped run once with the full deck (finding R3 below).
     - Not built (``release:check:result_race``).
   * - 4
     - The glitch sweep of icg_1 starts at the cell's own hold time, which no
       spec row limits.
     - yes, from the plan's bench (not simulated)
     - A clock gate with a longer hold time shortens its own sweep, so a
       glitch from a GATE edge soon after CLK rises is never looked for.
     - The sweep starts at the later of the kit's sky130_fd_sc_hd__dlclkp_1
       hold time, measured in the same bench at the same corner, and the
       half-supply crossing of the rising CLK. icg_1's own hold time is
       measured in the same bench and printed beside the kit's, and a hold
       later than the sweep start is a failure of its own (finding R1
       below).
     - Built. The icg bench starts each sweep at the later of the kit's hold
       and the CLK rise, and the project's row icg_hold_before_sweep fails
       when icg_1's own hold is later (doc/spec.rst). tests/test_icg.py
       checks the later-of and smaller-of choices in both orders.
   * - 5
     - The RTL has three clock-gated banks, but the clock row has two icg_1.
     - yes, from the plan's text (not simulated)
     - The RTL holds one clock-gate module for each of the A, B and result
       banks, and the generator maps each module to icg_1, which needs three
       cells where the clock row places two.
     - The RTL and both builds have three clock-gate modules with three
       enables (EN_A, EN_B, EN_SUM), so the clock row holds three icg_1. The
       clock row may take two rows, and the generator checks that the clock
       cells fit the row width (finding R4 below).
     - Not built (``release:block:three_clock_gates``).

Probe latches
~~~~~~~~~~~~~

The probe latches are schematic-level netlists of kit devices
(sky130_fd_pr__nfet_01v8 of 0.42 to 0.52 um and sky130_fd_pr__pfet_01v8_hvt of
0.42 to 0.79 um, all L = 0.15 um). Both are transparent while GATE is high and
have a clocked input inverter, a clocked feedback inverter, an output inverter
and a local clock inverter.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Latch
     - Loop
     - Q
   * - plan latch (latch_q_feedback)
     - The clocked feedback inverter is driven by Q.
     - Q is a node of the storage loop.
   * - changed latch (latch_split_feedback)
     - The clocked feedback inverter is driven by a small inverter on the
       storage node.
     - Q is driven from the storage node and is outside the loop.

Every deck runs at ss_125C_1v60 (``.lib`` section ss of the kit's combined
models, 1.6 V, 125 C) with ``.option gmin=1e-15`` and one thread. The inputs
are straight ramps of 100 ps from rail to rail. Times are taken between the
half-supply crossings, and setup is the time from D to the falling GATE. The
stored value is read from Q 3 ns after GATE falls. Setup is bisected with 13
steps between -300 ps and 1 ns. The capture limit is the least setup at which
the new value is still stored, without the push-out bound.

To run every deck and print its figures, type::

    make -C benches/probes

This takes about 90 s on one core and writes the logs to build/probes.

Case 1 results at ss_125C_1v60, D rising and Q going from 0 to 1:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Plan latch
     - Changed latch
   * - D-to-Q with D 2 ns before closing, 5 fF
     - 195 ps
     - 205 ps
   * - Setup at 5 fF
     - 133 ps
     - 151 ps
   * - Capture limit at 5 fF
     - 125 ps
     - 134 ps
   * - D-to-Q with D 2 ns before closing, 50 fF
     - 760 ps
     - 772 ps
   * - Setup at 50 fF
     - 588 ps
     - 141 ps
   * - Capture limit at 50 fF
     - 477 ps
     - 133 ps
   * - Q after closing, 50 fF, D arriving by the setup at 5 fF
     - 0.00 V (the 1 is lost)
     - 1.60 V (the 1 is stored)

With Q in the loop, the feedback inverter still sees the old Q when GATE falls
and drives the storage node back, so the capture limit grows with the load on
Q. With its own loop inverter, the capture limit of the changed latch moves by
less than 1 ps between 5 fF and 50 fF. Its setup at 50 fF is shorter than at
5 fF because the 10 % bound is taken on the longer D-to-Q of the larger load.

Case 2 results at ss_125C_1v60 with 5 fF on Q. GATE stores 0, D rises 1 ns
before GATE opens, GATE is high for 2 ns, and D falls again:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - D falls
     - Clock-to-Q, plan latch
     - Clock-to-Q, changed latch
     - Q after closing, plan latch
     - Q after closing, changed latch
   * - 3 ns after opening (1 ns after closing)
     - 173.5 ps
     - 183.1 ps
     - 1.60 V
     - 1.60 V
   * - 1 ns after opening
     - 173.5 ps
     - 183.1 ps
     - 0.00 V
     - 0.00 V

A push-out search from the opening edge accepts the D change 1 ns after
opening, although the value at the opening edge is not stored. Searched
against the closing edge, the same deck finds a hold of -111 ps for the plan
latch and -138 ps for the changed latch. That is the earliest D fall, before
GATE crosses half supply, at which the 1 stays stored and Q stays within 10 %
of the supply. Note that this hold belongs to a falling D, while the setup in
the case 1 table belongs to a rising D, so the two do not form one window.

Review of the changes
---------------------

The five changes above were given, with the requirements, to a reviewer who
had no part in them. The reviewer ran schematic-level decks with kit devices
at ss_125C_1v60 (``make -C benches/review2``, one thread, ``.option
gmin=1e-15``, 100 ps ramps, 5 fF loads). The fixes below are part of the
changed plan, and each finding stays open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 34 22 12

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Status
   * - R1
     - Starting the icg_1 sweep at the kit's hold time fails a good clock
       gate.
     - major
     - The kit's dlclkp_1 has a hold of -71.4 ps for GATE rising and
       -167.0 ps for GATE falling, so the sweep starts while CLK is still low.
       A test gate (dlclkp_1 with 4 fF more on its two local clock nodes,
       CLK-to-GCLK 175.3 ps against 175.2 ps, holds -48.7 ps and -61.8 ps)
       takes the new enable there and gives a full GCLK pulse, which reads
       81.6 for icg_glitch_high and 75 for icg_glitch_low against 0.1. For
       GATE edges 0 to 4,000 ps after CLK rises both figures are 0. Deck
       icg_sweep_start.sp.
     - The sweep starts no earlier than the half-supply crossing of CLK, and
       icg_1's own hold is judged apart from the glitch rows.
     - Built, as case 4. The kit's holds are negative at every corner, so
       each sweep starts at the CLK rise.
   * - R2
     - The latch window cannot be measured as first written, and the same
       latch reads from 0.67 to 2.08 of the kit.
     - major
     - Both latches keep the old value with D changing 68 to 212 ps before
       closing, so a hold searched only after closing is always 0, and
       "undisturbed" had no number. Against the kit's dlxtp_1 the changed
       probe latch reads 0.67 (rising D) or 2.08 (falling D) with the hold
       held at 0 or later, 1.28 or 1.50 with a signed hold and the value
       stored, and 1.89 or 1.86 with Q within 10 % of the supply. Decks
       latch_window_kit.sp and latch_window_split.sp.
     - Signed hold on both sides of the closing edge, Q within 10 % of the
       supply, setup and hold paired per D edge and the worse edge reported.
       The probe latch fails dlxtp_window under every signed reading, so the
       latch sizing must be revisited before dlxtp_1 is drawn.
     - Built, as case 2, on the drawn latches. The figures of both window
       rows are in doc/spec.rst, and the sizing attempts under finding E4.
   * - R3
     - The race simulation does not fit CI as written.
     - major
     - One ss transient of the bit-0 path with the three clock nets loaded by
       the other 96 latches (about 1,800 devices, no parasitics, kit cells
       standing in) took 232 s and read a hold margin of 846 ps. Six such
       runs take about 12 minutes on two cores. With the 96 loads lumped as
       their Liberty GATE-pin capacitance (1.635 fF each) the run took 5.2 s
       and read 926 ps. Decks race_timing.sp and race_timing_lumped.sp.
     - Lumped clock loads on the routed clock nets in CI, the three corners
       in one process per arrangement, a row in the CI budget, and one
       comparison with the full deck in ``make sweep``.
     - Not built (``release:check:result_race``).
   * - R4
     - Three icg_1 and the clock cells do not fit one slice row's width.
     - minor
     - At the area goals a slice row is at most 62 sites (two taps, three
       latches of 13 sites and half a dbfa_1 of 21 sites), while the clock
       row needs three icg_1 (48 sites), two taps, the tie, inv_1 and inv_4
       (61 sites) and 65 with one buf_2. Reasoned, not simulated.
     - The plan lists the clock row's cells and widths, allows a second
       clock row, and the generator checks that the clock cells fit.
     - Not built (``release:block:three_clock_gates``).
   * - R5
     - The plan's own text still carries the old rules.
     - minor
     - The sections on the latches and clock gate, characterisation, the
       slice stack and the specification describe the latch without a loop
       inverter, the push-out search, two icg_1 and a sweep from icg_1's own
       hold. Reasoned, not simulated.
     - The adopted changes are recorded in this document. The plan's text
       lies outside the project and was not edited here.
     - Open until the plan's text is updated.

Change 1 (a loop inverter of its own in each latch) held up. Its setup rule
keeps the new value stored, so a latch that loses data at the largest load
shows a longer setup there (588 ps against 133 ps for the plan latch, 141 ps
against 151 ps for the changed one). The pass rule is that the setup measured
at 5 fF must still store the new value at the largest Liberty load. At ss the
kit's dlxtp_1 has a clock-to-Q of 368 ps against 183 ps for the changed probe
latch, so the extra inverter leaves the clock-to-Q row far from its limit.

Review of the dbfa_1 circuit
----------------------------

The schematic of dbfa_1 departs from the plan's description of the cell in
four ways, and the changed circuit went through a review of its own before
the cell was drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change against the plan
   * - bit-0 sum
     - A 10-transistor gate on P0B, G0B, CINB and C0,
       SUM0 = not (P0B CINB + C0 (G0B + CINB)), instead of a mirror sum gate.
       A mirror gate on A0, B0 and the carry in needs either CIN itself, which
       may drive only the AOI21 and its inverter, or inverted operands.
   * - bit-1 sum
     - A 10-transistor gate on P1B, G1B, C0B and COUT,
       SUM1 = not (P1B C0B + COUT (G1B + C0B)), instead of a mirror gate on
       COUTB. COUT carries the sum gate's one n and one p gate in place of
       COUTB.
   * - sum outputs
     - Both sums are driven by two-high stacks without an output inverter.
   * - group terms
     - NAND2 and NOR2 per bit, a NOR2 for P10 and an OAI21 for G10.

One reviewer who had no part in the change read the requirements of the cell,
the changed circuit and the schematic, and ran schematic-level ngspice decks of
its own with the kit's models at the three signoff corners, ``.option
gmin=1e-15``, one thread and 5 fF loads. The decks were kept outside the
project, so the figures below are not reproduced by a target of the project.
They are listed to be run again by the spec benches on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 34 22 12

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Status
   * - D1
     - dbfa_1 leaks more than two kit fa_1, so carry_leakage fails.
     - blocker
     - Mean over the 32 input states, each cell on its own supply: 15.6 pA
       against 10.0 pA at tt (1.57), 58.5 pA against 28.4 pA at ss (2.06),
       42.1 pA against 23.3 pA at ff (1.81), limit 1.0. At ss 94 % of it flows
       through channels, spread over the carry AOI21 and COUT inverter (28 %),
       the operand gates (22 %) and the sum gates (20 %). At tt most of it is
       junction leakage, which follows the device count. One finger per carry
       device (64 devices) still read 1.30, 1.75 and 1.48, and 0.42 um fingers
       off the carry path read 2.03, 0.92 and 1.93, because narrow
       pfet_01v8_hvt fingers leak more per micrometre.
     - Cut the device count well below 64, or the plan must reopen the limit.
       The limit is the specification's and is not eased here.
     - Open. ``make -C benches/probes -j3 dbfa_leak`` reproduces the three
       ratios on the committed schematic, and ``dbfa_leak_extracted`` reads
       1.57, 2.39 and 1.81 on the extracted cells (doc/cells/dbfa_1.rst). The
       row
       monopitch:spec:carry_leakage stays in signoff/pending until the carry
       bench measures the extracted cells.
   * - D2
     - The area goal is out of reach with 73 devices.
     - major
     - Reasoned, not drawn. Pairing n and p fingers by gate, the netlist
       needs at least 37 gate columns, 17.76 um at the 0.48 um pitch, and
       with the column overhead of fa_1 the two rows need about 23 sites
       (52 um2) against 21 sites for 48.046 um2.
     - The same cut in devices as D1, then a drawn cell.
     - Open. The drawn cell is 28 sites wide, 61.309 um2 in
       ``signoff run signoff/monopitch.toml``, and the row
       monopitch:goals:dbfa_1.area_um2 stays in signoff/pending.
   * - D3
     - The sum outputs have slow edges.
     - minor
     - With 5 fF, SUM1 rises in 334 ps at tt and 468 ps at ss (10 to 90 %),
       SUM0 in 244 ps and 343 ps. No limit covers it, but the result latch's
       setup grows with the slew on D.
     - Characterise the latch's setup at these slews, or buffer the sums,
       which works against D1.
     - Open (``release:bench:latch``).

The reviewer found no failing case in the logic (all 992 ordered pairs of
input vectors at tt, ss and ff settle to within 10 % of a rail with the right
value), in glitches on an unchanged output after one input changes (15 mV at
most on COUT), in static contention (0.5 nA at most), in the carry stage at
schematic level (0.368, 0.352 and 0.362, as in doc/cells/dbfa_1.rst), or in
the rules of the plan that the netlist can show: G10 and P10 are off the carry
path, the carry passes one AOI21 and one inverter, CIN sits next to COUTB in
both stacks and drives only the AOI21 and its inverter, and SUM0 and C0 take
CINB. CIN to SUM1 took 407 ps against 421 ps for two kit fa_1 at tt, so the
sums settle no later than the kit's. The carry stage after extraction, the
drawn area and the race of the fastest operand-to-SUM path were not checked,
because dbfa_1 has no layout yet.

Review of the changed plan
--------------------------

A reviewer who had no part in the second review's changes read the
requirements and the changed plan and ran schematic-level window decks at
ss_125C_1v60. The plan's text carries the fixes below. This table gives the
run or test of the project that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Status
   * - C1
     - The clock rows decide which arrangement can be placed.
     - blocker
     - A double row exists only on an N row with an FS row above it, so one
       count of clock rows under bit 0 leaves every dbfa_1 of one arrangement
       on FS and N rows with VPWR on its outer rails.
     - The number of clock rows under bit 0 is even for sixteen and odd for
       the hybrid, and the generator refuses a dbfa_1 lower half off an N
       row.
     - Not built (``release:block:hybrid``, ``release:block:sixteen``).
   * - C2
     - Delay-matching D does not shrink the latch window, and a kit-style D
       inverter inverts Q in the stated topology.
     - major
     - The probe latch read 1.89 and 1.86 of the kit's window, and 1.71 and
       1.60 with two inverters in front of D.
     - D passes an input inverter and a clocked inverter, the loop inverter
       drives the feedback and the output inverter, and the latches are
       sized against the window and clock-to-Q rows at three corners before
       they are drawn.
     - Schematic-level run: ``make -C benches/probes -j6 latch_window
       latch_write`` on the committed CDL. dlxtp_1 reads at most 0.950 for
       clock-to-Q and 0.970 for the window. dlxtn_1 reads at most 0.920 and
       1.000, the window at ss_125C_1v60 without margin
       (doc/cells/dlxtn_1.rst). ``logic`` passes on both drawn latches in
       ``signoff run signoff/monopitch.toml``. The latch bench measures the
       window rows on the drawn latches after extraction, where the first
       drawn circuits read 1.796, 1.813 and 1.689 (dlxtp_1) and 1.252 at tt
       (dlxtn_1), so the schematic probe missed the diffusion and wiring
       capacitance. The redrawn latches (finding E4) read 0.990, 1.016 and
       1.000 (dlxtp_1) and 0.656, 0.755 and 0.765 (dlxtn_1) at tt, ss and
       ff in CI (doc/spec.rst). dlxtp_window stays open at ss.
   * - C3
     - The CI budget had no margin.
     - major
     - The rows added up to exactly 60 minutes.
     - Rows re-budgeted to 54 minutes, with searches that share transients
       and stop after a fixed count of steps.
     - Open until the characteriser runs in CI (``release:view:liberty``).
       The step times that CI prints cover it. With the spec benches,
       ``.ci/run`` on a clean clone on two cores took 1,095 s: install 13 s,
       build 8 s and test 1,074 s. Of the test step, the unit tests took
       137 s and ``signoff run`` about 930 s, inside its row of 17 minutes,
       with the spec check (637 s), logic (480 s) and faults (289 s)
       running side by side. The unit tests are over their row of 2
       minutes, because the second methods of the spec benches run ngspice.
   * - C4
     - fa_1's pins break the li1 pin rule.
     - minor
     - A and B are met1-only PORTs, and the first li1 pads of A and CIN lie
       off the track grid.
     - Every signal pin holds li1 over a vertical track in its PORT.
     - Open for fa_1. dlxtp_1, dlxtn_1 and icg_1 have li1 over a track in
       every signal pin. The LEF writer's refusal of a pin without it waits
       for the block's issue (``release:block:hybrid``).

The latches follow the arrangement of finding C2 with one clock inverter
each, where the kit's latches buffer the clock with two. The area goal of
15.014 um2 leaves room for 13 sites, and the cells fill them. In dlxtn_1 a
falling D is written through the clocked input nfet, which the clock
inverter's output turns off one inverter delay after GATE_N rises, and no
sizing of the four strip widths brought that window under the kit's. A second
clock inverter would need a fourteenth site, 15.327 um2, over the goal.

Spec benches after extraction
-----------------------------

The spec benches (doc/benches.rst) measure the drawn cells after extraction
with resistance and capacitance, against the kit's cells, which signoff
extracts with capacitance only. Several cells that met their rows at schematic
level missed them here, and each was reworked as far as its area goal allows.
Every attempt below was drawn, extracted with ``signoff extract`` and run in
its bench with ``signoff sim signoff/monopitch.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20 16

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Status
   * - E1
     - signoff extracts the kit's cells with capacitance only.
     - major
     - ``signoff extract`` and the cells that signoff gives a deck bench
       hold no resistor for sky130_fd_sc_hd__fa_1, dlxtp_1, dlxtn_1 or
       dlclkp_1, and no setting of the configuration changes that. The
       library's cells carry their resistance, which made dlxtp_1's
       clock-to-Q 7 % slower than capacitance alone (467 against 436 ps at
       tt).
     - The kit's capacitance extraction stands in, which favours the kit in
       every ratio.
     - Open (``release:check:kit_rc_extraction``, a 'tool:' row).
   * - E2
     - fa_1's rising carry is slower than the kit's.
     - major
     - As drawn for the first release, fa_stage read 1.316, 1.216 and 1.329
       at tt, ss and ff (fa_1 255.4 / 331.0 ps against 194.1 / 378.6 ps for
       the rising and falling carry at tt).
     - Resized within its 18 sites (table E2 below). The best variant reads
       1.159, 1.065 and 1.179. The rest of the gap lies in the carry
       inverter's 0.79 um pfet against the kit's 1.0 um, the resistance of
       VPWR and the coupling of the CIN and COUTB lanes, which need a new
       routing of the cell.
     - Open (``monopitch:spec:fa_stage``).
   * - E3
     - icg_1's CLK-to-GCLK misses at one corner.
     - minor
     - As drawn for the first release (15 sites), the ratio read 0.972,
       0.906 and 1.033 at tt, ss and ff, the falling GCLK at ff being
       111.4 ps against the kit's worse edge of 107.9 ps.
     - A second CLK pfet finger in the NAND and one output nfet finger, in
       16 sites (table E3 below). This reads 1.0045, 0.950 and 0.998.
     - Open (``monopitch:spec:icg_clock_to_gclk``) at tt.
   * - E4
     - The drawn latches are slower than the kit's after extraction.
     - major
     - As drawn for the first release, dlxtp_1 read clock-to-Q 1.385,
       1.352 and 1.355 and window 1.796, 1.813 and 1.689 at tt, ss and ff,
       and dlxtn_1 read 1.189 and 1.252 at tt. The schematic probes had
       none of the diffusion and wiring capacitance. In the one-sided clock
       slots one strip ran past a slot as plain diffusion of the storage
       node s, which gave s three to four times the kit's diffusion, and s
       and l carried about 2 fF of wiring each against the kit's 1 fF.
     - Two rounds (table E4 below). The kept latches have their clock
       devices at the rails and their data devices next to s, so s is one
       shared contact on each strip.
     - dlxtn_1 closed. dlxtp_1 open (``monopitch:spec:dlxtp_clock_to_q``,
       ``monopitch:spec:dlxtp_window``).

Attempts for E2, fa_1 in the fa bench. Widths are in um, and each cell holds
the rising and falling stage delay in ps over the ratio pair.

.. list-table::
   :header-rows: 1
   :widths: 4 36 20 20 20

   * - #
     - Change
     - tt
     - ss
     - ff
   * - 0
     - every nfet 0.52, every pfet 0.79
     - 255.4 / 331.0, 1.316 / 0.874
     - 394.8 / 496.3, 1.216 / 0.770
     - 184.0 / 238.5, 1.329 / 0.945
   * - 1
     - carry gate pfets 0.65, sum gate 0.42 / 0.42
     - 231.4 / 338.9, 1.192 / 0.895
     - 357.1 / 513.1, 1.100 / 0.797
     - 166.9 / 237.8, 1.205 / 0.942
   * - 2
     - as 1 with carry gate pfets 0.60
     - 229.0 / 355.9, 1.180 / 0.940
     - 353.2 / 542.1, 1.088 / 0.841
     - 165.3 / 246.8, 1.194 / 0.977
   * - 3
     - as 1 with the carry inverter's nfet 0.42
     - 227.9 / 352.6, 1.175 / 0.931
     - 351.8 / 550.7, 1.083 / 0.855
     - 164.4 / 245.9, 1.188 / 0.974
   * - 4
     - as 3 with sum gate nfets of 0.36 (special_nfet_01v8)
     - 225.1 / 349.6, 1.160 / 0.923
     - 345.9 / 541.0, 1.065 / 0.840
     - 163.2 / 246.1, 1.179 / 0.975
   * - 4b
     - as 4, with the widened diffusion joined between neighbouring wide
       fingers (kept)
     - 225.0 / 349.5, 1.159 / 0.923
     - 345.8 / 540.7, 1.065 / 0.839
     - 163.2 / 246.0, 1.179 / 0.974

Note that the narrower sum gate of 4b slows fa_1's sum, which no row
measures. A narrower carry nfet or a narrower carry inverter pfet slowed the
rising carry further.

Attempts for E3, icg_1 in the icg bench. Each cell holds the rising and
falling CLK-to-GCLK delay in ps and the ratio of the worse edges. The kit's
dlclkp_1 reads 146.5 / 140.8 ps at tt, 236.1 / 199.0 ps at ss and
107.9 / 106.1 ps at ff.

.. list-table::
   :header-rows: 1
   :widths: 4 36 20 20 20

   * - #
     - Change
     - tt
     - ss
     - ff
   * - 0
     - 15 sites, one CLK pfet, output inverter of two nfet and two pfet
       fingers
     - 142.1 / 142.4, 0.972
     - 214.0 / 196.2, 0.906
     - 104.8 / 111.4, 1.033
   * - 1
     - two CLK pfet fingers, two output nfet fingers, nb joined across the
       pad row
     - not run
     - not run
     - 115.1 / 88.2, 1.067
   * - 2
     - two CLK pfet fingers, one output nfet finger, nb joined across the
       pad row
     - 145.1 / 126.9, 0.990
     - 221.0 / 175.4, 0.936
     - 106.2 / 98.9, 0.984
   * - 3
     - as 2, with nb joined in metal (kept)
     - 147.2 / 128.7, 1.0045
     - 224.4 / 178.0, 0.950
     - 107.7 / 100.3, 0.998
   * - 4
     - as 3, with the first CLK pfet on the one-sided slot
     - 148.1 / 129.6, 1.010
     - not run
     - not run

Attempt 2 could not be drawn. Its li1 crossing of nb lies 0.07 um from the
crossing of en, under li.3's 0.17 um. Spacing the output group 0.12 um
further right puts its last diffusion within 0.08 um of the cell's edge,
which fails difftap.3 in abutment, and moving the whole cell left leaves the
clock inverter's output without a free landing.

Attempts for E4, in the latch bench. Widths are main n / main p / short n /
short p in nm, and each cell holds the clock-to-Q ratio and the window ratio.
Each row was drawn, extracted and run in the full bench. Further widths and
route orders were screened on clock-to-Q at tt only, and are not listed.

.. list-table::
   :header-rows: 1
   :widths: 10 36 18 18 18

   * - Cell
     - Variant
     - tt
     - ss
     - ff
   * - dlxtp_1
     - first drawn, 420 / 550 / 420 / 790
     - 1.385 / 1.796
     - 1.352 / 1.813
     - 1.355 / 1.689
   * - dlxtp_1
     - round 1, 520 / 790 / 520 / 790
     - 1.218 / 1.704
     - 1.134 / 1.625
     - 1.250 / 1.754
   * - dlxtp_1
     - round 2, clock devices at the rails, 360 / 790 / 520 / 790, clock
       pin pads joined in li1 (fails drc on a met1 neck of l)
     - 1.125 / 1.000
     - 1.113 / 0.943
     - 1.154 / 1.000
   * - dlxtp_1
     - round 2, as above with s joined in li1 to the loop inverter (kept)
     - 1.120 / 0.990
     - 1.106 / 1.016
     - 1.149 / 1.000
   * - dlxtn_1
     - first drawn, 360 / 460 / 360 / 790
     - 1.189 / 1.252
     - not run
     - not run
   * - dlxtn_1
     - round 1, 360 / 790 / 360 / 550, loop inverter in the main strip
     - 0.829 / 0.870
     - 0.958 / 1.018
     - 0.785 / 0.824
   * - dlxtn_1
     - round 2, clock devices at the rails, 360 / 790 / 520 / 790 (kept)
     - 0.782 / 0.649
     - 0.854 / 0.755
     - 0.778 / 0.779

In the kept dlxtp_1, s rises as soon as the kit's (191 against 190 ps after
the opening edge at tt), and the loss lies in the loop and output inverters
(188 against 147 ps). Halving the extracted capacitance of s and l in the
netlist alone reads 0.988, so the next step is shorter wiring of l, which the
cell router cannot give while it checks only the spacing between different
nets and not a neck within one net. The first round also tried D straight
into the clocked inverter with Q driven from s, which read 0.996 for
clock-to-Q but 4.5 times the kit's window, because a D edge near the closing
edge then moves Q by more than 10 % of the supply.

