Row template
============

Every cell of the library is drawn in one row template, 0.46 um wide per site and 2.38 um high. A row holds an n-diffusion band at the bottom, a p-diffusion band in the n-well at the top and one row of poly contacts between them. VGND runs on a met1 rail along the bottom edge of an N row and VPWR along its top edge, and rows alternate N and FS so that neighbouring rows share their rails and their n-wells. Signal pins are on li1 at the vertical tracks, and met1 is routed horizontally over the cells, with the exception described under In-cell routing.

All lengths below are in micrometres. The rule values are those of the sky130A PDK on this machine, taken from the drc section of its Magic technology file and from its KLayout deck (sky130A_mr). Where the two decks name a rule differently, both names are given (difftap.3 in KLayout is diff/tap.3 in Magic).

Numbers
-------

The status column says how each number has been shown to hold. "drc" is signoff's drc check, which runs Magic with its full rules and the KLayout deck on the drawn cell. "abutment" is signoff's abutment check, which places the drawn cells side by side and in flipped rows and runs the same decks on the array. "derived" means the number follows from the rules by arithmetic and from the unit tests of the template, and no drawn cell has put it through either deck yet.

.. list-table::
   :header-rows: 1
   :widths: 24 16 36 24

   * - item
     - value
     - kit rules
     - status
   * - unit site ``monopitch``
     - 0.46 x 2.38
     - one vertical track wide, seven met1 tracks high
     - drc and abutment (tap), track check
   * - double site ``monopitch_double``
     - 0.46 x 4.76
     - two rows, VGND on both outer edges
     - drc and abutment (dbfa_1), track check
   * - met1 supply rails
     - 0.48 wide, centred on the row edges
     - met1.1 (0.14), met1.2 (0.14)
     - drc and abutment (tap)
   * - li1 rails
     - 0.17 wide, centred on the row edges
     - li.1 (0.17)
     - drc and abutment (tap)
   * - rail contacts
     - one mcon per site at x = 0.23
     - mcon.1 (0.17), mcon.2 (0.19), met1.4 (0.03), met1.5 (0.06)
     - drc and abutment (tap)
   * - met1 tracks
     - y = 0.17 + 0.34 k, seven per row
     - met1.1 + met1.2 = 0.28 within the 0.34 pitch
     - track check
   * - li1 and met2 tracks
     - x = 0.23 + 0.46 k
     - li.1 + li.3 = 0.34 within the 0.46 pitch
     - track check
   * - free met1 tracks
     - y = 0.51, 0.85, 1.19, 1.53, 1.87
     - met1.2 (0.14) from the rail
     - unit test, track check
   * - n-diffusion band bottom
     - 0.235 above the bottom edge
     - li.3 (0.17) and li.5 (0.08) from the contact's li1 to the li1 rail, difftap.3 (0.27) across the edge
     - drc and abutment (fa_1)
   * - p-diffusion band top
     - 0.235 below the top edge (y = 2.145)
     - as the n-diffusion band
     - drc and abutment (fa_1)
   * - diffusion margin at the cell sides
     - 0.135
     - difftap.3 (0.27) split between two abutting cells
     - drc and abutment (fa_1)
   * - gate length
     - 0.15
     - poly.1a (0.15)
     - drc and abutment (fa_1)
   * - middle gap
     - 0.595
     - licon.14 (0.19), licon.1 (0.17), licon.9 with psdm.5a (0.235)
     - drc and abutment (fa_1)
   * - finger budget
     - 1.315
     - row height less both band margins and the middle gap
     - derived
   * - finger limits
     - nfet 0.52, pfet 0.79 (sum 1.31)
     - the finger budget
     - drc and abutment (fa_1)
   * - least finger widths
     - nfet_01v8 0.42, special_nfet_01v8 0.36, pfet_01v8_hvt 0.42
     - the models' width bins at L = 0.15, no DRC rule
     - derived
   * - poly contact row
     - y = 0.945 to 1.115
     - licon.14 (0.19) above the n-diffusion top at 0.755
     - drc and abutment (fa_1)
   * - contacted gate pitch
     - 0.48
     - licon.8 (0.05) on each side of a licon.1 (0.17) cut, then poly.2 (0.21)
     - drc and abutment (fa_1)
   * - n contact row
     - licon at y = 0.345
     - licon.5a (0.04), licon.5c (0.06), li.5 (0.08), li.3 (0.17) to the rail
     - drc and abutment (fa_1)
   * - p contact rows
     - licon at y = 1.525 and 1.865
     - licon.2 (0.17), otherwise as the n row
     - drc and abutment (fa_1) for the row at 1.865, derived for the row at 1.525
   * - n-well bottom edge
     - 1.135
     - difftap.9 (0.34) from n-diffusion, difftap.8 (0.18) around p-diffusion, nwell.1 (0.84), nwell.2a (1.27)
     - drc and abutment (tap, fa_1)
   * - nsdm top edge
     - 1.04
     - nsd.5a (0.125) around n-diffusion, nsdm.1 (0.38) to the tap's nsdm at 1.53
     - drc and abutment (fa_1, dbfa_1)
   * - psdm bottom edge
     - 1.23
     - psd.5a (0.125) around p-diffusion, psdm.1 (0.38) to the tap's psdm at 0.85
     - drc and abutment (fa_1, dbfa_1)
   * - implants past the rails
     - nsdm 0.19 below the VGND edge, psdm 0.19 above the VPWR edge
     - nsdm.2 and psdm.2 (0.38) across the rail, also where a tap meets a cell at a corner
     - drc and abutment (tap, fa_1, dbfa_1)
   * - npc
     - y = 0.845 to 1.215
     - licon.6 (0.045), npc.1 (0.27), npc.2 (0.27)
     - drc and abutment (fa_1)
   * - hvtp
     - from the n-well edge to the top edge
     - hvtp.1 (0.38), hvtp.2 (0.38), 0.18 around the pfet
     - drc and abutment (fa_1)
   * - marker
     - areaid.sc (81/4) over the whole outline
     - Magic reads devices under it as standard-cell devices, and licon.11 becomes 0.05 for their gates
     - drc and abutment (tap)
   * - drawn grid
     - 0.005
     - x.1b (off-grid vertices)
     - drc (tap), unit test

