"""Race of the fastest operand-to-SUM path against the result bank's closing."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from monopitch.study import spice

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("icg_1", "dlxtp_1", "dlxtn_1", "fa_1", "dbfa_1")
FIGURE = re.compile(r"^(\w+) = (\S+)")

# schematic inverters: the template's largest single fingers (the sizes of the drawn inv_1), or wider ones
INVERTERS = {
    "template": (0.52, 0.79),
    "kit_inv_1": (0.65, 1.00),
    "four": (4 * 0.52, 4 * 0.79),
}

# clock pin capacitance of the extracted latches, charge over swing (benches/review4/pincap.py)
GATE_PIN = {"tt_027C_1v80": (5.30, 5.61), "ss_125C_1v60": (5.21, 5.54), "ff_n40C_1v95": (5.36, 5.69)}

EDGE = 100e-12


def clock(name, node, edges, shift):
    """A PWL clock from low, each edge moved by the parameter named in shift (or by nothing)."""
    points = ["0 0"]
    level = "0"
    for moment, new in edges:
        for edge, value in ((moment - EDGE / 2, level), (moment + EDGE / 2, new)):
            points.append(f"{{{edge:.6g}+{shift}}} {value}" if shift else f"{edge:.6g} {value}")
        level = new
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def circuit(arrangement, corner, inverter, wire_a, wire_sum, loads, rising, period):
    """Clock row, bit 0's operand latches, adder and result latch, with the other bits' latches as loads."""
    nfet, pfet = INVERTERS[inverter]
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    half = period / 2
    # load the first operands, open the result bank, change A[0] while the operand bank is closed, then race
    edges = ((1e-9, "{vdd}"), (1e-9 + half, "0"), (1e-9 + period, "{vdd}"))
    change = 1e-9 + half + half / 2
    lines = [
        ".param tau=0",
        ".subckt inv_1 A Y VGND VNB VPB VPWR",
        f"xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15",
        f"xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15",
        ".ends inv_1",
        "vpwr vpwr 0 {vdd}",
        "vgnd vgnd 0 0",
        "ven en 0 {vdd}",
        clock("vclk", "clk", edges, ""),
        # the closing path's copy of CLK, late by tau
        clock("vclkl", "clk_late", edges, "tau"),
        f"va0 a0 0 pwl(0 {start} {change - EDGE / 2:.6g} {start} {change + EDGE / 2:.6g} {end})",
        # clock row
        "xicga clk en gclk_a vgnd vgnd vpwr vpwr icg_1",
        "xicgb clk en gclk_b vgnd vgnd vpwr vpwr icg_1",
        "xclkinv clk_late clk_n vgnd vgnd vpwr vpwr inv_1",
        "xicgs clk_n en gclk_sum vgnd vgnd vpwr vpwr icg_1",
        "xrinv gclk_sum gclk_sum_n vgnd vgnd vpwr vpwr inv_1",
        # bit 0
        "xa0 a0 gclk_a qa0 vgnd vgnd vpwr vpwr dlxtp_1",
        "xb0 vgnd gclk_b qb0 vgnd vgnd vpwr vpwr dlxtp_1",
    ]
    if arrangement == "hybrid":
        lines.append("xadd qa0 qb0 vgnd c1 s0 vgnd vgnd vpwr vpwr fa_1")
        operand_latches, result_latches = 1, 1
    else:
        lines += ["xa1 vgnd gclk_a qa1 vgnd vgnd vpwr vpwr dlxtp_1",
                  "xb1 vgnd gclk_b qb1 vgnd vgnd vpwr vpwr dlxtp_1",
                  "xadd qa1 qa0 qb1 qb0 vgnd c2 s1 s0 vgnd vgnd vpwr vpwr dbfa_1",
                  "xs1 s1 gclk_sum_n q1 vgnd vgnd vpwr vpwr dlxtn_1"]
        operand_latches, result_latches = 2, 2
    lines.append("xs0 s0 gclk_sum_n q0 vgnd vgnd vpwr vpwr dlxtn_1")

    # the other latches of each bank, D held low, as instances or as their clock pin capacitance
    operands, results = 32 - operand_latches, 33 - result_latches
    if loads == "latches":
        for k in range(operands):
            lines.append(f"xla{k} vgnd gclk_a qla{k} vgnd vgnd vpwr vpwr dlxtp_1")
            lines.append(f"xlb{k} vgnd gclk_b qlb{k} vgnd vgnd vpwr vpwr dlxtp_1")
        for k in range(results):
            lines.append(f"xls{k} vgnd gclk_sum_n qls{k} vgnd vgnd vpwr vpwr dlxtn_1")
    elif loads == "lumped":
        gate, gate_n = GATE_PIN[corner]
        lines += [f"cla gclk_a 0 {operands * gate:.4g}f", f"clb gclk_b 0 {operands * gate:.4g}f",
                  f"cls gclk_sum_n 0 {results * gate_n:.4g}f"]
    lines += [f"cwa gclk_a 0 {wire_a}f", f"cwb gclk_b 0 {wire_a}f", f"cws gclk_sum_n 0 {wire_sum}f"]
    return "\n".join(lines), 1e-9 + period


def deck(name, arrangement, corner, inverter, wire_a, wire_sum, loads, rising, shifts, period):
    _, vdd, _ = spice.CORNERS[corner]
    includes = [str(EXTRACTED / f"{cell}.spice") for cell in CELLS]
    body, race = circuit(arrangement, corner, inverter, wire_a, wire_sum, loads, rising, period)
    stop = race + period / 2
    low, high = 0.1 * vdd, 0.9 * vdd
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=6"]
    for shift in shifts:
        label = f"{shift * 1e12:.0f}"
        control += [
            f"alterparam tau={shift:.6g}", "reset", f"tran 2p {stop:.6g}",
            f"wrdata {name}_tau{label}.dat v(clk) v(clk_n) v(gclk_sum) v(gclk_sum_n) v(gclk_a) v(qa0) v(s0) v(q0)",
            f"meas tran q_before find v(q0) at={race - 0.2e-9:.6g}",
            f"meas tran q_end find v(q0) at={stop - 0.05e-9:.6g}",
            f"meas tran q_peak max v(q0) from={race:.6g} to={stop:.6g}",
            f"meas tran q_dip min v(q0) from={race:.6g} to={stop:.6g}",
            f"meas tran close_t when v(gclk_sum_n)={vdd / 2} rise=last",
            f"meas tran close_lo when v(gclk_sum_n)={0.2 * vdd} rise=last",
            f"meas tran close_hi when v(gclk_sum_n)={0.8 * vdd} rise=last",
            f"meas tran open_t when v(gclk_a)={vdd / 2} rise=last",
            f"meas tran open_lo when v(gclk_a)={0.2 * vdd} rise=last",
            f"meas tran open_hi when v(gclk_a)={0.8 * vdd} rise=last",
            f"meas tran qa_t when v(qa0)={vdd / 2} cross=last",
            f"meas tran sum_t when v(s0)={vdd / 2} cross=last",
            f"let close = (close_t - {race:.6g}) * 1e12",
            f"let close_slew = (close_hi - close_lo) * 1e12",
            f"let open = (open_t - {race:.6g}) * 1e12",
            f"let open_slew = (open_hi - open_lo) * 1e12",
            f"let operand = (qa_t - {race:.6g}) * 1e12",
            f"let sum = (sum_t - {race:.6g}) * 1e12",
            f"echo \"tau_ps = {label} q_before_v = $&q_before q_end_v = $&q_end q_peak_v = $&q_peak "
            f"q_dip_v = $&q_dip\"",
            f"echo \"tau_ps = {label} gclk_a_50_ps = $&open gclk_a_20_80_ps = $&open_slew "
            f"qa0_50_ps = $&operand s0_50_ps = $&sum gclk_sum_n_50_ps = $&close "
            f"gclk_sum_n_20_80_ps = $&close_slew\"",
            f"echo \"tau_ps = {label} held = "
            + ("$&q_peak" if rising else "$&q_dip") + f" limit {low if rising else high:.3g}\""]
    control += ["rusage time", ".endc", ".end"]
    return "\n".join([f"race {arrangement} {corner} {inverter}", spice.header(corner).rstrip(),
                      *(f".include {path}" for path in includes), ".option gmin=1e-15", ".option klu",
                      body, *control, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Race of bit 0's operand-to-SUM path against result closing.")
    parser.add_argument("--arrangement", default="hybrid", choices=("hybrid", "sixteen"))
    parser.add_argument("--corner", default="ss_125C_1v60", choices=tuple(spice.CORNERS))
    parser.add_argument("--inverter", default="template", choices=tuple(INVERTERS))
    parser.add_argument("--wire-a", type=float, default=25.0, help="wire of gclk_a and gclk_b, fF")
    parser.add_argument("--wire-sum", type=float, default=30.0, help="wire of gclk_sum_n, fF")
    parser.add_argument("--loads", default="lumped", choices=("latches", "lumped", "none"))
    parser.add_argument("--falling", action="store_true", help="A[0] falls instead of rising")
    parser.add_argument("--period", type=float, default=40.0, help="clock period, ns")
    parser.add_argument("--tau", type=float, nargs="+", default=[0.0], help="closing path delays, ps")
    parser.add_argument("--folder", default="build/review/race")
    args = parser.parse_args(argv)

    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    spice.check_init(folder)
    name = (f"race_{args.arrangement}_{args.corner}_{args.inverter}_{args.loads}_"
            f"{'fall' if args.falling else 'rise'}")
    text = deck(name, args.arrangement, args.corner, args.inverter, args.wire_a, args.wire_sum, args.loads,
                not args.falling, [shift * 1e-12 for shift in args.tau], args.period * 1e-9)
    (folder / f"{name}.sp").write_text(text)
    print(f"running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("tau_ps") or "rror" in line:
            print(line, flush=True)
    print(f"{name}: exit {result.returncode} in {time.monotonic() - start:.0f} s", flush=True)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
