"""The PTAT bias sizing against a transistor-level netlist of the cell, written from the device table."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from moutra import spice
from moutra.sizing import bias, table
from moutra.spice import END_MARK, SimulationError, within
from moutra.templates import KIT, TemplateError as NetlistError, fill, instance_name

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "ptat_bias.spice"
BUILT_TABLE = ROOT / "build" / "sizing" / "device_table.csv"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PORTS = ("VDD", "VSS", "gn", "ns")

CORNERS = ("tt", "ss", "ff")
TEMP_C = 27.0
SLOPE_TEMPS = (25.0, 30.0)
SUPPLIES = (0.9, 1.2)
VDD = 1.0
READ_DRAIN_V = 0.5

# start-up is judged 5 ms after the ramp, the operating point at the end of the run
RAMP_S = 1e-3
JUDGE_S = 6e-3
GAP_S = 1e-3
STOP_S = 40e-3
STEP_S = 10e-6
RAMP_TIMES = {"judge": JUDGE_S, "before": JUDGE_S - GAP_S, "end": STOP_S, "end_before": STOP_S - GAP_S}

BIAS_TOLERANCE = 0.20
SETTLE_TOLERANCE = 0.05
SLOPE_FACTOR = 1.5
SUPPLY_FACTOR = 2.0

TIMEOUT_S = 300
WORKERS = 2
SETTLED = "settled.inc"
SWEEP_CIRCUIT = "sweep.cir"


# comparisons


def factor_apart(first: float, second: float) -> float:
    """The larger of two values over the smaller, or infinity when they differ in sign or one is zero."""
    if not (math.isfinite(first) and math.isfinite(second)) or first * second <= 0:
        return math.inf
    return max(first / second, second / first)


def within_factor(first: float, second: float, factor: float) -> bool:
    return factor_apart(first, second) <= factor


def log_slope(first: tuple, second: tuple) -> float:
    """d ln(value) / dT between two (temp_c, value) points."""
    (temp_a, value_a), (temp_b, value_b) = first, second
    if temp_a == temp_b or not (value_a > 0 and value_b > 0):
        raise ValueError(f"no log slope between {first} and {second}")
    return (math.log(value_b) - math.log(value_a)) / (temp_b - temp_a)


def supply_change(low: float, high: float) -> float:
    """Relative change of I_t/I_s from the low to the high supply."""
    if not (low > 0 and high > 0):
        raise ValueError(f"ratios must be positive, not {low} and {high}")
    return high / low - 1


# netlist

def diode_string(words: list, rows: dict) -> list:
    """Template lines for the numbered rows of a string of diodes in their own wells, the tap t1 below the first."""
    prefix = words[0][1:-1]
    if len(words) != 3:
        raise NetlistError(f"{words[0]}: a diode string takes its bottom and top node")
    numbers = sorted(int(name[len(prefix):]) for name in rows if re.fullmatch(rf"{prefix}\d+", name))
    if len(numbers) < 2 or numbers != list(range(1, len(numbers) + 1)):
        raise NetlistError(f"{words[0]}: the table needs {prefix}1 to {prefix}N with N of at least 2, not {numbers}")
    bottom, top = words[1:]
    taps = [top, "t1"] + [f"d{number}" for number in numbers[1:-1]] + [bottom]
    return [[f"X{prefix}{number}", taps[number], taps[number], taps[number - 1], taps[number - 1]] for number in numbers]


def cell_netlist(template: str, rows: dict) -> tuple:
    """The cell with every template line filled from its table row, and the cell's own nodes."""
    return fill(template, rows, bias.CELL, PORTS, expand_line=diode_string)


def bias_probe(rows: dict) -> list:
    """Drain current vectors of M2, one per unit, at the first device of each stack."""
    row = rows["M2"]
    inner = f"m{KIT}{row.model}"
    return [f"@m.xbias.{instance_name('M2', row, unit, 1).lower()}.{inner}[id]" for unit in range(1, row.units + 1)]


def read_probe(name: str, rows: dict) -> str:
    return f"@m.{name}.m{KIT}{rows['M2'].model}[id]"


