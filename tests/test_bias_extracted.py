"""The extracted PTAT bias cell against its sizing at tt, 27 C."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from moutra import spice
from moutra.sizing import bias
from moutra.spice import END_MARK, SimulationError, within

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/temp_sensor.toml"
LAYOUT = ROOT / "build" / "gds" / f"{bias.CELL}.gds"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
KIT = "sky130_fd_pr__"
PORTS = ("VDD", "VSS", "gn", "ns")

CORNER = "tt"
TEMP_C = 27.0
SLOPE_TEMPS = (22.0, 27.0, 32.0)
SIZING_SLOPE_TEMPS = (25.0, 30.0)
VDD = 1.0
READ_DRAIN_V = 0.5

# VDD ramp and the window it must settle in
RAMP_S = 1e-3
GAP_S = 1e-3
STOP_S = 40e-3
STEP_S = 10e-6

TOLERANCE = 0.20
SETTLE_TOLERANCE = 0.05

EXTRACT_TIMEOUT_S = 120
SIMULATION_TIMEOUT_S = 120
SETTLED = "settled.inc"
SWEEP_CIRCUIT = "sweep.cir"


# arithmetic

def fitted_log_slope(points) -> float:
    """Least-squares d ln(value) / dT through (temp_c, value) points."""
    points = list(points)
    temps = [temp for temp, _ in points]
    if len(set(temps)) < 2 or not all(value > 0 and math.isfinite(value) for _, value in points):
        raise ValueError(f"no log slope through {points}")
    logs = [math.log(value) for _, value in points]
    mean_temp = sum(temps) / len(temps)
    mean_log = sum(logs) / len(logs)
    spread = sum((temp - mean_temp) ** 2 for temp in temps)
    return sum((temp - mean_temp) * (log - mean_log) for temp, log in zip(temps, logs)) / spread


def label(temp_c: float) -> str:
    return f"t{temp_c:g}"


def settled_state(found: dict) -> None:
    """The operating points count only when they start from the state the ramp settled on."""
    if not within(found["it_end"], found["it_before"], SETTLE_TOLERANCE):
        raise SimulationError(f"the ramp has not settled by {STOP_S * 1e3:g} ms: "
                              f"I_t {found['it_end']:.4g} A against {found['it_before']:.4g} A {GAP_S * 1e3:g} ms earlier")
    for temp in SLOPE_TEMPS:
        name = f"it_{label(temp)}"
        if not within(found[name], found["it_end"], TOLERANCE):
            raise SimulationError(f"the {temp:g} C operating point left the settled state: "
                                  f"I_t {found[name]:.4g} A against {found['it_end']:.4g} A")


# extracted netlist

def extract(folder: Path) -> Path:
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT} is missing; build it with make layouts before this test")
    command = ["signoff", "extract", "-j", "1", CONFIG, bias.CELL, "--out", str(folder / "signoff"), "--to", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    netlist = folder / f"{bias.CELL}.spice"
    assert result.returncode == 0 and netlist.is_file(), \
        f"signoff extract exited with {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}"
    return netlist


def inner_nodes(netlist: str) -> list:
    """Every node of the cell's devices apart from its ports, in order of appearance."""
    nodes = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if words[1:] != [bias.CELL, *PORTS]:
                raise SimulationError(f"the netlist must open with .subckt {bias.CELL} {' '.join(PORTS)}, not {line!r}")
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("X"):
            for node in words[1:]:
                if node.startswith(KIT):
                    break
                if node not in PORTS and node not in nodes:
                    nodes.append(node)
    if not nodes:
        raise SimulationError(f"no {bias.CELL} devices in the netlist")
    return nodes


# bench

def readout_unit():
    return next(row for row in bias.rows() if row.device == "M2")


def read_probe(name: str) -> str:
    return f"@m.{name}.m{KIT}{readout_unit().model}[id]"


def probe_net(node: str) -> str:
    return node if node in PORTS else f"xbias.{node}"


def figure_names() -> list:
    return ["it_end", "it_before"] + [f"{what}_{label(temp)}" for temp in SLOPE_TEMPS for what in ("it", "is")]


def circuit(title: str) -> list:
    unit = readout_unit()
    # a DC value of zero, because ngspice starts the transient from the DC value
    return [
        title,
        f".lib {LIBRARY} {CORNER}",
        f".include {bias.CELL}.spice",
        f"Vdd vdd 0 dc 0 pwl(0 0 {RAMP_S:g} {VDD:g})",
        f"Xbias vdd 0 gn ns {bias.CELL}",
        f"Xread_t dt gn 0 0 {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
        f"Vread_t dt 0 {READ_DRAIN_V:g}",
        f"Xread_s ds ns 0 0 {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
        f"Vread_s ds 0 {READ_DRAIN_V:g}",
    ]


def sweep_circuit() -> str:
    return "\n".join(circuit(f"extracted {bias.CELL} from its settled state") + [f".include {SETTLED}", ".end", ""])


