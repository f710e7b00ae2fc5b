"""Clock pin capacitance of the extracted latches, charge over swing."""

import os
import subprocess
import sys
from pathlib import Path

from monopitch.study import spice

ROOT = Path(__file__).resolve().parents[2]
PINS = (("dlxtp_1", "D GATE Q", "GATE"), ("dlxtn_1", "D GATE_N Q", "GATE_N"), ("inv_1", "A Y", "A"),
        ("sky130_fd_sc_hd__dlxtp_1", "D GATE", "GATE"), ("sky130_fd_sc_hd__dlxtn_1", "D GATE_N", "GATE_N"))


def main():
    folder = ROOT / "build" / "review" / "pincap"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    for corner in spice.CORNERS:
        lines = [f"clock pin capacitance {corner}", spice.header(corner).rstrip()]
        lines += [f".include {ROOT / 'build' / 'extracted' / f'{cell}.spice'}" for cell in ("dlxtp_1", "dlxtn_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlxtn_1")]
        lines += [".option gmin=1e-15",
                  ".subckt inv_1 A Y VGND VNB VPB VPWR",
                  "xmn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15",
                  "xmp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                  ".ends inv_1",
                  "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
        control = [".control", "tran 1p 4n"]
        for cell, ports, pin in PINS:
            nodes = {"D": "vgnd", "Q": f"q_{cell}", "Y": f"q_{cell}", pin: f"p_{cell}"}
            lines.append(f"v{cell} p_{cell} 0 pwl(0 0 1n 0 1.2n {{vdd}} 2.5n {{vdd}} 2.7n 0)")
            supplies = "vgnd vgnd vpwr vpwr"
            if cell.startswith("sky130"):
                # the kit's cells put Q after the supplies
                lines.append(f"x{cell} {' '.join(nodes[p] for p in ports.split())} {supplies} q_{cell} {cell}")
            else:
                lines.append(f"x{cell} {' '.join(nodes[p] for p in ports.split())} {supplies} {cell}")
            control += [f"meas tran q_{cell}_rise integ i(v{cell}) from=0.9n to=2.4n",
                        f"meas tran q_{cell}_fall integ i(v{cell}) from=2.4n to=3.9n",
                        f"let c_{cell} = -1e15 * (q_{cell}_rise - q_{cell}_fall) / (2 * {spice.CORNERS[corner][1]})",
                        f"echo \"{corner} {cell} {pin} $&c_{cell} fF\""]
        control += [".endc", ".end", ""]
        (folder / f"{corner}.sp").write_text("\n".join(lines + control))
        result = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        for line in result.stdout.splitlines():
            if line.startswith(corner) or "rror" in line:
                print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