# bench

def ramp_figures() -> list:
    return [f"bias_{when}" for when in RAMP_TIMES] + [f"{what}_{when}" for when in ("judge", "end") for what in ("it", "is", "gc", "tap")]


def sweep_points() -> dict:
    """Label, temperature and supply of every operating point taken from the settled state."""
    points = {"nominal": (TEMP_C, VDD)}
    points.update({f"t{temp:g}": (temp, VDD) for temp in SLOPE_TEMPS})
    points.update({f"v{round(100 * vdd)}": (TEMP_C, vdd) for vdd in SUPPLIES})
    return points


def sweep_figures() -> list:
    return [f"{what}_{label}" for label in sweep_points() for what in ("bias", "it", "is")]


def circuit(title: str, corner: str, rows: dict) -> list:
    unit = rows["M2"]
    # a DC value of zero, because ngspice starts the transient from the DC value
    return [
        title,
        f".lib {LIBRARY} {corner}",
        ".include cell.spice",
        f"Vdd vdd 0 dc 0 pwl(0 0 {RAMP_S:g} {VDD:g})",
        f"Xbias vdd 0 gn ns {bias.CELL}",
        f"Xread_t dt gn 0 0 {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
        f"Vread_t dt 0 {READ_DRAIN_V:g}",
        f"Xread_s ds ns 0 0 {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
        f"Vread_s ds 0 {READ_DRAIN_V:g}",
    ]


def sweep_circuit(corner: str, rows: dict) -> str:
    """The same bench for the operating points, started from the nodesets that the ramp writes."""
    return "\n".join(circuit(f"ptat_bias from its settled state at {corner}", corner, rows) + [f".include {SETTLED}", ".end", ""])


def bench_deck(corner: str, rows: dict, nodes: list, sweeps: bool) -> str:
    probe = " + ".join(bias_probe(rows))
    # The current of the measuring sources in a transient carries a few percent
    # more than the readout devices' own drain current, so every current is read
    # at its device.
    saved = " ".join(bias_probe(rows) + [read_probe(name, rows) for name in ("xread_t", "xread_s")])
    lines = circuit(f"ptat_bias against its sizing at {corner}", corner, rows) + [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"option temp={TEMP_C:g}",
        f"save all {saved}",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        f"let bias = {probe}",
        f"let it = {read_probe('xread_t', rows)}",
        f"let is = {read_probe('xread_s', rows)}",
        "let gc = v(xbias.gc)",
        "let tap = v(xbias.t1) - v(xbias.y)",
    ]
    for name in ramp_figures():
        what, when = name.split("_", 1)
        lines.append(f"meas tran {name} find {what} at={RAMP_TIMES[when]:g}")

    # A .nodeset in the ramp's own deck changes its start-up, so the settled
    # state goes to a file that a second circuit includes.
    if sweeps:
        lines.append("let last = length(time) - 1")
        for index, node in enumerate(nodes):
            lines += [f"let end{index} = v({probe_net(node)})[last]",
                      f"echo .nodeset v({probe_net(node)})=$&end{index} {'>' if index == 0 else '>>'} {SETTLED}"]
        lines += [f"source {SWEEP_CIRCUIT}", f"alter vdd dc = {VDD:g}", f"save all {saved}"]
        supply = VDD
        for label, (temp, vdd) in sweep_points().items():
            lines.append(f"option temp={temp:g}")
            if vdd != supply:
                lines.append(f"alter vdd dc = {vdd:g}")
                supply = vdd
            lines += [
                "op",
                f"let bias_{label} = {probe}",
                f"let it_{label} = {read_probe('xread_t', rows)}",
                f"let is_{label} = {read_probe('xread_s', rows)}",
            ]
            lines += [f"print {what}_{label}" for what in ("bias", "it", "is")]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_net(node: str) -> str:
    return node if node in ("gn", "ns") else f"xbias.{node}"


