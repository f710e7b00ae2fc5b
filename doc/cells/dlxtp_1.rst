dlxtp_1
=======

dlxtp_1 is a static latch, transparent while GATE is high. While it is open Q
follows D, and while it is shut Q holds the value D had when GATE went low. It
takes the place of the kit's sky130_fd_sc_hd__dlxtp_1 in 14.232 um2, against
15.014 um2 for the kit's cell. Extracted, it meets the window limit at tt and
ff, but its clock-to-Q is longer than the kit's at every corner (see "After
extraction").

Circuit
-------

The schematic is the CDL in schematics/dlxtp_1.cdl. It has 16 transistors, all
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
at s, so the two data devices of each side share one contact of s. GATE itself
drives the clocked input inverter's nfet and the feedback inverter's pfet, and
the clock inverter's output gn drives the other two clock devices. The 0.36 um
nfets are sky130_fd_pr__special_nfet_01v8, as the kit names fingers under 0.42
um, and the other two nfets are sky130_fd_pr__nfet_01v8. Every pfet is
sky130_fd_pr__pfet_01v8_hvt.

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
   * - GATE
     - input
     - clock, the latch is transparent while it is high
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

The functional model in verilog/dlxtp_1.v is a level-sensitive latch.

Schematic probe
---------------

The figures in this section belong to the first drawn circuit (clock devices
next to s, nfets 0.42 um, pfets 0.55 um in the main strip and 0.79 um in the
short strip) and were measured at schematic level without junction or wiring
capacitance.

The widths of the first drawn circuit were chosen by comparing the latch with
the kit's sky130_fd_sc_hd__dlxtp_1 in the latch probe. You run it with::

    make -C benches/probes -j6 latch_window latch_write

The probe needs ngspice and PDK_ROOT. It writes the CDL's devices as
subcircuit calls into build/probes, builds one deck per latch and corner from
benches/probes/latch_window.sp and benches/probes/latch_write.sp, and runs
each deck in its own ngspice process with one thread. latch_window runs the
six window decks of dlxtp_1 and dlxtn_1 in about three minutes, and
latch_write runs the four write decks in about 15 seconds. The logs are
build/probes/latch_window_dlxtp_1_<corner>.log and
build/probes/latch_write_dlxtp_1_<corner>.log. A run fails if ngspice reports
an error, if a figure is missing or is not a number, if the bounds of a search
do not bracket its edge, or if one of the checks below does not pass. The
output of a failed run is kept in the .part file. The probe reads the current
CDL, so a run today measures the redrawn sizes.

Sizes
~~~~~

Every device is one finger 0.15 um long. The devices lie in a main and a
short diffusion strip per side, and all fingers of one strip have one width.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 50

   * - strip
     - nfet (um)
     - pfet (um)
     - devices
   * - main
     - 0.42
     - 0.55
     - input inverter, clocked input inverter, clocked feedback inverter,
       loop inverter
   * - short
     - 0.42
     - 0.79
     - clock inverter, output inverter

Method
~~~~~~

Each window deck holds dlxtp_1 and the kit's latch on one GATE source, each
with a D source of its own, and both latches are measured by the same code.
Every ramp runs from rail to rail in 100 ps, Q carries 5 fF, and every delay
is taken between half-supply crossings. The figures are defined as follows:

- Clock-to-Q is taken from GATE rising to Q, with D changed 0.6 ns before
  GATE rises while the latch is shut.
- Setup is the latest D change before GATE falls at which D-to-Q is at most
  10 % longer than with D changed 1.6 ns before GATE falls, and at which Q
  keeps the new value after closing.
- Hold is the earliest D change after GATE falls, negative when D changes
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
     - dlxtp_1 Q rise
     - dlxtp_1 Q fall
     - kit Q rise
     - kit Q fall
     - ratio
   * - tt_027C_1v80
     - 227.1
     - 158.6
     - 239.0
     - 186.4
     - 0.950
   * - ss_125C_1v60
     - 347.1
     - 252.1
     - 368.1
     - 302.1
     - 0.943
   * - ff_n40C_1v95
     - 159.4
     - 109.3
     - 172.7
     - 133.2
     - 0.923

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
     - dlxtp_1 setup
     - dlxtp_1 hold
     - dlxtp_1 window
     - kit setup
     - kit hold
     - kit window
     - ratio
   * - tt_027C_1v80
     - rise
     - 132.125
     - -125.625
     - 6.5
     - 140.25
     - -133.875
     - 6.375
     - 0.839
   * -
     - fall
     - 134.5
     - -129.75
     - 4.75
     - 40.75
     - -33.0
     - 7.75
     -
   * - ss_125C_1v60
     - rise
     - 220.125
     - -204.125
     - 16.0
     - 226.25
     - -212.5
     - 13.75
     - 0.877
   * -
     - fall
     - 200.5
     - -190.5
     - 10.0
     - 87.875
     - -69.625
     - 18.25
     -
   * - ff_n40C_1v95
     - rise
     - 84.75
     - -81.625
     - 3.125
     - 93.625
     - -90.125
     - 3.5
     - 0.970
   * -
     - fall
     - 103.0
     - -99.0
     - 4.0
     - 24.875
     - -20.75
     - 4.125
     -

