fill_1
======

fill_1 fills one site of a row, 0.46 x 2.38 um (1.095 um2). It holds the rails,
the n-well, the implants, hvtp and the areaid.sc marker of the row template and
no device, so a gap filled with fill_1 and fill_2 carries the rails, wells and
implant bands of its row without a break. The kit's fill cells also carry
implants and hvtp.

Ports
-----

fill_1 has the four supply ports of every cell and no signal port. The port
order is that of the CDL's .subckt line, schematics/fill_1.cdl, which holds no
device.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - VGND
     - inout
     - ground rail
   * - VNB
     - inout
     - substrate
   * - VPB
     - inout
     - n-well
   * - VPWR
     - inout
     - supply rail

The LEF writer gives the cell CLASS CORE SPACER. The model in verilog/fill_1.v
has no logic. Like the tap, the cell is extracted with capacitance only in the
sign-off configuration, because Magic's resistance extraction needs a
transistor.

Layout
------

The cell is drawn by monopitch/layout/cells/fill_1.py with the row template
alone. It has one mcon per site under each rail, as every cell has.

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
     - 0 devices and 4 ports match, port order as the LEF's
   * - pex
     - 0.318 fF of wiring, capacitance only
   * - lef
     - size 0.46 by 2.38 um, 4 pins, no metal outside a PIN or OBS
   * - original
     - not compared, because the cell holds no device
   * - logic
     - nothing to simulate, because the cell has no output
