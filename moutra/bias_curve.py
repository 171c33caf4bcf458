"""I_t/I_s of the ptat_bias schematic over temperature at the five corners, as a CSV table and a plot."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from matplotlib.figure import Figure

from moutra import spice

CELL = "ptat_bias"
NETLIST = Path("build/netlist") / f"{CELL}.spice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 -m moutra.bias_curve"
TARGET = "make bias-plot"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 1.0
READ_DRAIN_V = 0.5
RAMP_S = 1e-3
SETTLE_S = 10e-3
STEP_S = 20e-6

START_C = 27
STEP_C = 5
HOT_C = 85
COLD_C = -40

# labelled nodes of the cell, each seeded in every operating point
SHARED_NODES = ("nb", "bp", "vcp", "bg", "br", "bc", "bpd", "bpa", "bpg", "ks")
BRANCH_NODES = ("b", "o", "e", "fv", "fb", "tl")
BRANCHES = ("t", "s")
INNER_NODES = SHARED_NODES + tuple(node + branch for branch in BRANCHES for node in BRANCH_NODES)

# Below this the currents are leakage, so the walk has fallen to the
# zero-current state and the ratio means nothing.
LEAST_CURRENT_A = 0.1e-9

WORKERS = 2
TIMEOUT_S = 3600


class BiasCurveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    it_a: float
    is_a: float

    @property
    def ratio(self) -> float:
        return self.it_a / self.is_a


# temperature walk

def walks() -> tuple:
    """Temperatures of the walk up and of the walk down, both seeded first by the settled ramp."""
    up = [START_C] + list(range(START_C - START_C % STEP_C + STEP_C, HOT_C + 1, STEP_C))
    down = list(range(START_C - START_C % STEP_C, COLD_C - 1, -STEP_C))
    return tuple(up), tuple(down)


def temperatures() -> list:
    up, down = walks()
    return sorted(up + down)


def label(temp_c: float) -> str:
    return f"{'m' if temp_c < 0 else 'p'}{abs(int(temp_c))}"


# deck

def nets() -> list:
    return ["gn", "ns"] + [f"xdut.{node}" for node in INNER_NODES]


def seed_name(net: str) -> str:
    return "s_" + net.split(".")[-1]


def deck(corner: str, library: Path) -> str:
    seeds = " ".join(f"{seed_name(net)}=0" for net in nets())
    nodesets = "\n".join(f".nodeset v({net})={{{seed_name(net)}}}" for net in nets())
    lines = [
        f"ptat_bias_curve: I_t/I_s of ptat_bias at {corner}, walked over temperature from the settled VDD ramp",
        f".lib {library} {corner}",
        f".include {CELL}.spice",
        f".temp {START_C}",
        "",
        f".param vdd={VDD:g}",
        "",
        "* An unseeded op lands on the zero-current state, so every op is seeded",
        "* with the settled ramp or with the op before it. The seeds are 0 V for the ramp.",
        f".param {seeds}",
        nodesets,
        "",
        "* dc 0, because the transient starts from the dc value",
        f"Vdd VDD 0 dc 0 pwl(0 0 {RAMP_S:g} {{vdd}})",
        "Vss VSS 0 0",
        f"xdut VDD VSS gn ns {CELL}",
        "",
        "* one readout unit on each gate line",
        "Xread_t dt gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1",
        f"Vread_t dt VSS {READ_DRAIN_V:g}",
        "Xread_s ds ns VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1",
        f"Vread_s ds VSS {READ_DRAIN_V:g}",
        "",
        f".tran {STEP_S:g} {SETTLE_S:g} 0 {STEP_S:g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "* Gear, because the trapezoidal rule rings on nanoamp source currents.",
        "option method=gear",
        "run",
        "let last = length(time) - 1",
        'set ramp_end = "[$&last]"',
    ]

    # Each point echoes the plot it was read from. A failed op leaves the
    # plot before it current, and a repeated plot name then marks a stale reading.
    for walk in walks():
        lines += ["", f"* walk to {walk[-1]} C", "setplot tran1", "set at = $ramp_end"]
        for temp_c in walk:
            for net in nets():
                lines += [f"let seed = v({net})$at", f"alterparam {seed_name(net)} = $&seed"]
            name = label(temp_c)
            lines += [
                "reset",
                f"alter vdd dc={VDD:g}",
                f"option temp={temp_c}",
                "op",
                'set at = ""',
                f"let it_{name} = -i(vread_t)",
                f"let is_{name} = -i(vread_s)",
                f"print it_{name}",
                f"print is_{name}",
                f"echo point {name} $curplot",
            ]
    lines += ["", f"echo {spice.END_MARK}", ".endc", "", ".end", ""]
    return "\n".join(lines)


# log

def read_points(log: str, corner: str) -> list:
    """Every point of one corner's log in temperature order."""
    wanted = temperatures()
    names = [f"{what}_{label(temp_c)}" for temp_c in wanted for what in ("it", "is")]
    try:
        figures = spice.read_figures(log, names)
    except spice.SimulationError as error:
        raise BiasCurveError(f"{corner}: {error}") from None

    plots = {}
    for line in log.splitlines():
        match = re.match(r"^point\s+(\S+)\s+(\S+)$", line.strip())
        if not match:
            continue
        name, plot_name = match.groups()
        if name in plots:
            raise BiasCurveError(f"{corner}: point {name} appears twice")
        plots[name] = plot_name
    missing = [label(temp_c) for temp_c in wanted if label(temp_c) not in plots]
    if missing:
        raise BiasCurveError(f"{corner}: no plot name for {', '.join(missing)}")
    owners = {}
    for name, plot_name in plots.items():
        if not plot_name.startswith("op"):
            raise BiasCurveError(f"{corner}: point {name} was read from {plot_name}, not from an op")
        if plot_name in owners:
            raise BiasCurveError(f"{corner}: points {owners[plot_name]} and {name} share {plot_name}, so an op failed")
        owners[plot_name] = name

    points = []
    for temp_c in wanted:
        it_a, is_a = figures[f"it_{label(temp_c)}"], figures[f"is_{label(temp_c)}"]
        if min(it_a, is_a) < LEAST_CURRENT_A:
            raise BiasCurveError(f"{corner}, {temp_c} C: I_t = {it_a:.3g} A and I_s = {is_a:.3g} A, "
                                 f"below {LEAST_CURRENT_A:g} A, so the cell sits in its zero-current state")
        points.append(Point(corner, float(temp_c), it_a, is_a))
    return points


