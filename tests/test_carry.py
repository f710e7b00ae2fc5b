"""Carry chain benches"""

import math
import os
import re
import subprocess

import pytest

from conftest import ROOT
from monopitch.study import carry, kit
from monopitch.study.spice import Ngspice, Setting, kit_netlist, local_setting
from monopitch.study.waves import MeasureError, Wave

VDD = 1.8
HALF = VDD / 2
EXTRACTED = ROOT / "build" / "extracted"


def report(text):
    print(f"carry: {text}", flush=True)


def edges(name, times, slew=50e-12, stop=carry.STOP):
    """A wave that starts low and swings rail to rail with its half-supply crossings at the given times."""
    points, level = [(0.0, 0.0)], 0.0
    for time in times:
        points += [(time - slew / 2, level), (time + slew / 2, VDD - level)]
        level = VDD - level
    points.append((stop, level))
    return Wave(name, tuple(t for t, _ in points), tuple(v for _, v in points))


def chain_waves(rise, fall, names):
    """Waves of a chain whose node n crosses half supply at RISE_AT + rise[n] and FALL_AT + fall[n]."""
    return {name: edges(name, [carry.RISE_AT + rise[index], carry.FALL_AT + fall[index]])
            for index, name in enumerate(names)}


NODES = ["v(cin)"] + [f"v(o{stage})" for stage in (1, 2, 3)] + [f"v(k{stage})" for stage in range(1, 7)]


class FakeNgspice:
    """Hands back prepared waves in place of a transient, refusing a probe that it holds no wave for."""

    def __init__(self, waves):
        self.waves = waves

    def transient(self, name, circuit, stop, probes):
        missing = [probe for probe in probes if probe not in self.waves]
        if missing:
            raise MeasureError(f"{name}: no column {missing[0]}")
        return {probe: self.waves[probe] for probe in probes}


def fake_chains():
    """Own stages 100 ps rising and 200 ps falling, kit stages 3 and 4 at 150 and 160 ps rising, 300 and 330 falling."""
    ps = 1e-12
    rise = [50 * ps, 150 * ps, 250 * ps, 350 * ps, 60 * ps, 210 * ps, 360 * ps, 520 * ps, 670 * ps, 820 * ps]
    fall = [50 * ps, 250 * ps, 450 * ps, 650 * ps, 90 * ps, 390 * ps, 690 * ps, 1020 * ps, 1320 * ps, 1620 * ps]
    return chain_waves(rise, fall, NODES)


# stage delays
def measured_delays(waves):
    """Own and kit stage delays of the prepared waves, as the bench's two chains give them."""
    fake = FakeNgspice(waves)
    return dict(own=carry.own_delays(fake, "dbfa_1", VDD), **carry.kit_delays(fake, VDD))


def test_stage_delays_per_edge_and_not_swapped():
    measured = measured_delays(fake_chains())
    found = ", ".join(f"{key} {1e12 * value['rise']:.1f}/{1e12 * value['fall']:.1f}" for key, value in measured.items())
    report(f"rise/fall of a synthetic chain in ps: {found}")
    expected = {"own": (100, 200), "kit_two": (310, 630), "kit3": (150, 300), "kit4": (160, 330)}
    for key, (rise, fall) in expected.items():
        assert measured[key]["rise"] == pytest.approx(rise * 1e-12, abs=1e-15)
        assert measured[key]["fall"] == pytest.approx(fall * 1e-12, abs=1e-15)


@pytest.mark.parametrize("own, expected", [({"rise": 120.0, "fall": 90.0}, 1.2), ({"rise": 90.0, "fall": 120.0}, 1.2)])
def test_worse_edge_is_the_greater_in_both_orders(own, expected):
    ratios, worse = carry.stage_ratio(own, {"rise": 100.0, "fall": 100.0})
    report(f"own {own} over kit 100/100: ratios {ratios}, worse {worse}")
    assert worse == pytest.approx(expected)


def test_worse_edge_follows_the_kit_edge():
    ratios, worse = carry.stage_ratio({"rise": 100.0, "fall": 100.0}, {"rise": 50.0, "fall": 200.0})
    report(f"equal own edges over kit 50/200: worse {worse}")
    assert worse == pytest.approx(2.0)
    assert ratios["fall"] == pytest.approx(0.5)