Both ratios are below 1.0 at every corner. The margin of the window at
ff_n40C_1v95 is small, because the falling D edge of dlxtp_1 needs 4.0 ps
against the kit's 4.125 ps, which is one step of the bisection. A copy of the
deck run outside the project with a 0.25 ps time step in place of 1 ps read
3.875 ps against 4.125 ps at that corner.
dlxtp_1 catches D earlier than the kit's latch on the falling D edge, so its
setup is longer and its hold more negative, while the window is shorter.

With D changed at the setup found with 5 fF, dlxtp_1 still stores the new
value with 50 fF on Q at every corner, on both D edges. The storage node s and
Q both end within 10 % of the new level.

.. list-table:: Write and hold at ss_125C_1v60 and ff_n40C_1v95
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - ss_125C_1v60
     - ff_n40C_1v95
   * - GATE rising to s at half supply, writing 1 over 0 (ps)
     - 162.0
     - 74.9
   * - GATE rising to s at half supply, writing 0 over 1 (ps)
     - 56.7
     - 24.3
   * - Q at the new level after both writes
     - yes
     - yes
   * - largest drift of s while holding 0 / 1 (mV)
     - 3.4 / 9.1
     - 3.0 / 2.4
   * - largest drift of Q while holding 0 / 1 (mV)
     - 0.06 / 0.07
     - 0.03 / 0.01
   * - s and Q within 10 % of the rail
     - yes
     - yes

In the write deck the latch holds the opposite value when GATE rises. The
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
     - 0.912 / 0.887
     - 0.871 / 0.781
     - 0.921 / 1.121
     - fails
   * - 0.52 / 0.79
     - 0.42 / 0.42
     - loop inverter
     - 0.876 / 1.048
     - 0.859 / 1.103
     - 0.882 / 1.212
     - fails
   * - 0.52 / 0.79
     - 0.42 / 0.42
     - output inverter
     - 1.088 / 0.823
     - 1.090 / 0.726
     - 1.075 / 1.182
     - fails
   * - 0.42 / 0.55
     - 0.52 / 0.79
     - loop inverter
     - 1.066 / 0.742
     - 1.045 / 0.664
     - 1.011 / 1.273
     - fails
   * - 0.42 / 0.55
     - 0.52 / 0.79
     - output inverter
     - 0.945 / 0.855
     - 0.933 / 0.904
     - 0.918 / 0.970
     - passes
   * - 0.42 / 0.55
     - 0.42 / 0.79
     - output inverter
     - 0.950 / 0.839
     - 0.943 / 0.877
     - 0.923 / 0.970
     - chosen

A grid of 216 sizings (main strip nfet 0.36, 0.42, 0.47 and 0.52 um, main
strip pfet 0.42, 0.55 and 0.79 um, short strip nfet 0.36, 0.42 and 0.52 um,
short strip pfet 0.42, 0.6 and 0.79 um, either inverter on the short strip)
was screened at ss_125C_1v60 with the same searches on dlxtp_1 alone, and the
53 sizings with both ratios at most 1.0 were then run at ff_n40C_1v95. Main
strip pfets between 0.45 and 0.65 um were tried next to the best of them. No
sizing with a main strip pfet of 0.55 um or more had a window below 4.0 ps at
ff_n40C_1v95. A main strip pfet of 0.48 um gives 3.875 ps and one of 0.45 um
gives 3.75 ps, but the clock-to-Q at ss_125C_1v60 then reaches 0.99 to 1.03 of
the kit's at 0.48 um and exceeds it at 0.45 um. The chosen sizes keep every
ratio at or below 0.97.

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
monopitch/layout/cells/dlxtp_1.py, whose plan dlxtn_1 shares with its own clock
nets.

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
     - GATE
     - n
     - clock nfet of the clocked input inverter
   * - 2
     - gn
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
     - gn
     - n
     - clock nfet of the clocked feedback inverter
   * - 6
     - GATE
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
     - GATE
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
p contact of s to the gate of the loop inverter at slot 7. The clock nets GATE
and gn, db, l and the n contact of s are routed by the grid router of
monopitch/layout/rowplan.py on the free met1 tracks and met2, in the order
gn, GATE, db. The gate pads of most nets land on a single met1 track, track 2
for D, s and gn and track 3 for db, because no route order settles when both
tracks are open to every net. GATE lands on track 3, or on track 2 beside D's
access contact, and l lands on track 4 where it can and on track 3 otherwise,
which leaves room for Q's met2 column. The clock pads are not joined in li1
(see "After extraction").

