"""I_t/I_s of the extracted ptat_bias over temperature at the five corners, as a CSV table and a PNG plot."""

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from moutra import plot, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "ptat_bias"
CONFIG = "signoff/temp_sensor.toml"
LAYOUT = Path("build/gds") / f"{CELL}.gds"
EXTRACTED = Path("build/extracted") / f"{CELL}.spice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python3 -m moutra.bias_curve"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {
    "tt": (0, 0, 0),
    "ss": (0, 90, 220),
    "ff": (220, 30, 30),
    "sf": (0, 150, 60),
    "fs": (230, 140, 0),
}
COLOUR_NAMES = {"tt": "black", "ss": "blue", "ff": "red", "sf": "green", "fs": "orange"}

START_C = 27
STEP_C = 5
HOT_C = 85
COLD_C = -40
VDD = 1.0
READ_DRAIN_V = 0.5
INNER_NETS = ("pg", "gc", "vcn", "vcp", "x", "su", "y", "t1", "og", "o1", "tail")
WORKERS = 2
TIMEOUT_S = 1800

X_TICKS = (-40, -20, 0, 20, 40, 60, 80)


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
    """The temperatures of the upward and of the downward walk, both starting at the ramp."""
    up = [START_C] + list(range(START_C - START_C % STEP_C + STEP_C, HOT_C + 1, STEP_C))
    down = list(range(START_C - START_C % STEP_C, COLD_C - 1, -STEP_C))
    return tuple(up), tuple(down)


def label(temp_c: float) -> str:
    return f"{'m' if temp_c < 0 else 'p'}{abs(int(temp_c))}"


def temperatures() -> list:
    up, down = walks()
    return sorted(up + down)


# deck

def nets() -> list:
    return ["gn", "ns"] + [f"xdut.{net}" for net in INNER_NETS]


def seed_name(net: str) -> str:
    return "s_" + net.split(".")[-1]


def deck(corner: str, library: Path) -> str:
    """One corner's deck: VDD ramped at 27 C, then operating points walked up and down from the settled state."""
    seeds = " ".join(f"{seed_name(net)}=0" for net in nets())
    nodesets = " ".join(f"v({net})={{{seed_name(net)}}}" for net in nets())
    lines = [
        f"ptat_bias_curve: I_t/I_s of the extracted ptat_bias at {corner}, walked over temperature from the settled VDD ramp",
        f".lib {library} {corner}",
        f".include {CELL}.spice",
        f".temp {START_C}",
        "",
        "* same windows as the ratio bench",
        f".param vdd={VDD:g}",
        ".param tau=1.4m",
        ".param ramp={tau}",
        ".param settle={ramp + 100 * tau}",
        "",
        "* Every op is seeded, because an unseeded op lands on the zero-current state.",
        f".param {seeds}",
        f".nodeset {nodesets}",
        "",
        "Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})",
        "Vss VSS 0 0",
        f"xdut VDD VSS gn ns {CELL}",
        "",
        "* readout units into sinks",
        "Xread_t dt gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1",
        f"Vread_t dt VSS {READ_DRAIN_V:g}",
        "Xread_s ds ns VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1",
        f"Vread_s ds VSS {READ_DRAIN_V:g}",
        "",
        ".tran {tau / 50} {settle} 0 {tau / 50}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option method=gear",
        "run",
        "let last = length(time) - 1",
        'set ramp_end = "[$&last]"',
        "* ramp end, from the measuring sources, only to tell the two states apart",
        "let it_ramp = -i(vread_t)[last]",
        "let is_ramp = -i(vread_s)[last]",
        "print it_ramp",
        "print is_ramp",
    ]

    # Each point echoes the plot it was read from. A failed op can leave the
    # plot before it current, and a repeated name then marks a stale reading.
    for walk in walks():
        lines += ["", f"* walk to {walk[-1]} C", "setplot tran1", "set at = $ramp_end"]
        for temp_c in walk:
            lines += [f"let seed = v({net})$at\nalterparam {seed_name(net)} = $&seed" for net in nets()]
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
    """Every point of one corner's log, in temperature order; a missing, repeated, stale or garbled point raises."""
    wanted = temperatures()
    names = [f"{what}_{label(temp_c)}" for temp_c in wanted for what in ("it", "is")]
    try:
        figures = spice.read_figures(log, names)
    except spice.SimulationError as error:
        raise BiasCurveError(f"{corner}: {error}") from None

    plots = {}
    for line in log.splitlines():
        match = re.match(r"^point\s+(\S+)\s+(\S+)\s*$", line.strip())
        if not match:
            continue
        name, plot_name = match.groups()
        if name in plots:
            raise BiasCurveError(f"{corner}: point {name} appears twice")
        plots[name] = plot_name
    missing = [label(temp_c) for temp_c in wanted if label(temp_c) not in plots]
    if missing:
        raise BiasCurveError(f"{corner}: no plot name for {', '.join(missing)}")
    seen = {}
    for name, plot_name in plots.items():
        if not plot_name.startswith("op"):
            raise BiasCurveError(f"{corner}: point {name} was read from {plot_name}, not from an op")
        if plot_name in seen:
            raise BiasCurveError(f"{corner}: points {seen[plot_name]} and {name} share {plot_name}, so an op failed")
        seen[plot_name] = name

    points = []
    for temp_c in wanted:
        it_a, is_a = figures[f"it_{label(temp_c)}"], figures[f"is_{label(temp_c)}"]
        if is_a <= 0 or it_a <= 0:
            raise BiasCurveError(f"{corner}, {temp_c} C: I_t = {it_a:g} A and I_s = {is_a:g} A, so no ratio")
        points.append(Point(corner, float(temp_c), it_a, is_a))
    return points


