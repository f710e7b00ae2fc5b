"""Clock gate spec bench"""

import sys
import time

from .figures import Report, checked, ratio, worse
from .kit import FIXTURE
from .kit import figures as kit_figures
from .search import bisect_together, resolution
from .spice import Ngspice, Renderer, Setting, SimulationError, kit_netlist, ramps
from .waves import MeasureError, Wave, crossing, crossings, delay, excursion, settled, transition

# CLK of the hold and sweep runs, rising through half supply at a lead,
# high for a phase and low for a tail
HOLD_LEAD = 1.2e-9
SWEEP_LEAD = 0.2e-9
HIGH = 1.4e-9
TAIL = 0.6e-9
LOAD = 5e-15
STEP = 2e-12

# hold search about the CLK rise, and the glitch sweeps
HOLD_BOUND = 1.0e-9
HOLD_STEPS = 11
SWEEP_POINTS = 16

KIT = "sky130_fd_sc_hd__dlclkp_1"
EDGES = ("rise", "fall")
SEARCHES = tuple((side, edge) for side in ("own", "kit") for edge in EDGES)
SWEEPS = {"high": "rise", "low": "fall"}


def report(text):
    print(f"icg: {text}", file=sys.stderr, flush=True)


# stimulus and cells
def clock_source(rise):
    return ramps("vclk", "clk", "0", [(rise, "{vdd}"), (rise + HIGH, "0")])


def gate_source(name, edge, at):
    """GATE of one instance, held high for no edge, else ramping to the new value through half supply at at."""
    net = f"gate_{name}"
    if edge is None:
        return f"vgate_{name} {net} 0 {{vdd}}"
    old, new = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    return ramps(f"vgate_{name}", net, old, [(at, new)])


def instance(side, name):
    gate, gclk = f"gate_{name}", f"gclk_{name}"
    if side == "own":
        cell = f"x{name} clk {gate} {gclk} vgnd vgnd vpwr vpwr icg_1"
    elif side == "kit":
        cell = f"x{name} clk {gate} vgnd vgnd vpwr vpwr {gclk} {KIT}"
    else:
        raise SimulationError(f"unknown side {side}")
    return f"{cell}\nc{name} {gclk} 0 {LOAD:g}"


def circuit(rows, rise):
    """Supplies, CLK rising at rise and one instance per row of (side, name, GATE edge or None, GATE time)."""
    lines = ["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", clock_source(rise)]
    for side, name, edge, at in rows:
        lines += [gate_source(name, edge, at), instance(side, name)]
    return "\n".join(lines)


# measures
def probe(waves, name):
    wave = waves.get(name)
    if wave is None:
        raise MeasureError(f"no wave {name}")
    if not isinstance(wave, Wave):
        raise MeasureError(f"{name} is not a wave: {type(wave).__name__}")
    return wave


def clock_edges(clk, vdd):
    """CLK's rising and falling half-supply crossings and its rising 20-80 % time."""
    rise = crossing(clk, vdd / 2, "rise")
    fall = crossing(clk, vdd / 2, "fall", start=rise)
    slew = transition(clk, "rise", 0.2 * vdd, 0.8 * vdd)
    return rise, fall, slew


def clock_to_gclk(clk, gclk, vdd):
    """CLK-to-GCLK delay of each edge, and the worse of the two."""
    delays = {edge: delay(clk, edge, gclk, edge, vdd / 2) for edge in EDGES}
    return delays, worse(delays)[1]


def as_old_enable(gclk, vdd, edge, rise, fall):
    """Whether the cycle's GCLK is as for the enable before a GATE edge."""
    band = 0.1 * vdd
    if edge == "rise":
        return settled(gclk, 0.0, band, rise, gclk.end)
    # Look for crossings of the band's edges after GCLK rises into it, since the
    # value at that rise differs from the band's edge by rounding.
    high = crossings(gclk, vdd - band, "rise", rise, fall)
    if not high:
        return False
    sagged = crossings(gclk, vdd - band, "fall", high[0], fall)
    overshot = crossings(gclk, vdd + band, "rise", high[0], fall)
    return not sagged and not overshot


def glitch_high(gclk, vdd, rise):
    """Widest GCLK stretch above half supply from the CLK rise to the end of the run."""
    # Measure into the low phase that follows, because GCLK has no legitimate
    # pulse in this cycle and a glitch near the CLK fall would otherwise be cut short.
    return excursion(gclk, vdd / 2, "above", rise, gclk.end)


