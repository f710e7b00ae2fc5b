inv_1
=====

inv_1 is an inverter, Y = not A. It drives the clock of the result bank in the
32-bit block. The cell is 3 sites wide, 1.38 x 2.38 um, which is 3.284 um2
against its area goal of 3.754 um2, the area of the kit's
sky130_fd_sc_hd__inv_1.

Circuit
-------

The schematic is the CDL in schematics/inv_1.cdl. It has two transistors, each
one finger 0.15 um long.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - device
     - model
     - W (um)
     - L (um)
   * - MN0
     - sky130_fd_pr__nfet_01v8
     - 0.52
     - 0.15
   * - MP0
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.79
     - 0.15

Both fingers are the widest that the row allows in one finger. The kit's inv_1
has 0.65 and 1.00 um in a 2.72 um row, so inv_1 has about the kit's ratio of p
to n width at about 0.8 times its widths. No Liberty is written yet, so the
delays of inv_1 are not measured.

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
     - data in
   * - Y
     - output
     - inverted A
   * - VGND
     - inout
     - ground
   * - VNB
     - inout
     - body of the nfet
   * - VPB
     - inout
     - body of the pfet (n-well)
   * - VPWR
     - inout
     - supply

The functional model in verilog/inv_1.v gives Y = !A.

Layout
------

The cell is drawn by monopitch/layout/cells/inv_1.py with the row plan of
monopitch/layout/rowplan.py. The gate and its contact sit on the middle
vertical track at x = 0.69 um. Both sources are tied to their rails in li1 on
the left of the gate, and both drains are joined in li1 across the row of gate
contacts at x = 1.05 um and widened over the right track. Each diffusion keeps
0.35 um from both sides of the cell. inv_1 has no met1 apart from the rails,
so all five free met1 tracks pass over it.

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 40

   * - pin
     - track x (um)
     - li1 y (um)
     - met1 tracks that land on it
   * - A
     - 0.69
     - 0.765 to 1.615
     - 0.85, 1.19 and 1.53
   * - Y
     - 1.15
     - 0.265 to 2.115
     - 0.51, 0.85, 1.19, 1.53 and 1.87

A's li1 stops 0.17 um (li.3) short of the supply contacts at x = 0.475 um,
which rise from the rails to the contact rows.

Sign-off
--------

The results below are from ``signoff run signoff/monopitch.toml --only
drc,abutment,lvs,pex,lef,original,goals,rebuilt`` at commit b2ccd19, after
``make extract``, and from ``signoff run signoff/monopitch.toml --only logic``
on the cell sources of commit 6f4793c, which b2ccd19 leaves unchanged.

.. list-table::
   :header-rows: 1
   :widths: 16 70

   * - check
     - result
   * - drc
     - no violation, Magic's full rules and the KLayout deck
   * - abutment
     - no violation in rows of 2.38 um, the cell beside itself and a sample of the others
   * - lvs
     - 2 devices and 6 ports match, port order as the LEF's
   * - pex
     - 1.308 fF and 10 resistors of wiring
   * - lef
     - size 1.38 by 2.38 um, 6 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - Y agrees with the model in 24 steps at each of the three corners
   * - goals
     - inv_1.area_um2 = 3.2844, at most 3.7536
