"""Clock gate bench measures"""

import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from monopitch.study import icg
from monopitch.study.spice import Ngspice, Setting, SimulationError, local_setting, read_table
from monopitch.study.waves import MeasureError, Wave

VDD = 1.8
SLEW = 80e-12
RAMP = SLEW / 0.6
EDGE = 2e-12
STOP = 1500e-12
RUNT = CASES / "icg" / "runt_tt.txt"


def report(text):
    print(f"icg: {text}", flush=True)


# synthetic waves
def clock(rise=100e-12, fall=1100e-12):
    """CLK through half supply at rise and fall, SLEW from 20 to 80 %."""
    times = (0.0, rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2, STOP)
    return Wave("v(clk)", times, (0.0, 0.0, VDD, VDD, 0.0, 0.0))


def gclk(spans, name="v(gclk)"):
    """GCLK above half supply over each (start, end) span, with EDGE ramps."""
    times, values = [0.0], [0.0]
    for start, end in spans:
        times += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return Wave(name, (*times, STOP), (*values, 0.0))


def figure(sweep, wave, clk=None):
    clk = clock() if clk is None else clk
    widths = icg.glitch_widths({"v(clk)": clk, wave.name: wave}, VDD, sweep, [wave.name])
    return widths[0], icg.glitch_ratio(widths[0], icg.clock_edges(clk, VDD)[2])


# limits
@pytest.mark.parametrize("width, below", [(7.9e-12, True), (8.1e-12, False)])
def test_glitch_high_either_side_of_limit(width, below):
    measured, ratio = figure("high", gclk([(500e-12, 500e-12 + width)]))
    report(f"{width * 1e12:.1f} ps glitch over an 80 ps CLK slew: width {measured * 1e12:.3f} ps, ratio {ratio:.4f}")
    assert measured == pytest.approx(width, abs=1e-15)
    assert (ratio < 0.1) == below


@pytest.mark.parametrize("width, below", [(7.9e-12, True), (8.1e-12, False)])
def test_glitch_low_either_side_of_limit(width, below):
    measured, ratio = figure("low", gclk([(250e-12, 600e-12), (600e-12 + width, 1250e-12)]))
    report(f"{width * 1e12:.1f} ps dip over an 80 ps CLK slew: width {measured * 1e12:.3f} ps, ratio {ratio:.4f}")
    assert measured == pytest.approx(width, abs=1e-15)
    assert (ratio < 0.1) == below


def test_planted_dip_fails():
    measured, ratio = figure("low", gclk([(250e-12, 700e-12), (720e-12, 1250e-12)]))
    report(f"20 ps dip planted in a GCLK pulse: width {measured * 1e12:.3f} ps, ratio {ratio:.3f}")
    assert measured == pytest.approx(20e-12, abs=1e-15)
    assert ratio > 0.1


def test_clean_pulse_reads_zero_dip():
    measured, _ = figure("low", gclk([(250e-12, 1250e-12)]))
    report(f"GCLK high from its rise past the CLK fall: dip {measured * 1e12:.3f} ps")
    assert measured == 0


def test_missing_pulse_reads_the_whole_phase():
    measured, ratio = figure("low", gclk([]))
    report(f"GCLK that never rises: dip {measured * 1e12:.1f} ps, ratio {ratio:.1f}")
    assert measured == pytest.approx(1000e-12)
    assert ratio > 0.1


def test_transparent_cell_fails():
    # Make GCLK follow CLK and a GATE that rises at 400 ps, as a clock gate without its latch would.
    measured, ratio = figure("high", gclk([(400e-12 + 20e-12, 1100e-12 + 20e-12)]))
    report(f"GCLK following GATE while CLK is high: width {measured * 1e12:.1f} ps, ratio {ratio:.1f}")
    assert measured == pytest.approx(700e-12)
    assert ratio > 0.1


def test_glitch_after_clock_fall_counts():
    measured, _ = figure("high", gclk([(1120e-12, 1150e-12)]))
    report(f"30 ps GCLK glitch after CLK falls: width {measured * 1e12:.3f} ps")
    assert measured == pytest.approx(30e-12, abs=1e-15)


