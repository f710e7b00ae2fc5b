"""Latch spec bench"""

import pytest

from monopitch.study import latch as bench
from monopitch.study.spice import Ngspice, SimulationError, local_setting
from monopitch.study.waves import Wave
from conftest import ROOT

VDD = 1.8


def wave(name, points):
    times, values = zip(*points)
    return Wave(name, tuple(times), tuple(values))


def test_setup_rule_on_push_out_and_storage():
    data = wave("d", [(0, 0), (1.0, 0), (1.1, VDD), (5, VDD)])
    reference = 0.30
    for delay, stored, expected in ((0.32, True, True), (0.34, True, False), (0.32, False, False)):
        crossing = 1.05 + delay
        end = VDD if stored else 0.0
        output = wave("q", [(0, 0), (crossing - 0.05, 0), (crossing + 0.05, VDD), (4, VDD), (4.5, end), (5, end)])
        print(f"D-to-Q {delay} against {reference}, stored {stored}")
        assert bench.setup_passes(data, output, VDD, "rise", reference) is expected


def test_setup_rule_without_a_q_edge_fails():
    data = wave("d", [(0, VDD), (1.0, VDD), (1.1, 0), (5, 0)])
    output = wave("q", [(0, VDD), (5, VDD)])
    assert not bench.setup_passes(data, output, VDD, "fall", 0.3)


def test_hold_rule_just_inside_and_past_the_band():
    for bump, expected in ((0.17, True), (0.19, False)):
        output = wave("q", [(0, 0), (2, 0), (2.5, bump), (3, 0), (5, 0)])
        print(f"old 0 with a bump of {bump} V against a band of {0.1 * VDD} V")
        assert bench.hold_passes(output, VDD, "rise", 1.6) is expected
    fallen = wave("q", [(0, VDD), (3, VDD), (3.2, 0), (5, 0)])
    assert not bench.hold_passes(fallen, VDD, "fall", 1.6)


def test_clock_edges_of_both_latches():
    assert bench.clock_edge(1, opening=False) == "fall"
    assert bench.clock_edge(0, opening=False) == "rise"
    assert bench.clock_edge(1, opening=True) == "rise"
    source = bench.clock_source(0)
    assert source.startswith("vclk clk 0 pwl(0 0 ")
    with pytest.raises(SimulationError):
        bench.latches("nokit_latch")


class Quiet:
    def add(self, name, value):
        return value

    def ps(self, name, value):
        return value


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_search_against_a_sweep_at_a_fixed_step(tmp_path, kind, edge):
    """The bisected setup or hold of dlxtp_1 at tt against D swept at a 0.5 ps step in one run."""
    netlist = ROOT / "build" / "extracted" / "dlxtp_1.spice"
    if not netlist.is_file():
        pytest.fail("no build/extracted/dlxtp_1.spice: run make first")
    setting = local_setting("tt_027C_1v80", tmp_path, netlist)
    simulator = Ngspice(setting, [netlist])
    latch = bench.Bench("dlxtp_1", simulator, VDD, Quiet())
    own = latch.pair[0]

    # take the reference D-to-Q of the own latch alone
    waves = latch.run({"reference": (own, edge, bench.CLOSE - bench.REFERENCE)})
    reference = {("own", edge): bench.delay(waves["v(dreference)"], edge, waves["v(qreference)"], edge, VDD / 2)}
    found = latch.window(reference, [(own, edge, kind)])[own, edge, kind]
    print(f"bisected {kind} of D {edge} {found * 1e12:.3f} ps")

    # Setup counts before the closing edge and hold after it, so both pass on the side of larger offsets.
    step = 0.5e-12
    sign = -1 if kind == "setup" else 1
    # Sweep three steps either side, since a bisection off by more leaves the sweep all passing or all failing.
    offsets = [found + step * k for k in range(-3, 4)]
    trials = {f"sweep{index:02d}": (own, edge, bench.CLOSE + sign * offset) for index, offset in enumerate(offsets)}
    waves = latch.run(trials)
    verdicts = [latch.passes(waves, name, own, edge, kind, reference) for name in trials]
    print("sweep: " + "".join("p" if verdict else "-" for verdict in verdicts))

    # the least passing offset with every larger one passing
    first = next(index for index in range(len(verdicts)) if all(verdicts[index:]))
    swept = offsets[first]
    print(f"swept {kind} {swept * 1e12:.3f} ps")
    assert abs(swept - found) <= step + bench.resolution(bench.BOUND, -bench.BOUND, bench.STEPS)
    assert first > 0, "the sweep must start on a failing offset"


