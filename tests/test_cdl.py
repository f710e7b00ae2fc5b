"""CDL reading and device names."""

from pathlib import Path

import pytest

from conftest import CASES, ROOT, schematic
from monopitch.layout.cells import CELLS
from monopitch.netlist import cdl

SCHEMATICS = sorted((ROOT / "schematics").glob("*.cdl"))


@pytest.mark.parametrize("name", CELLS)
def test_every_listed_cell_has_a_schematic(name):
    print(f"{name}: looking for its schematic", flush=True)
    path = schematic(name)
    print(f"{name}: {path.relative_to(ROOT)} found", flush=True)


def test_schematics_are_found():
    names = [path.stem for path in SCHEMATICS]
    print(f"schematics covered: {' '.join(names)}", flush=True)
    print(f"listed cells without a schematic: {' '.join(set(CELLS) - set(names)) or 'none'}", flush=True)
    assert names, "schematics/ holds no CDL"


@pytest.mark.parametrize("path", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_device_names_match_widths(path):
    for subckt in cdl.read(path).values():
        faults = cdl.name_faults(subckt)
        print(f"{path.name} {subckt.name}: {len(subckt.devices)} devices, {len(faults)} misnamed", flush=True)
        assert not faults, "\n".join(faults)


# name cases
def test_names_either_side_of_the_limit_pass():
    subckt = cdl.cell(CASES / "cdl" / "names_at_limits.cdl")
    for device in subckt.devices:
        print(f"{device.name} w={device.width} {device.model}: expects {cdl.expected_model(device)}", flush=True)
    assert [device.width for device in subckt.devices] == [0.36, 0.415, 0.42, 0.52, 0.42, 0.79]
    assert cdl.name_faults(subckt) == []


NAME_FAULTS = [
    ("nfet_too_narrow", ["MN0: w=0.415 needs sky130_fd_pr__special_nfet_01v8, not sky130_fd_pr__nfet_01v8"]),
    ("special_too_wide", ["MN0: w=0.42 needs sky130_fd_pr__nfet_01v8, not sky130_fd_pr__special_nfet_01v8"]),
    ("special_under_minimum", ["MN0: w=0.355 is under the kit's 0.36 um"]),
    ("two_faults", ["MN0: w=0.36 needs sky130_fd_pr__special_nfet_01v8", "MN1: w=0.52 needs sky130_fd_pr__nfet_01v8"]),
]
NAMED = {"nfet_too_narrow": {"MN0"}, "special_too_wide": {"MN0"}, "special_under_minimum": {"MN0"},
         "two_faults": {"MN0", "MN1"}}


@pytest.mark.parametrize("name, expected", NAME_FAULTS, ids=[name for name, _ in NAME_FAULTS])
def test_misnamed_device_is_reported(name, expected):
    subckt = cdl.cell(CASES / "cdl" / f"{name}.cdl")
    faults = cdl.name_faults(subckt)
    for fault in faults:
        print(f"{name}: {fault}", flush=True)
    for part in expected:
        assert any(part in fault for fault in faults), f"no fault reads '{part}'"
    assert {fault.split()[1].rstrip(":") for fault in faults} == NAMED[name]


# garbled and missing input
GARBLED = [
    ("no_width", "numeric w and l"),
    ("bad_width", "numeric w and l"),
    ("unknown_model", "unknown model nokit_nfet"),
    ("unknown_line", "line not understood"),
    ("short_device", "four nets and a model"),
    ("no_ends", "has no .ends"),
]


@pytest.mark.parametrize("name, message", GARBLED, ids=[name for name, _ in GARBLED])
def test_garbled_cdl_fails(name, message):
    path = CASES / "cdl" / f"{name}.cdl"
    with pytest.raises(cdl.CdlError, match=message) as error:
        cdl.read(path)
    print(f"{name}: {error.value}", flush=True)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.cdl"
    with pytest.raises(cdl.CdlError, match="no such schematic") as error:
        cdl.read(path)
    print(f"missing file: {error.value}", flush=True)


def test_missing_subcircuit_fails():
    path = CASES / "cdl" / "names_at_limits.cdl"
    with pytest.raises(cdl.CdlError, match="no subcircuit nokit_cell") as error:
        cdl.cell(path, "nokit_cell")
    print(f"missing subcircuit: {error.value}", flush=True)


def test_continuation_is_joined():
    subckt = cdl.cell(CASES / "cdl" / "names_at_limits.cdl")
    last = subckt.devices[-1]
    print(f"{last.name} on line {last.line}: w={last.width} l={last.length}", flush=True)
    assert (last.width, last.length) == (0.79, 0.15)
    assert Path(CASES / "cdl" / "names_at_limits.cdl").read_text().splitlines()[last.line - 1].startswith("MP1")
