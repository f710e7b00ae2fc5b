dlxtn_1
=======

dlxtn_1 is a static latch, transparent while GATE_N is low. While it is open Q
follows D, and while it is shut Q holds the value D had when GATE_N went high.
It takes the place of the kit's sky130_fd_sc_hd__dlxtn_1 in 14.232 um2, against
15.014 um2 for the kit's cell. Extracted, it meets both latch limits at all
three corners (see "After extraction").

Circuit
-------

The schematic is the CDL in schematics/dlxtn_1.cdl. It has 16 transistors, all
0.15 um long and each one finger. D passes an input inverter (db) and a clocked
inverter into the storage node s. A loop inverter on s drives both the clocked
feedback inverter and the output inverter, and the output inverter drives Q. Q
is therefore outside the storage loop, so a load or a spike on Q cannot
overwrite s, and Q has the polarity of D. One clock inverter gives the clock
phase that the pin does not carry, where the kit's latches buffer the clock
with two. The area goal of 15.014 um2 leaves room for 13 sites, which the cell
fills, and a second clock inverter would need a fourteenth site (15.327 um2).

.. list-table::
   :header-rows: 1
   :widths: 26 40 10 10 10

   * - group
     - function
     - devices
     - nfet (um)
     - pfet (um)
   * - clock inverter
     - the second clock phase
     - 2
     - 0.52
     - 0.79
   * - input inverter
     - db = not D
     - 2
     - 0.36
     - 0.79
   * - clocked input inverter
     - drives s = not db while open
     - 4
     - 0.36
     - 0.79
   * - clocked feedback inverter
     - holds s from l while shut
     - 4
     - 0.36
     - 0.79
   * - loop inverter
     - l = not s
     - 2
     - 0.36
     - 0.79
   * - output inverter
     - Q = not l
     - 2
     - 0.52
     - 0.79

In both clocked inverters the clock device sits at the rail and the data device
at s, so the two data devices of each side share one contact of s. GATE_N
itself drives the clocked input inverter's pfet and the feedback inverter's
nfet, and the clock inverter's output g drives the other two clock devices. The
0.36 um nfets are sky130_fd_pr__special_nfet_01v8, as the kit names fingers
under 0.42 um, and the other two nfets are sky130_fd_pr__nfet_01v8. Every pfet
is sky130_fd_pr__pfet_01v8_hvt.

Ports
-----

The port order is that of the CDL's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - D
     - input
     - data
   * - GATE_N
     - input
     - clock, the latch is transparent while it is low
   * - Q
     - output
     - stored data, with the polarity of D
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

The functional model in verilog/dlxtn_1.v is a level-sensitive latch.

Schematic probe
---------------

The figures in this section belong to the first drawn circuit (clock devices
next to s, nfets 0.36 um, pfets 0.46 um in the main strip and 0.79 um in the
short strip) and were measured at schematic level without junction or wiring
capacitance.

The widths of the first drawn circuit were chosen by comparing the latch with
the kit's sky130_fd_sc_hd__dlxtn_1 in the latch probe. You run it with::

    make -C benches/probes -j6 latch_window latch_write

The probe needs ngspice and PDK_ROOT. It writes the CDL's devices as
subcircuit calls into build/probes, builds one deck per latch and corner from
benches/probes/latch_window.sp and benches/probes/latch_write.sp, and runs
each deck in its own ngspice process with one thread. latch_window runs the
six window decks of dlxtp_1 and dlxtn_1 in about three minutes, and
latch_write runs the four write decks in about 15 seconds. The logs are
build/probes/latch_window_dlxtn_1_<corner>.log and
build/probes/latch_write_dlxtn_1_<corner>.log. A run fails if ngspice reports
an error, if a figure is missing or is not a number, if the bounds of a search
do not bracket its edge, or if one of the checks below does not pass. The
output of a failed run is kept in the .part file. The probe reads the current
CDL, so a run today measures the redrawn sizes.

Sizes
~~~~~

Every device is one finger 0.15 um long. The devices lie in a main and a short
diffusion strip per side, and all fingers of one strip have one width. The
0.36 um nfets are sky130_fd_pr__special_nfet_01v8.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 50

   * - strip
     - nfet (um)
     - pfet (um)
     - devices
   * - main
     - 0.36
     - 0.46
     - input inverter, clocked input inverter, clocked feedback inverter,
       output inverter
   * - short
     - 0.36
     - 0.79
     - clock inverter, loop inverter

Method
~~~~~~

