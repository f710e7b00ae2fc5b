"""ngspice runs of the spec benches"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, Wave

ROOT = Path(__file__).resolve().parents[2]
ERROR = re.compile(r"error|cannot|could not|not found|singular|timestep too small|aborted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """Corner, folder and netlists that signoff hands to a command bench."""

    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise SimulationError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        setting = cls(environment["SIGNOFF_CORNER"], vdd, temp, Path(environment["SIGNOFF_DIR"]),
                      Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]))
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise SimulationError(f"no file {path}")
        setting.folder.mkdir(parents=True, exist_ok=True)
        return setting


CORNERS = {
    "tt_027C_1v80": ("tt", 1.80, 27),
    "ss_125C_1v60": ("ss", 1.60, 125),
    "ff_n40C_1v95": ("ff", 1.95, -40),
}


def header(corner):
    """Model lines of a corner for runs outside signoff, the same files that signoff includes."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner}")
    process, vdd, temp = CORNERS[corner]
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is unset, so no model file can be named")
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise SimulationError(f"no model file {root / name}")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return "\n".join([f"* {corner}", *(f".param {switch}" for switch in switches),
                      *(f".include {root / name}" for name in files), ".option seed=1", f".temp {temp}",
                      f".param vdd={vdd}", ""])


def local_setting(corner, folder, netlist):
    """A setting for a run outside signoff, with the corner's header written into the folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    _, vdd, temp = CORNERS[corner]
    return Setting.from_environment({
        "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(netlist)})


RAMP = 100e-12


def ramps(name, node, start, edges):
    """A PWL source from a start level through rail-to-rail ramps of RAMP, each centred on its time.

    Levels are words of the deck, such as 0 or {vdd}, and edges lists (time, new level) in order.
    """
    points = [(0.0, start)]
    for time, level in edges:
        if time - RAMP / 2 <= points[-1][0]:
            ahead = "the run starts" if len(points) == 1 else "the ramp ahead of it ends"
            raise SimulationError(f"{name}: the ramp at {time:.4g} s would start before {ahead}")
        points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, level)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.9g} {level}" for time, level in points) + ")"


def kit_netlist(cell, folder=None):
    """The netlist that signoff extract wrote for one of the kit's cells, refused without resistance."""
    path = (ROOT / "build" / "extracted" if folder is None else Path(folder)) / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"no extracted netlist {path}: run make first")
    # Refuse a netlist without resistors, because a kit cell that signoff/kit.toml
    # does not list is extracted with capacitance alone and without a warning.
    if not any(line[:1] in ("R", "r") for line in path.read_text().splitlines()):
        raise SimulationError(f"{path} holds no resistor: extract {cell} through signoff/kit.toml")
    return path


def read_table(path):
    """Columns of a file that wrdata wrote, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path.name} line {number}: {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"{path.name} line {number}: {text} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path.name} line {number}: {name} is {text}")
            columns[name].append(value)
    return columns


INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
GMIN = 1e-15
STEP = 1e-12


def tran(step, stop):
    return f"tran {step:.6g} {stop:.6g}"


def deck_text(name, circuit, analysis, probes, gmin, includes=()):
    """A deck that runs one analysis and writes the probed vectors to NAME.dat."""
    return "\n".join([
        f"{name}",
        *(f".include {path}" for path in includes),
        f".option gmin={gmin:.3g}",
        # solve with KLU, about three times faster than Sparse on many instances
        ".option klu",
        circuit.strip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        analysis,
        f"wrdata {name}.dat {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ])


def check_init(folder):
    """Refuse a run folder whose .spiceinit does not leave HSPICE compatibility set, which the kit's models need."""
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"no {path}")
    # take the last setting, as ngspice does
    behaviour = None
    for line in path.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if words[:2] == ["set", "ngbehavior"]:
            behaviour = words[3] if len(words) == 4 and words[2] == "=" else ""
        elif words[:2] == ["unset", "ngbehavior"]:
            behaviour = None
    if behaviour != "hsa":
        raise SimulationError(f"{path} does not leave ngbehavior=hsa set, so the kit's models would read other leakage")


class Ngspice:
    """One folder of decks that share the corner's header and the cells' netlists."""

    def __init__(self, setting, netlists, step=STEP, gmin=GMIN):
        self.setting = setting
        self.gmin = gmin
        self.netlists = [Path(path).resolve() for path in netlists]
        self.step = step
        self.runs = 0
        self.write_init()

    def write_init(self):
        # Write the start-up file that ngspice reads from its working folder,
        # because the kit's models need HSPICE compatibility and a run must use one thread.
        (self.setting.folder / ".spiceinit").write_text("\n".join(INIT) + "\n")

    def deck(self, name, circuit, analysis, probes):
        return deck_text(name, circuit, analysis, probes, self.gmin, [self.setting.header, *self.netlists])

    def run(self, name, circuit, analysis, probes):
        folder = self.setting.folder
        check_init(folder)
        (folder / f"{name}.sp").write_text(self.deck(name, circuit, analysis, probes))
        (folder / f"{name}.dat").unlink(missing_ok=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
        output = result.stdout + result.stderr
        (folder / f"{name}.out").write_text(output)
        self.runs += 1
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {name} (exit {result.returncode}), see {name}.out")
        for text in output.splitlines():
            if ERROR.search(text):
                raise SimulationError(f"ngspice on {name}: {text.strip()}")
        return read_table(folder / f"{name}.dat")

    def transient(self, name, circuit, stop, probes):
        """Waves of the probed vectors over a transient to stop, at most one step apart."""
        columns = self.run(name, circuit, tran(self.step, stop), probes)
        time = columns.get("time")
        if not time:
            raise SimulationError(f"{name}: no time column")
        if time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{name}: the run stopped at {time[-1]:.4g} s of {stop:.4g} s")
        waves = {}
        for probe in probes:
            if probe not in columns:
                raise SimulationError(f"{name}: no column {probe}")
            try:
                waves[probe] = Wave(probe, tuple(time), tuple(columns[probe]))
            except MeasureError as error:
                raise SimulationError(f"{name}: {error}") from None
        return waves

    def operating_point(self, name, circuit, probes):
        """Values of the probed vectors at the operating point."""
        columns = self.run(name, circuit, "op", probes)
        values = {}
        for probe in probes:
            column = columns.get(probe)
            if not column or len(column) != 1:
                raise SimulationError(f"{name}: no single value of {probe}")
            values[probe] = column[0]
        return values


class Renderer:
    """Stands in for Ngspice and keeps the decks of the transients that a bench asks for, without includes."""

    def __init__(self, step=STEP, gmin=GMIN):
        self.step = step
        self.gmin = gmin
        self.decks = []

    def transient(self, name, circuit, stop, probes):
        self.decks.append(deck_text(name, circuit, tran(self.step, stop), probes, self.gmin))
