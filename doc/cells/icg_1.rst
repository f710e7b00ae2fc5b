icg_1
=====

icg_1 is an integrated clock gate. Its enable latch is transparent while CLK
is low, so GATE is captured before CLK rises, and GCLK is CLK and the latched
enable. A change of GATE after its hold time cannot reach GCLK until the next
cycle. The cell takes the place of the kit's sky130_fd_sc_hd__dlclkp_1 in
17.517 um2, the same area as dlclkp_1.

Circuit
-------

The schematic is the CDL in schematics/icg_1.cdl. It has 20 transistors, all
0.15 um long and each one finger: 9 nfet_01v8 and 11 pfet_01v8_hvt.

.. list-table::
   :header-rows: 1
   :widths: 24 44 12 10 10

   * - group
     - function
     - devices
     - nfet (um)
     - pfet (um)
   * - clock inverter
     - ckb = not CLK
     - 2
     - 0.42
     - 0.42
   * - clocked input inverter
     - drives s = not GATE while CLK is low
     - 4
     - 0.42
     - 0.42
   * - loop inverter
     - en = not s, the latched enable
     - 2
     - 0.42
     - 0.42
   * - clocked feedback inverter
     - holds s from en while CLK is high
     - 4
     - 0.42
     - 0.42
   * - NAND2
     - nb = not (CLK en), with CLK next to the output and two CLK pfets
     - 5
     - 0.52
     - 0.79
   * - output inverter, one nfet and two pfet fingers
     - GCLK = not nb
     - 3
     - 0.52
     - 0.79

In both clocked inverters the data device sits at the rail and the clock
device at the storage node s. The enable latch has no input inverter, so s
holds the inverted GATE and the loop inverter's output en has GATE's polarity.

Ports
-----

The port order is that of the CDL's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock
   * - GATE
     - input
     - enable, latched while CLK is low
   * - GCLK
     - output
     - gated clock, CLK and the latched GATE
   * - VGND
     - inout
     - ground
   * - VNB
     - inout
     - body of the nfets
   * - VPB
     - inout
     - body of the pfets (n-well)
   * - VPWR
     - inout
     - supply

The functional model in verilog/icg_1.v latches GATE while CLK is low and
gives GCLK = CLK & enable.

Schematic probe
---------------

The probe figures in this section belong to the first drawn circuit, with one
CLK pfet in the NAND2 and two nfet fingers in the output inverter (15 sites).
The circuit changed after the spec bench measured the extracted cell (see
"After extraction" below).

The limit icg_clock_to_gclk of the sign-off limits allows icg_1 at most the
CLK-to-GCLK delay of the kit's sky130_fd_sc_hd__dlclkp_1, for the worse of the
rising and the falling edge of each cell. You measure it at schematic level,
together with a functional check and the hold times of both cells, with the
clock gate probe::

    make -C benches/probes -j2 icg_delay

The probe needs ngspice and PDK_ROOT. It writes the devices of
schematics/icg_1.cdl as subcircuit calls into build/probes, builds one deck per
corner from benches/probes/icg_delay.sp and runs each corner in its own ngspice
process with one thread. Each corner took 174 to 209 s, so the three corners
take about six and a half minutes with two processes. The log of each corner is
build/probes/icg_delay_<corner>.log. A corner fails if ngspice reports an
error, if a figure is missing or not a number, if either cell fails the
functional check or if the bounds of the hold search do not bracket a hold.

Both cells are in the same deck and are measured by the same code. CLK is a
4 ns clock that is high for 2 ns, with 100 ps rail-to-rail ramps like every
GATE edge, and every GCLK carries 5 fF. The corners use the kit's tt, ss and ff
model sections at 1.80 V and 27 C, 1.60 V and 125 C, and 1.95 V and -40 C, with
``.option gmin=1e-15``.

Clock to GCLK
~~~~~~~~~~~~~