def read_ramp(log: str, corner: str) -> tuple:
    """I_t and I_s at the end of the VDD ramp, read from the measuring sources."""
    try:
        figures = spice.read_figures(log, ["it_ramp", "is_ramp"])
    except spice.SimulationError as error:
        raise BiasCurveError(f"{corner}: {error}") from None
    return figures["it_ramp"], figures["is_ramp"]


# extraction

def signoff_command() -> str:
    return os.environ.get("SIGNOFF", "signoff")


def ensure_extracted(root: Path = ROOT) -> Path:
    """The extracted netlist, extracted again when it is missing or older than the layout."""
    layout, extracted = root / LAYOUT, root / EXTRACTED
    if not layout.is_file():
        raise BiasCurveError(f"{LAYOUT} is missing; make layouts writes it")
    if extracted.is_file() and extracted.stat().st_mtime >= layout.stat().st_mtime:
        return extracted
    with tempfile.TemporaryDirectory(prefix="bias_extract_") as folder:
        command = [signoff_command(), "extract", "-j", "1", "--out", folder, CONFIG, CELL]
        try:
            result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise BiasCurveError(f"{command[0]} is not on PATH") from None
    log = (result.stdout + result.stderr)[-2000:]
    if result.returncode != 0:
        raise BiasCurveError(f"{' '.join(command)} exited with {result.returncode}:\n{log}")
    if not extracted.is_file() or extracted.stat().st_mtime < layout.stat().st_mtime:
        raise BiasCurveError(f"{' '.join(command)} left no fresh {EXTRACTED}:\n{log}")
    return extracted


def library_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BiasCurveError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise BiasCurveError(f"the model library {path} is missing")
    return path


# runs

def simulate(corner: str, cell: str, library: Path) -> tuple:
    """The points of one corner and the currents at the end of its ramp."""
    with tempfile.TemporaryDirectory(prefix=f"bias_curve_{corner}_") as folder:
        try:
            spice.run(Path(folder), deck(corner, library), ["it_ramp", "is_ramp"], {f"{CELL}.spice": cell},
                      label=f"ngspice at {corner}", timeout_s=TIMEOUT_S)
        except spice.SimulationError as error:
            raise BiasCurveError(f"{corner}: {error}") from None
        log = (Path(folder) / "bench.log").read_text()
    return read_points(log, corner), read_ramp(log, corner)


def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BiasCurveError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice"


# outputs

