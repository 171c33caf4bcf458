"""Level-shifter sizing against ngspice: static current by operating point, flip margin by a short transient."""

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from moutra import spice
from moutra.sizing import level_shifter
from moutra.spice import END_MARK, SimulationError, read_figures, within
from moutra.templates import KIT, TemplateError as NetlistError, fill

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tests" / "cases" / "level_shifter_cell.sp"

PORTS = ("VDDL", "VDDH", "VSS", "IN", "OUT")

CORNER = "ff"
TEMP_C = 85.0
LOW_V = 1.0
TOLERANCE = 0.30
TIMEOUT_S = 120

# flip run: one pulse of IN at the hard corner, judged before each edge
FLIP_CORNER = level_shifter.FLIP_CORNER
FLIP_TEMP_C = level_shifter.FLIP_TEMP_C
FLIP_LOW_V = level_shifter.FLIP_LOW_V
RISE_S = 1e-6
FALL_S = 2e-6
EDGE_S = 10e-9
JUDGE_S = 0.9e-6
STOP_S = 3e-6
STEP_S = 2e-9
LONG_PULLDOWN = (0.42, 20.0)
# ngspice puts gmin across every junction, which at the default 1e-12 S would add picoamps per node
GMIN_S = 1e-15



# netlist

def cell_netlist(template: str, rows: dict, name: str = level_shifter.CELL) -> str:
    text, _ = fill(template, rows, level_shifter.CELL, PORTS)
    return text.replace(f".subckt {level_shifter.CELL} ", f".subckt {name} ", 1).replace(f".ends {level_shifter.CELL}", f".ends {name}")


def library() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return str(path)


def figure_names() -> list:
    return [f"{what}_{state}" for state in level_shifter.STATES for what in ("high_side", "low_side", "out")]


def bench_deck(corner: str = CORNER, temp_c: float = TEMP_C, low_v: float = LOW_V) -> str:
    lines = [
        f"level_shifter static current at {corner}, {temp_c:g} C, VDDL {low_v:g} V",
        f".lib {library()} {corner}",
        ".include cell.spice",
        f"Vddl vddl 0 {low_v:g}",
        f"Vddh vddh 0 {level_shifter.HIGH_V:g}",
        f"Vin in 0 {low_v:g}",
        f"Xshift vddl vddh 0 in out {level_shifter.CELL}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"option temp={temp_c:g} gmin={GMIN_S:g}",
    ]
    for state, input_v in (("high", low_v), ("low", 0.0)):
        lines += [
            f"alter vin dc = {input_v:g}",
            "op",
            f"let high_side_{state} = -i(vddh)",
            f"let low_side_{state} = -i(vddl)",
            f"let out_{state} = v(out)",
            f"print high_side_{state} low_side_{state} out_{state}",
        ]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def flip_names() -> list:
    return [f"{which}_{when}" for which in ("sized", "long") for when in ("high", "low")]


def flip_deck() -> str:
    """Both cells side by side, the second with long pull-downs, driven by one pulse of IN."""
    low_v = FLIP_LOW_V
    pulse = (f"pwl(0 0 {RISE_S:g} 0 {RISE_S + EDGE_S:g} {low_v:g} {FALL_S:g} {low_v:g} "
             f"{FALL_S + EDGE_S:g} 0)")
    lines = [
        f"level_shifter flip at {FLIP_CORNER}, {FLIP_TEMP_C:g} C, VDDL {low_v:g} V",
        f".lib {library()} {FLIP_CORNER}",
        ".include cell.spice",
        ".include long.spice",
        f"Vddl vddl 0 {low_v:g}",
        f"Vddh vddh 0 {level_shifter.HIGH_V:g}",
        f"Vin in 0 {pulse}",
        f"Xsized vddl vddh 0 in out_sized {level_shifter.CELL}",
        f"Xlong vddl vddh 0 in out_long {level_shifter.CELL}_long",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"option temp={FLIP_TEMP_C:g}",
        f"tran {STEP_S:g} {STOP_S:g}",
    ]
    for which in ("sized", "long"):
        lines += [f"meas tran {which}_high find v(out_{which}) at={RISE_S + JUDGE_S:g}",
                  f"meas tran {which}_low find v(out_{which}) at={FALL_S + JUDGE_S:g}"]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder: Path, deck: str, files: dict, names: list) -> dict:
    return spice.run(folder, deck, names, files, timeout_s=TIMEOUT_S)


def simulate(folder: Path, cell: str) -> dict:
    return run_ngspice(folder, bench_deck(), {"cell.spice": cell}, figure_names())


def simulate_flip(folder: Path, rows: dict) -> dict:
    long_rows = dict(rows)
    for name in ("MN1", "MN2"):
        long_rows[name] = replace(rows[name], w=LONG_PULLDOWN[0], l=LONG_PULLDOWN[1])
    files = {"cell.spice": cell_netlist(TEMPLATE.read_text(), rows),
             "long.spice": cell_netlist(TEMPLATE.read_text(), long_rows, f"{level_shifter.CELL}_long")}
    return run_ngspice(folder, flip_deck(), files, flip_names())


