dbfa_1
======

dbfa_1 is a dual-bit full adder. It adds the two-bit operands A1 A0 and B1 B0
and the carry in CIN, and it gives the sum bits SUM1 and SUM0 and the carry out
COUT of bit 1. A carry that ripples through a chain of dbfa_1 passes two gates
for every two bits, where a chain of the kit's sky130_fd_sc_hd__fa_1 passes two
full cells.

Circuit
-------

The schematic is the CDL in schematics/dbfa_1.cdl. It has 73 transistors, 36
nfet_01v8 and 37 pfet_01v8_hvt, all 0.15 um long. The nfet fingers are 0.52 um
and the pfet fingers 0.79 um wide, the widths of the row template, except for
the CIN inverter.

.. list-table::
   :header-rows: 1
   :widths: 22 22 40 10

   * - group
     - gate
     - function
     - devices
   * - bit operands
     - NAND2 and NOR2 per bit
     - G0B = not (A0 B0), P0B = not (A0 + B0), and G1B and P1B from A1 and B1
     - 16
   * - group propagate
     - NOR2
     - P10 = not (P1B + P0B) = (A1 + B1)(A0 + B0)
     - 4
   * - group generate
     - OAI21
     - G10 = not (G1B (P1B + G0B)) = A1 B1 + (A1 + B1) A0 B0
     - 6
   * - carry
     - AOI21, two fingers per device
     - COUTB = not (G10 + P10 CIN)
     - 12
   * - carry out
     - inverter, two n and three p fingers
     - COUT = not COUTB
     - 5
   * - carry in, inverted
     - inverter, 0.42 um fingers
     - CINB = not CIN
     - 2
   * - bit 0 carry
     - OAI21
     - C0 = not (G0B (P0B + CINB))
     - 6
   * - bit 0 sum
     - complex gate
     - SUM0 = not (P0B CINB + C0 (G0B + CINB))
     - 10
   * - bit 0 carry, inverted
     - inverter
     - C0B = not C0
     - 2
   * - bit 1 sum
     - complex gate
     - SUM1 = not (P1B C0B + COUT (G1B + C0B))
     - 10

G10 and P10 depend on the operands alone. In a ripple chain they have settled
before the carry arrives, so the carry passes only the AOI21 and the inverter.
CIN drives the CIN fingers of the AOI21 and the small CIN inverter and nothing
else, which keeps the load on the previous stage's COUT small. The bit 1 sum
takes COUT as the carry out of bit 1, so SUM1 settles after COUT.

This carry path is the one that the first review chose after a mirror carry
gate failed the carry stage limit (Design review, section First review,
finding 3).

Departures from the plan
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic departs from the plan's description of the cell in four ways,
and it went through a review of its own before the cell was drawn (Design
review, section Review of the dbfa_1 circuit).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - change against the plan
   * - bit-0 sum
     - A 10-transistor gate on P0B, G0B, CINB and C0 instead of a mirror sum
       gate. A mirror gate on A0, B0 and the carry in needs either CIN
       itself, which may drive only the AOI21 and its inverter, or inverted
       operands.
   * - bit-1 sum
     - A 10-transistor gate on P1B, G1B, C0B and COUT instead of a mirror gate
       on COUTB. COUT carries the sum gate's one n and one p gate in place of
       COUTB.
   * - sum outputs
     - Both sums are driven by two-high stacks without an output inverter.
   * - group terms
     - NAND2 and NOR2 per bit, a NOR2 for P10 and an OAI21 for G10.

Ports
-----

The port order is that of the CDL's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - A1
     - input
     - operand A, bit 1
   * - A0
     - input
     - operand A, bit 0
   * - B1
     - input
     - operand B, bit 1
   * - B0
     - input
     - operand B, bit 0
   * - CIN
     - input
     - carry into bit 0
   * - COUT
     - output
     - carry out of bit 1
   * - SUM1
     - output
     - sum, bit 1
   * - SUM0
     - output
     - sum, bit 0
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

Carry stage
-----------

The limit carry_stage of the sign-off limits allows one dbfa_1 carry stage at
most 0.5 of two fa_1 carry stages, for the worse of the rising and the falling
carry. You measure it at schematic level with the carry probe::

    make -C benches/probes -j3 dbfa_carry

