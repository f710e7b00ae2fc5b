"""Carry chain benches"""

import sys
import time

from .figures import Report, checked, ratio, worse
from .kit import FIXTURE
from .kit import figures as kit_figures
from .spice import GMIN, RAMP, Ngspice, Setting, SimulationError, deck_text, kit_netlist, ramps, tran
from .waves import MeasureError, delay

KIT = "sky130_fd_sc_hd__fa_1"
PORTS = {
    "dbfa_1": "A1 A0 B1 B0 CIN COUT SUM1 SUM0 VGND VNB VPB VPWR",
    "fa_1": "A B CIN COUT SUM VGND VNB VPB VPWR",
    KIT: "A B CIN VGND VNB VPB VPWR COUT SUM",
}
NAMES = {"dbfa_1": "dbfa", "fa_1": "fa"}
EDGES = ("rise", "fall")
OWN_STAGES = 3
KIT_STAGES = 6
LOAD = "5f"

# Leave 2.8 ns for the carry to rise and 5 ns to fall, because the six kit stages take 2.3 ns and 4 ns to settle
# at ss. Take steps of at most 4 ps, because the stage delays at tt read within 0.05 ps of a run at 1 ps.
RISE_AT = 0.2e-9
FALL_AT = 3.0e-9
STOP = 8.0e-9
STEP = 4e-12

# leakage states
STATES = 32
OPERANDS = ("A1", "A0", "B1", "B0", "CIN")
SUPPLIES = {"own": "vd", "kit": "vk"}