def bench_deck(nodes: list) -> str:
    saved = f"{read_probe('xread_t')} {read_probe('xread_s')}"
    lines = circuit(f"extracted {bias.CELL} against its sizing at {CORNER}") + [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        # Gear integration, because the trapezoidal rule rings on nanoamp source currents.
        "option method=gear",
        f"option temp={TEMP_C:g}",
        f"save all {saved}",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        f"let it = {read_probe('xread_t')}",
        f"meas tran it_end find it at={STOP_S:g}",
        f"meas tran it_before find it at={STOP_S - GAP_S:g}",
        "let last = length(time) - 1",
    ]

    # A .nodeset in the ramp's own deck changes its start-up, so the settled
    # state goes to a file that a second circuit includes.
    for index, node in enumerate(("gn", "ns", *nodes)):
        lines += [f"let end{index} = v({probe_net(node)})[last]",
                  f"echo .nodeset v({probe_net(node)})=$&end{index} {'>' if index == 0 else '>>'} {SETTLED}"]
    lines += [f"source {SWEEP_CIRCUIT}", f"alter vdd dc = {VDD:g}", f"save all {saved}"]

    for temp in SLOPE_TEMPS:
        lines += [
            f"option temp={temp:g}",
            "op",
            f"let it_{label(temp)} = {read_probe('xread_t')}",
            f"let is_{label(temp)} = {read_probe('xread_s')}",
            f"print it_{label(temp)}",
            f"print is_{label(temp)}",
        ]
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder: Path, netlist: str) -> dict:
    files = {f"{bias.CELL}.spice": netlist, SWEEP_CIRCUIT: sweep_circuit()}
    return spice.run(folder, bench_deck(inner_nodes(netlist)), figure_names(), files=files,
                     label=f"ngspice on the extracted {bias.CELL}", timeout_s=SIMULATION_TIMEOUT_S)


# fixtures

@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict:
    netlist = extract(tmp_path_factory.mktemp("extract"))
    return simulate(tmp_path_factory.mktemp("ngspice"), netlist.read_text())


def sized_slope() -> float:
    """d ln(I_t/I_s)/dT of the sizing at 27 C, between the same two sweep points as test_bias_crosscheck."""
    points = {point.temp_c: point for point in bias.sweep(CORNER)}
    return fitted_log_slope((temp, points[temp].ratio) for temp in SIZING_SLOPE_TEMPS)


def measured_slope(found: dict) -> float:
    return fitted_log_slope((temp, found[f"it_{label(temp)}"] / found[f"is_{label(temp)}"]) for temp in SLOPE_TEMPS)


# extracted cell against the sizing

SLOPE_MISS = ("d ln(I_t/I_s)/dT at 27 C is -0.0183 %/C on the extracted cell (I_t/I_s 0.48430 at 22 C, 0.48456 at "
              "27 C, 0.48342 at 32 C) against +0.133 %/C from the sizing. The netlist of test_bias_crosscheck gives "
              "-0.0197 %/C")


def test_bias_current(measured):
    settled_state(measured)
    expected = bias.solve(bias.size(), CORNER, TEMP_C).bias_a
    current = measured[f"it_{label(TEMP_C)}"]
    assert within(current, expected, TOLERANCE), f"I_B {current:.4g} A against {expected:.4g} A"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SLOPE_MISS)
def test_ratio_slope(measured):
    settled_state(measured)
    slope, expected = measured_slope(measured), sized_slope()
    assert within(slope, expected, TOLERANCE), f"slope {100 * slope:.4f} %/C against {100 * expected:.4f} %/C"


# slope arithmetic

def test_slope_through_three_points():
    points = [(temp, 0.5 * math.exp(0.0013 * (temp - 27))) for temp in SLOPE_TEMPS]
    assert fitted_log_slope(points) == pytest.approx(0.0013)
    assert fitted_log_slope(reversed(points)) == pytest.approx(0.0013)
    assert fitted_log_slope((temp, 1 / value) for temp, value in points) == pytest.approx(-0.0013)


def test_slope_of_three_points_off_a_line_is_the_outer_chord():
    points = [(22.0, 0.50), (27.0, 0.53), (32.0, 0.51)]
    assert fitted_log_slope(points) == pytest.approx(math.log(0.51 / 0.50) / 10)


def test_slope_of_two_points_is_their_chord():
    assert fitted_log_slope([(25.0, 0.5), (30.0, 0.51)]) == pytest.approx(math.log(1.02) / 5)


@pytest.mark.parametrize("points", [
    [(27.0, 0.5), (27.0, 0.6), (27.0, 0.7)], [(27.0, 0.5)], [],
    [(22.0, 0.5), (27.0, 0.0), (32.0, 0.5)], [(22.0, 0.5), (27.0, -0.5), (32.0, 0.5)],
    [(22.0, 0.5), (27.0, math.nan), (32.0, 0.5)], [(22.0, 0.5), (27.0, math.inf), (32.0, 0.5)],
])
def test_slope_refuses_bad_points(points):
    with pytest.raises(ValueError):
        fitted_log_slope(points)


