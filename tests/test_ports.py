"""Port order of the CDL, LEF and Verilog views."""

import pytest

from conftest import CASES, ROOT, schematic, view
from monopitch.layout.cells import CELLS
from monopitch.netlist import cdl, ports

PORTS = CASES / "ports"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


# committed views
@pytest.mark.parametrize("name", CELLS)
def test_committed_orders_agree(name):
    reference = schematic(name)
    abstract, model = view("lef", name), view("verilog", name)
    present = {"LEF": abstract if abstract.is_file() else None, "Verilog": model if model.is_file() else None}
    missing = [kind for kind, path in present.items() if path is None]
    covered = ["CDL"] + [kind for kind, path in present.items() if path is not None]
    print(f"{name}: comparing {' '.join(covered)}"
          f"{'; not yet committed: ' + ' '.join(missing) if missing else ''}", flush=True)
    differences = ports.compare(reference, present["LEF"], present["Verilog"])
    for difference in differences:
        print(f"  {difference}", flush=True)
    assert not differences
    order = cdl.port_order(reference)
    print(f"  {name}: {' '.join(order)}", flush=True)
    assert order[-4:] == SUPPLIES, f"{name} does not end its ports with {' '.join(SUPPLIES)}"
    assert not missing, f"{name}: {' and '.join(missing)} view not committed, so only {' and '.join(covered)} were compared"


SCHEMATICS = sorted((ROOT / "schematics").glob("*.cdl"))


# every schematic against its model, drawn or not
@pytest.mark.parametrize("path", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_every_schematic_and_model_agree(path):
    model = view("verilog", path.stem)
    assert model.is_file(), f"{path.stem} has a schematic but no verilog/{path.stem}.v"
    differences = ports.compare(path, model=model)
    print(f"{path.stem}: CDL against Verilog, {len(differences)} differences", flush=True)
    for difference in differences:
        print(f"  {difference}", flush=True)
    assert not differences
    assert cdl.port_order(path)[-4:] == SUPPLIES


def test_readers_on_committed_tap():
    print("tap: reading lef/tap.lef and verilog/tap.v", flush=True)
    assert ports.lef_pins(ROOT / "lef" / "tap.lef") == SUPPLIES
    assert ports.verilog_ports(ROOT / "verilog" / "tap.v") == SUPPLIES


# readers
def test_readers_keep_power_pins():
    pins = ports.lef_pins(PORTS / "swap.lef")
    names = ports.verilog_ports(PORTS / "swap.v")
    print(f"swap.lef: {' '.join(pins)}; swap.v: {' '.join(names)}", flush=True)
    assert pins == ["A", "B", "Y"] + SUPPLIES
    assert names == ["A", "B", "Y"] + SUPPLIES


def test_plain_verilog_header(tmp_path):
    path = tmp_path / "plain.v"
    path.write_text("/* header: module nokit (Q); */\nmodule plain #(parameter N = 2) (Y, A,\n"
                    "  // B is unused\n  VGND);\n  input [N-1:0] A;\n  output Y;\nendmodule\n"
                    "module plain_other (Z);\nendmodule\n")
    names = ports.verilog_ports(path)
    print(f"plain.v: {' '.join(names)}", flush=True)
    assert names == ["Y", "A", "VGND"]
    assert ports.verilog_ports(path, "plain_other") == ["Z"]


def test_clean_case_has_no_differences():
    differences = ports.compare(PORTS / "swap.cdl", PORTS / "swap.lef", PORTS / "swap.v")
    print(f"swap: {len(differences)} differences", flush=True)
    assert differences == []


# swapped pins
SWAPS = [
    ("swap_pins.lef", "swap.v", ["swap: LEF has B at position 1, where the CDL has A",
                                 "swap: LEF has A at position 2, where the CDL has B"]),
    ("swap.lef", "swap_ports.v", ["swap: Verilog has VPB at position 5, where the CDL has VNB",
                                  "swap: Verilog has VNB at position 6, where the CDL has VPB"]),
    ("swap_pins.lef", "swap_ports.v", ["swap: LEF has B at position 1, where the CDL has A",
                                       "swap: LEF has A at position 2, where the CDL has B",
                                       "swap: Verilog has VPB at position 5, where the CDL has VNB",
                                       "swap: Verilog has VNB at position 6, where the CDL has VPB"]),
    ("missing_pin.lef", "swap.v", ["swap: LEF lacks VPB of the CDL"]),
    ("repeated_pin.lef", "swap.v", ["swap: LEF lists B 2 times"]),
]


@pytest.mark.parametrize("abstract, model, expected", SWAPS, ids=[f"{a}-{m}" for a, m, _ in SWAPS])
def test_swapped_pins_are_reported(abstract, model, expected):
    differences = ports.compare(PORTS / "swap.cdl", PORTS / abstract, PORTS / model)
    print(f"{abstract} with {model}:", flush=True)
    for difference in differences:
        print(f"  {difference}", flush=True)
    assert differences == expected


def test_difference_against_each_reference_order():
    forward = ports.order_differences(["A", "B", "Y"], ["B", "A", "Y"], "LEF")
    backward = ports.order_differences(["B", "A", "Y"], ["A", "B", "Y"], "LEF")
    extra = ports.order_differences(["A", "Y"], ["A", "Y", "B"], "Verilog")
    print(f"A B Y against B A Y: {forward}", flush=True)
    print(f"B A Y against A B Y: {backward}", flush=True)
    print(f"A Y against A Y B: {extra}", flush=True)
    assert forward == ["LEF has B at position 1, where the CDL has A", "LEF has A at position 2, where the CDL has B"]
    assert backward == ["LEF has A at position 1, where the CDL has B", "LEF has B at position 2, where the CDL has A"]
    assert extra == ["Verilog has B, which the CDL lacks"]


# missing and garbled files
BAD_LEF = [
    ("no_macro.lef", "no MACRO swap"),
    ("pin_without_end.lef", "PIN B starts before PIN A has its END"),
    ("macro_without_end.lef", "MACRO swap has no END swap"),
    ("absent.lef", "no such LEF"),
]
BAD_VERILOG = [
    ("no_module.v", "no module swap"),
    ("open_port_list.v", "not closed"),
    ("other_guard.v", "only `ifdef USE_POWER_PINS is read"),
    ("guard_without_endif.v", "has no `endif"),
    ("absent.v", "no such Verilog model"),
]


@pytest.mark.parametrize("name, message", BAD_LEF, ids=[name for name, _ in BAD_LEF])
def test_bad_lef_fails(name, message):
    with pytest.raises(ports.PortError, match=message) as error:
        ports.compare(PORTS / "swap.cdl", PORTS / name, PORTS / "swap.v")
    print(f"{name}: {error.value}", flush=True)


@pytest.mark.parametrize("name, message", BAD_VERILOG, ids=[name for name, _ in BAD_VERILOG])
def test_bad_verilog_fails(name, message):
    with pytest.raises(ports.PortError, match=message) as error:
        ports.compare(PORTS / "swap.cdl", PORTS / "swap.lef", PORTS / name)
    print(f"{name}: {error.value}", flush=True)


def test_bad_schematic_fails():
    for path, message in ((PORTS / "absent.cdl", "no such schematic"),
                          (CASES / "cdl" / "unknown_line.cdl", "line not understood")):
        with pytest.raises(cdl.CdlError, match=message) as error:
            ports.compare(path, PORTS / "swap.lef", PORTS / "swap.v", name="swap")
        print(f"{path.name}: {error.value}", flush=True)