The probe needs ngspice and PDK_ROOT. It writes the CDL's devices as subcircuit
calls into build/probes, builds one deck per corner from
benches/probes/dbfa_carry.sp and runs each corner in its own ngspice process
with one thread. The kit's models and its SPICE netlist of fa_1 are read from
$PDK_ROOT. Each corner takes about two minutes, and the log of each corner is
build/probes/dbfa_carry_<corner>.log.

Each deck holds a chain of three dbfa_1 and a chain of six fa_1, both driven
from one CIN source with 100 ps rail-to-rail ramps. Every stage is held in
propagate, with A1 = A0 = 1 and B1 = B0 = 0 for dbfa_1 and A = 1 and B = 0 for
fa_1. Every SUM and the COUT of the last stage of each chain carry 5 fF. The
probe measures the second dbfa_1 from CIN to COUT and the third and fourth fa_1
together, from the COUT of the second to the COUT of the fourth, between
half-supply crossings. The ratio of an edge is the dbfa_1 stage over the two
fa_1 stages.

The probe also checks that the last COUT of both chains settles at the supply
after the rising carry and at ground after the falling one. At every corner
both came within 10 uV of the rails. The target fails if a chain does not follow CIN
or if any figure is missing from a log.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 10 10 10

   * - corner
     - dbfa_1 rise (ps)
     - dbfa_1 fall (ps)
     - two fa_1 rise (ps)
     - two fa_1 fall (ps)
     - ratio rise
     - ratio fall
     - worse ratio
   * - tt_027C_1v80
     - 80.1
     - 122.3
     - 217.8
     - 430.3
     - 0.368
     - 0.284
     - 0.368
   * - ss_125C_1v60
     - 127.2
     - 185.6
     - 361.0
     - 722.5
     - 0.352
     - 0.257
     - 0.352
   * - ff_n40C_1v95
     - 56.8
     - 87.7
     - 156.9
     - 290.9
     - 0.362
     - 0.302
     - 0.362

The corners use the kit's tt, ss and ff model sections at 1.80 V and 27 C,
1.60 V and 125 C, and 1.95 V and -40 C. The rising carry is the worse edge at
every corner, and all three corners are within the limit.

Note that these are schematic-level figures. Neither the CDL nor the kit's
SPICE netlist carries diffusion areas or wiring capacitance, so both chains run
faster than extracted cells will. The figures must be checked again on the
extracted cell when the carry benches of the specification exist.

After extraction
~~~~~~~~~~~~~~~~

The same decks run on the netlists that ``signoff extract`` writes for dbfa_1
and for the kit's fa_1::

    make
    make -C benches/probes -j3 dbfa_carry_extracted dbfa_leak_extracted

The first command draws and extracts dbfa_1, and extracts the kit's fa_1
through signoff/kit.toml. The logs are in build/probes/extracted. The table
below was made when both netlists held capacitance and no wire resistance, and
the probes have not been run again since the cells are extracted with
resistance, so a new run reads other figures.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 10 10 10

   * - corner
     - dbfa_1 rise (ps)
     - dbfa_1 fall (ps)
     - two fa_1 rise (ps)
     - two fa_1 fall (ps)
     - ratio rise
     - ratio fall
     - worse ratio
   * - tt_027C_1v80
     - 132.1
     - 200.3
     - 388.1
     - 757.8
     - 0.340
     - 0.264
     - 0.340
   * - ss_125C_1v60
     - 212.5
     - 307.9
     - 649.4
     - 1289.5
     - 0.327
     - 0.239
     - 0.327
   * - ff_n40C_1v95
     - 92.3
     - 141.6
     - 276.8
     - 505.2
     - 0.333
     - 0.280
     - 0.333

Extraction slows both chains, the kit's more than dbfa_1, so the worse ratio
drops slightly at every corner. The carry bench of the specification must
still judge the row with wire resistance (``parasitics = "rc"``).

Comparison with the kit's Liberty
---------------------------------