Each window deck holds dlxtn_1 and the kit's latch on one GATE_N source, each
with a D source of its own, and both latches are measured by the same code.
Every ramp runs from rail to rail in 100 ps, Q carries 5 fF, and every delay
is taken between half-supply crossings. The figures are defined as follows:

- Clock-to-Q is taken from GATE_N falling to Q, with D changed 0.6 ns before
  GATE_N falls while the latch is shut.
- Setup is the latest D change before GATE_N rises at which D-to-Q is at most
  10 % longer than with D changed 1.6 ns before GATE_N rises, and at which Q
  keeps the new value after closing.
- Hold is the earliest D change after GATE_N rises, negative when D changes
  before it, at which the old value stays stored and Q stays within 10 % of
  the supply throughout.
- The window of a D edge is its setup plus its hold. The window ratio
  compares the worse windows of the two latches, and the clock-to-Q ratio
  compares their worse Q edges.

Each search first checks its bounds of -1024 ps and 1024 ps and then bisects
14 times, which gives a resolution of 0.125 ps.

Results
~~~~~~~

.. list-table:: Clock-to-Q (ps)
   :header-rows: 1
   :widths: 18 12 12 12 12 10

   * - corner
     - dlxtn_1 Q rise
     - dlxtn_1 Q fall
     - kit Q rise
     - kit Q fall
     - ratio
   * - tt_027C_1v80
     - 245.5
     - 156.8
     - 291.7
     - 192.3
     - 0.842
   * - ss_125C_1v60
     - 397.7
     - 265.9
     - 432.2
     - 300.5
     - 0.920
   * - ff_n40C_1v95
     - 173.4
     - 114.3
     - 218.8
     - 143.4
     - 0.793

The clock-to-Q figures at tt_027C_1v80 are held against a second deck,
benches/probes/second_tt.sp, written apart from the probe with its own stimulus
and measures. ``make -C benches/probes second_tt`` runs it and fails if any of
the own and kit delays of either edge differs from the probe's by more than
1 %. The windows, setup and hold have no second method yet.

.. list-table:: Setup, hold and window (ps)
   :header-rows: 1
   :widths: 16 8 10 10 10 10 10 10 8

   * - corner
     - D edge
     - dlxtn_1 setup
     - dlxtn_1 hold
     - dlxtn_1 window
     - kit setup
     - kit hold
     - kit window
     - ratio
   * - tt_027C_1v80
     - rise
     - 190.25
     - -184.625
     - 5.625
     - 136.5
     - -129.25
     - 7.25
     - 0.793
   * -
     - fall
     - 94.75
     - -89.0
     - 5.75
     - 92.5
     - -87.875
     - 4.625
     -
   * - ss_125C_1v60
     - rise
     - 298.375
     - -287.625
     - 10.75
     - 215.0
     - -200.0
     - 15.0
     - 1.000
   * -
     - fall
     - 151.875
     - -136.875
     - 15.0
     - 147.875
     - -137.125
     - 10.75
     -
   * - ff_n40C_1v95
     - rise
     - 133.25
     - -129.75
     - 3.5
     - 95.5
     - -91.75
     - 3.75
     - 0.933
   * -
     - fall
     - 76.375
     - -73.625
     - 2.75
     - 71.875
     - -68.875
     - 3.0
     -

The clock-to-Q ratio is below 1.0 at every corner, and so is the window ratio
at tt_027C_1v80 and ff_n40C_1v95. At ss_125C_1v60 the window of the falling D
edge equals the kit's worse window, so dlxtn_1 meets the limit of 1.0 there
only at the resolution of the probe and without margin. A copy of the deck
run outside the project with a 0.25 ps time step in place of 1 ps read
15.125 ps against the kit's 14.875 ps, a ratio of 1.017, which misses the
limit. No sizing that was tried shortened this window
below 15.0 ps.

On the falling D edge, s is pulled down through MNic, which turns off one
inverter delay after GATE_N rises, and l must then rise through the hvt pfet
of the loop inverter before the feedback pfets pull s back. That pfet is at
the largest one-finger width of 0.79 um already, and the kit's latch has a
1.0 um pfet in the same place. dlxtn_1 catches D earlier than the kit's latch
on the rising D edge, so its setup is longer and its hold more negative.

With D changed at the setup found with 5 fF, dlxtn_1 still stores the new
value with 50 fF on Q at every corner, on both D edges. The storage node s and
Q both end within 10 % of the new level.

