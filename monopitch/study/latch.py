"""Latch spec bench"""

import argparse
import sys
import time
from dataclasses import dataclass

from .figures import Report, ratio, worse
from .kit import FIXTURE
from .kit import figures as kit_figures
from .search import bisect_together, resolution
from .spice import RAMP, Ngspice, Renderer, Setting, SimulationError, kit_netlist, ramps
from .waves import MeasureError, crossing, delay, settled

# clock timing of every transient: open, shut, open again, close
SHUT = 0.2e-9
OPEN = 1.2e-9
CLOSE = 3.2e-9
STOP = 5.5e-9
LONG = 12e-9

# D arrival of the reference D-to-Q run, before the closing edge
REFERENCE = 1.6e-9

# search bounds and steps, about the closing edge
BOUND = 1.024e-9
STEPS = 14

# settling of the old value before the hold check starts
HOLD_FROM = 1.6e-9

LOAD = 5e-15
# largest load of the planned Liberty table, doc/characterisation.rst
MAX_LOAD = 160e-15

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Latch:
    """One latch under test, own or kit, with its pin order."""

    side: str
    cell: str
    order: tuple
    open_level: int

    def instance(self, name, data, clock, output):
        pins = {"D": data, "GATE": clock, "GATE_N": clock, "Q": output,
                "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
        return f"x{name} {' '.join(pins[pin] for pin in self.order)} {self.cell}"


OWN_ORDER = ("D", "{clock}", "Q", "VGND", "VNB", "VPB", "VPWR")
KIT_ORDER = ("D", "{clock}", "VGND", "VNB", "VPB", "VPWR", "Q")
CELLS = {"dlxtp_1": ("GATE", 1), "dlxtn_1": ("GATE_N", 0)}


def latches(cell):
    if cell not in CELLS:
        raise SimulationError(f"unknown latch {cell}")
    clock, open_level = CELLS[cell]
    own = tuple(pin.format(clock=clock) for pin in OWN_ORDER)
    kit = tuple(pin.format(clock=clock) for pin in KIT_ORDER)
    return Latch("own", cell, own, open_level), Latch("kit", f"sky130_fd_sc_hd__{cell}", kit, open_level)


def clock_source(open_level):
    """Clock open at the start, shut at SHUT, open at OPEN and closed at CLOSE."""
    on, off = ("{vdd}", "0") if open_level else ("0", "{vdd}")
    return ramps("vclk", "clk", on, [(SHUT, off), (OPEN, on), (CLOSE, off)])


def data_source(name, edge, arrival):
    """D ramping from the old to the new value, crossing half supply at arrival."""
    old, new = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    return ramps(f"v{name}", f"d{name}", old, [(arrival, new)])


def circuit(pair, trials, load=LOAD):
    """Supplies, the clock, and one latch with its own D source and load per trial."""
    lines = ["vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", clock_source(pair[0].open_level)]
    for name, (latch, edge, arrival) in trials.items():
        lines.append(data_source(name, edge, arrival))
        lines.append(latch.instance(name, f"d{name}", "clk", f"q{name}"))
        lines.append(f"c{name} q{name} 0 {load:.6g}")
    return "\n".join(lines)


def probes(trials):
    return ["v(clk)", *(f"v(d{name})" for name in trials), *(f"v(q{name})" for name in trials)]


def clock_edge(open_level, opening):
    """Direction of the opening or closing clock edge."""
    rising = bool(open_level) == opening
    return "rise" if rising else "fall"


def final_value(wave):
    return wave.value[-1]


def setup_passes(data, output, vdd, edge, reference):
    """New value stored, and D-to-Q no more than 10 % above the reference."""
    new = vdd if edge == "rise" else 0.0
    if abs(final_value(output) - new) > 0.1 * vdd:
        return False
    try:
        data_to_q = delay(data, edge, output, edge, vdd / 2)
    except MeasureError:
        return False
    return data_to_q <= 1.1 * reference


def hold_passes(output, vdd, edge, start):
    """Old value stored, and Q within 10 % of the supply of it from start to the end."""
    old = 0.0 if edge == "rise" else vdd
    return settled(output, old, 0.1 * vdd, start, output.end)


def stored_new(waves, side, edge, vdd):
    """Whether a latch of the heavy-load run ends with the new value."""
    new = vdd if edge == "rise" else 0.0
    output = final_value(waves[f"v(q{side}_load_{edge})"])
    passed = output > vdd / 2 if edge == "rise" else output < vdd / 2
    if side != "own":
        return passed
    node = final_value(waves[f"v(x{side}_load_{edge}.s)"])
    return passed and abs(node - new) <= 0.1 * vdd


class Bench:
    """Clock-to-Q, setup, hold and window of one side of a latch bench, own or kit."""

    def __init__(self, cell, simulator, vdd, report, side="own"):
        self.pair = latches(cell)
        self.chosen = [latch for latch in self.pair if latch.side == side]
        if not self.chosen:
            raise SimulationError(f"no latch on side {side}")
        self.side = side
        self.simulator = simulator
        self.vdd = vdd
        self.report = report
        self.count = 0

    def run(self, trials, stop=STOP, load=LOAD, inner=()):
        self.count += 1
        return self.simulator.transient(f"run{self.count:03d}", circuit(self.pair, trials, load), stop,
                                        probes(trials) + list(inner))

    def closing(self, waves):
        edge = clock_edge(self.pair[0].open_level, opening=False)
        return crossing(waves["v(clk)"], self.vdd / 2, edge, CLOSE - RAMP)

    def opening(self, waves):
        edge = clock_edge(self.pair[0].open_level, opening=True)
        return crossing(waves["v(clk)"], self.vdd / 2, edge, OPEN - RAMP)

    def delay_trials(self):
        """D settled before the opening edge for clock-to-Q, and D well inside the open phase for D-to-Q."""
        trials = {}
        for latch in self.chosen:
            for edge in EDGES:
                trials[f"{latch.side}_c2q_{edge}"] = (latch, edge, (SHUT + OPEN) / 2)
                trials[f"{latch.side}_ref_{edge}"] = (latch, edge, CLOSE - REFERENCE)
        return trials

    def delays(self):
        """Clock-to-Q from the opening edge and the reference D-to-Q, both edges."""
        waves = self.run(self.delay_trials())
        opening = self.opening(waves)
        clock_to_q, reference = {}, {}
        for latch in self.chosen:
            for edge in EDGES:
                output = waves[f"v(q{latch.side}_c2q_{edge})"]
                clock_to_q[latch.side, edge] = crossing(output, self.vdd / 2, edge, opening) - opening
                name = f"{latch.side}_ref_{edge}"
                reference[latch.side, edge] = delay(waves[f"v(d{name})"], edge, waves[f"v(q{name})"], edge,
                                                    self.vdd / 2)
        return clock_to_q, reference

    def searches(self):
        return [(latch, edge, kind) for latch in self.chosen for edge in EDGES for kind in ("setup", "hold")]

    def search_trials(self, searches, offsets):
        def arrival(kind, offset, closing):
            return closing - offset if kind == "setup" else closing + offset

        return {f"{latch.side}_{kind}_{edge}": (latch, edge, arrival(kind, offset, CLOSE))
                for (latch, edge, kind), offset in zip(searches, offsets)}

    def window(self, reference, searches=None):
        """Setup and hold of each D edge, every search in the same transients."""
        searches = self.searches() if searches is None else searches

        def judge(offsets):
            trials = self.search_trials(searches, offsets)
            waves = self.run(trials)
            closing = self.closing(waves)
            if abs(closing - CLOSE) > RAMP / 2:
                raise MeasureError(f"the closing edge crosses half supply at {closing:.4g} s")
            return [self.passes(waves, f"{latch.side}_{kind}_{edge}", latch, edge, kind, reference)
                    for latch, edge, kind in searches]

        found = bisect_together(judge, [BOUND] * len(searches), [-BOUND] * len(searches), STEPS)
        return {search: offset for search, offset in zip(searches, found)}

    def passes(self, waves, name, latch, edge, kind, reference):
        """Setup or hold rule on one latch of a run."""
        output = waves[f"v(q{name})"]
        if kind == "setup":
            return setup_passes(waves[f"v(d{name})"], output, self.vdd, edge, reference[latch.side, edge])
        return hold_passes(output, self.vdd, edge, HOLD_FROM)

    def stored_at_load(self, setups, load):
        """Whether D arriving by the setup found at 5 fF is still stored with a heavy load on Q.

        The own latch's storage node s must end within 10 % of the supply of the new value, and Q of
        either latch must have passed half supply towards it, because a weak output stage may take
        longer than the run to settle a large load.
        """
        trials = {f"{latch.side}_load_{edge}": (latch, edge, CLOSE - setups[latch.side, edge])
                  for latch in self.chosen for edge in EDGES}
        inner = [f"v(xown_load_{edge}.s)" for edge in EDGES if self.side == "own"]
        waves = self.run(trials, LONG, load, inner)
        stored = {}
        for latch in self.chosen:
            for edge in EDGES:
                stored[latch.side, edge] = stored_new(waves, latch.side, edge, self.vdd)
        return stored

    def side_figures(self):
        """Clock-to-Q, D-to-Q, setup, hold, window and storage at the largest load per edge, in ps."""
        side, values = self.side, {}
        clock_to_q, reference = self.delays()
        for edge in EDGES:
            values[f"{side}_clock_to_q_q_{edge}_ps"] = clock_to_q[side, edge] * 1e12
        for edge in EDGES:
            values[f"{side}_d_to_q_d_{edge}_ps"] = reference[side, edge] * 1e12

        found = self.window(reference)
        setups = {}
        for latch in self.chosen:
            for edge in EDGES:
                setup, hold = found[latch, edge, "setup"], found[latch, edge, "hold"]
                setups[side, edge] = setup
                values[f"{side}_setup_d_{edge}_ps"] = setup * 1e12
                values[f"{side}_hold_d_{edge}_ps"] = hold * 1e12
                values[f"{side}_window_d_{edge}_ps"] = (setup + hold) * 1e12

        stored = self.stored_at_load(setups, MAX_LOAD)
        for edge in EDGES:
            values[f"{side}_stored_max_load_d_{edge}"] = float(stored[side, edge])
        return values

    def measure(self, kit):
        """The own side's figures against the kit's, and the row figures."""
        if self.side != "own":
            raise SimulationError("only the own side is measured against the kit's figures")
        report = self.report
        report.add("supply_v", self.vdd)
        report.add("resolution_ps", resolution(BOUND, -BOUND, STEPS) * 1e12)
        values = self.side_figures()
        kit_names = ["kit_" + name.removeprefix("own_") for name in values]
        missing = [name for name in kit_names if name not in kit]
        if missing:
            raise MeasureError(f"the kit figures hold no {', '.join(missing)}")
        values.update({name: kit[name] for name in kit_names})
        for name, value in values.items():
            report.add(name, value)

        figures = {}
        for kind, pin in (("clock_to_q", "q"), ("window", "d")):
            sides = {}
            for side in ("own", "kit"):
                sides[side] = worse({edge: values[f"{side}_{kind}_{pin}_{edge}_ps"] for edge in EDGES})[1]
                report.add(f"{side}_{kind}_ps", sides[side])
            figures[kind] = report.add(f"{kind}_ratio", ratio(kind, sides["own"], sides["kit"]))

        report.add("max_load_ff", MAX_LOAD * 1e15)
        report.add("stored_at_max_load", int(values["own_stored_max_load_d_rise"] and
                                             values["own_stored_max_load_d_fall"]))
        report.add("transients", self.count)
        return figures


# kit figures
BENCHES = {"dlxtp": "dlxtp_1", "dlxtn": "dlxtn_1"}


def cell_of(bench):
    if bench not in BENCHES:
        raise SimulationError(f"no latch bench {bench}")
    return BENCHES[bench]


def kit_cells(bench):
    return [latches(cell_of(bench))[1].cell]


def kit_decks(bench, vdd):
    """The kit's clock-to-Q deck and the first deck of its searches, with the search's bounds and steps."""
    renderer = Renderer()
    latch = Bench(cell_of(bench), renderer, vdd, None, side="kit")
    latch.run(latch.delay_trials())
    searches = latch.searches()
    latch.run(latch.search_trials(searches, [BOUND] * len(searches)))
    constants = (f"* searches: bound {BOUND:.6g} s, {STEPS} steps, reference at {REFERENCE:.6g} s, hold from "
                 f"{HOLD_FROM:.6g} s, largest load {MAX_LOAD:.6g} F over {LONG:.6g} s")
    return [*renderer.decks, constants]


def measure_kit(bench, setting):
    cell = cell_of(bench)
    kit = latches(cell)[1]
    simulator = Ngspice(setting, [kit_netlist(kit.cell)])
    print(f"{kit.cell} at {setting.corner}", file=sys.stderr, flush=True)
    return Bench(cell, simulator, setting.vdd, None, side="kit").side_figures()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch spec bench, run by signoff at one corner.")
    parser.add_argument("cell", choices=sorted(CELLS))
    args = parser.parse_args(argv)
    begun = time.monotonic()
    try:
        setting = Setting.from_environment()
        bench = {cell: name for name, cell in BENCHES.items()}[args.cell]
        kit = kit_figures(bench, setting)
        simulator = Ngspice(setting, [setting.netlist])
        print(f"{args.cell} at {setting.corner}, the kit's figures from {FIXTURE.name}", file=sys.stderr, flush=True)
        Bench(args.cell, simulator, setting.vdd, Report()).measure(kit)
    except (SimulationError, MeasureError) as error:
        print(f"latch bench: {error}", file=sys.stderr)
        return 1
    print(f"latch bench {args.cell}: bench at {setting.corner} took {time.monotonic() - begun:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
