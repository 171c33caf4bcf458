"""The ptat_bias benches: deck conventions, and their arithmetic on a stand-in cell with known currents."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = {
    "supply": ROOT / "benches" / "ptat_bias_supply.sp",
    "ratio": ROOT / "benches" / "ptat_bias_ratio.sp",
    "startup": ROOT / "benches" / "ptat_bias_startup.sp",
}
FIGURES = {"supply": ("idd_na",), "ratio": ("least_slope_pct", "supply_change_pct"), "startup": ("settle_error_pct",)}
INNER_NETS = ("pg", "gc", "vcn", "vcp", "x", "su", "y", "t1", "og", "o1", "tail")
TIMEOUT_S = 120


class FigureError(ValueError):
    pass


def figure(log: str, name: str) -> float:
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{name}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}: {found[0]!r} is not finite")
    return value


# deck conventions

@pytest.mark.parametrize("bench", DECKS)
def test_deck_follows_the_conventions(bench):
    text = DECKS[bench].read_text()
    lines = text.splitlines()
    assert lines[0].startswith(f"ptat_bias_{bench}: ")
    assert "set num_threads=1" in text
    assert re.search(r"^Vdd VDD 0 dc 0 pwl\(0 0 \{ramp\} \{vdd\}\)$", text, re.M)
    assert re.search(r"^xdut VDD VSS gn ns ptat_bias$", text, re.M)
    assert not re.search(r"^\.ic\b|\buic\b", text, re.M | re.I)
    for name in FIGURES[bench]:
        assert re.search(rf"^\s*print {name}$", text, re.M)


@pytest.mark.parametrize("bench", DECKS)
def test_windows_are_counted_in_tau(bench):
    text = DECKS[bench].read_text()
    assert re.search(r"^\.param settle=\{ramp \+ 100 \* tau\}$", text, re.M)
    assert re.search(r"^\.tran \{tau / 50\} \{settle\} 0 \{tau / 50\}$", text, re.M)


# stand-in cell

def stand_in(bench: str, cell_current: str = "0", read_t: str = "1n", read_s: str = "1n") -> str:
    """The deck with a cell of ideal parts, and ideal sinks in place of the readout devices."""
    nets = "\n".join(f"R{net} {net} VSS 1meg" for net in INNER_NETS)
    cell = f".subckt ptat_bias VDD VSS gn ns\nBcell VDD VSS I={{{cell_current}}}\nRgn gn VSS 1meg\nRns ns VSS 1meg\n{nets}\n.ends ptat_bias"
    lines = []
    for line in DECKS[bench].read_text().splitlines():
        if line.startswith(".lib "):
            lines += [".param vdd=1.0", ".temp 27"]
        elif line.startswith(".include "):
            lines.append(cell)
        elif line.startswith("Xread_t "):
            lines.append(f"Bread_t dt VSS I={{{read_t}}}")
        elif line.startswith("Xread_s "):
            lines.append(f"Bread_s ds VSS I={{{read_s}}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(deck: str, folder: Path) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.stdout + result.stderr


def test_stand_in_replaces_every_kit_part():
    for bench in DECKS:
        deck = stand_in(bench)
        assert "sky130_fd_pr__" not in deck and ".lib " not in deck and "Bread_t" in deck


# supply

@pytest.mark.parametrize("current_na", [44.9, 45.1, 3.0])
def test_supply_current_is_read_in_na(tmp_path, current_na):
    log = simulate(stand_in("supply", cell_current=f"{current_na}n"), tmp_path)
    assert figure(log, "idd_na") == pytest.approx(current_na, rel=1e-4)


# ratio

@pytest.mark.parametrize("slope_pct", [0.149, 0.151, -0.3])
def test_least_slope_of_an_exponential_ratio(tmp_path, slope_pct):
    read_t = f"1n * exp({slope_pct / 100} * (temper - 27))"
    log = simulate(stand_in("ratio", read_t=read_t), tmp_path)
    assert figure(log, "least_slope_pct") == pytest.approx(slope_pct, rel=1e-3)
    assert figure(log, "supply_change_pct") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("cold_pct, hot_pct", [(0.10, 0.20), (0.20, 0.10)])
def test_least_slope_is_picked_in_both_orders(tmp_path, cold_pct, hot_pct):
    read_t = f"1n * exp((temper < 27 ? {cold_pct / 100} : {hot_pct / 100}) * (temper - 27))"
    log = simulate(stand_in("ratio", read_t=read_t), tmp_path)
    assert figure(log, "least_slope_pct") == pytest.approx(0.10, rel=1e-3)


@pytest.mark.parametrize("change_pct", [0.29, 0.31, -0.31])
def test_supply_change_from_0v9_to_1v2(tmp_path, change_pct):
    # I_t grows linearly with the supply, so the change from 0.9 to 1.2 V is 0.3 V times the coefficient
    read_t = f"1n * (1 + {change_pct / 100 / 0.3} * (v(VDD) - 0.9))"
    log = simulate(stand_in("ratio", read_t=read_t), tmp_path)
    assert figure(log, "supply_change_pct") == pytest.approx(abs(change_pct), rel=1e-3)


@pytest.mark.parametrize("read_s, name", [
    ("0", "least_slope_pct"), ("0", "supply_change_pct"),
    ("(temper > 62 ? 0 : 1n)", "least_slope_pct"), ("(temper < -32 ? 0 : 1n)", "least_slope_pct"),
    ("(v(VDD) > 1.1 ? 0 : 1n)", "supply_change_pct"), ("(v(VDD) < 0.95 ? 0 : 1n)", "supply_change_pct"),
])
def test_ratio_with_a_missing_point_prints_no_figure(tmp_path, read_s, name):
    log = simulate(stand_in("ratio", read_s=read_s), tmp_path)
    with pytest.raises(FigureError):
        figure(log, name)


# start-up

@pytest.mark.parametrize("step", [0.049, 0.051, -0.049, -0.051])
def test_settle_error_against_the_operating_point(tmp_path, step):
    # time is 0 in the operating point, so the ramp alone sees the step
    read_t = f"1n * (time > 0 ? {1 + step} : 1)"
    log = simulate(stand_in("startup", read_t=read_t), tmp_path)
    assert figure(log, "settle_error_pct") == pytest.approx(100 * abs(step), rel=1e-3)


def test_startup_without_a_current_prints_no_figure(tmp_path):
    log = simulate(stand_in("startup", read_t="0"), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "settle_error_pct")


# figure reader

@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("idd_na = 23.1\nidd_na = 23.2\n", "printed 2 times"),
    ("idd_na = 2x3\n", "not a number"),
    ("idd_na = nan\n", "not finite"),
    ("idd_na = inf\n", "not finite"),
    ("idd_mean = 2.3e-08\n", "printed 0 times"),
])
def test_figure_reader_refuses_bad_logs(log, message):
    with pytest.raises(FigureError, match=message):
        figure(log, "idd_na")


def test_figure_reader_reads_ngspice_print():
    assert figure("least_slope_pct = -7.22217e-01\n", "least_slope_pct") == pytest.approx(-0.722217)