As a second method, the fa_1 stage of the probe at tt is compared with the arc
CIN to COUT of sky130_fd_sc_hd__fa_1 in the kit's Liberty library
sky130_fd_sc_hd__tt_025C_1v80. The library times delays between 50 % crossings
and slews between 20 % and 80 % of the supply, with a slew derate of 1. The
probe therefore prints the 20 to 80 % transition of the carry into the third
fa_1, which is the input slew of that stage. The load of the third fa_1 is the
CIN pin of the fourth, taken from the same library as rise_capacitance for a
rising carry and fall_capacitance for a falling one. Both points lie between
the slew indices 23.1 ps and 53.1 ps and the load indices 3.40 fF and 8.85 fF,
and the tables were interpolated linearly in slew and load.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 16 16 12

   * - edge of COUT
     - input slew (ps)
     - load (fF)
     - library (ps)
     - probe (ps)
     - library over probe
   * - rising, cell_rise
     - 40.7
     - 4.583
     - 162.4
     - 108.9
     - 1.49
   * - falling, cell_fall
     - 48.7
     - 4.463
     - 368.8
     - 215.1
     - 1.71

The edges agree in sense, because both methods find the falling carry about
twice as slow as the rising one. The sizes disagree by more than 30 % on both
edges. The factors in the last column are under 2, but the one of the falling
edge is not well under it. The library is at 25 C and the probe at 27 C, which
does not account for the gap.

The kit characterised its library on netlists with the parasitics of its
layout, which its SPICE netlist lacks, so the probe's fa_1 is expected to run
faster than the library says. The ratios above compare two netlists without
parasitics.

Leakage
-------

The limit carry_leakage allows dbfa_1 at most the leakage of two chained fa_1,
as the mean over the 32 input states. You measure it at schematic level with
the leakage probe::

    make -C benches/probes -j3 dbfa_leak

Each corner's deck holds one dbfa_1 and two chained fa_1, each on a supply of
its own, sets the 32 states of A1, A0, B1, B0 and CIN in turn, and takes the
supply current of each cell from an operating point with ``.option
gmin=1e-15``. A corner fails if ngspice reports an error, if fewer than 32
states are printed or if a figure is missing.

.. list-table::
   :header-rows: 1
   :widths: 22 22 26 16

   * - corner
     - dbfa_1 mean (pA)
     - two fa_1 mean (pA)
     - ratio
   * - tt_027C_1v80
     - 15.6
     - 10.0
     - 1.57
   * - ss_125C_1v60
     - 58.5
     - 28.4
     - 2.06
   * - ff_n40C_1v95
     - 42.1
     - 23.3
     - 1.81

The schematic misses the limit of 1.0 at every corner (Design review, section
Review of the dbfa_1 circuit, finding D1). On the extracted cells (``make -C benches/probes -j3
dbfa_leak_extracted``) the means are 15.3 pA against 9.8 pA at tt (1.57),
265.1 pA against 110.8 pA at ss (2.39) and 41.8 pA against 23.1 pA at ff
(1.81), so the layout does not change the finding. A deck written apart by the reviewer, with the 32 states as 32 copies
of the cells in one operating point, gave the same three ratios to three
digits. Like the carry figures, these are schematic-level figures, and the row
is judged on the extracted cells.

The review of the circuit looked for the source of the leakage with decks of
its own, which were kept outside the project, so no target reproduces the
figures of this paragraph. At ss 94 % of dbfa_1's leakage flows through
channels, spread over the carry AOI21 and COUT inverter (28 %), the operand
gates (22 %) and the sum gates (20 %). At tt most of it is junction leakage,
which follows the device count. One finger per carry device (64 devices)
still read 1.30, 1.75 and 1.48, and 0.42 um fingers off the carry path read
2.03, 0.92 and 1.93, because narrow pfet_01v8_hvt fingers leak more per
micrometre. The device count must therefore be cut well below 64.

Layout
------

The cell is 28 sites wide and two rows high, 12.88 x 4.76 um on the site
``monopitch_double``. Its lower half is an N row that holds bit 0: the NAND2 and
NOR2 of A0 and B0, the OAI21 of C0, the bit 0 sum gate, the carry in inverter
and the carry AOI21. Its upper half is an FS row that holds bit 1: the NAND2 and
NOR2 of A1 and B1, the C0B inverter, the bit 1 sum gate, the carry out inverter
and the gates of P10 and G10. VGND runs on both outer rails and VPWR with the
shared n-well along the middle.