def ratio_axis(points: list) -> tuple:
    """Low end, high end and tick step of the ratio axis, on a 1, 2 or 5 step and with at most 10 steps."""
    ratios = [point.ratio for point in points if math.isfinite(point.ratio)]
    if not ratios:
        raise BiasCurveError("no finite ratio to plot")
    least, greatest = min(ratios), max(ratios)
    span = greatest - least if greatest > least else abs(greatest) or 1.0
    exponent = math.floor(math.log10(span))
    for mantissa, shift in ((1, -1), (2, -1), (5, -1), (1, 0), (2, 0), (5, 0), (1, 1)):
        step = float(f"{mantissa}e{exponent + shift}")

        # A value within rounding of a tick counts as on it, and the ends are
        # moved out again where the product of index and step misses the data.
        first, last = math.floor(least / step + 1e-9), math.ceil(greatest / step - 1e-9)
        last = max(last, first + 1)
        first -= first * step > least
        last += last * step < greatest
        if last - first <= 10:
            return first * step, last * step, step
    raise BiasCurveError(f"no tick step fits {least:g} to {greatest:g}")


def ticks(low: float, high: float, step: float) -> list:
    # Each tick is an integer times the step, as the axis ends are, so that
    # the end ticks land exactly on the range.
    return [index * step for index in range(round(low / step), round(high / step) + 1)]


def write_csv(path: Path, points: list, header: list) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "temp_c", "it_a", "is_a", "ratio"])
        for point in points:
            writer.writerow([point.corner, f"{point.temp_c:g}", f"{point.it_a:.6e}", f"{point.is_a:.6e}", f"{point.ratio:.6f}"])


def write_plot(path: Path, points: list) -> tuple:
    low, high, step = ratio_axis(points)
    series = []
    for corner in CORNERS:
        mine = sorted((point for point in points if point.corner == corner), key=lambda point: point.temp_c)
        if mine:
            series.append(plot.Series([point.temp_c for point in mine], [point.ratio for point in mine],
                                      COLOURS[corner], markers=True))
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.write(path, series, (COLD_C, HOT_C), (low, high), X_TICKS, ticks(low, high, step))
    return low, high, step


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("png", type=Path)
    parser.add_argument("csv", type=Path)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    args = parser.parse_args(argv)

    try:
        extracted = ensure_extracted()
        library = library_path()
        cell = extracted.read_text()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {corner: pool.submit(simulate, corner, cell, library) for corner in args.corners}
            results = {corner: runs[corner].result() for corner in args.corners}
        points = [point for corner in args.corners for point in results[corner][0]]
        ramps = ", ".join(f"{corner} {results[corner][1][0] * 1e9:.3g} and {results[corner][1][1] * 1e9:.3g}"
                          for corner in args.corners)

        low, high, step = write_plot(args.png, points)
        command = " ".join([COMMAND, str(args.png), str(args.csv)] + (["--corners"] + args.corners if args.corners != list(CORNERS) else []))
        colours = ", ".join(f"{corner} {COLOUR_NAMES[corner]}" for corner in args.corners)
        write_csv(args.csv, points, [
            f"generated by {command} from {EXTRACTED} with {ngspice_version()} on {datetime.date.today().isoformat()}",
            f"plot {args.png.name}: temp_c {COLD_C} to {HOT_C} with ticks every 20 C, ratio {low:g} to {high:g} "
            f"with ticks every {step:g}, {colours}",
            f"I_t and I_s in nA at the end of the VDD ramp at {START_C} C: {ramps}",
        ])
    except (BiasCurveError, plot.PlotError, OSError) as error:
        print(f"bias_curve: {error}", file=sys.stderr)
        return 1

    for corner in args.corners:
        mine = [point for point in points if point.corner == corner]
        ratios = [point.ratio for point in mine]
        print(f"{corner}: I_t/I_s {min(ratios):.4g} to {max(ratios):.4g}, "
              f"I_t {min(point.it_a for point in mine):.3g} to {max(point.it_a for point in mine):.3g} A")
    print(f"wrote {args.png} and {args.csv}; ratio axis {low:g} to {high:g}, step {step:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
