fa_1
====

fa_1 is a full adder. It adds A, B and the carry in CIN, and it gives SUM = A
xor B xor CIN and the carry out COUT, the majority of the three inputs. It
takes the place of the kit's sky130_fd_sc_hd__fa_1 at the ends of the hybrid
arrangement, in 18 sites (19.706 um2) against its area goal of 20.019 um2.
Extracted, its carry stage is slower than the kit's at every corner (see
"After extraction").

Circuit
-------

The schematic is the CDL in schematics/fa_1.cdl. It is a 28-transistor mirror
adder, with every device one finger 0.15 um long.

.. list-table::
   :header-rows: 1
   :widths: 22 40 10 10 10

   * - group
     - function
     - devices
     - nfet (um)
     - pfet (um)
   * - carry gate
     - COUTB = not (A B + CIN (A + B))
     - 10
     - 0.52
     - 0.65
   * - carry inverter
     - COUT = not COUTB
     - 2
     - 0.42
     - 0.79
   * - sum gate
     - SUMB = not (A B CIN + COUTB (A + B + CIN))
     - 14
     - 0.36
     - 0.42
   * - sum inverter
     - SUM = not SUMB
     - 2
     - 0.52
     - 0.79

The 0.36 um nfets of the sum gate are sky130_fd_pr__special_nfet_01v8, as
Magic extracts fingers under 0.42 um, and the other nfets are
sky130_fd_pr__nfet_01v8. Every pfet is sky130_fd_pr__pfet_01v8_hvt. The sum
gate has the narrowest fingers to take load off CIN and COUTB, and the carry
gate's pfets and the carry inverter's nfet are narrowed to speed the rising
carry at the cost of the falling one (see "After extraction").

Ports
-----

The port order is that of the CDL's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - A
     - input
     - operand A
   * - B
     - input
     - operand B
   * - CIN
     - input
     - carry in
   * - COUT
     - output
     - carry out
   * - SUM
     - output
     - sum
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

Layout
------

The cell is 18 sites wide, 8.28 x 2.38 um, and is drawn by
monopitch/layout/cells/fa_1.py. From the left, one strip of shared diffusion
holds the carry inverter and the carry gate, and a second strip holds the sum
gate and the sum inverter. Each input drives gates in both strips, so A, B and
CIN run across the cell on met1 lanes, and those lanes are part of their pins.

.. list-table::
   :header-rows: 1
   :widths: 14 20 50

   * - pin
     - position (um)
     - shape
   * - A
     - met1 track at y = 0.85, vertical track at x = 7.13
     - met1 lane, and li1 under the landing of the sA gate contact
       (y = 0.78 to 1.195)
   * - B
     - met1 track at y = 1.19, vertical track at x = 3.45
     - met1 lane, and li1 under the landing of the pB gate contact
       (y = 0.865 to 1.275)
   * - CIN
     - met1 track at y = 1.53, vertical track at x = 6.67
     - met1 lane, and a li1 foot on the lowest met1 track
   * - COUT
     - vertical track at x = 0.23
     - full-height li1 at the left edge
   * - SUM
     - vertical track at x = 8.05
     - full-height li1 at the right edge

A vertical met2 wire on the COUT or CIN track reaches the pin in both
orientations, so the bit-0 fa_1 of the hybrid stack reaches the stage above
on its FS row. The two pins are not on one track, so the stack generator must
offset fa_1 against dbfa_1, whose CIN and COUT share the track at 8.97 um
(Design review, section First review, finding 14).

Every signal pin holds li1 over a vertical track where a router can land an
mcon, and the LEF writer refuses a cell in which it does not (Design review,
section Review of the changed plan, finding C4). The gate pads of A and B stay
on their gates, most of them at exactly the poly.2 spacing from their
neighbours. The met1 landing of one gate contact of each input is moved onto a
track instead, and the li1 of the contact is widened to reach it. The landing of the sA
contact moves 0.045 um left to the track at 7.13 um, and that of the pB contact
moves 0.28 um right to the track at 3.45 um. The li1 on the track under each
moved landing is part of the pin, so an mcon that a router places there can
coincide with the cell's own. The first contacts, cA and cB, are not used,
because a landing on the track beside them would come closer than met1.2 to
the landing of B at cB, or closer than li.3 to the COUTB column.

``signoff run signoff/monopitch.toml`` finds no violation in drc and abutment
for the cell in CI, and lvs finds its port order equal to the LEF's.

After extraction
----------------

The fa bench of the spec benches (Spec benches) measures the second of three
chained fa_1, extracted with resistance and capacitance, against a stage of a
chain of the kit's fa_1, extracted with resistance and capacitance through
signoff/kit.toml. The figures of the last sign-off run are on the page
Specification figures. The ratio fa_stage is own over kit for the worse edge,
and its limit is 1.0. The rework below was measured while the kit's fa_1 was
still extracted with capacitance only, which made the kit faster.

As first drawn, with every nfet 0.52 um and every pfet 0.79 um, fa_1's rising
carry took 255.4 ps against the kit's 194.1 ps at tt, and its falling carry
331.0 ps against 378.6 ps (Design review, section Spec benches after
extraction, finding E2). The cell was resized within its 18 sites. Every
attempt in the table was drawn, extracted with ``signoff extract`` and run with
``signoff sim signoff/monopitch.toml fa --corner CORNER``. Widths are in um,
and each cell holds the rising and falling stage delay in ps over the rising
and falling ratio.

.. list-table:: fa_1 stage after extraction
   :header-rows: 1
   :widths: 4 36 20 20 20

   * - #
     - change
     - tt_027C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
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
       fingers (current)
     - 225.0 / 349.5, 1.159 / 0.923
     - 345.8 / 540.7, 1.065 / 0.839
     - 163.2 / 246.0, 1.179 / 0.974

The current cell reads 1.159, 1.065 and 1.179 at tt, ss and ff, so fa_stage is
still missed at every corner. A narrower carry nfet or a narrower carry
inverter pfet slowed the rising carry further. Note that the narrower sum gate
of 4b slows fa_1's sum, which no row measures. The rest of the gap lies in the
carry inverter's 0.79 um pfet against the kit's 1.0 um, the resistance of VPWR
and the coupling of the CIN and COUTB lanes, which need a new routing of the
cell.

The li1 pins of A and B slowed the rising carry by 0.1 to 0.2 ps (225.01 to
225.14 ps at tt). Against the kit extracted with resistance, fa_stage moved
from 1.046, 0.992 and 1.046 to 1.047, 0.993 and 1.047 at tt, ss and ff.