def test_storage_under_a_heavy_load():
    def run(node, output):
        return {"v(xown_load_rise.s)": wave("s", [(0, 0), (12, node)]),
                "v(qown_load_rise)": wave("q", [(0, 0), (12, output)]),
                "v(qkit_load_rise)": wave("q", [(0, 0), (12, output)])}

    print("s at the new value with Q part way, s just outside the band, and Q short of half supply")
    assert bench.stored_new(run(1.8, 1.0), "own", "rise", VDD)
    assert not bench.stored_new(run(1.61, 1.0), "own", "rise", VDD)
    assert not bench.stored_new(run(1.8, 0.89), "own", "rise", VDD)
    assert bench.stored_new(run(0.0, 0.91), "kit", "rise", VDD)
    with pytest.raises(KeyError):
        bench.stored_new({}, "own", "rise", VDD)


class Recorder:
    def __init__(self):
        self.values = {}

    def add(self, name, value):
        self.values[name] = value
        return value


def side(prefix, clock_to_q, window, stored=1.0):
    """Figures of one side in ps: clock-to-Q and window per edge (rise, fall)."""
    values = {}
    for index, edge in enumerate(bench.EDGES):
        values[f"{prefix}_clock_to_q_q_{edge}_ps"] = clock_to_q[index]
        values[f"{prefix}_d_to_q_d_{edge}_ps"] = 300.0
        values[f"{prefix}_setup_d_{edge}_ps"] = window[index] + 10.0
        values[f"{prefix}_hold_d_{edge}_ps"] = -10.0
        values[f"{prefix}_window_d_{edge}_ps"] = window[index]
        values[f"{prefix}_stored_max_load_d_{edge}"] = stored
    return values


@pytest.mark.parametrize("own, kit, clock_to_q, window", [
    (((380.0, 250.0), (12.0, 9.0)), ((350.0, 320.0), (12.5, 11.0)), 380.0 / 350.0, 12.0 / 12.5),
    (((250.0, 380.0), (9.0, 12.0)), ((320.0, 350.0), (11.0, 12.5)), 380.0 / 350.0, 12.0 / 12.5),
    (((380.0, 250.0), (12.0, 9.0)), ((320.0, 350.0), (11.0, 12.5)), 380.0 / 350.0, 12.0 / 12.5),
])
def test_ratios_against_the_fixture_take_each_sides_worse_edge(monkeypatch, own, kit, clock_to_q, window):
    monkeypatch.setattr(bench.Bench, "side_figures", lambda self: side("own", *own))
    recorder = Recorder()
    figures = bench.Bench("dlxtp_1", None, VDD, recorder).measure(side("kit", *kit))
    print(f"own {own} against kit {kit}: {figures}")
    assert figures["clock_to_q"] == pytest.approx(clock_to_q)
    assert figures["window"] == pytest.approx(window)
    assert recorder.values["kit_window_d_fall_ps"] == kit[1][1]


def test_a_kit_figure_missing_from_the_fixture_fails(monkeypatch):
    monkeypatch.setattr(bench.Bench, "side_figures", lambda self: side("own", (380.0, 250.0), (12.0, 9.0)))
    kit = side("kit", (350.0, 320.0), (12.5, 11.0))
    del kit["kit_hold_d_rise_ps"]
    with pytest.raises(bench.MeasureError, match="kit_hold_d_rise_ps"):
        bench.Bench("dlxtp_1", None, VDD, Recorder()).measure(kit)
    with pytest.raises(SimulationError):
        bench.Bench("dlxtp_1", None, VDD, Recorder(), side="kit").measure(kit)
