"""ngspice runs of the spec benches"""

import os
import re
from pathlib import Path

import pytest

from monopitch.study.spice import (CORNERS, Ngspice, SimulationError, Setting, check_init, header, kit_netlist,
                                   local_setting, ramps, read_table)

CASES = Path(__file__).resolve().parent / "cases" / "study"


def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-12 0.1 1.7\n")
    columns = read_table(path)
    assert columns["v(b)"] == [1.8, 1.7]


def test_garbled_and_missing_tables_fail(tmp_path):
    print("a missing file, a short row, a word in place of a number, and a file without data")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.dat")
    for name in ("short_row.txt", "word.txt", "header_only.txt"):
        with pytest.raises(SimulationError):
            read_table(CASES / name)


def test_a_bench_outside_signoff_fails():
    with pytest.raises(SimulationError):
        Setting.from_environment({"SIGNOFF_CORNER": "tt_027C_1v80"})
    with pytest.raises(SimulationError):
        header("nokit_corner")


def test_a_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        kit_netlist("sky130_fd_sc_hd__fa_1", tmp_path)


def test_kit_netlist_refuses_capacitance_only(tmp_path):
    cell = "sky130_fd_sc_hd__fa_1"
    (tmp_path / f"{cell}.spice").write_text((CASES / "capacitance_only.spice").read_text())
    with pytest.raises(SimulationError, match="no resistor"):
        kit_netlist(cell, tmp_path)
    print("a netlist with capacitors and no resistor is refused")
    (tmp_path / f"{cell}.spice").write_text((CASES / "capacitance_only.spice").read_text() + "\n\n")
    with pytest.raises(SimulationError, match="no resistor"):
        kit_netlist(cell, tmp_path)
    print("so is the same netlist with empty lines")
    (tmp_path / f"{cell}.spice").write_text((CASES / "with_resistor.spice").read_text())
    assert kit_netlist(cell, tmp_path) == tmp_path / f"{cell}.spice"
    print("the same netlist with one resistor is taken")


@pytest.mark.parametrize("init", ["set ng_nomodcheck\nset num_threads=1\n",
                                  "* set ngbehavior=hsa\nset num_threads=1\n",
                                  "set ngbehavior=hs\n",
                                  "set ngbehavior=hsa\nset ngbehavior=ps\n",
                                  "set ngbehavior=hsa\nunset ngbehavior\n", None])
def test_run_refuses_folder_without_hsa(tmp_path, init):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    simulator = Ngspice(local_setting("tt_027C_1v80", tmp_path / "run", netlist), [netlist])
    init_file = tmp_path / "run" / ".spiceinit"
    assert "set ngbehavior=hsa" in init_file.read_text().splitlines()
    if init is None:
        init_file.unlink()
    else:
        init_file.write_text(init)
    print(f".spiceinit {init!r}: the run is refused before ngspice starts")
    with pytest.raises(SimulationError, match="spiceinit"):
        simulator.transient("divider", "vpwr vpwr 0 {vdd}\nr1 vpwr mid 1k\nr2 mid 0 1k", 1e-10, ["v(mid)"])
    assert simulator.runs == 0


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_a_failed_run_fails(tmp_path, corner):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    simulator = Ngspice(local_setting(corner, tmp_path / "run", netlist), [netlist])
    print(f"{corner}: a source on an unknown node type and a run that measures no vector")
    with pytest.raises(SimulationError):
        simulator.transient("broken", "vpwr vpwr 0 {vdd}\nr1 vpwr 0 nosuchvalue", 1e-10, ["v(vpwr)"])
    with pytest.raises(SimulationError):
        simulator.transient("unprobed", "vpwr vpwr 0 {vdd}\nr1 vpwr 0 1k", 1e-10, ["v(nowhere)"])
    waves = simulator.transient("divider", "vpwr vpwr 0 {vdd}\nr1 vpwr mid 1k\nr2 mid 0 1k", 1e-10, ["v(mid)"])
    assert waves["v(mid)"].value[-1] == pytest.approx(CORNERS[corner][1] / 2)


def test_ramps_are_centred_and_kept_apart():
    source = ramps("vd", "d", "0", [(1e-9, "{vdd}"), (2e-9, "0")])
    print(source)
    assert source == "vd d 0 pwl(0 0 9.5e-10 0 1.05e-09 {vdd} 1.95e-09 {vdd} 2.05e-09 0)"
    with pytest.raises(SimulationError, match="ramp ahead of it"):
        ramps("vd", "d", "0", [(1e-9, "{vdd}"), (1.09e-9, "0")])
    with pytest.raises(SimulationError, match="run starts"):
        ramps("vd", "d", "0", [(40e-12, "{vdd}")])


def library_lines(library, section):
    """The .param and .include lines of a section of the kit's model library, its files named in full."""
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        pytest.fail(f"{library} has no section {section}")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += library_lines(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith(".param"):
            lines.append(line.strip())
    return lines


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_header_holds_the_library_section(corner):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    process, vdd, temp = CORNERS[corner]
    expected = library_lines(library, process) + [f".param vdd={vdd}"]
    lines = [line for line in header(corner).splitlines() if line.startswith((".param", ".include"))]
    print(f"{corner}: {len(lines)} lines against the {process} section of {library.name}")
    assert lines == expected
    assert f".temp {temp}" in header(corner)


def test_header_needs_the_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        header("tt_027C_1v80")


@pytest.mark.parametrize("init", ["set ngbehavior=hsa\n", "set ngbehavior = hsa\n",
                                  "set ngbehavior=ps\nset ngbehavior=hsa\nset num_threads=1\n"])
def test_hsa_set_last_is_taken(tmp_path, init):
    (tmp_path / ".spiceinit").write_text(init)
    check_init(tmp_path)
    print(f".spiceinit {init!r} leaves hsa set")