.. list-table::
   :header-rows: 1
   :widths: 14 16 50

   * - pin
     - track x (um)
     - li1 under the pin
   * - D
     - 0.69
     - gate contact of the input inverter, widened to the track
   * - GATE
     - 4.83
     - gate contact of the clock inverter, widened to the track
   * - Q
     - 5.75
     - crossing of the output inverter's n and p contacts

Each pin offers OpenROAD's detailed router an mcon on its vertical track
(Template, section Pin access). D's gate contact is stretched in li1 up to
y = 1.615 over the contact at (0.69, 1.53), whose met1 and a wire to the west
are held for D while the cell is routed, and Q holds met2 on its track within
0.5 um of its contact at (5.75, 0.51). D is reached on track 1.53, GATE through
its met1 at (1.15, 0.85), and Q on tracks 0.51, 0.85 and 1.87. Before this
change the router found no access point for D. Of the six route orders tried
that keep these contacts, gn, GATE, db gives the least wiring on GATE, gn and l
together (1.95, 2.07 and 1.90 fF extracted, against 1.98, 2.04 and 2.06 fF
before the change), and the order GATE, db, gn raised the window ratio at tt to
1.099.

A sign-off run of drc, lvs, pex, lef, abutment, original and logic passes for
the redrawn cell. Its area of 14.232 um2 is within its goal of 15.014 um2.

After extraction
----------------

The latch bench of the spec benches (Spec benches) measures the cell extracted
with resistance and capacitance against the kit's sky130_fd_sc_hd__dlxtp_1,
extracted with resistance and capacitance through signoff/kit.toml. The
figures of the last sign-off run at the three corners are on the page
Specification figures. Each ratio is own over kit, and the limit of each is
1.0. The rework below was measured while the kit's cell was still extracted
with capacitance only, which made the kit faster, so its ratios read higher
than the same cells read now.

The first drawn circuit read far over both limits (Design review, section Spec
benches after extraction, finding E4). The schematic probe had none of the
diffusion and wiring capacitance. With the clock devices next to s, one strip
ran past each one-sided clock slot as plain diffusion of s, which gave s three
to four times the kit's diffusion, and s and l each carried about 2 fF of
wiring against the kit's 1 fF. The cell was reworked in two rounds. Every
variant in the table was drawn, extracted with ``signoff extract`` and run in
the full bench with ``signoff sim signoff/monopitch.toml dlxtp --corner
CORNER``. Further widths and route orders were screened on clock-to-Q at tt
only and are not listed.

.. list-table:: Clock-to-Q ratio / window ratio
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - circuit
     - main strip n / p (um)
     - short strip n / p (um)
     - tt_027C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - first drawn, clock devices next to s
     - 0.42 / 0.55
     - 0.42 / 0.79
     - 1.385 / 1.796
     - 1.352 / 1.813
     - 1.355 / 1.689
   * - round 1, wider strips
     - 0.52 / 0.79
     - 0.52 / 0.79
     - 1.218 / 1.704
     - 1.134 / 1.625
     - 1.250 / 1.754
   * - round 2, clock devices at the rails, clock pin pads joined in li1
       (fails drc on a met1 neck of l)
     - 0.36 / 0.79
     - 0.52 / 0.79
     - 1.125 / 1.000
     - 1.113 / 0.943
     - 1.154 / 1.000
   * - round 2, as above with s joined in li1 to the loop inverter (current)
     - 0.36 / 0.79
     - 0.52 / 0.79
     - 1.120 / 0.990
     - 1.106 / 1.016
     - 1.149 / 1.000