The delays are taken between half-supply crossings of CLK and GCLK, in the
second cycle with GATE high. The ratio of an edge is icg_1 over dlclkp_1, and
the worse ratio divides the worse edge of icg_1 by the worse edge of dlclkp_1.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 10 10 10

   * - corner
     - icg_1 rise (ps)
     - icg_1 fall (ps)
     - dlclkp_1 rise (ps)
     - dlclkp_1 fall (ps)
     - ratio rise
     - ratio fall
     - worse ratio
   * - tt_027C_1v80
     - 104.8
     - 102.7
     - 113.3
     - 110.1
     - 0.926
     - 0.933
     - 0.926
   * - ss_125C_1v60
     - 156.6
     - 139.6
     - 175.4
     - 150.6
     - 0.893
     - 0.927
     - 0.893
   * - ff_n40C_1v95
     - 77.6
     - 81.6
     - 86.2
     - 85.5
     - 0.900
     - 0.955
     - 0.947

icg_1 is within the limit at all three corners, with a margin of 5 to 11 %.
The rising GCLK is the worse edge of both cells at tt and ss, and the falling
GCLK is the worse edge of icg_1 at ff. Note that these are schematic-level
figures. Neither the CDL nor the kit's SPICE netlist carries diffusion areas or
wiring capacitance, so the ratio must be checked again on the extracted cell.

The CLK-to-GCLK figures at tt_027C_1v80 are held against a second deck,
benches/probes/second_tt.sp, written apart from the probe with its own stimulus
and measures. ``make -C benches/probes second_tt`` runs it and fails if any of
the own and kit delays of either edge differs from the probe's by more than
1 %. The holds and the function check have no second method yet.

Function
~~~~~~~~

The functional part of each deck changes GATE on a fixed pattern and takes the
GCLK peak of each phase. GATE is low for two cycles, rises while CLK is low and
stays high for two cycles, falls in the middle of a CLK high phase and rises in
the middle of a later one. A cell passes if GCLK stays under 10 % of the supply
where no pulse is due and rises above 90 % where one is, and if GCLK stays
above 90 % from the falling GATE to the end of that CLK high phase.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 12 12 12 12

   * - corner
     - cell
     - GATE low, peak (V)
     - GATE high, peak (V)
     - GATE falls with CLK high, low (V)
     - next cycle, peak (V)
     - GATE rises with CLK high, peak (V)
     - next cycle, peak (V)
   * - tt_027C_1v80
     - icg_1
     - 0.001
     - 1.902
     - 1.797
     - 0.001
     - 0.001
     - 1.902
   * - tt_027C_1v80
     - dlclkp_1
     - 0.002
     - 1.878
     - 1.798
     - 0.001
     - 0.002
     - 1.878
   * - ss_125C_1v60
     - icg_1
     - 0.002
     - 1.703
     - 1.595
     - 0.002
     - 0.002
     - 1.703
   * - ss_125C_1v60
     - dlclkp_1
     - 0.002
     - 1.676
     - 1.597
     - 0.001
     - 0.002
     - 1.676
   * - ff_n40C_1v95
     - icg_1
     - 0.001
     - 2.041
     - 1.947
     - 0.001
     - 0.001
     - 2.041
   * - ff_n40C_1v95
     - dlclkp_1
     - 0.002
     - 2.024
     - 1.949
     - 0.001
     - 0.002
     - 2.024

Both cells pass at every corner. The peaks above the supply come from the
falling CLK, which couples through the NAND output into GCLK before the output
nfets pull it down. The two output fingers of icg_1 carry more of that
coupling than the kit's single output stage, so its peak is 0.02 to 0.03 V
higher.

Hold
~~~~

The hold of a GATE edge is the earliest half-supply crossing of GATE, relative
to that of the rising CLK, at which the old enable stays latched for the cycle.
GCLK must then keep within 10 % of the supply of a copy of the same cell whose
GATE holds the old value, up to the falling CLK. A negative hold means that
GATE may change that long before CLK rises. Each deck checks that a GATE edge
600 ps before CLK fails and one 400 ps after CLK passes, and then bisects
between these bounds in 12 steps, which resolves the hold to 0.24 ps. The four
searches run together, one transient per step.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - corner
     - icg_1, GATE rising (ps)
     - icg_1, GATE falling (ps)
     - dlclkp_1, GATE rising (ps)
     - dlclkp_1, GATE falling (ps)
   * - tt_027C_1v80
     - -52.4
     - -165.7
     - -44.1
     - -106.8
   * - ss_125C_1v60
     - -85.1
     - -245.3
     - -71.4
     - -152.0
   * - ff_n40C_1v95
     - -39.2
     - -126.6
     - -33.3
     - -81.0

