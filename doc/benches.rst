Spec benches
============

Each row of the specification is measured by a bench that ``signoff run``
starts once per corner on the extracted cells. A bench is a Python module of
monopitch/study that writes ngspice decks into the run folder that signoff
gives it, runs them, measures the waveforms and prints its figures as
``name = value`` lines. The library's cell comes from the netlist that signoff
extracts for the run, with resistance and capacitance. The kit's figures come
from a committed fixture (see Kit figures below), measured on the kit's cells
as ``make`` extracts them through signoff/kit.toml, also with resistance and
capacitance.

Every deck includes the corner's model files, sets ``.option gmin=1e-15`` and
solves with KLU in one ngspice thread. Inputs are straight ramps of 100 ps
from rail to rail, outputs carry 5 fF, delays are taken at half supply and
slews from 20 to 80 %. To run one bench at one corner and print what it
prints, type::

    signoff sim signoff/monopitch.toml dlxtp --corner ss_125C_1v60

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Bench
     - Module
     - What it measures
   * - carry
     - ``monopitch.study.carry dbfa_1``
     - Three chained dbfa_1 against six chained sky130_fd_sc_hd__fa_1, all
       in propagate, each chain in a transient of its own with the same
       carry-in ramp rising and then falling. The stage is CIN to COUT of
       the second dbfa_1 against CIN of the third to COUT of the fourth kit
       fa_1. ``stage_ratio`` is the greater of the
       rising and falling ratios. ``leakage_ratio`` is the mean supply
       current over the 32 input states against two chained kit fa_1 on the
       same operands.
   * - fa
     - ``monopitch.study.carry fa_1``
     - Three chained fa_1 (the second measured) against the third stage of
       the same six-stage kit chain, with the same rule.
   * - dlxtp, dlxtn
     - ``monopitch.study.latch CELL``
     - Clock-to-Q from the opening edge with D settled, both Q edges. Setup
       and hold of each D edge against the closing edge, by a joint
       bisection of 14 steps between -1,024 and 1,024 ps (0.125 ps), all
       four searches of one latch in the same transients. ``window_ratio`` compares setup plus
       hold of the worse D edge. ``stored_at_max_load`` applies the setup
       found at 5 fF with 160 fF on Q (doc/characterisation.rst).
   * - icg
     - ``monopitch.study.icg``
     - CLK-to-GCLK of both edges against sky130_fd_sc_hd__dlclkp_1. The hold
       of each GATE edge of both cells, by bisection. The glitch sweeps place
       the GATE edge at 16 points from the later of the kit's hold and the
       CLK rise up to the CLK fall, and report the widest GCLK excursion over
       the CLK 20 to 80 % time.

Setup is the latest D arrival before the closing edge at which D-to-Q is at
most 10 % longer than with D well inside the open phase and Q settles to the
new value. Hold is signed: it is the earliest D change, on either side of the
closing edge, after which Q stays within 10 % of the supply of the old value
until the end of the run. A negative hold means that D may change before the
latch closes.

A bench fails, and so does its row, when ngspice reports an error, a run stops
short, a wave or crossing is missing, or a search's bounds do not bracket. It
never prints a zero in place of a figure that it could not measure.

Kit figures
-----------

The kit's side of every bench depends only on the kit's extracted netlist,
the corner's model header and the kit's decks, so it is measured once and
committed in benches/kit_figures.toml. To measure it again at the three
corners after a change to any of these, type::

    make kit-figures

This extracts the kit's cells through signoff/kit.toml and runs the kit's
side of the carry, dlxtp, dlxtn and icg benches with one worker per core. It
takes about 5 minutes on eight cores, most of it in the latch searches.

The fixture names its generator, and each entry holds SHA-256 digests of its
inputs. A bench compares them at every corner before it prints a figure, and
it fails at a corner where any digest differs, naming the input that changed:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Digest
     - Covers
   * - netlist
     - each kit cell's netlist in build/extracted, byte for byte
   * - header
     - the lines of the corner's model header that signoff hands the bench,
       with blanks folded and numbers read as numbers (``.temp 27`` and
       ``.temp 27.0`` agree), and the content of every file that the header
       reaches through nested ``.include`` and ``.lib`` lines, with the PDK
       root named by a token so that the fixture holds on another machine
   * - deck
     - the kit's decks without their include lines (every deck that does not
       depend on a search's outcome, the first deck of each search, and the
       search's bounds and step count), the .spiceinit lines that the runner
       writes, and the ngspice version

No digest covers the measures themselves (the setup rule, the rail limits,
the crossing thresholds), which are Python code, so run ``make kit-figures``
after changing them. ``make kit-figures`` measures with the header that
``monopitch.study.spice.header`` writes, which holds the same lines as
signoff's (tests/test_study_spice.py). If signoff/monopitch.toml gains
``spice.options``, corner ``params`` or ``spice.include``, signoff's header
differs from it, and every bench then fails on the header digest until that
function writes the same lines. ``make kit-figures`` starts each run in an
empty folder and refuses a deck that it did not run as its digest describes.
A unit test (tests/test_kit_figures.py) compares the fixture's digests with
the checkout, and the carry second method below compares its kit stage
delays at tt with a deck of its own. Every reader of a kit netlist refuses
one that holds no resistor, because a kit cell extracted through another
configuration comes out with capacitance alone.

Before the kit's side left the benches, the own and kit cells shared their
transients, and ngspice's time step follows every node of a run. Between the
CI run at commit 006530a and a ``signoff run`` at commit f1b5657, 18 of the
180 own figures moved: delays by at most 0.05 ps, leakage by less than
0.01 %, and one search by one step where its bisection then took the other
side (dlxtn_1's setup of a falling D at ff, from 94.375 to 94.5 ps).

Second methods
--------------

Each kind of figure is compared once at tt_027C_1v80 with a method written
apart from the bench. These tests run in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Second method
     - Test
   * - carry and fa stage delays
     - a deck written apart, with ``.meas`` and other source timing, both
       edges within 2 %, for the bench's own chains and for the kit stages
       in benches/kit_figures.toml
     - tests/test_carry.py
   * - leakage
     - the sum of the currents of the devices that have terminals on both
       sides of half supply, from an operating point with a 0 V source on
       each device terminal, for two input states
     - tests/test_carry.py
   * - latch setup and hold
     - D swept at a fixed 0.5 ps step around the bisected setup of
       dlxtp_1's rising D and the bisected hold of its falling D, each in
       one transient
     - tests/test_latch.py
   * - icg_1 hold
     - GATE swept at a fixed 1 ps step around the bisected hold of a
       falling GATE in one transient
     - tests/test_icg.py
   * - corner header of the tests
     - the .param and .include lines of the corner's section of the kit's
       sky130.lib.spice, at each corner
     - tests/test_study_spice.py
   * - glitch width
     - a hand count of a stored GCLK runt, and the bench's measure on a
       fresh run of the same stimulus
     - tests/test_icg.py
   * - leakage at gmin 1e-15
     - the same state at gmin 1e-18, within 1 %
     - tests/test_gmin.py

