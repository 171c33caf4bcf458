"""The PTAT bias sizing against a transistor-level netlist of the cell, written from the device table."""

import math
import subprocess
import sys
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

CORNER = "tt"
TEMP_C = 27.0
VDD = 1.0
SUPPLIES = bias.SUPPLIES

# the settled state is judged over the last millisecond of the run
RAMP_S = 1e-3
STOP_S = 10e-3
BEFORE_S = 9e-3
STEP_S = 10e-6

TOLERANCE = 0.20
SETTLE_TOLERANCE = 1e-3
TIMEOUT_S = 300
SETTLED = "settled.inc"
SWEEP_CIRCUIT = "sweep.cir"

# every table device of the cell is a pfet stack, an nfet or a capacitor; these carry the figures
CURRENTS = {"it": "MRT", "is": "MRS", "tail": "MBA"}
DROPS = {"vptat": "bt", "vref": "bs"}


# comparisons

def change(low: float, high: float) -> float:
    """Relative change of X from the low to the high supply."""
    if not (low > 0 and high > 0):
        raise ValueError(f"ratios must be positive, not {low} and {high}")
    return high / low - 1


def settled(before: float, after: float, tolerance: float = SETTLE_TOLERANCE) -> bool:
    return before > 0 and after > 0 and abs(after / before - 1) <= tolerance


# netlist

def cell_netlist(template: str, rows: dict) -> tuple:
    """The cell with every template line filled from its table row, and the cell's own nodes."""
    return fill(template, rows, bias.CELL, PORTS)


def probe(device: str, rows: dict) -> str:
    """Drain current of the first transistor of a device's first unit."""
    row = rows[device]
    return f"@m.xbias.{instance_name(device, row, 1, 1).lower()}.m{KIT}{row.model}[id]"


def figures_of_run() -> list:
    names = [f"{name}_{when}" for name in CURRENTS for when in ("before", "end")]
    for label in point_labels():
        names += [f"{name}_{label}" for name in (*CURRENTS, *DROPS)]
    return names


def point_labels() -> dict:
    return {"nominal": VDD, **{f"v{round(100 * vdd)}": vdd for vdd in SUPPLIES}}


def circuit(title: str) -> list:
    # a DC value of zero, because ngspice starts the transient from the DC value
    return [
        title,
        f".lib {LIBRARY} {CORNER}",
        ".include cell.spice",
        f"Vdd vdd 0 dc 0 pwl(0 0 {RAMP_S:g} {VDD:g})",
        f"Xbias vdd 0 gn ns {bias.CELL}",
    ]


def bench_deck(rows: dict, nodes: list) -> str:
    saved = " ".join(probe(device, rows) for device in CURRENTS.values())
    lines = circuit("ptat_bias against its sizing") + [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option method=gear",
        f"option temp={TEMP_C:g}",
        f"save all {saved}",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
    ]
    for name, device in CURRENTS.items():
        lines.append(f"let {name} = abs({probe(device, rows)})")
        lines += [f"meas tran {name}_before find {name} at={BEFORE_S:g}", f"meas tran {name}_end find {name} at={STOP_S:g}"]

    # A .nodeset in the ramp's own deck changes its start-up, so the settled
    # state goes to a file that a second circuit includes.
    lines.append("let last = length(time) - 1")
    for index, node in enumerate(nodes):
        net = node if node in PORTS else f"xbias.{node}"
        lines += [f"let end{index} = v({net})[last]", f"echo .nodeset v({net})=$&end{index} {'>' if index == 0 else '>>'} {SETTLED}"]
    lines += [f"source {SWEEP_CIRCUIT}", f"save all {saved}"]
    for label, vdd in point_labels().items():
        lines += [f"alter vdd dc = {vdd:g}", "op"]
        lines += [f"let {name}_{label} = abs({probe(device, rows)})" for name, device in CURRENTS.items()]
        lines += [f"let {name}_{label} = {vdd:g} - v(xbias.{node})" for name, node in DROPS.items()]
        lines += [f"print {name}_{label}" for name in (*CURRENTS, *DROPS)]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_circuit() -> str:
    return "\n".join(circuit("ptat_bias from its settled state") + [f".include {SETTLED}", ".end", ""])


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
def measured(rows, tmp_path_factory) -> dict:
    cell, nodes = cell_netlist(TEMPLATE.read_text(), rows)
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "cell.spice").write_text(cell)
    (folder / SWEEP_CIRCUIT).write_text(sweep_circuit())
    return spice.run(folder, bench_deck(rows, nodes), figures_of_run(), label="ngspice at tt", timeout_s=TIMEOUT_S)


@pytest.fixture(scope="module")
def sized():
    return {vdd: bias.solve(bias.size(), CORNER, TEMP_C, vdd) for vdd in (VDD, *SUPPLIES)}


# the sizing against the netlist

@pytest.mark.parametrize("name", CURRENTS)
def test_ramp_has_settled(measured, name):
    assert settled(measured[f"{name}_before"], measured[f"{name}_end"]), \
        f"{name} moved from {measured[f'{name}_before']:.5g} to {measured[f'{name}_end']:.5g} A in the last millisecond"