def glitch_low(gclk, vdd, rise, fall):
    """Widest GCLK dip below half supply from its rise to the CLK fall, the whole phase if it never rises."""
    risen = crossings(gclk, vdd / 2, "rise", rise, fall)
    start = risen[0] if risen else rise
    return excursion(gclk, vdd / 2, "below", start, fall)


def glitch_widths(waves, vdd, sweep, names):
    clk = probe(waves, "v(clk)")
    rise, fall, _ = clock_edges(clk, vdd)
    widths = []
    for name in names:
        gclk = probe(waves, name)
        if sweep == "high":
            widths.append(glitch_high(gclk, vdd, rise))
        elif sweep == "low":
            widths.append(glitch_low(gclk, vdd, rise, fall))
        else:
            raise MeasureError(f"unknown sweep {sweep}")
    return widths


def widest(widths):
    """Index and width of the widest glitch of a sweep."""
    name, width = worse({str(index): width for index, width in enumerate(widths)})
    return int(name), width


def glitch_ratio(width, slew):
    if checked("CLK 20-80 % time", slew) <= 0:
        raise MeasureError(f"CLK 20-80 % time {slew} is not above zero")
    return checked("glitch width", width) / slew


def sweep_start(kit_hold):
    """The later of the kit's hold and the CLK rise, both after the CLK rise."""
    return worse({"kit hold": kit_hold, "CLK rise": 0.0})[1]


def hold_margins(starts, holds):
    """Sweep start less the own hold, per GATE edge, and the smaller of the two."""
    margins = {edge: starts[edge] - holds[edge] for edge in EDGES}
    return margins, min(margins.values())


def sweep_times(start, end, points=SWEEP_POINTS):
    """GATE times from start to end, both ends included."""
    if points < 2 or not end > start:
        raise MeasureError(f"no sweep of {points} points from {start:.4g} to {end:.4g} s")
    return [start + index * (end - start) / (points - 1) for index in range(points)]


# runs
class Bench:
    """Transients of icg_1, or of the kit's dlclkp_1, at one corner."""

    def __init__(self, vdd, spice, side="own"):
        if side not in ("own", "kit"):
            raise SimulationError(f"unknown side {side}")
        self.vdd = vdd
        self.side = side
        self.searches = tuple(search for search in SEARCHES if search[0] == side)
        self.spice = spice

    def transient(self, name, rows, rise):
        probes = ["v(clk)", *(f"v(gclk_{row[1]})" for row in rows)]
        return self.spice.transient(name, circuit(rows, rise), rise + HIGH + TAIL, probes)

    def hold_rows(self, offsets):
        return [(side, f"{side}_{edge}", edge, HOLD_LEAD + offset)
                for (side, edge), offset in zip(self.searches, offsets)]

    def hold_name(self, trial):
        return f"hold_{self.side}_{trial}"

    def holds(self):
        """Hold of GATE per (side, edge), after the CLK rise, by bisection."""
        trial = 0

        def judge(offsets):
            nonlocal trial
            trial += 1
            report(f"{self.side} hold run {trial} of {HOLD_STEPS + 2}")
            waves = self.transient(self.hold_name(trial), self.hold_rows(offsets), HOLD_LEAD)
            rise, fall, _ = clock_edges(probe(waves, "v(clk)"), self.vdd)
            return [as_old_enable(probe(waves, f"v(gclk_{side}_{edge})"), self.vdd, edge, rise, fall)
                    for side, edge in self.searches]

        count = len(self.searches)
        found = bisect_together(judge, [HOLD_BOUND] * count, [-HOLD_BOUND] * count, HOLD_STEPS)
        return dict(zip(self.searches, found))

    def kit_delay(self):
        """CLK-to-GCLK of the kit's cell, in the sweep run's timing."""
        return self.transient("delay_kit", [("kit", "delay_kit", None, 0.0)], SWEEP_LEAD)

    def sweeps(self, starts):
        """CLK-to-GCLK of icg_1 and one GCLK per sweep point, in one run."""
        rows = [("own", "delay_own", None, 0.0)]
        names = {}
        for sweep, edge in SWEEPS.items():
            times = sweep_times(SWEEP_LEAD + starts[edge], SWEEP_LEAD + HIGH)
            rows += [("own", f"{sweep}_{index}", edge, at) for index, at in enumerate(times)]
            names[sweep] = (times, [f"v(gclk_{sweep}_{index})" for index in range(len(times))])
        report(f"sweep run, {len(rows)} instances")
        return self.transient("sweep", rows, SWEEP_LEAD), names