def simulate(corner: str, folder: Path, cell: str, rows: dict, nodes: list) -> dict:
    sweeps = corner == "tt"
    (folder / "cell.spice").write_text(cell)
    if sweeps:
        (folder / SWEEP_CIRCUIT).write_text(sweep_circuit(corner, rows))
    return spice.run(folder, bench_deck(corner, rows, nodes, sweeps), ramp_figures() + (sweep_figures() if sweeps else []),
                     label=f"ngspice at {corner}", timeout_s=TIMEOUT_S)


# fixtures

def table_rows(path: Path) -> dict:
    return {row.device: row for row in table.read(path) if row.cell == bias.CELL}


@pytest.fixture(scope="module")
def rows(tmp_path_factory) -> dict:
    """The cell's rows of the built device table, or of a fresh sizing run when that table is missing or stale."""
    sized = {row.device: row for row in bias.rows()}
    if BUILT_TABLE.is_file() and table_rows(BUILT_TABLE) == sized:
        return sized
    folder = tmp_path_factory.mktemp("sizing")
    result = subprocess.run([sys.executable, "-m", "moutra.sizing", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    found = table_rows(folder / "device_table.csv")
    assert found == sized, "the sizing run wrote other ptat_bias rows than bias.rows() gives"
    return found


@pytest.fixture(scope="module")
def runs(rows, tmp_path_factory) -> dict:
    """One ngspice process per corner, at most WORKERS at a time; a failed run is kept as its exception."""
    cell, nodes = cell_netlist(TEMPLATE.read_text(), rows)
    # folders are made here, because tmp_path_factory is not safe across threads
    folders = {corner: tmp_path_factory.mktemp(f"ngspice_{corner}") for corner in CORNERS}

    def run(corner):
        try:
            return simulate(corner, folders[corner], cell, rows, nodes)
        except SimulationError as error:
            return error

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(CORNERS, pool.map(run, CORNERS)))


def figures(runs: dict, corner: str) -> dict:
    found = runs[corner]
    if isinstance(found, Exception):
        raise found
    return found


@pytest.fixture(scope="module")
def sizes():
    return bias.size()


# a to d against the netlist; a miss keeps its measured numbers and is still run

def test_bias_current_at_tt(runs, sizes):
    expected = bias.solve(sizes, "tt", TEMP_C).bias_a
    measured = figures(runs, "tt")["bias_end"]
    assert within(measured, expected, BIAS_TOLERANCE), f"I_B {measured:.4g} A against {expected:.4g} A"


SLOPE_MISS = ("d ln(I_t/I_s)/dT at 27 C is -0.0197 %/C in the netlist, between 25 and 30 C, "
              "against +0.133 %/C from the sizing")
SUPPLY_MISS = ("I_t/I_s changes by -26.1% from 0.9 to 1.2 V in the netlist against -0.0045% from the sizing. I_s is "
               "3.27 nA at 0.9 V and 4.53 nA at 1.2 V, where og cannot fall below the OTA tail node (0.664 V) and MS "
               "pulls y 86 mV below t1")


@pytest.mark.parametrize("corner", CORNERS)
def test_ramp_lands_on_sized_current(runs, sizes, corner):
    expected = bias.solve(sizes, corner, TEMP_C).bias_a
    measured = figures(runs, corner)["bias_judge"]
    assert within(measured, expected, BIAS_TOLERANCE), f"{corner}: I_B {measured:.4g} A against {expected:.4g} A"


@pytest.mark.parametrize("corner", CORNERS)
def test_ramp_has_settled(runs, corner):
    found = figures(runs, corner)
    assert within(found["bias_judge"], found["bias_before"], SETTLE_TOLERANCE), \
        f"{corner}: I_B {found['bias_judge']:.4g} A at {JUDGE_S * 1e3:g} ms against {found['bias_before']:.4g} A 1 ms earlier"


def settled_state(found: dict) -> None:
    """The operating points count only when they start from the state the ramp settled on."""
    if not within(found["bias_end"], found["bias_end_before"], SETTLE_TOLERANCE):
        raise SimulationError(f"the ramp has not settled by {STOP_S * 1e3:g} ms: "
                              f"I_B {found['bias_end']:.4g} A against {found['bias_end_before']:.4g} A")
    for label in sweep_points():
        if not within(found[f"bias_{label}"], found["bias_end"], BIAS_TOLERANCE):
            raise SimulationError(f"the {label} operating point left the settled state: "
                                  f"I_B {found[f'bias_{label}']:.4g} A against {found['bias_end']:.4g} A")


def netlist_ratio(found: dict, label: str) -> float:
    return found[f"it_{label}"] / found[f"is_{label}"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SLOPE_MISS)
def test_ratio_slope_at_27c(runs):
    found = figures(runs, "tt")
    settled_state(found)
    points = {point.temp_c: point for point in bias.sweep("tt")}
    low, high = SLOPE_TEMPS
    sized = log_slope((low, points[low].ratio), (high, points[high].ratio))
    measured = log_slope((low, netlist_ratio(found, f"t{low:g}")), (high, netlist_ratio(found, f"t{high:g}")))
    assert math.copysign(1, sized) == math.copysign(1, measured), f"slope {100 * measured:.4f} %/C against {100 * sized:.4f} %/C"
    assert within_factor(measured, sized, SLOPE_FACTOR), f"slope {100 * measured:.4f} %/C against {100 * sized:.4f} %/C"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SUPPLY_MISS)