# hold judge
@pytest.mark.parametrize("peak, held", [(0.17, True), (0.19, False)])
def test_hold_low_either_side_of_band(peak, held):
    wave = Wave("v(gclk)", (0.0, 400e-12, 420e-12, 440e-12, STOP), (0.0, 0.0, peak, 0.0, 0.0))
    verdict = icg.as_old_enable(wave, VDD, "rise", 100e-12, 1100e-12)
    report(f"GCLK bump to {peak} V with the enable at 0: {'as old enable' if verdict else 'changed'}")
    assert verdict == held


@pytest.mark.parametrize("floor, held", [(1.63, True), (1.61, False)])
def test_hold_high_either_side_of_band(floor, held):
    times = (0.0, 240e-12, 260e-12, 500e-12, 520e-12, 540e-12, 1240e-12, 1260e-12, STOP)
    values = (0.0, 0.0, VDD, VDD, floor, VDD, VDD, 0.0, 0.0)
    verdict = icg.as_old_enable(Wave("v(gclk)", times, values), VDD, "fall", 100e-12, 1100e-12)
    report(f"GCLK sag to {floor} V with the enable at 1: {'as old enable' if verdict else 'changed'}")
    assert verdict == held


def test_hold_high_needs_a_pulse():
    verdict = icg.as_old_enable(gclk([]), VDD, "fall", 100e-12, 1100e-12)
    report(f"no GCLK pulse with the enable at 1: {'as old enable' if verdict else 'changed'}")
    assert not verdict


# worse of two
@pytest.mark.parametrize("rise, fall", [(150e-12, 140e-12), (140e-12, 150e-12)])
def test_worse_edge_in_both_orders(rise, fall):
    clk = clock(100e-12, 1100e-12)
    wave = gclk([(100e-12 + rise, 1100e-12 + fall)])
    delays, worst = icg.clock_to_gclk(clk, wave, VDD)
    report(f"rise {delays['rise'] * 1e12:.1f} ps, fall {delays['fall'] * 1e12:.1f} ps: worse {worst * 1e12:.1f} ps")
    assert worst == pytest.approx(150e-12)


@pytest.mark.parametrize("first, second", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_widest_sweep_point_in_both_orders(first, second):
    waves = {"v(clk)": clock(), "v(a)": gclk([(400e-12, 400e-12 + first)], "v(a)"),
             "v(b)": gclk([(400e-12, 400e-12 + second)], "v(b)")}
    index, width = icg.widest(icg.glitch_widths(waves, VDD, "high", ["v(a)", "v(b)"]))
    report(f"glitches of {first * 1e12:.0f} and {second * 1e12:.0f} ps: widest {width * 1e12:.1f} ps at point {index}")
    assert width == pytest.approx(30e-12, abs=1e-15)
    assert index == (0 if first > second else 1)


@pytest.mark.parametrize("kit_hold, start", [(20e-12, 20e-12), (-20e-12, 0.0)])
def test_sweep_start_is_the_later(kit_hold, start):
    found = icg.sweep_start(kit_hold)
    report(f"kit hold {kit_hold * 1e12:.0f} ps after the CLK rise: sweep starts at {found * 1e12:.0f} ps")
    assert found == start


@pytest.mark.parametrize("rise, fall", [(-50e-12, -200e-12), (-200e-12, -50e-12)])
def test_hold_margin_is_the_smaller(rise, fall):
    margins, smallest = icg.hold_margins({"rise": 0.0, "fall": 0.0}, {"rise": rise, "fall": fall})
    report(f"own holds {rise * 1e12:.0f} and {fall * 1e12:.0f} ps: margins {margins['rise'] * 1e12:.0f} and "
           f"{margins['fall'] * 1e12:.0f} ps, smallest {smallest * 1e12:.0f} ps")
    assert smallest == pytest.approx(50e-12)


def test_late_own_hold_gives_negative_margin():
    _, smallest = icg.hold_margins({"rise": 0.0, "fall": 10e-12}, {"rise": 1e-12, "fall": -100e-12})
    report(f"own hold 1 ps after a sweep start at the CLK rise: margin {smallest * 1e12:.0f} ps")
    assert smallest == pytest.approx(-1e-12)


def test_sweep_times_hold_both_ends():
    times = icg.sweep_times(0.0, 1.5e-9, 16)
    report(f"16 points from {times[0]} to {times[-1] * 1e12:.0f} ps")
    assert len(times) == 16 and times[0] == 0.0 and times[-1] == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError, match="no sweep"):
        icg.sweep_times(1.5e-9, 1.0e-9)