@pytest.mark.parametrize("own, kit", [({"rise": 100.0, "fall": 100.0}, {"rise": 0.0, "fall": 100.0}),
                                      ({"rise": math.nan, "fall": 100.0}, {"rise": 100.0, "fall": 100.0}),
                                      ({"rise": 100.0, "fall": 0.0}, {"rise": 100.0, "fall": 100.0}),
                                      ({"rise": 100.0}, {"rise": 100.0, "fall": 100.0})])
def test_a_delay_that_is_no_delay_fails(own, kit):
    with pytest.raises(MeasureError):
        carry.stage_ratio(own, kit)
    report(f"own {own} over kit {kit} is refused")


def test_a_chain_that_never_propagates_fails():
    waves = fake_chains()
    for name in ("v(o2)", "v(o3)"):
        waves[name] = Wave(name, (0.0, carry.STOP), (0.0, 0.0))
    with pytest.raises(MeasureError, match="short of the rail|does not"):
        carry.own_delays(FakeNgspice(waves), "dbfa_1", VDD)
    report("an own chain stuck low after its first stage fails")


def test_a_kit_chain_stuck_high_fails():
    waves = fake_chains()
    rise = edges("v(k6)", [carry.RISE_AT + 1e-9])
    waves["v(k6)"] = rise
    with pytest.raises(MeasureError, match="short of the rail"):
        carry.kit_delays(FakeNgspice(waves), VDD)
    report("a last kit carry that never falls fails")


@pytest.mark.parametrize("edge, level, passes", [("rise", 0.91 * VDD, True), ("rise", 0.89 * VDD, False),
                                                 ("fall", 0.09 * VDD, True), ("fall", 0.11 * VDD, False)])
def test_rail_limit(edge, level, passes):
    stop = carry.windows()[edge][1]
    start = carry.windows()[edge][0]
    before = 0.0 if edge == "rise" else VDD
    wave = Wave("v(k6)", (0.0, start, start + 1e-9, carry.STOP), (before, before, level, level))
    spans = {edge: (start, stop)}
    if passes:
        carry.reaches_rails(wave, VDD, spans)
    else:
        with pytest.raises(MeasureError):
            carry.reaches_rails(wave, VDD, spans)
    report(f"{edge} ending at {level / VDD:.2f} of the supply: {'passes' if passes else 'fails'}")


def test_a_missing_column_fails():
    waves = fake_chains()
    del waves["v(k4)"]
    with pytest.raises(MeasureError, match="v\\(k4\\)"):
        carry.kit_delays(FakeNgspice(waves), VDD)
    with pytest.raises(MeasureError, match="no wave"):
        carry.stage(waves, "v(k3)", "v(k4)", VDD, carry.windows())
    report("a chain without v(k4) fails")


def test_an_effect_before_its_cause_fails():
    waves = fake_chains()
    ps = 1e-12
    waves["v(o2)"] = edges("v(o2)", [carry.RISE_AT + 10 * ps, carry.FALL_AT + 10 * ps])
    with pytest.raises(MeasureError, match="does not"):
        carry.stage(waves, "v(o1)", "v(o2)", VDD, carry.windows())
    report("a carry out that switches before its carry in leaves no delay to measure, and fails")


# decks
def test_chain_nets_follow_the_port_orders():
    own, kit = carry.chain_circuit("dbfa_1"), carry.chain_circuit(carry.KIT)
    report("the second dbfa_1 takes o1 on CIN and drives o2, the third kit fa_1 takes k2 and drives k3")
    assert "xo2 vpwr vpwr vgnd vgnd o1 o2 o2_sum1 o2_sum0 vgnd vgnd vpwr vpwr dbfa_1" in own
    assert "xk3 vpwr vgnd k2 vgnd vgnd vpwr vpwr k3 k3_sum sky130_fd_sc_hd__fa_1" in kit
    assert "xo2 vpwr vgnd o1 o2 o2_sum vgnd vgnd vpwr vpwr fa_1" in carry.chain_circuit("fa_1")
    assert len(re.findall(r"^c\S+ \S+ 0 5f$", own, re.M)) == 3 * 2 + 1
    assert len(re.findall(r"^c\S+ \S+ 0 5f$", kit, re.M)) == 6 + 1
    assert "sky130_fd_sc_hd" not in own and "dbfa_1" not in kit