.. list-table:: Write and hold at ss_125C_1v60 and ff_n40C_1v95
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - ss_125C_1v60
     - ff_n40C_1v95
   * - GATE_N falling to s at half supply, writing 1 over 0 (ps)
     - 137.6
     - 76.3
   * - GATE_N falling to s at half supply, writing 0 over 1 (ps)
     - 108.8
     - 53.6
   * - Q at the new level after both writes
     - yes
     - yes
   * - largest drift of s while holding 0 / 1 (mV)
     - 3.7 / 22.4
     - 0.6 / 3.1
   * - largest drift of Q while holding 0 / 1 (mV)
     - 0.02 / 0.06
     - 0.01 / 0.02
   * - s and Q within 10 % of the rail
     - yes
     - yes

In the write deck the latch holds the opposite value when GATE_N falls. The
opening edge switches the clocked feedback inverter off, so it does not fight
the input stage. While the latch is shut, D toggles four times during each
held value.

Sizing attempts
~~~~~~~~~~~~~~~

Each attempt is given as the clock-to-Q ratio and the window ratio at each
corner. Attempts that fail either ratio are marked.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 14 12

   * - main strip n / p
     - short strip n / p
     - short strip holds
     - tt
     - ss
     - ff
     - result
   * - 0.52 / 0.79
     - 0.52 / 0.79
     - either
     - 0.662 / 1.293
     - 0.647 / 1.283
     - 0.675 / 1.400
     - fails
   * - 0.52 / 0.79
     - 0.42 / 0.42
     - loop inverter
     - 0.852 / 2.052
     - 0.912 / 2.033
     - 0.815 / 2.067
     - fails
   * - 0.52 / 0.79
     - 0.42 / 0.42
     - output inverter
     - 0.800 / 1.121
     - 0.812 / 1.133
     - 0.791 / 1.267
     - fails
   * - 0.42 / 0.55
     - 0.52 / 0.79
     - loop inverter
     - 0.795 / 1.086
     - 0.793 / 1.150
     - 0.758 / 1.367
     - fails
   * - 0.36 / 0.42
     - 0.52 / 0.79
     - loop inverter
     - 0.919 / 0.862
     - 0.987 / 1.075
     - 0.883 / 1.000
     - fails
   * - 0.36 / 0.42
     - 0.36 / 0.79
     - loop inverter
     - 0.895 / 0.776
     - 1.018 / 1.000
     - 0.844 / 0.900
     - fails
   * - 0.36 / 0.79
     - 0.36 / 0.42
     - output inverter
     - 0.758 / 0.810
     - 0.812 / 1.017
     - 0.748 / 0.900
     - fails
   * - 0.36 / 0.46
     - 0.36 / 0.79
     - loop inverter
     - 0.842 / 0.793
     - 0.920 / 1.000
     - 0.793 / 0.933
     - chosen, no margin

A grid of 216 sizings (main strip nfet 0.36, 0.42, 0.47 and 0.52 um, main
strip pfet 0.42, 0.55 and 0.79 um, short strip nfet 0.36, 0.42 and 0.52 um,
short strip pfet 0.42, 0.6 and 0.79 um, either inverter on the short strip)
was screened at ss_125C_1v60 with the same searches on dlxtn_1 alone. Main
strip pfets between 0.44 and 0.50 um, short strip nfets of 0.38 and 0.40 um
and short strip pfets of 0.45 and 0.50 um with the output inverter on the
short strip were tried next to the best of them. The window at ss_125C_1v60
was 15.0 ps at best. A slow clock inverter (short strip nfet 0.36 um) and
narrow main strip fingers help, because they delay the feedback pfets and keep
the load on l small. A main strip pfet below 0.46 um makes the clock-to-Q at
ss_125C_1v60 longer without shortening the window.

Note that these are schematic-level figures. Neither the CDL nor the kit's
SPICE netlist carries diffusion areas or wiring capacitance. The figures of
the extracted cell are under "After extraction" below.

Layout
------

The cell is 13 sites wide, 5.98 x 2.38 um, with one row of 11 gate slots at a
pitch of 0.48 um. From the left, the main strip of shared diffusion holds the
input inverter, both clocked inverters and the loop inverter in slots 0 to 7.
Slot 8 is empty, and the short strip holds the clock inverter and the output
inverter in slots 9 and 10. The layout module is
monopitch/layout/cells/dlxtn_1.py, which draws the plan of
monopitch/layout/cells/dlxtp_1.py with its own clock nets.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 50

   * - slot
     - gate
     - strips crossed
     - devices
   * - 0
     - D
     - n and p
     - input inverter
   * - 1
     - g
     - n
     - clock nfet of the clocked input inverter
   * - 2
     - GATE_N
     - p
     - clock pfet of the clocked input inverter
   * - 3
     - db
     - n and p
     - data devices of the clocked input inverter
   * - 4
     - l
     - n and p
     - data devices of the clocked feedback inverter
   * - 5
     - GATE_N
     - n
     - clock nfet of the clocked feedback inverter
   * - 6
     - g
     - p
     - clock pfet of the clocked feedback inverter
   * - 7
     - s
     - n and p
     - loop inverter
   * - 8
     - empty
     -
     - break between the strips
   * - 9
     - GATE_N
     - n and p
     - clock inverter
   * - 10
     - l
     - n and p
     - output inverter