Each gate is one strip of shared diffusion, and a strip ends one gate pitch
before the next. A gate output crosses the row of poly contacts in li1 at the
end of its strip, 0.36 um from the nearest gate contact, where it joins its n
and p contacts. p nodes that appear more than once are joined in li1 below the
p contacts, and the few n nodes that do are joined by short met1 wires on the
lowest track. The other nets are routed by the grid router of
monopitch/layout/rowplan.py on the five free met1 tracks of each row and on
met2, which also has two tracks over the shared VPWR rail. The router takes the
nets in a fixed order and runs a fixed number of rounds, so the layout follows
from the plan in monopitch/layout/cells/dbfa_1.py alone.

Every pin is li1 over a vertical track, and where the router gave a pin's net
met1, that met1 is part of the port as well (A0, A1, B0, B1 and CIN). COUT's
met1 wire on the top track, which joins its two n contacts, is part of its port
too. CIN and COUT are on the same track, so a met2 wire joins the COUT of one
stage to the CIN of the stage above.

.. list-table::
   :header-rows: 1
   :widths: 14 16 20 50

   * - pin
     - track x (um)
     - row
     - li1 under the pin
   * - A0, A1
     - 0.69
     - lower, upper
     - gate contact of the NAND2
   * - B0, B1
     - 1.15
     - lower, upper
     - gate contact of the NAND2, widened to the track
   * - CIN
     - 8.97
     - lower
     - gate contact of the carry in inverter, widened to the track
   * - COUT
     - 8.97
     - upper, near the top edge
     - n contact of the carry out inverter, widened to the track
   * - SUM0
     - 5.29
     - lower
     - p contact of the bit 0 sum gate
   * - SUM1
     - 7.13
     - upper
     - p contact of the bit 1 sum gate

Every pin but CIN names the contacts it offers OpenROAD's detailed router
(Template, section Pin access), whose met1 and a wire leaving them are held for
the pin while the cell is routed: A0 and A1 at x = 0.69 and B0 and B1 at 1.15 on
the middle track of their row, SUM0 at (5.29, 1.87), SUM1 at (7.13, 2.89) and
COUT at (8.97, 4.25). SUM0, SUM1 and COUT also hold met2 on their tracks within
0.5 um of the contact, and COUT's met1 wire runs on to the far edge of its
contact's met1, because it ended 0.07 um from it. A0 and A1 are reached on two
tracks and the other pins on one. Before this change the router found no access
point for COUT, and SUM0 and SUM1 had no contact on a track whose wire could
leave it.

``signoff run signoff/monopitch.toml`` finds no violation in drc, abutment,
lvs, lef, original and logic for the cell, and measures 61.309 um2 and 42.43 fF
of wiring. The area is over its goal of 48.046 um2 (Design review, section
Review of the dbfa_1 circuit, finding D2).

Review of the circuit
---------------------

Before the cell was drawn, one reviewer who had no part in the changed circuit
read the requirements of the cell, the circuit and the schematic, and ran
schematic-level ngspice decks with the kit's models at the three signoff
corners, ``.option gmin=1e-15``, one thread and 5 fF loads. The decks were kept
outside the project, so no target reproduces these figures, and the spec
benches run them again on the extracted cell. Besides the findings D1 to D3
(Design review, section Review of the dbfa_1 circuit), the reviewer found no
failing case in the following:

- the logic, where all 992 ordered pairs of input vectors at tt, ss and ff
  settle to within 10 % of a rail with the right value
- glitches on an unchanged output after one input changes, 15 mV at most on
  COUT
- static contention, 0.5 nA at most
- the carry stage at schematic level (0.368, 0.352 and 0.362, as in the carry
  probe above)
- the rules of the plan that the netlist can show: G10 and P10 are off the
  carry path, the carry passes one AOI21 and one inverter, CIN sits next to
  COUTB in both stacks and drives only the AOI21 and its inverter, and SUM0
  and C0 take CINB

CIN to SUM1 took 407 ps against 421 ps for two kit fa_1 at tt, so the sums
settle no later than the kit's. The carry stage after extraction, the drawn
area and the race of the fastest operand-to-SUM path were not checked, because
dbfa_1 had no layout yet.