def test_an_unwired_port_fails():
    with pytest.raises(MeasureError, match="no net for SUM"):
        carry.instance("x1", "fa_1", {"A": "a", "B": "b", "CIN": "c", "COUT": "d", "VGND": "0", "VNB": "0",
                                      "VPB": "p", "VPWR": "p"})
    report("an instance without a net on SUM fails")


def test_state_bits_put_a1_first():
    assert carry.state_bits(22) == {"A1": 1, "A0": 0, "B1": 1, "B0": 1, "CIN": 0}
    for state in (-1, 32):
        with pytest.raises(MeasureError):
            carry.state_bits(state)
    report("state 22 is A1 A0 B1 B0 CIN = 1 0 1 1 0, and states -1 and 32 fail")


# leakage rows
def leakage_columns(states, offset=10):
    columns = {"state": [float(state) for state in states], "current": []}
    for port in carry.OPERANDS:
        columns[f"level_{port.lower()}"] = [VDD * carry.state_bits(state)[port] for state in states]
    for state in states:
        columns["current"].append(-(offset + state) * 1e-12)
    return columns


def test_leakage_rows_read_each_state():
    states = list(range(carry.STATES))
    own = carry.mean_leakage(carry.leakage_rows(leakage_columns(states, 10), VDD, states, "own"))
    kit = carry.mean_leakage(carry.leakage_rows(leakage_columns(states, 5), VDD, states, "kit"))
    report(f"synthetic rows: own {own:.2f} pA, kit {kit:.2f} pA")
    assert own == pytest.approx(10 + 15.5)
    assert kit == pytest.approx(5 + 15.5)


def test_leakage_decks_hold_one_side_each():
    own, kit = carry.leakage_circuit("own"), carry.leakage_circuit("kit")
    report("the own deck holds dbfa_1 on vd, the kit deck two kit fa_1 on vk")
    assert "vd pd 0 {vdd}" in own and "xd " in own and carry.KIT not in own
    assert "vk pk 0 {vdd}" in kit and kit.count(carry.KIT) == 2 and "dbfa_1" not in kit
    assert carry.recorded("kit")["current"] == "i(vk)"
    with pytest.raises(MeasureError):
        carry.leakage_circuit("nokit")


def garble(change):
    columns = leakage_columns(range(carry.STATES))
    change(columns)
    return columns


GARBLED = [
    ("no current column", lambda columns: columns.pop("current")),
    ("a short column", lambda columns: columns["current"].pop()),
    ("rows out of order", lambda columns: columns["state"].reverse()),
    ("an operand at the wrong level", lambda columns: columns["level_b0"].__setitem__(2, 0.0)),
    ("a current into the supply", lambda columns: columns["current"].__setitem__(5, 3e-12)),
    ("a current that is not a number", lambda columns: columns["current"].__setitem__(7, math.nan)),
]


@pytest.mark.parametrize("case, change", GARBLED, ids=[case for case, _ in GARBLED])
def test_garbled_leakage_rows_fail(case, change):
    states = list(range(carry.STATES))
    with pytest.raises(MeasureError):
        carry.leakage_rows(garble(change), VDD, states, "own")
    report(f"{case}: fails")


def test_a_missing_state_fails():
    states = list(range(carry.STATES - 1))
    currents = carry.leakage_rows(leakage_columns(states), VDD, states, "own")
    with pytest.raises(MeasureError, match="31"):
        carry.mean_leakage(currents)
    report("a mean over 31 states fails")


# bench entry
def test_an_unknown_cell_fails(tmp_path):
    setting = Setting("tt_027C_1v80", VDD, 27, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasureError, match="no carry bench"):
        carry.bench("dlxtp_1", setting)
    report("a bench for dlxtp_1 fails")


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    code = carry.main(["dbfa_1"])
    error = capsys.readouterr().err.strip()
    report(f"outside signoff: exit {code}, {error}")
    assert code == 1
    assert "not run by signoff" in error


