"""The ring relation against a transient of the DCO schematic, and one resolution point by hand."""

import math
from pathlib import Path

import pytest

import netlist_compare
from moutra import spice
from moutra.schematics import rings as ring_schematics
from moutra.sizing import bias, rings
from moutra.spice import END_MARK, SimulationError, read_figures, within
from moutra.templates import KIT, TemplateError as NetlistError, fill

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "dco_ring.sch"
TEMPLATE = ROOT / "tests" / "cases" / "dco_ring.spice"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
PORTS = ring_schematics.DCO_PORTS

TEMP_C = 27.0
FREQUENCY_TOLERANCE = 0.20
SETTLE_CYCLES = 5
COUNT_CYCLES = 10
POINTS_PER_CYCLE = 150
RUN_SPARE = 1.5
TIMEOUT_S = 300
FIGURES = ("f_high", "f_low")



# netlist

def cell_netlist(template: str, rows: dict) -> str:
    text, _ = fill(template, rows, rings.DCO, PORTS)
    return text


def bench_deck(rows: dict, reference_a: float, cm: int, expected: dict) -> str:
    unit = rows["MNR"]
    lines = [
        f"dco_ring against the ring relation at tt, {TEMP_C:g} C",
        f".lib {LIBRARY} tt",
        ".include cell.spice",
        f".temp {TEMP_C:g}",
        f"Vdd VDD 0 {rings.VDD:g}",
        f"Iref VDD ns {reference_a:.6g}",
        f"Xref ns ns 0 0 {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
    ]
    codes = " ".join(f"cm{bit}" for bit in range(rings.BITS))
    lines += [f"Vcm{bit} cm{bit} 0 {rings.VDD if (cm >> bit) & 1 else 0:g}" for bit in range(rings.BITS)]
    lines += [
        "Vbcm bcm 0 0",
        f"Xdco VDD 0 ns bcm {codes} out {rings.DCO}",
        ".ic v(xdco.n1)=1 v(xdco.n2)=0",
        ".control",
        "set num_threads=1",
    ]
    for name in FIGURES:
        if name == "f_low":
            lines.append(f"alter vbcm dc = {rings.VDD:g}")
        period = 1 / expected[name]
        stop = RUN_SPARE * (SETTLE_CYCLES + COUNT_CYCLES + 1) * period
        lines += [
            f"tran {period / POINTS_PER_CYCLE:.4g} {stop:.4g} 0 {period / POINTS_PER_CYCLE:.4g}",
            f"meas tran early when v(xdco.n1)={rings.VDD / 2:g} rise={SETTLE_CYCLES}",
            f"meas tran late when v(xdco.n1)={rings.VDD / 2:g} rise={SETTLE_CYCLES + COUNT_CYCLES}",
            f"let {name} = {COUNT_CYCLES} / (late - early)",
            f"print {name}",
        ]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def positive(found: dict) -> dict:
    for name, value in found.items():
        if not value > 0:
            raise SimulationError(f"{name}: {value!r} is not a positive frequency")
    return found


def simulate(folder: Path, cell: str, deck: str) -> dict:
    return positive(spice.run(folder, deck, FIGURES, {"cell.spice": cell}, timeout_s=TIMEOUT_S))


# fixtures

@pytest.fixture(scope="module")
def rows() -> dict:
    return {row.device: row for row in rings.rows() if row.cell == rings.DCO}


@pytest.fixture(scope="module")
def expected() -> dict:
    here = bias.attempt("tt", TEMP_C)
    assert not isinstance(here, str), here
    current = rings.DCO_UNITS * here.is_a
    return {"reference_a": here.is_a,
            "f_high": rings.frequency(current, rings.ring_capacitance(0)),
            "f_low": rings.frequency(current, rings.ring_capacitance(rings.cm_code()))}


@pytest.fixture(scope="module")
def measured(rows, expected, tmp_path_factory) -> dict:
    cell = netlist_compare.xschem_netlist(SCHEMATIC, list(rows.values()), tmp_path_factory.mktemp("xschem"))
    deck = bench_deck(rows, expected["reference_a"], rings.cm_code(), expected)
    return simulate(tmp_path_factory.mktemp("dco_ring"), cell, deck)


# against ngspice

@pytest.mark.parametrize("name", FIGURES)
def test_frequency_against_the_transient(measured, expected, name):
    assert within(measured[name], expected[name], FREQUENCY_TOLERANCE), \
        f"{name}: {measured[name]:.4g} Hz in ngspice against {expected[name]:.4g} Hz"