The holds of icg_1 are earlier than the kit's for both GATE edges at every
corner, so the glitch sweep, which starts at the later of the kit's hold and
the rising CLK, never starts before icg_1's own hold.

These holds are for 100 ps ramps. With a slow CLK edge, a rising GATE shortly
after CLK's half-supply point can still be taken in that cycle.

Sizing
~~~~~~

The widths were searched with the delay part of the deck alone, in decks kept
outside the project, which gave the same delays as the full probe. The enable
latch and the clock inverter are not on the path from CLK to GCLK. Moving their
widths from 0.36 and 0.42 um to 0.52 and 0.79 um changed no delay by more than
0.1 ps, so they were left at 0.42 um and the nfets stay
sky130_fd_pr__nfet_01v8. The rising GCLK is set by the NAND's pull-down and the
output pfet, which are at the largest one-finger widths the row allows.

The first search gave the output inverter one finger and its pfet a width of
its own. The layout puts the NAND's pfets and the output pfets in one strip of
diffusion, which has one width, and the cell has room for a second output
finger, so the last two rows below were added.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 12 12 12

   * - NAND n (um)
     - NAND p (um)
     - output n (um)
     - output p (um)
     - worse ratio, tt
     - worse ratio, ss
     - worse ratio, ff
     - note
   * - 0.52
     - 0.79
     - 0.52
     - 0.79
     - 0.982
     - 0.912
     - 0.979
     -
   * - 0.52
     - 0.42
     - 0.52
     - 0.79
     - 1.049
     - 1.015
     - 1.037
     - falling edge worse
   * - 0.52
     - 0.53
     - 0.52
     - 0.79
     - 0.961
     - 0.888
     - 0.959
     -
   * - 0.52
     - 0.59
     - 0.52
     - 0.79
     - 0.966
     - 0.894
     - 0.964
     -
   * - 0.52
     - 0.65
     - 0.52
     - 0.79
     - 0.971
     - 0.899
     - 0.968
     -
   * - 0.52
     - 0.79
     - 0.52
     - 0.70
     - 1.032
     - 0.961
     - 1.010
     -
   * - 0.42
     - 0.79
     - 0.42
     - 0.79
     - 1.008
     - 0.970
     - 0.997
     -
   * - 0.52
     - 0.59
     - 2 x 0.52
     - 2 x 0.59
     - 0.969
     - 0.929
     - 0.969
     - one p width
   * - 0.52
     - 0.79
     - 2 x 0.52
     - 2 x 0.79
     - 0.926
     - 0.893
     - 0.947
     - in the CDL

Layout
------

The cell is 16 sites wide, 7.36 x 2.38 um. From the left, one strip of shared
diffusion holds the clock inverter, the enable latch and its loop inverter,
and after a break of one gate pitch a second strip holds the NAND2 and the
output inverter. The second CLK pfet and the second output pfet have gates
that cross only the p diffusion.

Each clocked inverter takes CLK on one side and ckb on the other, and the gate
contacts sit in one row between the diffusions. The clock device of each side
therefore has a gate of its own that crosses only its own diffusion, while the
other side's diffusion runs past it. The two ckb gates are side by side and
joined in li1 in the row of gate contacts. The two CLK gates of the latch are
joined in li1 below the p contacts, as are en's gate and en's crossing, and nb's
inner p contact and the gates of the output fingers. The remaining nets are routed by
the grid router of monopitch/layout/rowplan.py on the free met1 tracks and
met2, from the plan in monopitch/layout/cells/icg_1.py.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - pin
     - track x (um)
     - li1 under the pin
   * - CLK
     - 0.69
     - gate contact of the clock inverter, widened to the track
   * - GATE
     - 1.15
     - gate contact of the latch's data device, widened to the track
   * - GCLK
     - 6.67
     - n contact of the output nfet, widened to the track