The wider strips of round 1 left both ratios above the limit at every corner.
Round 1 also tried D straight into the clocked inverter with Q driven from s,
which read 0.996 for clock-to-Q but 4.5 times the kit's window, because a D
edge near the closing edge then moves Q by more than 10 % of the supply. With
the clock devices at the rails s is one contact, and the window comes down to
the kit's. dlxtp_1 now meets the window limit at tt and ff, misses it at ss by
1.6 % and misses the clock-to-Q limit by 11 to 15 %.

A stage probe at tt on the current widths shows s rising as early as in the
kit's latch (191 against 190 ps after the opening edge). The loss lies in the
loop and output inverters after s, which take 188 ps against the kit's 147 ps.
l carries about 2.1 fF of wiring against the kit's 1.1 fF, and the output pfet
is 0.79 um wide against the kit's 1.0 um. Halving the extracted capacitance of
s and l in the netlist alone, with the layout unchanged, reads a clock-to-Q
ratio of 0.988 at tt, so shorter wiring of l is the next step. The variant that
joined the clock pin's pads in li1 reached the kit's window at ss, but every
route order left a met1 neck 80 nm wide on l, which fails drc. The cell router
checks only the spacing between different nets and cannot see a neck within
one net, so that variant was not kept.

Probe latches
-------------

Before the latches were drawn, the second review of the plan compared two
probe latches (Design review, section Second review, cases 1 and 2). They are
schematic-level netlists of kit devices (sky130_fd_pr__nfet_01v8 of 0.42 to
0.52 um and sky130_fd_pr__pfet_01v8_hvt of 0.42 to 0.79 um, all L = 0.15 um).
Both are transparent while GATE is high and have a clocked input inverter, a
clocked feedback inverter, an output inverter and a local clock inverter.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - latch
     - loop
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

To run the decks latch_q_feedback.sp, latch_split_feedback.sp and
latch_opening_edge.sp and print their figures, type::

    make -C benches/probes

This takes about 90 s on one core and writes the logs to build/probes.

Q in the storage loop
~~~~~~~~~~~~~~~~~~~~~

In the first case D rises, so that Q goes from 0 to 1, with 5 fF or 50 fF on
Q.

.. list-table:: Case 1 at ss_125C_1v60
   :header-rows: 1
   :widths: 52 24 24

   * - figure
     - plan latch
     - changed latch
   * - D-to-Q with D 2 ns before closing, 5 fF
     - 195 ps
     - 205 ps
   * - setup at 5 fF
     - 133 ps
     - 151 ps
   * - capture limit at 5 fF
     - 125 ps
     - 134 ps
   * - D-to-Q with D 2 ns before closing, 50 fF
     - 760 ps
     - 772 ps
   * - setup at 50 fF
     - 588 ps
     - 141 ps
   * - capture limit at 50 fF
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

Because the setup rule keeps the new value stored, a latch that loses data at
the largest load shows a longer setup there (588 ps against 133 ps for the
plan latch, and 141 ps against 151 ps for the changed one). The pass rule is
that the setup measured at 5 fF must still store the new value at the largest
Liberty load. At ss the kit's dlxtp_1 has a clock-to-Q of 368 ps against
183 ps for the changed probe latch, so the extra inverter leaves the
clock-to-Q row far from its limit.

Opening edge and closing edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second case carries 5 fF on Q. GATE stores 0, D rises 1 ns before GATE
opens, GATE is high for 2 ns, and D falls again.

.. list-table:: Case 2 at ss_125C_1v60
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - D falls
     - clock-to-Q, plan latch
     - clock-to-Q, changed latch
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

Window readings
~~~~~~~~~~~~~~~

The review of the changes measured the window of the changed probe latch
against the kit's dlxtp_1 with the decks latch_window_kit.sp and
latch_window_split.sp (``make -C benches/review2``, ss_125C_1v60, one thread,
``.option gmin=1e-15``, 100 ps ramps, 5 fF loads). Both latches keep the old
value with D changing 68 to 212 ps before closing, so a hold searched only
after closing is always 0. The ratio to the kit depends on how hold is read.

.. list-table:: Window of the changed probe latch over the kit's dlxtp_1
   :header-rows: 1
   :widths: 60 20 20

   * - reading of hold
     - rising D
     - falling D
   * - held at 0 or later
     - 0.67
     - 2.08
   * - signed, with the value stored
     - 1.28
     - 1.50
   * - signed, with Q within 10 % of the supply
     - 1.89
     - 1.86

The probe latch fails the window row under every signed reading, so the latch
sizing had to be revisited before dlxtp_1 was drawn (Design review, section
Review of the changes, finding R2).