# second methods at tt
def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}: run make first")
    return path


def tt_setting(folder, cell):
    return local_setting("tt_027C_1v80", folder, extracted(cell))


def run_deck(folder, name, text):
    """Run a deck in its own folder with one thread, failing on an error line, and return its log."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*error|solution failed|failed!|too small|aborted|could not be simulated", line, re.I)]
    if result.returncode != 0 or errors:
        pytest.fail(f"second deck {name}: exit {result.returncode}, {errors[:3]}")
    return log


# The second deck drives the chains from a pulse source at other times and measures with .meas at 2 ps steps.
SECOND_CELLS = {
    "dbfa_1": "x{n} hi hi lo lo {cin} {cout} {cout}_s1 {cout}_s0 lo lo hi hi dbfa_1\n"
              "c{n}a {cout}_s1 0 5f\nc{n}b {cout}_s0 0 5f",
    "fa_1": "x{n} hi lo {cin} {cout} {cout}_s lo lo hi hi fa_1\nc{n}a {cout}_s 0 5f",
    "kit": "x{n} hi lo {cin} lo lo hi hi {cout} {cout}_s sky130_fd_sc_hd__fa_1\nc{n}a {cout}_s 0 5f",
}
SECOND_MEASURES = {"own": ("a1", "a2"), "kit_two": ("b2", "b4"), "kit3": ("b2", "b3"), "kit4": ("b3", "b4")}


def second_deck(folder, chain):
    """The own chain of dbfa_1 or fa_1 (carries a1 to a3), or the kit chain (b1 to b6), at tt."""
    if chain == "kit":
        cells = [SECOND_CELLS["kit"].format(n=f"kit{n}", cin="c0" if n == 1 else f"b{n - 1}", cout=f"b{n}")
                 for n in range(1, 7)] + ["cb6 b6 0 5f"]
        netlist, keys = kit_netlist(carry.KIT), [key for key in SECOND_MEASURES if key != "own"]
    else:
        cells = [SECOND_CELLS[chain].format(n=f"own{n}", cin="c0" if n == 1 else f"a{n - 1}", cout=f"a{n}")
                 for n in (1, 2, 3)] + ["ca3 a3 0 5f"]
        netlist, keys = extracted(chain), ["own"]
    measures = [f".meas tran {key}_{edge} trig v({SECOND_MEASURES[key][0]}) val={HALF} {edge}=1 "
                f"targ v({SECOND_MEASURES[key][1]}) val={HALF} {edge}=1" for key in keys for edge in ("rise", "fall")]
    return "\n".join([
        f"second deck of the {chain} carry chain",
        f".include {local_setting('tt_027C_1v80', folder, netlist).header}",
        f".include {netlist}",
        ".option gmin=1e-15 klu",
        f"vhi hi 0 {VDD}",
        "vlo lo 0 0",
        f"vc c0 0 pulse(0 {VDD} 0.5n 100p 100p 3.4n 20n)",
        *cells,
        ".tran 2p 8n",
        *measures,
        ".end", "",
    ]), keys


@pytest.mark.parametrize("chain", ["dbfa_1", "fa_1", "kit"])
def test_stage_delays_against_a_second_deck(tmp_path, chain):
    # The benches take the kit's stage delays from the committed fixture, which kit_delays wrote.
    if chain == "kit":
        report(f"kit: the stage delays of {kit.FIXTURE.name} at tt")
        setting = local_setting("tt_027C_1v80", tmp_path / "bench", kit_netlist(carry.KIT))
        committed = kit.figures("carry", setting)
        measured = {key: carry.kit_stages(committed, name)
                    for key, name in (("kit_two", "kit_two_stages"), ("kit3", "kit_stage3"), ("kit4", "kit_stage4"))}
    else:
        report(f"{chain}: the bench's chain at tt")
        setting = tt_setting(tmp_path / "bench", chain)
        measured = {"own": carry.own_delays(Ngspice(setting, [setting.netlist], step=carry.STEP), chain, VDD)}

    # run the second deck
    report(f"{chain}: the second deck at tt")
    folder = tmp_path / "second"
    folder.mkdir()
    text, keys = second_deck(folder, chain)
    log = run_deck(folder, "second", text)
    second = {}
    for name, value in re.findall(r"^(\w+_(?:rise|fall))\s*=\s*(\S+)", log, re.M):
        second[name] = float(value)
    missing = [f"{key}_{edge}" for key in keys for edge in ("rise", "fall") if f"{key}_{edge}" not in second]
    if missing:
        pytest.fail(f"the second deck measured no {missing}")

    # compare each edge
    misses = []
    for key in keys:
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            bench, alone = measured[key][edge], second[f"{key}_{edge}"]
            difference = abs(bench - alone) / alone
            swapped = abs(measured[key][other] - alone) / alone
            report(f"{chain} {key} {edge}: bench {1e12 * bench:.2f} ps, second deck {1e12 * alone:.2f} ps, "
                   f"{100 * difference:.3f} %, the other edge {100 * swapped:.1f} % away")
            if difference > 0.02:
                misses.append(f"{key}_{edge}")
            assert swapped > 0.02, f"{key}: the edges lie within 2 %, so a swap would pass unseen"
    assert not misses, f"{chain}: {misses} differ from the second deck by more than 2 %"


# The leakage check flattens each cell into the deck with a 0 V source on every device terminal.
def flatten(path, cell, prefix, ports):
    """Lines of a cell at the top level, its devices and the nets of their terminals, and its resistors."""
    found = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", path.read_text(), re.M | re.S)
    if not found:
        pytest.fail(f"{path} holds no subcircuit {cell}")
    names = found[1].split()
    if sorted(names) != sorted(ports):
        pytest.fail(f"{cell} has ports {names}, not {sorted(ports)}")

    def net(name):
        return ports.get(name, f"{prefix}{name}").lower()

    lines, devices, resistors = [], {}, []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind, name = words[0][0].lower(), f"{prefix}{words[0].lower()}"
        if kind == "x":
            nets = dict(zip("dgsb", map(net, words[1:5])))
            for terminal, node in nets.items():
                lines.append(f"vm_{name}_{terminal} {node} {name}_{terminal} 0")
            lines.append(f"x{name} {' '.join(f'{name}_{terminal}' for terminal in 'dgsb')} {' '.join(words[5:])}")
            devices[name] = nets
        elif kind in "rc":
            lines.append(f"{kind}{name} {net(words[1])} {net(words[2])} {' '.join(words[3:])}")
            if kind == "r":
                resistors.append((net(words[1]), net(words[2])))
        else:
            pytest.fail(f"{path}: cannot flatten the line {line}")
    return lines, devices, resistors


def read_raw(path):
    """Vectors of an ASCII raw file of one operating point."""
    text = path.read_text()
    names = re.findall(r"^\t\d+\t(\S+)\t", text.split("Values:")[0], re.M)
    values = [float(word) for word in text.split("Values:")[1].split()[1:]]
    if not names or len(names) != len(values):
        pytest.fail(f"{path}: {len(names)} vectors against {len(values)} values")
    return dict(zip(names, values))


def nets_of(resistors, nodes):
    """Each node's net, joining the nodes that the extracted resistors join."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for one, other in resistors:
        parent[root(one)] = root(other)
    return {node: root(node) for node in nodes}