GATE's gate contact is stretched in li1 from y = 0.765 to 1.275 over the
contacts at (1.15, 0.85) and (1.15, 1.19), whose met1 and a wire to the east
are held for GATE while the cell is routed (Template, section Pin access), so
ckb no longer passes over the pin. GATE and CLK are each reached on two tracks
and GCLK on track 0.51. Before this change OpenROAD's detailed router found no
access point for GATE.

``signoff run signoff/monopitch.toml`` finds no violation in drc, abutment,
lvs, lef, original and logic for the cell, and measures 17.517 um2. The area
equals its goal of 17.517 um2.

After extraction
----------------

The icg bench of the spec benches (Spec benches) measures the cell extracted
with resistance and capacitance against dlclkp_1, extracted the same way
through signoff/kit.toml. Its figures at the three corners are on the page
Specification figures. The rework below was measured while dlclkp_1 was still
extracted with capacitance only.

The first drawn circuit (15 sites) missed the CLK-to-GCLK limit at ff (Design
review, section Spec benches after extraction, finding E3), where its falling
GCLK took 111.4 ps against the kit's worse edge of 107.9 ps. Every attempt in
the table was drawn, extracted with ``signoff extract`` and run with ``signoff
sim signoff/monopitch.toml icg --corner CORNER``. Each cell holds the rising
and falling CLK-to-GCLK delay in ps and the ratio of the worse edges. In the
same bench the kit's dlclkp_1 reads 146.5 / 140.8 ps at tt, 236.1 / 199.0 ps
at ss and 107.9 / 106.1 ps at ff.

.. list-table:: CLK-to-GCLK after extraction
   :header-rows: 1
   :widths: 4 36 20 20 20

   * - #
     - change
     - tt_027C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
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
     - as 2, with nb joined in metal (current)
     - 147.2 / 128.7, 1.0045
     - 224.4 / 178.0, 0.950
     - 107.7 / 100.3, 0.998
   * - 4
     - as 3, with the first CLK pfet on the one-sided slot
     - 148.1 / 129.6, 1.010
     - not run
     - not run

The second CLK pfet speeds the falling GCLK, and dropping one output nfet
keeps nb's load low for the rising GCLK. Attempt 2 could not be drawn. Its li1
crossing of nb lies 0.07 um from the crossing of en, under li.3's 0.17 um.
Spacing the output group 0.12 um further right puts its last diffusion within
0.08 um of the cell's edge, which fails difftap.3 in abutment, and moving the
whole cell left leaves the clock inverter's output without a free landing. The
current circuit, attempt 3, meets the limit at ss and ff and misses it at tt
by 0.45 %.

GATE must fall more than 240 ps (ff) to 560 ps (ss) before CLK rises to be
taken, which is more than twice the kit's time. No row limits that setup.

Glitch sweep start
------------------

The glitch sweep starts at the later of the kit's hold and the CLK rise,
because a sweep from the kit's hold alone fails a good clock gate (Design
review, section Review of the changes, finding R1). The deck icg_sweep_start.sp
shows this at ss_125C_1v60 with schematic netlists of kit cells (``make -C
benches/review2``, one thread, ``.option gmin=1e-15``, 100 ps ramps, 5 fF
loads).

The kit's dlclkp_1 has a hold of -71.4 ps for GATE rising and -167.0 ps for
GATE falling, so a sweep from its hold starts while CLK is still low. The test
gate is dlclkp_1 with 4 fF more on each of its two local clock nodes. Its
CLK-to-GCLK is 175.3 ps against 175.2 ps for dlclkp_1, and its holds are
-48.7 ps and -61.8 ps. Swept from the kit's hold, the test gate takes the new
enable before CLK rises and gives a full GCLK pulse, which reads 81.6 for
icg_glitch_high and 75 for icg_glitch_low against the limit of 0.1. For GATE
edges 0 to 4,000 ps after CLK rises, both figures are 0.