@pytest.mark.parametrize("name, attribute", [("it", "it_total_a"), ("is", "is_total_a"), ("tail", "tail_a")])
def test_current_at_tt(measured, sized, name, attribute):
    expected = getattr(sized[VDD], attribute)
    assert within(measured[f"{name}_nominal"], expected, TOLERANCE), \
        f"{name}: {measured[f'{name}_nominal'] * 1e9:.4g} nA in the netlist against {expected * 1e9:.4g} nA from the sizing"


@pytest.mark.parametrize("name, attribute", [("vptat", "vptat_v"), ("vref", "vref_v")])
def test_drop_at_tt(measured, sized, name, attribute):
    expected = getattr(sized[VDD], attribute)
    assert within(measured[f"{name}_nominal"], expected, TOLERANCE), \
        f"{name}: {measured[f'{name}_nominal'] * 1e3:.4g} mV in the netlist against {expected * 1e3:.4g} mV from the sizing"


SUPPLY_MISS = ("the hand analysis counts the drain-induced shift of each device but not the output conductance of "
               "the tails, and the netlist's change of X from 0.9 to 1.2 V is several times larger")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SUPPLY_MISS)
def test_supply_change_of_x(measured, sized):
    low, high = (measured[f"it_v{round(100 * vdd)}"] / measured[f"is_v{round(100 * vdd)}"] for vdd in SUPPLIES)
    found = change(low, high)
    expected = change(*(sized[vdd].ratio for vdd in SUPPLIES))
    assert within(found, expected, TOLERANCE), \
        f"X moves by {100 * found:+.3f} % in the netlist against {100 * expected:+.3f} % from the sizing"


# comparison arithmetic

@pytest.mark.parametrize("measured_value, passes", [(1.2, True), (1.2001, False), (0.8, True), (0.7999, False)])
def test_within_at_its_limit(measured_value, passes):
    assert within(measured_value, 1.0, TOLERANCE) is passes


def test_within_catches_a_factor_of_two_in_both_orders():
    assert not within(2.0, 1.0, TOLERANCE)
    assert not within(1.0, 2.0, TOLERANCE)


def test_within_refuses_a_change_of_the_other_sign():
    assert not within(-0.003, 0.003, TOLERANCE)


def test_change_in_both_orders():
    assert change(1.0, 1.01) == pytest.approx(0.01)
    assert change(1.01, 1.0) == pytest.approx(-0.0099, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_change_refuses_bad_ratios(low, high):
    with pytest.raises(ValueError):
        change(low, high)


@pytest.mark.parametrize("before, after, held", [(1.0, 1.001, True), (1.0, 1.0011, False), (1.0011, 1.0, False), (0.0, 1.0, False)])
def test_settled_at_its_limit(before, after, held):
    assert settled(before, after) is held


# netlist writing

def test_cell_uses_kit_devices_only(rows):
    cell, _ = cell_netlist(TEMPLATE.read_text(), rows)
    body = [line for line in cell.splitlines() if line and not line.startswith((".", "*"))]
    assert body and all(line.split()[0].startswith("X") and f" {KIT}" in line for line in body)


def test_resistor_stack_puts_each_well_on_its_source(rows):
    cell, _ = cell_netlist(TEMPLATE.read_text(), rows)
    stack = [line.split() for line in cell.splitlines() if line.startswith("XMRT_")]
    assert len(stack) == rows["MRT"].stack
    for words in stack:
        assert words[4] == words[3], f"{words[0]}: bulk {words[4]} is not its source {words[3]}"


def test_units_of_a_stack_are_separate_chains(rows):
    cell, _ = cell_netlist(TEMPLATE.read_text(), rows)
    names = [line.split()[0] for line in cell.splitlines() if line.startswith("XMTT")]
    row = rows["MTT"]
    assert len(names) == row.units * row.stack
    assert len({name.rsplit("_", 1)[0] for name in names}) == row.units


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMBA nb nb VSS VSS\n", ""), "no line for MBA"),
    (lambda text: text.replace("XMBA nb nb VSS VSS", "XMBA nb nb VSS"), "drain, gate, source and bulk"),
    (lambda text: text.replace("XMBA nb nb VSS VSS", "XMBA nb nb VSS VSS\nXMBA nb nb VSS VSS"), "appears twice"),
    (lambda text: text.replace("XMBA ", "RMBA "), "only kit devices"),
    (lambda text: text.replace(".ends ptat_bias", ""), "close with .ends"),
    (lambda text: text.replace(".subckt ptat_bias VDD VSS gn ns", ".subckt ptat_bias VSS VDD gn ns"), "must open with"),
])
def test_template_errors_fail(rows, edit, message):
    with pytest.raises(NetlistError, match=message):
        cell_netlist(edit(TEMPLATE.read_text()), rows)


def test_simulation_fails_without_ngspice(tmp_path, monkeypatch, rows):
    monkeypatch.setenv("PATH", str(tmp_path))
    cell, nodes = cell_netlist(TEMPLATE.read_text(), rows)
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run(tmp_path, bench_deck(rows, nodes), figures_of_run())