# runs

def library_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BiasCurveError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise BiasCurveError(f"the model library {path} is missing")
    return path


def read_netlist(path: Path) -> str:
    if not path.is_file():
        hint = "; make netlists writes it" if path == NETLIST else ""
        raise BiasCurveError(f"the netlist {path} is missing{hint}")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{CELL}\s+VDD\s+VSS\s+gn\s+ns\s*$", text, re.M | re.I):
        raise BiasCurveError(f"{path} holds no .subckt {CELL} VDD VSS gn ns")
    return text


def simulate(corner: str, cell: str, library: Path) -> list:
    with tempfile.TemporaryDirectory(prefix=f"bias_curve_{corner}_") as folder:
        try:
            spice.run(Path(folder), deck(corner, library), [], {f"{CELL}.spice": cell},
                      label=f"ngspice at {corner}", timeout_s=TIMEOUT_S)
        except spice.SimulationError as error:
            raise BiasCurveError(f"{corner}: {error}") from None
        log = (Path(folder) / "bench.log").read_text()
    return read_points(log, corner)


def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BiasCurveError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice"


# outputs

def write_csv(path: Path, points: list, note: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "temp_c", "it_na", "is_na", "ratio"])
        for point in points:
            writer.writerow([point.corner, f"{point.temp_c:g}", f"{point.it_a * 1e9:.5g}",
                             f"{point.is_a * 1e9:.5g}", f"{point.ratio:.6f}"])


def write_plot(path: Path, points: list) -> Figure:
    figure = Figure(figsize=(7.0, 4.5), layout="constrained")
    axes = figure.subplots()
    for corner in CORNERS:
        mine = sorted((point for point in points if point.corner == corner), key=lambda point: point.temp_c)
        if mine:
            axes.plot([point.temp_c for point in mine], [point.ratio for point in mine], marker="o", markersize=3, label=corner)
    if not axes.lines:
        raise BiasCurveError("there are no points to plot")

    axes.set_xlim(COLD_C, HOT_C)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("I_t / I_s")
    axes.set_title(f"I_t / I_s of {CELL} at VDD = {VDD:.1f} V")
    axes.grid(True, color="0.9")
    axes.legend(title="corner")
    figure.text(0.01, 0.005, f"generated by {TARGET} ({COMMAND})", fontsize="x-small", color="0.4")

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png", dpi=100)
    return figure


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("png", type=Path)
    parser.add_argument("csv", type=Path)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    args = parser.parse_args(argv)

    try:
        cell = read_netlist(args.netlist)
        library = library_path()
        version = ngspice_version()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(simulate, corner, cell, library) for corner in args.corners]
            points = [point for run in runs for point in run.result()]

        command = [COMMAND, str(args.png), str(args.csv)]
        if args.netlist != NETLIST:
            command += ["--netlist", str(args.netlist)]
        if args.corners != list(CORNERS):
            command += ["--corners"] + args.corners
        write_csv(args.csv, points, f"generated by {' '.join(command)} ({TARGET}) from {args.netlist} with {version}")
        write_plot(args.png, points)
    except (BiasCurveError, OSError) as error:
        print(f"bias_curve: {error}", file=sys.stderr)
        return 1

    for corner in args.corners:
        ratios = [point.ratio for point in points if point.corner == corner]
        print(f"{corner}: I_t/I_s {min(ratios):.4f} to {max(ratios):.4f}")
    print(f"wrote {args.png} and {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
