# Pin contact review probes

These probes review the rule that a signal pin's li1 holding the cell's own contact offers only that contact, moved onto the pin's vertical track (design review, finding S10). Run them from the project's root after `make views`. The failing cases they found are kept in tests/test_review5_lef.py and tests/test_review5_snap.py.

| probe | does |
|---|---|
| `contact_clash.py [--lef DIR] [--gds DIR] [CELL ...]` | lists every signal pin where the LEF lets the router put an mcon (in the li1 PORT, with its met1 pad clear of other met1) or a via1 (on the met1 PORT, with both pads clear) that comes nearer than mcon.2 or via.2 to a cut of the cell's own GDS, other than a cut it lands on exactly |
| `routed_cuts.py GDS` | checks every mcon and via1 of a streamed block for one square after merging and for spacing |
| `mini_route.py [--offset NM] [--sheet] [--out DIR]` | draws a crafted `mcon_pin` whose pin A has no contact of its own and a contact of A beside the strip with its landing in A's met1 port, routes one net into A with OpenROAD next to an inv_1 and streams the result |

## Results

Results of the review run on commit 64cdf58:

| run | printed |
|---|---|
| `contact_clash.py` on the drawn cells | 0 pin and cut kinds with a forbidden place (31 signal pins of 7 cells) |
| `contact_clash.py` on the cells drawn at 6b00ea3 | 7 pins: dbfa_1 A0, A1, B0, B1 and CIN, icg_1 CLK and GCLK; B0 and B1 on the track crossing at (1.15, 1.19) and (1.15, 3.57) um, the S10 places |
| `routed_cuts.py build/block/hybrid/monopitch_adder32.gds` | mcon 6,896 drawn, 5,006 after merging, all squares, no pair under 190 nm; via1 2,605, all squares, no pair under 170 nm |
| `mini_route.py --offset 340` | 0 detailed_route violations; the router reached A through a via1 on the met1 landing, so no mcon came near the contact |
| `mini_route.py --offset 340 --sheet` | 0 violations; the router reached A along met1 into the landing |

The crafted cell shows the fault only at the LEF level. Four places in A's strip, one of them on the track crossing at (0.69, 1.87) um, are 170 nm from the cell's contact, but the router did not choose them in either run.

## After the review

The model of `contact_clash.py` became the LEF writer's own check (`access.cut_clashes`, called by `lef.abstract`), and the probe now calls it, so both crafted cells above are refused when their abstract is written. The contact snap refuses a moved contact that breaks mcon, li1 or met1 spacing. Design review, section Review of the pin contact rule, lists the findings and their status.