The n-well window between difftap.9 and difftap.8 runs from 1.095 to 1.175, and the edge at 1.135 leaves 0.04 on each side. The contact li1 ends 0.18 from the li1 rail on both the n and the p side, which is 0.01 more than li.3.

Middle gap and finger budget
----------------------------

The n and p fingers of a column share one poly contact in the gap between them. The contact must be 0.19 from any diffusion (licon.14) and 0.235 from p-diffusion (licon.9 with psdm.5a), and the cut itself is 0.17 high (licon.1). The middle gap is therefore::

    0.19 + 0.17 + 0.235 = 0.595

Taking 0.235 at the bottom edge, 0.235 at the top edge and the middle gap from the row height leaves the finger budget::

    2.38 - 0.235 - 0.235 - 0.595 = 1.315

The template uses an nfet finger of 0.52 and a pfet finger of 0.79. These add up to 1.31, so 0.005 of the budget is unused. Because the poly contacts of a row cannot be staggered, each contacted gate costs one pad width plus poly.2, which is the 0.48 pitch that area estimates use.

Note that the widest pfet draws its own poly contact 0.235 below its diffusion, at y = 0.950 to 1.120, which is 0.005 above the template's contact row at 0.945 to 1.115. Both positions meet licon.14 and licon.9 with psdm.5a. A cell that joins an n-side and a p-side contact in one li1 strip must allow for the offset.

Rules that only Magic checks
----------------------------

The KLayout deck has no licon.14, licon.9, licon.11 or poly.7 checks, so the middle gap, the contact rows and the gate pitch rest on Magic's full rules alone. Neither deck checks the implant enclosure of diffusion (nsd.5a, psd.5a) or the hvtp enclosure of a pfet as an enclosure. Magic's own GDS writer grows the implants by 0.125 and hvtp by 0.18 around the devices, and the template and the PCells draw them the same way.

The n-well enclosure of 0.18 is difftap.8 for p-diffusion and difftap.10 for an n-tap. In this PDK's Magic deck, nwell.5 concerns the n-well around deep n-well, which the library does not use.

Routing tracks
--------------

The track file gives OpenROAD the template's grid on li1, met1 and met2 in both directions, and the sky130hd platform's pitches on met3 to met5 (0.68, 0.92 and 3.40). You load it after the floorplan::

    source flow/make_tracks.tcl

The track check reads the technology LEF of the sky130hd platform, the site LEF and the tap's LEF, lays a floorplan of site ``monopitch`` with ``monopitch_double`` as an additional site, sources the track file and checks every row. You run it from the project's root after building the tap::

    python3 -m monopitch.layout.build tap
    openroad -no_init -exit flow/check_tracks.tcl

It prints the track grids and one line per row, and exits with status 1 if a row's met1 tracks, free tracks or vertical tracks do not match the template. On OpenROAD 26Q2 it found six unit rows (N and FS alternating) and three double rows starting on the N rows, with seven met1 tracks and five free tracks in every unit row, fourteen and ten in every double row, and the first site centre of every row on a vertical track.

In-cell routing
---------------

A cell is wired in li1 where it can be. Where it cannot, its met1 runs on the five free tracks, and each landing of an mcon on a track sits a little off the track (at y = 0.495, 0.865, 1.19, 1.515 and 1.885), so that a landing keeps met1.2 to the rails and to the wires of the tracks beside it. Between the contact row and the p contacts there is room for one li1 strip (y = 1.445 to 1.615) when the p contacts use only the upper row, and fa_1 joins its p-side internal nodes there.