# broken input
def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no wave v\\(b\\)"):
        icg.glitch_widths({"v(clk)": clock(), "v(a)": gclk([], "v(a)")}, VDD, "high", ["v(a)", "v(b)"])
    report("a sweep point without its GCLK column fails")


def test_failed_measure_fails():
    never_falls = Wave("v(clk)", (0.0, 50e-12, 150e-12, STOP), (0.0, 0.0, VDD, VDD))
    with pytest.raises(MeasureError, match="does not fall"):
        icg.glitch_widths({"v(clk)": never_falls, "v(a)": gclk([], "v(a)")}, VDD, "low", ["v(a)"])
    with pytest.raises(MeasureError, match="does not rise"):
        icg.clock_to_gclk(clock(), gclk([]), VDD)
    report("a CLK that never falls and a GCLK that never rises fail")


def test_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a wave"):
        icg.glitch_widths({"v(clk)": clock(), "v(a)": [0.0, VDD]}, VDD, "high", ["v(a)"])
    table = tmp_path / "sweep.dat"
    table.write_text("time v(clk) v(gclk_high_0)\n0 0 0\n1e-12 0.9 0.0x1\n")
    with pytest.raises(SimulationError, match="not a number"):
        read_table(table)
    report("a column that is not a wave and a garbled table fail")


def test_bench_outside_signoff_fails(capsys):
    code = icg.main({})
    error = capsys.readouterr().err.strip().splitlines()[-1]
    report(f"run without signoff's settings: exit {code}, {error}")
    assert code == 1 and "not run by signoff" in error


def test_early_gate_ramp_is_refused():
    with pytest.raises(SimulationError, match="before the run starts"):
        icg.gate_source("early", "rise", 40e-12)
    report("a GATE ramp that would start before the run is refused")


# second method: the width of a simulated glitch counted by hand
# CLK pulse of 100 ps ramps with 20 ps at the top, short enough that GCLK only gives a runt
RUNT_CLOCK = "vclk clk 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.32n {vdd} 0.42n 0)"
RUNT_WINDOW = (400e-12, 448e-12)


def runt_waves(folder):
    """GCLK of icg_1 at tt with GATE high and the short CLK pulse."""
    netlist = ROOT / "build" / "extracted" / "icg_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}: run make first")
    setting = local_setting("tt_027C_1v80", folder, netlist)
    circuit = "\n".join(["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", RUNT_CLOCK,
                         icg.gate_source("runt", None, 0.0), icg.instance("own", "runt")])
    return Ngspice(setting, [netlist], step=icg.STEP).transient("runt", circuit, 1e-9, ["v(clk)", "v(gclk_runt)"])


def records(wave, window):
    return [(time, value) for time, value in zip(wave.time, wave.value) if window[0] <= time <= window[1]]


# Hand count of tests/cases/icg/runt_tt.txt, labelled by reading each record. 21 records lie above
# half supply (0.9 V), from 407 ps (0.915610 V) to 441 ps (0.920325 V), with the steps near the peak
# at 420, 420.2, 420.6 and 421.4 ps.
# GCLK rises through 0.9 V between 405 ps (0.89583674025 V) and 407 ps (0.915610167846 V),
#   at 405 + 2 * 0.00416325975 / 0.019773427596 = 405 + 2 * 0.210548 = 405.421096 ps,
# and falls through it between 441 ps (0.92032456561 V) and 443 ps (0.894437073616 V),
#   at 441 + 2 * 0.02032456561 / 0.025887491994 = 441 + 2 * 0.785111 = 442.570223 ps,
# a width of 442.570223 - 405.421096 = 37.149127 ps.
HAND_RECORDS = 21
HAND_WIDTH = 37.149127e-12