def test_q_against_the_transient(measured, expected):
    found, sized = measured["f_low"] / measured["f_high"], expected["f_low"] / expected["f_high"]
    assert abs(found - sized) <= rings.Q_TOLERANCE, f"q {found:.4f} in ngspice against {sized:.4f}"


# one resolution point by hand

def test_resolution_point_by_hand():
    # ss at 30 C, in lock, with TRIM 2 and CM 6 as the design picks them
    assert rings.design()["trim"]["ss"] == 2 and rings.cm_code() == 6
    oxide_p = 3.9 * 8.8541878e-18 / 4.23e-3
    oxide_n = 3.9 * 8.8541878e-18 / 4.148e-3
    unit = 2e-15 * 2.15 * 2.15
    gates = 3 * (oxide_p * 0.42 * 4 + oxide_n * 0.42 * 1) + 2 * (oxide_p * 0.42 * 2 + oxide_n * 0.42 * 0.5)
    c_high = gates + 6 * unit
    c_trim, c_low = c_high + 2 * unit, c_high + 6 * unit
    k = 1.921

    currents = {p.temp_c: (p.it_a, p.is_a) for p in bias.sweep("ss")}
    density = {}
    for temp in (25.0, 30.0, 35.0):
        it, is_ = currents[temp]
        f_t, f_h, f_l = 3 * 6 * it / (k * c_trim), 3 * 6 * is_ / (k * c_high), 3 * 6 * is_ / (k * c_low)
        density[temp] = ((1 / f_t - 1 / f_h) / (1 / f_l - 1 / f_h), f_t)
    slope = (density[35.0][0] - density[25.0][0]) / 10
    count = density[30.0][1] * 0.01
    by_hand = 1 / (count * abs(slope))

    sized = rings.resolutions(rings.design()["sweeps"]["ss"])[30.0]
    assert 500 < count < 1300
    assert by_hand == pytest.approx(sized, rel=1e-3)


# helpers at their limits

@pytest.mark.parametrize("value, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False), (math.nan, False)])
def test_within_at_its_limit(value, passes):
    assert within(value, 1.0, FREQUENCY_TOLERANCE) is passes


GOOD_LOG = f"""
f_high = 1.093000e+05
f_low              =  8.506000e+04
{END_MARK}
"""


def test_reader_takes_both_figures():
    assert positive(read_figures(GOOD_LOG, FIGURES)) == {"f_high": 1.093e5, "f_low": 8.506e4}


@pytest.mark.parametrize("text", ["-8.5e+04", "0"])
def test_reader_refuses_a_frequency_that_is_not_positive(text):
    with pytest.raises(SimulationError, match="not a positive"):
        positive(read_figures(GOOD_LOG.replace("8.506000e+04", text), FIGURES))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XCL3 n3 VSS\n", ""), "no line for CL3$"),
    (lambda text: text.replace("XMSP1 sp n2 tp VDD\n", ""), "no line for MSP1$"),
    (lambda text: text.replace("XCL3 n3 VSS", "XCL3 n3 VSS\nXNOKIT a b"), "NOKIT: no dco_ring row"),
    (lambda text: text.replace("XCL3 n3 VSS", "XCL3 n3 VSS\nXCL3 n3 VSS"), "CL3: appears twice"),
    (lambda text: text.replace("XCL3 n3 VSS", "XCL3 n3 VSS\nCLOAD n3 VSS 5f"), "only kit devices"),
    (lambda text: text.replace("XMNR vbp ns VSS VSS", "XMNR vbp ns VSS"), "takes drain, gate, source and bulk"),
    (lambda text: text.replace(" CM3 out\n", " CM3\n", 1), "must open with"),
    (lambda text: text.replace(".ends dco_ring", ""), "must close with"),
])
def test_template_errors_fail(rows, edit, message):
    with pytest.raises(NetlistError, match=message):
        cell_netlist(edit(TEMPLATE.read_text()), rows)


def test_template_places_every_row(rows):
    cell = cell_netlist(TEMPLATE.read_text(), rows)
    placed = {line.split()[0][1:].split("_")[0] for line in cell.splitlines()[2:-1]}
    assert placed == set(rows)
    assert all(f" {KIT}" in line for line in cell.splitlines()[2:-1])


def test_simulation_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(tmp_path, "", "set num_threads=1")