A gate contact may sit up to 0.06 off its own gate, which poly.2 allows at the 0.48 pitch. fa_1 uses this to keep 0.34 between a contact and any li1 that crosses the contact row beside it.

fa_1 carries its inputs A, B and CIN on three met1 tracks (0.85, 1.19 and 1.53) across the cell, because every input drives gates in both of its diffusion strips. Those wires cover the vertical tracks over the input contacts, so the pins of A and B are the met1 wires themselves, and CIN has the met1 wire and a li1 foot on the lowest track (0.51). This departs from li1-only signal pins, and the LEF writer and signoff's lef check accept met1 pin shapes.

Pin access
----------

OpenROAD's detailed router reaches a li1 pin through an mcon that it places itself, and it accepts the contact only if the mcon lies inside the pin's li1, the contact's met1 (0.29 x 0.23 along the track, or turned) keeps met1.2 from every other met1 of the cell and stays inside the outline, and a minimum met1 wire three widths long (0.49 with its end extension) can leave it along the track one way or the other. A met1 pin shape is reached along its track, past the pin's own met1, or by a via to met2. Every signal pin must offer at least one such contact at a crossing of its vertical track and a met1 track, and the pin's li1 in the LEF port must cover that contact.

The row plans name the contacts that a pin offers, as a met1 track and the side its wire leaves to (``(4, "west")``). Before a cell's own nets are routed, the cell router holds the contact's met1 and that wire for the pin's net, and the pin's li1 is stretched over the contact. A pin that also names ``"column"`` holds met2 on its vertical track within 0.5 um of its contacts, so that the block's router can leave it through a via to met2 and on to a met3 track. You list the contacts of every signal pin with::

    .venv/bin/python -m monopitch.layout.access build/lef/dlxtp_1.lef

It prints one line per pin with the met1 tracks it reaches and exits with status 1 if a pin reaches fewer than ``--tracks`` of them (default 1).

The router does not see a cell's own contacts, because the LEF carries no cut layer, so a contact that it drops into a pin beside one of the cell's would overlap it or break mcon.2. After a cell is routed, each of its contacts inside a pin's li1 moves sideways onto the pin's vertical track, with li1 under it and a met1 landing around it, and the cell is refused if the move breaks mcon, li1 or met1 spacing. The LEF PORT of such a pin offers only that contact's square in li1, so the router's contact lands on it exactly, and the rest of the pin's li1 becomes an obstruction. A pin without a contact of its own offers all of its li1. The LEF writer refuses a pin whose own contact is off the tracks or reaches past the pin's li1, and an abstract that lets the router put an mcon or a via1 into a pin nearer than the cut spacing to a cut of the cell, other than one it lands on exactly.

Status of the proof
-------------------

``signoff run signoff/monopitch.toml`` (signoff 1.6c), as CI runs it, reports no violation for the tap, fa_1 and dbfa_1 in drc, with Magic's full rules and the KLayout deck with its FEOL, BEOL and off-grid checks, and no violation in abutment on the junctions of the cells in flipped rows of 2.38 and in rows of 4.76 with dbfa_1. fa_1 uses the full fingers of both bands, the middle gap, the contact row and the 0.48 pitch, and dbfa_1 uses the double site, so those numbers are now shown by drc and abutment. The lower p contact row (1.525) has no drawn cell yet.

Implant bands at the rails
--------------------------

Every cell's nsdm reaches 0.19 past its VGND edge and its psdm 0.19 past its VPWR edge, as in the kit's cells, and the tap follows the same rule: nsdm from the VGND edge to 0.19, psdm from there to 0.85 around the substrate tie, nsdm from 1.53 around the n-well tie and psdm in the last 0.19 below VPWR. Each rail therefore lies in one implant band 0.38 wide, whatever stands on either side of it. Without this, a tap beside a cell in one row and a cell beside a tap in the next row meet at a single corner on the VGND rail, nsdm to nsdm and psdm to psdm, which the KLayout deck flags as nsdm.1, nsdm.2, psdm.1 and psdm.2. To fit the tie and its implant enclosure in the band from 0.19 to 0.85, the tap's ties are 0.175 wide, which keeps the tie area at 0.0718 um2 against the 0.0701 um2 of nsd.10b and psd.10b.

hvtp follows the same reasoning. Every cell, the tap and the fills included, carries hvtp over its whole n-well half, from 1.135 to the VPWR edge, as the kit's taps do. A tap without hvtp beside a cell in one row and a cell beside such a tap in the next row meet hvtp to hvtp at a single corner on the VPWR rail, which the KLayout deck flags as hvtp.1 and hvtp.2. The abutment check found this corner between fa_1 and the tap once inv_1, tie, fill_1 and fill_2 joined the library and changed the sample of neighbours.

The unit tests of the template check the arithmetic above, including one case just past each limit, and compare the PCells' rule constants with both decks.
