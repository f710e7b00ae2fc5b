tie
===

tie gives the constants HI = 1 and LO = 0. The 32-bit block takes its carry
in from it. The cell is 3 sites wide, 1.38 x 2.38 um, which is 3.284 um2
against its area goal of 3.754 um2, the area of the kit's
sky130_fd_sc_hd__conb_1.

Circuit
-------

The schematic is the CDL in schematics/tie.cdl. No gate is tied to a rail. A
pfet drives HI from VPWR with its gate on LO, and an nfet drives LO to VGND
with its gate on HI, so each output holds the other device on.

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 14 22

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source
   * - MN0
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - LO, HI, VGND
   * - MP0
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 0.15
     - HI, LO, VPWR

The outputs drive gates only, so both devices are at the kit's narrowest
finger, which also keeps the junction leakage low. Neither device has a path
from VPWR to VGND, so the cell draws no channel current once it has settled.

LO is driven by the nfet alone, which can only pull it towards VGND, and HI by
the pfet alone, which can only pull it towards VPWR. From a discharged start,
LO stays low while VPWR rises, the pfet turns on and HI follows VPWR, which
holds the nfet on. If HI were low and LO high, both devices would be off, and
the off currents of both devices and the leakage of both drain junctions would
move the outputs towards the state above.

signoff's logic check starts from the DC solution with the supply up, so it
sees only the settled state. Both starts above were run once in a transient
outside the project, on the two devices of the CDL with 1 fF on each output,
the kit's combined models and ``set ngbehavior=hsa``. With both outputs
discharged and VPWR rising from 0 V in 1 us, HI ended at VPWR and LO at VGND
at all three corners. Started with HI low and LO high, the cell reached HI
above 90 % and LO below 10 % of the supply through leakage alone.

The kit's conb_1 ties its outputs to the rails through poly resistors and has
no transistor, so tie differs from it in diffusion, poly and met1, as
signoff's original check confirms.

Ports
-----

The port order is that of the CDL's .subckt line.

.. list-table::
   :header-rows: 1
   :widths: 14 14 60

   * - port
     - direction
     - function
   * - HI
     - output
     - constant 1
   * - LO
     - output
     - constant 0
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

The functional model in verilog/tie.v gives HI = 1'b1 and LO = 1'b0.

Layout
------

The cell is drawn by monopitch/layout/cells/tie.py. The nfet stands at the
left side and the pfet at the right, each diffusion 0.135 um from its side of
the cell. Each gate crosses only its own diffusion, and the gates are 0.43 um
apart, closer than the template's contacted gate pitch of 0.48 um. Each gate
contact therefore sits 0.025 um outward of its gate (at x = 0.45 and 0.93 um),
which keeps poly.2 between the two contacts. LO runs in li1 from the nfet's
drain along the n contact row to the pfet's gate contact, and HI from the
pfet's drain along the p contact row to the nfet's gate contact. tie has no
met1 apart from the rails.

.. list-table::
   :header-rows: 1
   :widths: 10 16 20 40

   * - pin
     - track x (um)
     - li1 y (um)
     - met1 tracks that land on it
   * - HI
     - 0.23
     - 0.765 to 2.115
     - 0.85, 1.19, 1.53 and 1.87
   * - LO
     - 1.15
     - 0.265 to 1.615
     - 0.51, 0.85, 1.19 and 1.53

HI's li1 stops 0.17 um (li.3) above the nfet's source contact, and LO's li1
0.17 um below the pfet's source contact.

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
     - 1.516 fF and 9 resistors of wiring
   * - lef
     - size 1.38 by 2.38 um, 6 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - HI and LO agree with the model at each of the three corners
   * - goals
     - tie.area_um2 = 3.2844, at most 3.7536