A clocked inverter takes opposite clock nets on its n and p sides, and the gate
contacts sit in one row between the diffusions, so they cannot be staggered.
Each clock device therefore has a gate of its own that crosses only its own
strip, and the other strip runs past that slot as the series node n1 (slot 2)
or p2 (slot 5) or as a supply (slots 1 and 6). The clock devices sit next to
the supplies and the data devices next to s, so s is one contact between slots
3 and 4 on each strip, shared by the two data devices.

In li1, a wire across the row of gate contacts joins the n and p contacts of db
at the left end of the main strip, of l at its right end and of Q at the right
end of the short strip. A jumper along the band below the p contacts joins the
p contact of s to the gate of the loop inverter at slot 7. The clock nets
GATE_N and g, db, l and the n contact of s are routed by the grid router of
monopitch/layout/rowplan.py on the free met1 tracks and met2, in the order s,
db, l. The gate pads of most nets land on a single met1 track, track 2 for D, s
and g and track 3 for db, because no route order settles when both tracks are
open to every net. GATE_N lands on track 3 where it can and on track 2
otherwise, and l on track 4 where it can and on track 3 otherwise, which leaves
room for Q's met2 column. The clock pads are not joined in li1, for
the reason given on the dlxtp_1 page, section After extraction.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - pin
     - track x (um)
     - li1 under the pin
   * - D
     - 0.69
     - gate contact of the input inverter, widened to the track
   * - GATE_N
     - 4.83
     - gate contact of the clock inverter, widened to the track
   * - Q
     - 5.75
     - crossing of the output inverter's n and p contacts

The pins offer OpenROAD's detailed router the contacts of dlxtp_1 (dlxtp_1
page, section Layout): D is reached on track 1.53, GATE_N through its met1 at
(1.61, 1.19), and Q on tracks 0.51, 0.85 and 1.87. Before this change the
router found no access point for D.

A sign-off run of drc, lvs, pex, lef, abutment, original and logic passes for
the redrawn cell. Its area of 14.232 um2 is within its goal of 15.014 um2.

After extraction
----------------

The latch bench of the spec benches (Spec benches) measures the cell extracted
with resistance and capacitance against the kit's sky130_fd_sc_hd__dlxtn_1,
extracted with resistance and capacitance through signoff/kit.toml. The
figures of the last sign-off run at the three corners are on the page
Specification figures. Each ratio is own over kit, and the limit of each is
1.0. The rework below was measured while the kit's cell was still extracted
with capacitance only, which made the kit faster, so its ratios read higher
than the same cells read now.

The first drawn circuit missed both limits at tt (Design review, section Spec
benches after extraction, finding E4), and the cell was reworked in two rounds.
Every variant in the table was drawn, extracted with ``signoff extract`` and
run in the full bench with ``signoff sim signoff/monopitch.toml dlxtn --corner
CORNER``, the first drawn circuit at tt only. Further widths and route orders
were screened on clock-to-Q at tt only and are not listed.

.. list-table:: Clock-to-Q ratio / window ratio
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - circuit
     - main strip n / p (um)
     - short strip n / p (um)
     - tt_027C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - first drawn, clock devices next to s, loop inverter in the short strip
     - 0.36 / 0.46
     - 0.36 / 0.79
     - 1.189 / 1.252
     - not run
     - not run
   * - round 1, loop inverter in the main strip
     - 0.36 / 0.79
     - 0.36 / 0.55
     - 0.829 / 0.870
     - 0.958 / 1.018
     - 0.785 / 0.824
   * - round 2, clock devices at the rails (current)
     - 0.36 / 0.79
     - 0.52 / 0.79
     - 0.782 / 0.649
     - 0.854 / 0.755
     - 0.778 / 0.779

Moving the loop inverter into the main strip cut the wiring of l from 2.93 to
2.00 fF and that of s from 2.57 to 1.67 fF, but the window still missed the
limit at ss by 1.8 %. With the clock devices at the rails, as in dlxtp_1, s is
one contact, and dlxtn_1 meets both limits at all three corners. Its worst
ratios are 0.854 for clock-to-Q (ss) and 0.779 for the window (ff).
