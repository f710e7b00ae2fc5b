# Monopitch adder library

Standard cells for the SKY130 process in a 2.38 um row template, built around a dual-bit full adder with
embedded carry look-ahead, and a generator that tiles them into a pitch-matched 32-bit latched adder. The plan,
its reviews and the template are described in doc/.

## Commands

| command | does |
|---|---|
| `make` | sets up `.venv`, draws every cell to GDS, writes its LEF abstract and extracts it with `signoff extract`, extracts the kit's compared cells through `signoff/kit.toml`, and generates, routes and streams both arrangements of the 32-bit slice stack into build/block/ |
| `make test` | runs the Icarus benches and the unit tests (one pytest worker per core), then `signoff run signoff/monopitch.toml`, which also runs the spec benches at three corners and judges the routed hybrid block, and `signoff run signoff/monopitch.toml -D arrangement=sixteen --only routed` for the sixteen-stage block |
| `make kit-figures` | measures the kit's side of every spec bench at three corners and writes `benches/kit_figures.toml`, which the benches read |
| `make spec-report` | writes doc/spec.rst from the spec check of the last `signoff run` |
| `signoff sim signoff/monopitch.toml BENCH --corner tt_027C_1v80` | runs one spec bench (carry, fa, dlxtp, dlxtn or icg) at one corner and prints its figures |
| `make icarus` | checks the Verilog views, the DBFA equations and the gate-level netlists on the DBFA truth table with Icarus Verilog |
| `make icarus-block ARRANGEMENT=hybrid` | generates the block netlist of one arrangement (hybrid or sixteen) and runs it against rtl/adder32.v with Icarus Verilog, cycle by cycle |
| `make block-report RUN="..."` | writes the table of both routed blocks (doc/block_figures.rst), naming the run |
| `make block-picture` | draws the routed hybrid block to doc/block_hybrid.png with KLayout |
| `make -C benches/probes -j6 latch_window latch_write` | compares dlxtp_1 and dlxtn_1 with the kit's latches at schematic level, at three corners |
| `make -C benches/probes -j2 icg_delay` | compares icg_1 with the kit's dlclkp_1 at schematic level, at three corners |
| `make -C benches/probes second_tt` | checks the probes' clock-to-Q and CLK-to-GCLK delays at tt against a second deck, within 1 % |

`make update-views` copies the rebuilt LEF files over the committed ones in lef/ after a layout change.

## Tools

The build needs the tools of this machine on PATH: `signoff`, Magic, Netgen, KLayout, ngspice, Icarus Verilog
and OpenROAD, with the SKY130 PDK in `$PDK_ROOT`. `make` installs the Python packages (klayout, numpy, pytest)
into `.venv`.

`signoff` is the project's sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which also lists every part of the
first release that is not built yet.

## Layout

| folder | holds |
|---|---|
| monopitch/layout | template, PCells, row plans and their grid router, one module per cell, GDS and LEF writers |
| monopitch/netlist | CDL reader and port-order readers |
| monopitch/block | the slice stack generator (netlist and placed DEF), the GDS stream, the block figures and picture |
| monopitch/study | the spec benches that signoff runs, their ngspice runner, waveform measures and joint bisection, and the writer of doc/spec.rst |
| schematics, lef, verilog | the committed CDL, LEF and Verilog views |
| rtl | the 32-bit adder's RTL, the DBFA equations and its 13-cell and 12-cell netlists of sky130_fd_sc_hd cells |
| tb | Icarus benches with their runners (DBFA truth table, and the block netlist against the RTL), and the extraction of the DBFA truth table |
| signoff | sign-off configuration, the locked limits, the open items, and `kit.toml`, which only `signoff extract` reads, for the kit's cells with resistance |
| benches | the committed kit figures of the spec benches |
| benches/probes | ngspice probes of the reviews, the carry and leakage probes of dbfa_1, and the schematic probes of the latches and the clock gate against the kit's cells |
| flow | OpenROAD track file and the block's routing script (route.tcl) |
| tests | pytest tests, with own inputs in tests/cases, fixtures in tests/fixtures and fault patches in tests/faults |
| doc | template, design review, characterisation axes, specification figures and a page per cell |
