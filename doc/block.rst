32-bit slice stack
==================

The slice stack is the library's main job: a 32-bit latched adder whose cells
are tiled by the generator ``monopitch.block`` and routed by OpenROAD. Every bit
sits in its own row, so the carry climbs the stack from one adder to the next
with short jumpers, and the operand and result latches of a bit sit beside its
adder.

Function
--------

The block implements rtl/adder32.v. It has two operand banks (A and B) and a
33-bit result bank, each behind its own clock gate with its own enable.

.. list-table::
   :header-rows: 1
   :widths: 15 10 60

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Clock. The operand banks are transparent while CLK is high, the result bank while CLK is low.
   * - EN_A, EN_B
     - input
     - Enable of the A and B operand banks, latched while CLK is low.
   * - EN_SUM
     - input
     - Enable of the result bank, latched while CLK is high.
   * - A[31:0], B[31:0]
     - input
     - Operands.
   * - SUM[31:0], COUT
     - output
     - Latched sum and carry out. The carry into bit 0 is zero.

A new A can therefore be added to a held B, and the result can be held while
new operands are loaded.

The operand banks close when their gated clocks (gclk_a and gclk_b) fall, later
than CLK falls at the pin by the clock gate's delay into the bank, and an A or B
that changes before then is taken into the sum. Change A and B after CLK rises.

Cells and rows
--------------

The generator maps the RTL onto the library's cells:

.. list-table::
   :header-rows: 1
   :widths: 25 15 50

   * - Part
     - Cell
     - Connection
   * - A and B operand latches
     - dlxtp_1
     - D from the port, GATE from icg_a or icg_b
   * - adder
     - dbfa_1 or fa_1
     - operands from the latches, CIN from the stage below, COUT to the stage above
   * - result latches, 33
     - dlxtn_1
     - GATE_N from result_inv
   * - clock gates icg_a and icg_b
     - icg_1
     - CLK from the port, GATE from EN_A or EN_B
   * - result clock
     - inv_1, icg_1, inv_1
     - CLK through clock_inv into icg_sum (GATE from EN_SUM), and its GCLK through result_inv to every GATE_N
   * - carry in
     - tie
     - LO drives CIN of bit 0

Rows alternate N and FS from the bottom. Each bit row holds, from left to right,
a tap, the A and B operand latches, a 28-site adder slot, a tap, the result
latch and a tap, 70 sites in all. The adder slot holds one half of a dbfa_1, or
an fa_1 with 10 sites of fill. A third tap is placed between the adder and the
result latch, because with taps at the row's ends only, the middle of the row
would lie 15.41 um from the nearer tap, over the template's 15 um.

A dbfa_1 spans two rows, with its lower half (bit 0 of the pair) on an N row.
Two arrangements are built:

.. list-table::
   :header-rows: 1
   :widths: 15 40 20 15

   * - Arrangement
     - Adders
     - Clock rows under bit 0
     - Rows
   * - hybrid
     - fa_1 at bits 0 and 31, fifteen dbfa_1 on bit pairs 1 and 2 up to 29 and 30
     - one
     - 34
   * - sixteen
     - sixteen dbfa_1 on bit pairs 0 and 1 up to 30 and 31
     - two
     - 35

The number of clock rows sets the orientation of bit 0's row, so it is odd for
the hybrid and even for sixteen. The 33rd result latch (COUT) sits in a top row
above bit 31. The generator refuses, and writes nothing, for an unknown
arrangement or cell, a cell width off the site grid, clock cells that do not fit
their rows, a dbfa_1 lower half on an FS row, or a cell further than 15 um from
a tap.

The block's pins are placed by the generator too. A[i] and B[i] are on met3 at
the left edge in the row of bit i, SUM[i] on met3 at the right edge, COUT at the
right edge of the top row, and CLK and the enables on met2 at the bottom edge.

Building
--------

``make`` generates, routes and streams both arrangements into build/block/:

.. list-table::
   :header-rows: 1
   :widths: 40 50

   * - Step
     - Command
   * - netlist and placed DEF
     - ``python -m monopitch.block --arrangement hybrid``
   * - power grid and routing
     - ``BLOCK=build/block/hybrid openroad -no_init -exit flow/route.tcl``
   * - GDS
     - ``python -m monopitch.block.stream build/block/hybrid/routed.def --lef ... --gds ... --out ...``

flow/route.tcl reads the sky130hd platform's technology LEF, the site LEF, the
cells' LEF and the generator's DEF, checks the placement, builds the power grid
on the met1 rails with met4 straps (1.6 um wide at a 13.8 um pitch), routes the
signals on met1 to met4 with global_route and detailed_route, checks the
placement again and writes the routed DEF and ODB. It fails on any violation
that detailed_route leaves. The stream step reads the routed DEF with KLayout,
puts each cell's own GDS in place of its abstract with the kit's layer map
(sky130A.map), and refuses a block in which any cell has no layout.

The routed hybrid block, drawn by ``make block-picture`` from its routed GDS
with KLayout (wells, diffusion, poly, li1, met1 to met4 and their vias), has the
operand pins on the left, the sum pins on the right and the clock pins below:

.. image:: block_hybrid.png
   :width: 240

``make block-report RUN="..."`` writes the figures of both routed blocks from
OpenROAD's routing log and the routed DEF. The core is the rows' area, and the
die adds the margins that hold the pins.

.. include:: block_figures.rst

In the CI run at 64cdf58, on two cores of an 8-core machine that other runs
shared, generation took under 0.1 s, routing 242 s (hybrid) and 234 s
(sixteen) with two threads, and streaming 0.1 s each. Both blocks end
detailed_route with no violation, and check_placement passes before and after
routing. signoff's ``routed`` check passes on the hybrid block, and on the
sixteen-stage block every item passes but the one that asks for fa_1, which that
arrangement does not hold (signoff/pending, ``monopitch-sixteen:routed:uses/fa_1``).

The router never sees a cell's own contacts, because the LEF carries no cut
layer. Where a signal pin's li1 holds a contact of the cell, that contact sits
on the pin's vertical track and the pin's LEF PORT offers only its square in
li1, so the router's contact lands on it exactly (Design review, section Review
of the pin contact rule). The LEF writer refuses an abstract that would let the
router put an mcon or via1 nearer than the cut spacing to one of the cell's own.

``make test`` runs the block's Icarus testbench on both arrangements
(``make icarus-block ARRANGEMENT=hybrid``), then signoff, whose ``routed`` check
judges the hybrid block's DRC and LVS, and a second run
``signoff run signoff/monopitch.toml -D arrangement=sixteen --only routed``.

Testbench
---------

tb/adder32_tb.v runs the generated netlist with the cells' Verilog models
against rtl/adder32.v and against the sum that it works out itself, and compares
SUM and COUT 0.5 ns before every clock edge. It runs directed carry chains,
each enable changed in both clock phases and near both edges (1, 2.5 and 4 ns
after an edge in a 10 ns period), A loaded while B is held and the reverse, and
2,000 operand pairs from a fixed seed. tb/run_block_bench.py demands the closing
line ``2716 cycles compared, 0 mismatches``.

A planted fault checks the bench at block level. tests/faults/latch_phase_inverted_block.patch
feeds the A bank's clock gate the inverted clock in the generator, so the A
latches are transparent while CLK is low. signoff's ``faults`` check applies it
to a copy and demands that ``make icarus-block ARRANGEMENT=hybrid`` fails with
mismatches. Applied by hand, 2,710 of the 2,716 cycles mismatched.

Result clock
------------

The result bank closes on the rising CLK that opens the operand banks, so the
fastest operand-to-SUM path races the closing of the result latches. Their 33
GATE_N pins load the result clock with about 5.5 fF each, so four inv_1 in
parallel drive it, placed under the result latches' column. In the design
review's probe at ff_n40C_1v95 (Review of the slice stack, finding S1), a single
inv_1 let the result latch of bit 0 lose its value, and a driver of four times
its width kept it with the closing 300 ps late. The race simulation on the
routed parasitics at the three signoff corners is not built yet.