# propagate: A1 = A0 = A = 1 and B1 = B0 = B = 0
PROPAGATE = {"A1": "vpwr", "A0": "vpwr", "A": "vpwr", "B1": "vgnd", "B0": "vgnd", "B": "vgnd",
             "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}


def report(cell, text):
    print(f"carry bench {cell}: {text}", file=sys.stderr, flush=True)


# chains
def instance(name, cell, nets):
    """One subcircuit line with its nets named by port."""
    missing = [port for port in PORTS[cell].split() if port not in nets]
    if missing:
        raise MeasureError(f"{name}: no net for {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in PORTS[cell].split())} {cell}"


def chain(cell, prefix, stages):
    """A carry chain in propagate from net cin, carries prefix1 ... prefixN, 5 fF on every sum and the last carry."""
    lines, carry = [], "cin"
    for stage in range(1, stages + 1):
        nets = dict(PROPAGATE, CIN=carry, COUT=f"{prefix}{stage}")
        sums = [port for port in PORTS[cell].split() if port.startswith("SUM")]
        nets.update({port: f"{prefix}{stage}_{port.lower()}" for port in sums})
        lines.append(instance(f"x{prefix}{stage}", cell, nets))
        lines += [f"c{nets[port]} {nets[port]} 0 {LOAD}" for port in sums]
        carry = nets["COUT"]
    lines.append(f"c{carry} {carry} 0 {LOAD}")
    return lines


def chain_shape(cell):
    """Stage count and carry prefix of a chain: the own cell's carries o1 to o3, or the kit's k1 to k6."""
    return (KIT_STAGES, "k") if cell == KIT else (OWN_STAGES, "o")


def chain_circuit(cell):
    """One chain in propagate on a carry in that rises at RISE_AT and falls at FALL_AT."""
    stages, prefix = chain_shape(cell)
    carry_in = ramps("vcin", "cin", "0", [(RISE_AT + RAMP / 2, "{vdd}"), (FALL_AT + RAMP / 2, "0")])
    lines = ["* supplies and carry in", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", carry_in, "",
             f"* {stages} {cell} in propagate", *chain(cell, prefix, stages)]
    return "\n".join(lines) + "\n"


def chain_probes(cell):
    stages, prefix = chain_shape(cell)
    return ["v(cin)", *(f"v({prefix}{stage})" for stage in range(1, stages + 1))]


def chain_name(cell):
    return "chain_kit" if cell == KIT else f"chain_{NAMES[cell]}"


# measures
def probe(waves, name):
    if name not in waves:
        raise MeasureError(f"no wave {name}")
    return waves[name]


def windows():
    """Span of each carry edge: from its ramp to the next ramp or the end of the run."""
    return {"rise": (RISE_AT, FALL_AT), "fall": (FALL_AT, STOP)}


def reaches_rails(wave, vdd, spans):
    """Fail unless the wave ends each edge's span at the rail that the edge heads for, within 10 %."""
    for edge, (_, stop) in spans.items():
        value = wave.at(stop)
        if (edge == "rise" and value < 0.9 * vdd) or (edge == "fall" and value > 0.1 * vdd):
            raise MeasureError(f"{wave.name} stands at {value:.3f} V at the end of the {edge} edge, short of the rail")


def stage(waves, cause, effect, vdd, spans):
    """Delay from the cause's to the effect's half-supply crossing, per carry edge."""
    return {edge: delay(probe(waves, cause), edge, probe(waves, effect), edge, vdd / 2, start, stop)
            for edge, (start, stop) in spans.items()}


def stage_ratio(own, kit):
    """Own over kit per edge, and the worse (greater) of the edges."""
    missing = [f"{side} {edge}" for side, found in (("own", own), ("kit", kit)) for edge in EDGES if edge not in found]
    if missing:
        raise MeasureError(f"no stage delay for {', '.join(missing)}")
    for edge in EDGES:
        if checked(f"own {edge} stage", own[edge]) <= 0:
            raise MeasureError(f"the own {edge} stage delay {own[edge]} is no delay")
    ratios = {edge: ratio(f"{edge} stage", own[edge], kit[edge]) for edge in EDGES}
    return ratios, worse(ratios)[1]


def own_delays(ngspice, cell, vdd):
    """Carry stage delay of the own chain's second stage."""
    waves = ngspice.transient(chain_name(cell), chain_circuit(cell), STOP, chain_probes(cell))
    spans = windows()
    reaches_rails(probe(waves, f"v(o{OWN_STAGES})"), vdd, spans)
    return stage(waves, "v(o1)", "v(o2)", vdd, spans)


def kit_delays(ngspice, vdd):
    """Delays of the kit chain's third and fourth stages, alone and together."""
    waves = ngspice.transient(chain_name(KIT), chain_circuit(KIT), STOP, chain_probes(KIT))
    spans = windows()
    reaches_rails(probe(waves, f"v(k{KIT_STAGES})"), vdd, spans)
    return {
        "kit_two": stage(waves, "v(k2)", "v(k4)", vdd, spans),
        "kit3": stage(waves, "v(k2)", "v(k3)", vdd, spans),
        "kit4": stage(waves, "v(k3)", "v(k4)", vdd, spans),
    }


# leakage
def state_bits(state):
    """A1 A0 B1 B0 CIN of a state, A1 the highest bit."""
    if not 0 <= state < STATES:
        raise MeasureError(f"no input state {state}")
    return dict(zip(OPERANDS, ((state >> shift) & 1 for shift in range(4, -1, -1))))


def recorded(side):
    """Vectors of a leakage run: the supply current and the operand levels."""
    if side not in SUPPLIES:
        raise MeasureError(f"no leakage side {side}")
    return {"current": f"i({SUPPLIES[side]})", **{f"level_{port.lower()}": f"v({port.lower()})" for port in OPERANDS}}


def leakage_circuit(side):
    """dbfa_1, or two chained kit fa_1, on the operands, with a supply of its own for VPWR and VPB."""
    operands = {port: port.lower() for port in OPERANDS}
    rails = {"VGND": "vgnd", "VNB": "vgnd"}
    lines = [
        "* take branch currents to 1 fA, because the default 1 pA leaves a leakage of 15 pA 1.4 % off",
        ".option abstol=1e-15",
        "vgnd vgnd 0 0",
        *(f"v{net} {net} 0 0" for net in operands.values()),
    ]
    if side == "own":
        own = dict(rails, **operands, VPB="pd", VPWR="pd", COUT="dcout", SUM1="ds1", SUM0="ds0")
        lines += ["vd pd 0 {vdd}", instance("xd", "dbfa_1", own)]
    elif side == "kit":
        low = dict(rails, A="a0", B="b0", CIN="cin", VPB="pk", VPWR="pk", COUT="kc0", SUM="ks0")
        high = dict(rails, A="a1", B="b1", CIN="kc0", VPB="pk", VPWR="pk", COUT="kc1", SUM="ks1")
        lines += ["vk pk 0 {vdd}", instance("xk0", KIT, low), instance("xk1", KIT, high)]
    else:
        raise MeasureError(f"no leakage side {side}")
    return "\n".join(lines) + "\n"


def leakage_script(vdd, states, side):
    """One operating point per state, then a plot with one row per state."""
    vectors = recorded(side)
    lines = []
    for state in states:
        lines += [f"alter v{port.lower()} dc = {bit * vdd:.6g}" for port, bit in state_bits(state).items()]
        lines.append("op")
    lines += ["setplot new", f"let state = vector({len(states)})"]
    lines += [f"let {name} = state * 0" for name in vectors]
    for index, state in enumerate(states):
        lines.append(f"let state[{index}] = {state}")
        lines += [f"let {name}[{index}] = op{index + 1}.{vector}" for name, vector in vectors.items()]
    return "\n".join(lines)


def leakage_name(side):
    return f"leakage_{side}"


def drawn(name, value):
    """Current drawn from a supply in pA, which ngspice reports as negative when the source delivers it."""
    current = -checked(name, value) * 1e12
    if current <= 0:
        raise MeasureError(f"{name} draws {current:.4g} pA, no leakage")
    return current


def leakage(ngspice, vdd, side, states=range(STATES)):
    """Current in pA that dbfa_1, or the two kit fa_1, draw from their VPWR and VPB source, per state."""
    states = list(states)
    if not states:
        raise MeasureError("no input state to run")
    columns = ngspice.run(leakage_name(side), leakage_circuit(side), leakage_script(vdd, states, side),
                          list(recorded(side)))
    return leakage_rows(columns, vdd, states, side)


def leakage_rows(columns, vdd, states, side):
    """Current per state, refusing a row whose operands are not the state's."""
    for name in ("state", *recorded(side)):
        if len(columns.get(name, ())) != len(states):
            raise MeasureError(f"leakage: {len(columns.get(name, ()))} values of {name} for {len(states)} states")
    currents = {}
    for index, state in enumerate(states):
        if columns["state"][index] != state:
            raise MeasureError(f"leakage: row {index} holds state {columns['state'][index]}, not {state}")
        for port, bit in state_bits(state).items():
            level = columns[f"level_{port.lower()}"][index]
            if abs(level - bit * vdd) > 1e-3:
                raise MeasureError(f"leakage: {port} stands at {level:.4g} V in state {state}")
        currents[state] = drawn(f"{side} current in state {state}", columns["current"][index])
    return currents


def mean_leakage(currents):
    """Mean current over every one of the 32 states."""
    missing = sorted(set(range(STATES)) - set(currents))
    if missing:
        raise MeasureError(f"no leakage for states {missing}")
    return sum(currents[state] for state in range(STATES)) / STATES


# kit figures
def kit_cells(bench):
    return [KIT]


def kit_decks(bench, vdd):
    """The kit's chain and leakage decks, as the kit figures run them."""
    return [deck_text(chain_name(KIT), chain_circuit(KIT), tran(STEP, STOP), chain_probes(KIT), GMIN),
            deck_text(leakage_name("kit"), leakage_circuit("kit"), leakage_script(vdd, range(STATES), "kit"),
                      list(recorded("kit")), GMIN)]


def measure_kit(bench, setting):
    """Stage delays of the kit chain and the mean leakage of two kit fa_1, in ps and pA."""
    ngspice = Ngspice(setting, [kit_netlist(KIT)], step=STEP)
    report(KIT, f"chain and leakage at {setting.corner}")
    measured = kit_delays(ngspice, setting.vdd)
    values = {}
    for key, name in (("kit_two", "kit_two_stages"), ("kit3", "kit_stage3"), ("kit4", "kit_stage4")):
        for edge in EDGES:
            values[f"{name}_{edge}_ps"] = measured[key][edge] * 1e12
    values["kit_leakage_pa"] = mean_leakage(leakage(ngspice, setting.vdd, "kit"))
    return values


def kit_stages(values, name):
    """One kind of kit stage delay per edge, in seconds, from the kit figures."""
    missing = [f"{name}_{edge}_ps" for edge in EDGES if f"{name}_{edge}_ps" not in values]
    if missing:
        raise MeasureError(f"the kit figures hold no {', '.join(missing)}")
    return {edge: values[f"{name}_{edge}_ps"] * 1e-12 for edge in EDGES}


# bench
def bench(cell, setting, out=None):
    if cell not in NAMES:
        raise MeasureError(f"no carry bench for {cell}: give one of {', '.join(NAMES)}")
    name = NAMES[cell]
    figures = Report(out)
    kit = kit_figures("carry", setting)
    ngspice = Ngspice(setting, [setting.netlist], step=STEP)

    # run the own chain
    begun = time.monotonic()
    report(cell, f"{cell} chain at {setting.corner}, the kit's figures from {FIXTURE.name}")
    own = own_delays(ngspice, cell, setting.vdd)
    report(cell, f"chain took {time.monotonic() - begun:.1f} s")

    # Compare fa_1 with kit stage 3, which stage 2 drives and stage 4 loads, as for dbfa_1.
    ratios, stage_worse = stage_ratio(own, kit_stages(kit, "kit_two_stages" if cell == "dbfa_1" else "kit_stage3"))
    figures.add("stage_ratio", stage_worse)
    for edge in EDGES:
        figures.add(f"ratio_{edge}", ratios[edge])
    for edge in EDGES:
        figures.ps(f"{name}_stage_{edge}", own[edge])
    names = ("kit_two_stages", "kit_stage3", "kit_stage4") if cell == "dbfa_1" else ("kit_stage3",)
    for kind in names:
        for edge, value in kit_stages(kit, kind).items():
            figures.ps(f"{kind}_{edge}", value)
    if cell != "dbfa_1":
        return figures

    # leakage over the 32 states
    begun = time.monotonic()
    report(cell, f"leakage of {cell} over {STATES} states")
    own_leakage = mean_leakage(leakage(ngspice, setting.vdd, "own"))
    report(cell, f"leakage took {time.monotonic() - begun:.1f} s")
    if "kit_leakage_pa" not in kit:
        raise MeasureError("the kit figures hold no kit_leakage_pa")
    figures.add("dbfa_leakage_pa", own_leakage)
    figures.add("kit_leakage_pa", kit["kit_leakage_pa"])
    figures.add("leakage_ratio", ratio("leakage", own_leakage, kit["kit_leakage_pa"]))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m monopitch.study.carry dbfa_1|fa_1", file=sys.stderr)
        return 2
    begun = time.monotonic()
    try:
        setting = Setting.from_environment()
        bench(argv[0], setting)
    except (SimulationError, MeasureError) as error:
        print(f"carry bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    report(argv[0], f"bench at {setting.corner} took {time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