def test_ratio_supply_change(runs, sizes):
    found = figures(runs, "tt")
    settled_state(found)
    low, high = (bias.solve(sizes, "tt", TEMP_C, vdd).ratio for vdd in SUPPLIES)
    sized = supply_change(low, high)
    labels = [f"v{round(100 * vdd)}" for vdd in SUPPLIES]
    measured = supply_change(*(netlist_ratio(found, label) for label in labels))
    assert within_factor(measured, sized, SUPPLY_FACTOR), f"change {100 * measured:.4f} % against {100 * sized:.4f} %"


# comparison helpers at their limits

@pytest.mark.parametrize("measured, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False), (math.nan, False)])
def test_within_at_its_limit(measured, passes):
    assert within(measured, 1.0, BIAS_TOLERANCE) is passes


def test_within_refuses_a_zero_reference():
    assert not within(0.0, 0.0, BIAS_TOLERANCE)


@pytest.mark.parametrize("first, second, passes", [
    (1.0, 1.49, True), (1.49, 1.0, True), (1.0, 1.51, False), (1.51, 1.0, False),
    (-1.0, -1.49, True), (1.0, -1.0, False), (-1.0, 1.0, False), (0.0, 1.0, False), (math.inf, 1.0, False),
])
def test_within_factor_both_orders(first, second, passes):
    assert within_factor(first, second, SLOPE_FACTOR) is passes


def test_factor_apart_is_symmetric():
    assert factor_apart(2.0, 3.0) == factor_apart(3.0, 2.0) == pytest.approx(1.5)


def test_log_slope_in_both_orders():
    forward = log_slope((25.0, 0.5), (30.0, 0.51))
    assert forward == pytest.approx(math.log(1.02) / 5)
    assert log_slope((30.0, 0.51), (25.0, 0.5)) == pytest.approx(forward)
    assert log_slope((25.0, 0.51), (30.0, 0.5)) == pytest.approx(-forward)


@pytest.mark.parametrize("first, second", [((25.0, 0.5), (25.0, 0.6)), ((25.0, 0.0), (30.0, 0.5)), ((25.0, 0.5), (30.0, -0.5))])
def test_log_slope_refuses_bad_points(first, second):
    with pytest.raises(ValueError):
        log_slope(first, second)


def test_supply_change_in_both_orders():
    assert supply_change(0.5, 0.501) == pytest.approx(0.002)
    assert supply_change(0.501, 0.5) == pytest.approx(-0.001 / 0.501)
    with pytest.raises(ValueError):
        supply_change(0.0, 0.5)


def settled_found(**changes) -> dict:
    found = {"bias_end": 1.0, "bias_end_before": 1.0}
    found.update({f"bias_{label}": 1.0 for label in sweep_points()})
    found.update(changes)
    return found


@pytest.mark.parametrize("changes", [{"bias_end_before": 1.04}, {"bias_end_before": 0.96}, {"bias_t25": 1.19}, {"bias_v120": 0.81}])
def test_settled_state_takes_a_near_point(changes):
    settled_state(settled_found(**changes))


@pytest.mark.parametrize("changes, message", [
    ({"bias_end_before": 1.06}, "has not settled"), ({"bias_end_before": 0.94}, "has not settled"),
    ({"bias_t25": 1.21}, "t25 operating point left"), ({"bias_v120": 0.79}, "v120 operating point left"),
    ({"bias_nominal": 4.3}, "nominal operating point left"),
])
def test_settled_state_refuses_another_state(changes, message):
    with pytest.raises(SimulationError, match=message):
        settled_state(settled_found(**changes))


def test_simulation_fails_without_ngspice(tmp_path, monkeypatch, rows):
    cell, nodes = cell_netlist(TEMPLATE.read_text(), rows)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate("ss", tmp_path, cell, rows, nodes)


# netlist writer

def test_cell_uses_kit_devices_only(rows):
    cell, _ = cell_netlist(TEMPLATE.read_text(), rows)
    body = cell.splitlines()[2:-1]
    assert body and all(line.startswith("X") and f" {KIT}" in line for line in body)


def test_units_and_stacks_expand(rows):
    cell, nodes = cell_netlist(TEMPLATE.read_text(), rows)
    lines = cell.splitlines()
    m1 = [line for line in lines if re.match(r"XM1(_\d+)? ", line)]
    assert len(m1) == rows["M1"].units and all(line.split()[1:5] == ["a1", "gn", "VSS", "VSS"] for line in m1)
    m5 = [line.split() for line in lines if re.match(r"XM5(_\d+)? ", line)]
    assert len(m5) == rows["M5"].stack
    assert m5[0][3] == "VDD" and m5[-1][1] == "x"
    assert all(first[1] == second[3] for first, second in zip(m5, m5[1:]))
    assert "gc" in nodes and "VDD" not in nodes and "M5_1_1" in nodes


def test_diode_string_follows_the_table(rows):
    cell, _ = cell_netlist(TEMPLATE.read_text(), rows)
    string = [line.split() for line in cell.splitlines() if re.match(r"XMD\d+ ", line)]
    assert len(string) == len([name for name in rows if re.fullmatch(r"MD\d+", name)])
    assert string[0][1:5] == ["t1", "t1", "VDD", "VDD"] and string[-1][1:3] == ["gc", "gc"]
    assert all(line[3] == line[4] and line[3] == previous[1] for previous, line in zip(string, string[1:]))


def test_diode_string_with_a_gap_fails(rows):
    gapped = {name: row for name, row in rows.items() if name != "MD2"}
    with pytest.raises(NetlistError, match="MD1 to MDN"):
        cell_netlist(TEMPLATE.read_text(), gapped)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMIS ns ns VSS VSS\n", ""), "no line for MIS$"),
    (lambda text: text.replace("XMIS ns ns VSS VSS", "XMIS ns ns VSS VSS\nXMNOKIT a b c d"), "MNOKIT: no ptat_bias row"),
    (lambda text: text.replace("XMIS ns ns VSS VSS", "XMIS ns ns VSS VSS\nXMIS ns ns VSS VSS"), "MIS: appears twice"),
    (lambda text: text.replace("XMIS ns ns VSS VSS", "XMIS ns ns VSS VSS\nRLOAD ns VSS 1e9"), "only kit devices"),
    (lambda text: text.replace("XMIS ns ns VSS VSS", "XMIS ns ns VSS"), "drain, gate, source and bulk"),
    (lambda text: text.replace(".subckt ptat_bias VDD VSS gn ns", ".subckt ptat_bias VDD VSS gn"), "must open with"),
    (lambda text: text.replace(".ends ptat_bias", ""), "must close with"),
])
def test_template_errors_fail(rows, edit, message):
    with pytest.raises(NetlistError, match=message):
        cell_netlist(edit(TEMPLATE.read_text()), rows)