def off_device_currents(values, devices, resistors):
    """Current of each device with terminals on nets above and below half supply, into it at its high terminals,
    and the devices whose drain and source lie on opposite sides."""
    nodes = {node for nets in devices.values() for node in nets.values()}
    voltage = {node: 0.0 if node == "0" else values.get(f"v({node})") for node in nodes}
    unknown = [node for node, level in voltage.items() if level is None]
    if unknown:
        pytest.fail(f"the operating point holds no voltage of {unknown[:3]}")
    net = nets_of(resistors, nodes)
    members = {}
    for node in nodes:
        members.setdefault(net[node], []).append(voltage[node])
    high = {node for node in nodes if sum(members[net[node]]) / len(members[net[node]]) > HALF}
    currents, channels = {}, set()
    for name, nets in devices.items():
        if len({node in high for node in nets.values()}) == 2:
            currents[name] = sum(values[f"i(vm_{name}_{terminal})"] for terminal, node in nets.items() if node in high)
        if (nets["d"] in high) != (nets["s"] in high):
            channels.add(name)
    return currents, channels


@pytest.mark.parametrize("state", [9, 22])
def test_leakage_against_the_off_devices(tmp_path, state):
    report(f"state {state}: the bench's operating point at tt")
    setting = tt_setting(tmp_path / "bench", "dbfa_1")
    ngspice = Ngspice(setting, [setting.netlist, kit_netlist(carry.KIT)], step=carry.STEP)
    own = carry.leakage(ngspice, VDD, "own", [state])[state]
    kit = carry.leakage(ngspice, VDD, "kit", [state])[state]

    # flatten the cells
    bits = carry.state_bits(state)
    level = {port: "hi" if bit else "0" for port, bit in bits.items()}
    rails = {"VGND": "0", "VNB": "0"}
    cells = {
        "own": [flatten(extracted("dbfa_1"), "dbfa_1", "d_", dict(rails, **level, VPWR="pd", VPB="pd", COUT="dcout",
                                                                   SUM1="ds1", SUM0="ds0"))],
        "kit": [flatten(kit_netlist(carry.KIT), carry.KIT, "k0_", dict(rails, A=level["A0"], B=level["B0"],
                                                                    CIN=level["CIN"], VPWR="pk", VPB="pk",
                                                                    COUT="kc0", SUM="ks0")),
                flatten(kit_netlist(carry.KIT), carry.KIT, "k1_", dict(rails, A=level["A1"], B=level["B1"], CIN="kc0",
                                                                    VPWR="pk", VPB="pk", COUT="kc1", SUM="ks1"))],
    }
    folder = tmp_path / "second"
    folder.mkdir()
    # Take branch currents to 10 fA, because the 0 V sources on every terminal leave no solution at 1 fA, and
    # step gmin in 100 steps, because the default steps found no operating point for state 22 on one extraction.
    lines = [f"off devices of state {state}", f".include {local_setting('tt_027C_1v80', folder, extracted('dbfa_1')).header}",
             ".option gmin=1e-15 abstol=1e-14 klu gminsteps=100",
             f"vhi hi 0 {VDD}", f"vpd pd 0 {VDD}", f"vpk pk 0 {VDD}"]
    for parts in cells.values():
        for cell_lines, _, _ in parts:
            lines += cell_lines
    lines += [".control", "op", "set filetype=ascii", "write op.raw", ".endc", ".end", ""]
    run_deck(folder, "offdevices", "\n".join(lines))
    values = read_raw(folder / "op.raw")

    # sum the off devices per supply
    for side, bench, source in (("own", own, "i(vpd)"), ("kit", kit, "i(vpk)")):
        devices = {name: nets for _, found, _ in cells[side] for name, nets in found.items()}
        resistors = [pair for _, _, found in cells[side] for pair in found]
        currents, channels = off_device_currents(values, devices, resistors)
        total = 1e12 * sum(currents.values())
        supply = -1e12 * values[source]
        report(f"state {state} {side}: bench {bench:.3f} pA; {len(channels)} of {len(devices)} devices off across "
               f"the half supply and {len(currents) - len(channels)} more with a junction or gate across carry "
               f"{total:.3f} pA; supply of the flat deck {supply:.3f} pA")
        assert total > 0
        assert abs(bench - total) / total < 0.02


def test_kit_stages_from_the_fixture():
    values = {"kit_stage3_rise_ps": 215.0, "kit_stage3_fall_ps": 412.0}
    stages = carry.kit_stages(values, "kit_stage3")
    assert stages == {"rise": pytest.approx(215e-12), "fall": pytest.approx(412e-12)}
    with pytest.raises(MeasureError, match="kit_two_stages_rise_ps"):
        carry.kit_stages(values, "kit_two_stages")
    del values["kit_stage3_fall_ps"]
    with pytest.raises(MeasureError, match="kit_stage3_fall_ps"):
        carry.kit_stages(values, "kit_stage3")
    report("kit stage delays come back in seconds, and a missing edge fails")