def test_sized_slope_is_the_crosscheck_figure():
    assert 100 * sized_slope() == pytest.approx(0.133, abs=0.001)


# the 20 % comparison at its limit

@pytest.mark.parametrize("factor, passes", [
    (1.19, True), (1.21, False), (0.81, True), (0.79, False), (-1.0, False), (math.nan, False),
])
def test_comparison_at_its_limit(factor, passes):
    assert within(factor * 1.49e-9, 1.49e-9, TOLERANCE) is passes
    assert within(factor * 0.00133, 0.00133, TOLERANCE) is passes
    assert within(-factor * 0.00133, -0.00133, TOLERANCE) is passes


# settled state

def settled_found(**changes) -> dict:
    found = {"it_end": 1.0, "it_before": 1.0}
    found.update({f"it_{label(temp)}": 1.0 for temp in SLOPE_TEMPS})
    found.update(changes)
    return found


@pytest.mark.parametrize("changes", [{"it_before": 1.04}, {"it_before": 0.96}, {"it_t22": 1.19}, {"it_t32": 0.81}])
def test_settled_state_takes_a_near_point(changes):
    settled_state(settled_found(**changes))


@pytest.mark.parametrize("changes, message", [
    ({"it_before": 1.06}, "has not settled"), ({"it_before": 0.96 ** 2}, "has not settled"),
    ({"it_t22": 1.21}, "22 C operating point left"), ({"it_t32": 0.79}, "32 C operating point left"),
    ({"it_t27": 4.3e-4}, "27 C operating point left"),
])
def test_settled_state_refuses_another_state(changes, message):
    with pytest.raises(SimulationError, match=message):
        settled_state(settled_found(**changes))


# logs and inputs that must fail

def full_log() -> str:
    return "\n".join(f"{name} = 1e-09" for name in figure_names()) + f"\n{END_MARK}\n"


def test_full_log_reads():
    assert spice.read_figures(full_log(), figure_names())["is_t32"] == 1e-9


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace(END_MARK, ""), "stops before"),
    (lambda log: log.replace("is_t32 = 1e-09\n", ""), "has no is_t32"),
    (lambda log: log.replace("it_t27 = 1e-09", "it_t27 = 1.6e-0g"), "cannot read"),
    (lambda log: log.replace("it_t27 = 1e-09", "it_t27 = nan"), "not a finite"),
    (lambda log: log.replace("it_end = 1e-09", "it_end = 1e-09\nit_end = 1e-09"), "appears twice"),
    (lambda log: "", "stops before"),
])
def test_garbled_log_fails(edit, message):
    with pytest.raises(SimulationError, match=message):
        spice.read_figures(edit(full_log()), figure_names())


def test_simulation_fails_without_ngspice(tmp_path, monkeypatch):
    netlist = f".subckt {bias.CELL} VDD VSS gn ns\nX0 gn pg VSS VSS {KIT}nfet_01v8_lvt w=2 l=4\n.ends\n"
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(tmp_path, netlist)


def test_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LAYOUT", tmp_path / f"{bias.CELL}.gds")
    with pytest.raises(pytest.fail.Exception, match="missing; build it with make layouts"):
        extract(tmp_path)


def test_failed_extraction_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho 'no layout for ptat_bias' >&2\nexit 2\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    with pytest.raises(AssertionError, match="exited with 2"):
        extract(tmp_path)


# extracted netlist reader

def test_inner_nodes_of_an_extracted_cell():
    netlist = "\n".join([
        f"* {bias.CELL}, extracted by Magic",
        f".subckt {bias.CELL} VDD VSS gn ns",
        f"X0 su pg VDD VDD {KIT}pfet_01v8_lvt ad=1.16 w=4 l=4",
        f"X1 net14 gc net15 VDD {KIT}pfet_01v8_lvt w=0.42 l=20",
        f"X2 su VSS {KIT}cap_mim_m3_1 l=5 w=5",
        f"X3 ns ns VSS VSS {KIT}nfet_01v8_lvt w=2 l=4",
        "Cw0 VDD gc 2.4e-13",
        f".ends {bias.CELL}",
    ])
    assert inner_nodes(netlist) == ["su", "pg", "net14", "gc", "net15"]


@pytest.mark.parametrize("netlist, message", [
    (f".subckt {bias.CELL} VDD VSS gn\nX0 a b VSS VSS {KIT}nfet_01v8_lvt\n.ends\n", "must open with"),
    (f".subckt {bias.CELL} VDD VSS gn ns\nCw0 VDD gn 1e-15\n.ends\n", "no ptat_bias devices"),
    ("", "no ptat_bias devices"),
])
def test_unreadable_netlist_fails(netlist, message):
    with pytest.raises(SimulationError, match=message):
        inner_nodes(netlist)
