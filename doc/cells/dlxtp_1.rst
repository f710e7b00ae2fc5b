dlxtp_1
=======

dlxtp_1 is a static latch, transparent while GATE is high. While it is open Q
follows D, and while it is shut Q holds the value D had when GATE went
low. It takes the place of the kit's sky130_fd_sc_hd__dlxtp_1 in 14.232 um2, against
15.014 um2 for the kit's cell.

Circuit
-------

The schematic is the CDL in schematics/dlxtp_1.cdl. It has 16 transistors, all
0.15 um long and each one finger. D passes an input inverter (db) and a clocked
inverter into the storage node s. A loop inverter on s drives both the clocked
feedback inverter and the output inverter, and the output inverter drives Q.
Q is therefore outside the storage loop, so a load or a spike on Q cannot
overwrite s, and Q has the polarity of D. One clock inverter gives the clock
phase that the pin does not carry.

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
     - 0.42
     - 0.79
   * - input inverter
     - db = not D
     - 2
     - 0.42
     - 0.55
   * - clocked input inverter
     - drives s = not db while open
     - 4
     - 0.42
     - 0.55
   * - clocked feedback inverter
     - holds s from l while shut
     - 4
     - 0.42
     - 0.55
   * - loop inverter
     - l = not s
     - 2
     - 0.42
     - 0.55
   * - output inverter
     - Q = not l
     - 2
     - 0.42
     - 0.79

In both clocked inverters the data device sits at the rail and the clock
device at s. GATE itself drives the clocked input inverter's nfet and the feedback inverter's pfet, and the clock inverter's output gn drives the other two clock devices.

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

The widths in schematics/dlxtp_1.cdl were chosen by comparing the latch with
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
output of a failed run is kept in the .part file.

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
SPICE netlist carries diffusion areas or wiring capacitance, and the windows
of a few picoseconds must be checked again on the extracted cell.

Layout
------

The cell is 13 sites wide, 5.98 x 2.38 um. From the left, one strip of shared
diffusion holds the input inverter, both clocked inverters and the loop inverter, and after a break of one gate pitch a second strip holds the clock inverter and the output inverter. The layout module is monopitch/layout/cells/dlxtp_1.py,
which dlxtp_1 and dlxtn_1 share with their own clock nets and widths.

Each clocked inverter takes one clock phase on its n side and the other on its
p side, and the gate contacts sit in one row between the diffusions, so they
cannot be staggered. The clock device of each side therefore has a gate of its
own that crosses only its own diffusion, while the other side's diffusion runs
past it as a plain source or drain. The two gates of the phase that is high
while the latch is open sit side by side and are joined in li1 in the row of
gate contacts. The two gates of the other phase are joined in li1 below the p
contacts. The remaining nets are routed by the grid router of
monopitch/layout/rowplan.py on the free met1 tracks and met2.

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

``signoff run signoff/monopitch.toml`` finds no violation in drc, abutment,
lvs, lef, original and logic for the cell, and measures 14.232 um2 and
9.46 fF of wiring. The area is within its goal of 15.014 um2.