def state_totals(found: dict) -> dict:
    return {state: found[f"high_side_{state}"] + found[f"low_side_{state}"] for state in level_shifter.STATES}


# fixtures

@pytest.fixture(scope="module")
def rows() -> dict:
    return level_shifter.by_device()


@pytest.fixture(scope="module")
def run(rows, tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("ngspice_level_shifter")
    return simulate(folder, cell_netlist(TEMPLATE.read_text(), rows))


@pytest.fixture(scope="module")
def measured(run) -> dict:
    return state_totals(run)


@pytest.fixture(scope="module")
def flip_run(rows, tmp_path_factory) -> dict:
    return simulate_flip(tmp_path_factory.mktemp("ngspice_level_shifter_flip"), rows)


@pytest.fixture(scope="module")
def sized() -> dict:
    lines = {line["low_v"]: line for line in level_shifter.static(corner=CORNER, temp_c=TEMP_C)}
    return lines[LOW_V]["totals"]


# against ngspice

@pytest.mark.parametrize("state", level_shifter.STATES)
def test_static_current_per_state(measured, sized, state):
    assert within(measured[state], sized[state], TOLERANCE), \
        f"IN {state}: {measured[state] * 1e9:.4g} nA in ngspice against {sized[state] * 1e9:.4g} nA from the sizing"


def test_output_follows_input(run):
    assert run["out_high"] > 0.95 * level_shifter.HIGH_V and run["out_low"] < 0.05 * level_shifter.HIGH_V


def test_worse_state_agrees(measured, sized):
    assert level_shifter.worse_state(measured) == level_shifter.worse_state(sized)


def test_sized_latch_switches_at_the_hard_corner(rows, flip_run):
    margin = level_shifter.flip(list(rows.values()))["worse"]["margin"]
    assert level_shifter.margin_held(margin)
    high_v = level_shifter.HIGH_V
    assert flip_run["sized_high"] > 0.9 * high_v and flip_run["sized_low"] < 0.1 * high_v, flip_run


def test_long_pull_down_fails_in_both(rows, flip_run):
    # the hand criterion puts 0.42/20 pull-downs below a margin of one, and ngspice must not switch either
    found = dict(rows)
    found["MN1"] = replace(rows["MN1"], w=LONG_PULLDOWN[0], l=LONG_PULLDOWN[1])
    assert level_shifter.arm_margin(found, "x")["margin"] < 1
    assert flip_run["long_high"] < 0.5 * level_shifter.HIGH_V, flip_run


# helpers

@pytest.mark.parametrize("value, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (math.nan, False)])
def test_within_at_its_limit(value, passes):
    assert within(value, 1.0, TOLERANCE) is passes


def test_within_refuses_a_zero_reference():
    assert not within(0.0, 0.0, TOLERANCE)


GOOD_LOG = f"""
high_side_high = 2.5e-10
low_side_high = 5.6e-10
high_side_low = 2.5e-10
low_side_low = 9.8e-12
out_high = 1.8
out_low = 1.2e-9
{END_MARK}
"""


def test_reader_takes_a_good_log():
    found = read_figures(GOOD_LOG, figure_names())
    assert state_totals(found) == {"high": pytest.approx(8.1e-10), "low": pytest.approx(2.598e-10)}


def test_simulation_fails_without_ngspice(tmp_path, monkeypatch, rows):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(tmp_path, cell_netlist(TEMPLATE.read_text(), rows))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="is missing"):
        bench_deck()


def test_cell_uses_kit_devices_only(rows):
    body = cell_netlist(TEMPLATE.read_text(), rows).splitlines()[2:-1]
    assert len(body) == len(rows) and all(line.startswith("X") and f" {KIT}" in line for line in body)


def test_series_pfet_sits_below_the_pull_up(rows):
    lines = {line.split()[0]: line.split() for line in cell_netlist(TEMPLATE.read_text(), rows).splitlines()[2:-1]}
    assert lines["XMP1"][1:5] == ["a1", "OUT", "VDDH", "VDDH"]
    assert lines["XMS1"][1:5] == ["x", "IN", "a1", "VDDH"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMS2 OUT inb a2 VDDH\n", ""), "no line for MS2"),
    (lambda text: text.replace("XMS2 OUT inb a2 VDDH", "XMS2 OUT inb a2 VDDH\nXMNOKIT a b c d"), "MNOKIT: no level_shifter row"),
    (lambda text: text.replace("XMS2 OUT inb a2 VDDH", "XMS2 OUT inb a2 VDDH\nXMS2 OUT inb a2 VDDH"), "MS2: appears twice"),
    (lambda text: text.replace("XMS2 OUT inb a2 VDDH", "XMS2 OUT inb a2 VDDH\nRLOAD OUT VSS 1e9"), "only kit devices"),
    (lambda text: text.replace("XMS2 OUT inb a2 VDDH", "XMS2 OUT inb a2"), "drain, gate, source and bulk"),
    (lambda text: text.replace(" OUT\n", "\n", 1), "must open with"),
    (lambda text: text.replace(".ends level_shifter", ""), "must close with"),
])
def test_template_errors_fail(rows, edit, message):
    with pytest.raises(NetlistError, match=message):
        cell_netlist(edit(TEMPLATE.read_text()), rows)