def stored_records():
    lines = [line for line in RUNT.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if lines[0].split() != ["time", "v(gclk)"]:
        pytest.fail(f"{RUNT.name}: unexpected columns {lines[0]}")
    return [tuple(float(text) for text in line.split()) for line in lines[1:]]


def test_stored_glitch_matches_hand_count():
    stored = stored_records()
    above = [time for time, value in stored if value > VDD / 2]
    wave = Wave("v(gclk)", tuple(time for time, _ in stored), tuple(value for _, value in stored))
    width = icg.glitch_high(wave, VDD, wave.time[0])
    report(f"{RUNT.name}: {len(above)} records above half supply, width {width * 1e12:.6f} ps, "
           f"hand count {HAND_RECORDS} records and {HAND_WIDTH * 1e12:.6f} ps")
    assert len(above) == HAND_RECORDS
    assert width == pytest.approx(HAND_WIDTH, abs=0.01e-12)


def test_simulated_glitch_matches_hand_count(tmp_path):
    report("running ngspice on icg_1 at tt_027C_1v80 with a short CLK pulse")
    waves = runt_waves(tmp_path)
    width = icg.glitch_widths(waves, VDD, "high", ["v(gclk_runt)"])[0]
    simulated, stored = records(waves["v(gclk_runt)"], RUNT_WINDOW), stored_records()
    report(f"bench measure {width * 1e12:.6f} ps against the hand count {HAND_WIDTH * 1e12:.6f} ps, "
           f"{len(simulated)} records simulated and {len(stored)} stored")
    # The stored records stand for the drawn cell only while a fresh run gives nearly the same runt.
    assert width == pytest.approx(HAND_WIDTH, rel=0.05)


def write_runt(folder):
    waves = runt_waves(folder)
    lines = ["# Generated by .venv/bin/python tests/test_icg.py, which ran ngspice at tt_027C_1v80",
             "# on build/extracted/icg_1.spice with GATE high, 5 fF on GCLK, a 2 ps step",
             "# and the CLK pulse RUNT_CLOCK of that file.",
             f"# Records of GCLK from {RUNT_WINDOW[0] * 1e12:.0f} to {RUNT_WINDOW[1] * 1e12:.0f} ps, time in s.",
             "time v(gclk)"]
    lines += [f"{time:.12g} {value:.12g}" for time, value in records(waves["v(gclk_runt)"], RUNT_WINDOW)]
    RUNT.parent.mkdir(parents=True, exist_ok=True)
    RUNT.write_text("\n".join(lines) + "\n")
    print(f"wrote {RUNT}")


if __name__ == "__main__":
    write_runt(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "icg_runt")


def test_hold_against_a_sweep_at_a_fixed_step(tmp_path):
    """icg_1's bisected hold of a falling GATE at tt against GATE swept at a 1 ps step in one run."""
    netlist = ROOT / "build" / "extracted" / "icg_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}: run make first")
    clock = icg.Bench(VDD, Ngspice(local_setting("tt_027C_1v80", tmp_path, netlist), [netlist], step=icg.STEP))
    found = clock.holds()["own", "fall"]
    report(f"bisected hold of a falling GATE {found * 1e12:.3f} ps")

    step = 1e-12
    # Sweep three steps either side, since a bisection off by more leaves the sweep all passing or all failing.
    offsets = [found + step * k for k in range(-3, 4)]
    rows = [("own", f"sweep{index:02d}", "fall", icg.HOLD_LEAD + offset) for index, offset in enumerate(offsets)]
    waves = clock.transient("sweep", rows, icg.HOLD_LEAD)
    rise, fall, _ = icg.clock_edges(waves["v(clk)"], VDD)
    verdicts = [icg.as_old_enable(waves[f"v(gclk_{row[1]})"], VDD, "fall", rise, fall) for row in rows]
    report("sweep: " + "".join("p" if verdict else "-" for verdict in verdicts))

    # the earliest GATE edge with every later one keeping the old enable
    first = next(index for index in range(len(verdicts)) if all(verdicts[index:]))
    report(f"swept hold {offsets[first] * 1e12:.3f} ps")
    assert first > 0, "the sweep must start on a failing offset"
    assert abs(offsets[first] - found) <= step + icg.resolution(icg.HOLD_BOUND, -icg.HOLD_BOUND, icg.HOLD_STEPS)


def test_missing_kit_figures_fail_before_any_run(tmp_path):
    setting = Setting("tt_027C_1v80", VDD, 27, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    kit = {name: 100.0 for name in icg.KIT_FIGURES if name != "kit_hold_gate_fall_ps"}
    with pytest.raises(MeasureError, match="kit_hold_gate_fall_ps"):
        icg.run(setting, None, kit)
    report("kit figures without the falling GATE hold fail before ngspice starts")