def clock_figures(waves, side, vdd):
    """CLK-to-GCLK of one side per edge and the worse, in ps."""
    delays, worst = clock_to_gclk(probe(waves, "v(clk)"), probe(waves, f"v(gclk_delay_{side})"), vdd)
    values = {f"{side}_clock_to_gclk_{edge}_ps": value * 1e12 for edge, value in delays.items()}
    values[f"{side}_clock_to_gclk_worse_ps"] = worst * 1e12
    return values


KIT_HOLDS = tuple(f"kit_hold_gate_{edge}_ps" for edge in EDGES)
KIT_DELAYS = (*(f"kit_clock_to_gclk_{edge}_ps" for edge in EDGES), "kit_clock_to_gclk_worse_ps")
KIT_FIGURES = KIT_HOLDS + KIT_DELAYS


def run(setting, figures, kit):
    vdd = setting.vdd
    missing = [name for name in KIT_FIGURES if name not in kit]
    if missing:
        raise MeasureError(f"the kit figures hold no {', '.join(missing)}")
    bench = Bench(vdd, Ngspice(setting, [setting.netlist], step=STEP))

    # hold of GATE
    holds = {("own", edge): hold for (_, edge), hold in bench.holds().items()}
    holds.update({("kit", edge): kit[f"kit_hold_gate_{edge}_ps"] * 1e-12 for edge in EDGES})
    figures.ps("hold_resolution", resolution(HOLD_BOUND, -HOLD_BOUND, HOLD_STEPS))
    for side, edge in SEARCHES:
        figures.ps(f"{side}_hold_gate_{edge}", holds[side, edge])

    # sweep windows and own hold margins
    starts = {edge: sweep_start(holds["kit", edge]) for edge in EDGES}
    margins, smallest = hold_margins(starts, {edge: holds["own", edge] for edge in EDGES})
    for edge in EDGES:
        figures.ps(f"sweep_start_{edge}", starts[edge])
        figures.ps(f"hold_margin_{edge}", margins[edge])
    figures.ps("hold_margin", smallest)

    # CLK to GCLK
    waves, names = bench.sweeps(starts)
    clk = probe(waves, "v(clk)")
    rise, fall, slew = clock_edges(clk, vdd)
    figures.ps("clk_slew", slew)
    figures.ps("sweep_end", fall - rise)
    values = dict(clock_figures(waves, "own", vdd), **{name: kit[name] for name in KIT_DELAYS})
    for name, value in values.items():
        figures.add(name, value)
    figures.add("clock_to_gclk_ratio", ratio("clock_to_gclk", values["own_clock_to_gclk_worse_ps"],
                                             values["kit_clock_to_gclk_worse_ps"]))

    # glitches
    for sweep in SWEEPS:
        times, probes = names[sweep]
        index, width = widest(glitch_widths(waves, vdd, sweep, probes))
        figures.ps(f"glitch_{sweep}_width", width)
        figures.ps(f"glitch_{sweep}_at", times[index] - SWEEP_LEAD)
        figures.add(f"glitch_{sweep}_ratio", glitch_ratio(width, slew))
    report(f"{bench.spice.runs} ngspice runs")


# kit figures
def kit_cells(bench):
    return [KIT]


def kit_decks(bench, vdd):
    """The kit's delay deck and the first deck of its hold search, with the search's bounds and steps."""
    renderer = Renderer(STEP)
    bench = Bench(vdd, renderer, "kit")
    bench.transient(bench.hold_name(1), bench.hold_rows([HOLD_BOUND] * len(bench.searches)), HOLD_LEAD)
    bench.kit_delay()
    constants = f"* hold search: bound {HOLD_BOUND:.6g} s, {HOLD_STEPS} steps"
    return [*renderer.decks, constants]


def measure_kit(bench, setting):
    """Hold of GATE per edge and CLK-to-GCLK of the kit's dlclkp_1, in ps."""
    clock = Bench(setting.vdd, Ngspice(setting, [kit_netlist(KIT)], step=STEP), "kit")
    values = {f"kit_hold_gate_{edge}_ps": hold * 1e12 for (_, edge), hold in clock.holds().items()}
    values.update(clock_figures(clock.kit_delay(), "kit", setting.vdd))
    return values


def main(environment=None):
    begun = time.monotonic()
    try:
        setting = Setting.from_environment(environment)
        report(f"{setting.corner}, {setting.vdd} V, {setting.temp} C")
        kit = kit_figures("icg", setting)
        report(f"the kit's figures from {FIXTURE.name}")
        run(setting, Report(), kit)
    except (SimulationError, MeasureError) as error:
        print(f"icg: {error}", file=sys.stderr)
        return 1
    report(f"bench at {setting.corner} took {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
