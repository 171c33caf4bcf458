"""The ptat_bias benches: deck conventions, and their arithmetic on a stand-in cell with known currents."""

import math
import re
from pathlib import Path

import pytest

from bench_log import FigureError, figure, simulate

ROOT = Path(__file__).resolve().parents[1]
DECKS = {
    "supply": ROOT / "benches" / "ptat_bias_supply.sp",
    "ratio": ROOT / "benches" / "ptat_bias_ratio.sp",
    "startup": ROOT / "benches" / "ptat_bias_startup.sp",
}
FIGURES = {"supply": ("idd_na",), "ratio": ("least_slope_pct", "supply_change_pct"), "startup": ("settle_error_pct",)}
SETTLE_FIGURES = ("it_na", "is_na", "window_open_tau")
INNER_NETS = (
    "nb", "bp", "vcp", "bg", "br", "bc", "bpd", "bpa", "bpg", "ks",
    "bt", "ot", "et", "fvt", "fbt", "tlt",
    "bs", "os", "es", "fvs", "fbs", "tls",
)


def run_length(bench: str) -> tuple[int, int]:
    """Samples after the ramp end, and the window length, both in tau."""
    text = DECKS[bench].read_text()
    samples = int(re.search(r"^\.param stop=\{ramp \+ (\d+) \* tau\}$", text, re.M).group(1))
    window = int(re.search(r"^let window = (\d+)$", text, re.M).group(1))
    return samples, window


def settle_block(bench: str) -> str:
    text = DECKS[bench].read_text()
    start = text.index("* Settling test.")
    return text[start:text.index("\nend\n", start)]


# deck conventions

@pytest.mark.parametrize("bench", DECKS)
def test_deck_follows_the_conventions(bench):
    text = DECKS[bench].read_text()
    lines = text.splitlines()
    assert lines[0].startswith(f"ptat_bias_{bench}: ")
    assert "set num_threads=1" in text
    assert re.search(r"^option method=gear$", text, re.M)
    assert re.search(r"^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", text, re.M)
    assert re.search(r"^\.include \S+/ptat_bias\.spice$", text, re.M)
    assert re.search(r"^Vdd VDD 0 dc 0 pwl\(0 0 \{ramp\} \{vdd\}\)$", text, re.M)
    assert re.search(r"^xdut VDD VSS gn ns ptat_bias$", text, re.M)
    assert not re.search(r"^\.ic\b|\buic\b", text, re.M | re.I)
    for name in FIGURES[bench] + SETTLE_FIGURES:
        assert len(re.findall(rf"^\s*print {name}$", text, re.M)) == 1


@pytest.mark.parametrize("bench", DECKS)
def test_windows_are_counted_in_tau(bench):
    text = DECKS[bench].read_text()
    # tau is set once, with its reason above it
    assert len(re.findall(r"^\.param tau=", text, re.M)) == 1
    above = text[:text.index(".param tau=")].splitlines()[-1]
    assert above.startswith("* ")
    assert re.search(r"^\.param ramp=\{tau\}$", text, re.M)
    assert re.search(r"^\.param stop=\{ramp \+ \d+ \* tau\}$", text, re.M)
    assert re.search(r"^\.tran \{tau / 50\} \{stop\} 0 \{tau / 50\}$", text, re.M)
    control = text[text.index(".control"):]
    assert not re.search(r"\b(from|to|at)=[\d.]", control)


def test_every_bench_opens_its_window_alike():
    assert settle_block("supply") == settle_block("ratio") == settle_block("startup")
    assert len({run_length(bench) for bench in DECKS}) == 1


@pytest.mark.parametrize("bench", ["ratio", "startup"])
def test_ops_are_seeded_on_every_labelled_node(bench):
    text = DECKS[bench].read_text()
    seeded = set(re.findall(r"v\(xdut\.(\w+)\)=", text))
    assert seeded == set(INNER_NETS)
    assert re.search(r"v\(gn\)=", text) and re.search(r"v\(ns\)=", text)


def test_run_is_short():
    text = DECKS["supply"].read_text()
    tau = float(re.search(r"^\.param tau=([\d.]+)m$", text, re.M).group(1)) * 1e-3
    samples, window = run_length("supply")
    assert 10e-3 <= (1 + samples) * tau <= 20e-3
    assert samples > window


# stand-in cell

def stand_in(bench: str, cell_current: str = "0", read_t: str = "1n", read_s: str = "1n", temp: int = 27) -> str:
    """The deck with a cell of ideal parts, and ideal sinks in place of the readout devices."""
    nets = "\n".join(f"R{net} {net} VSS 1meg" for net in INNER_NETS)
    cell = f".subckt ptat_bias VDD VSS gn ns\nBcell VDD VSS I={{{cell_current}}}\nRgn gn VSS 1meg\nRns ns VSS 1meg\n{nets}\n.ends ptat_bias"
    lines = []
    for line in DECKS[bench].read_text().splitlines():
        if line.startswith(".lib "):
            lines += [".param vdd=1.0", f".temp {temp}"]
        elif line.startswith(".include "):
            lines.append(cell)
        elif line.startswith("Xread_t "):
            lines.append(f"Bread_t dt VSS I={{{read_t}}}")
        elif line.startswith("Xread_s "):
            lines.append(f"Bread_s ds VSS I={{{read_s}}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def drifting(rate: float) -> str:
    """1 nA changing by the fraction rate over each tau after the ramp end."""
    return f"1n * exp({math.log1p(rate)} * (time - ramp) / tau)"


def settling_at(sample: int) -> str:
    """1 nA moving by 1 % over each tau up to the given sample, and constant from there on."""
    return f"1n * (1 + 0.01 * min(max(time - ramp, 0), {sample} * tau) / tau)"


def test_stand_in_replaces_every_kit_part():
    for bench in DECKS:
        deck = stand_in(bench)
        assert "sky130_fd_pr__" not in deck and ".lib " not in deck and "Bread_t" in deck


# settling test

@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("line", ["t", "s"])
def test_drift_just_below_the_limit_opens_the_window(tmp_path, bench, line):
    current = {"read_t": "1n", "read_s": "1n", f"read_{line}": drifting(0.0009)}
    log = simulate(stand_in(bench, cell_current="20n", **current), tmp_path)
    assert figure(log, "window_open_tau") == 0
    for name in FIGURES[bench]:
        figure(log, name)


@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("line", ["t", "s"])
def test_drift_just_above_the_limit_keeps_the_window_shut(tmp_path, bench, line):
    current = {"read_t": "1n", "read_s": "1n", f"read_{line}": drifting(0.0011)}
    log = simulate(stand_in(bench, cell_current="20n", **current), tmp_path)
    assert "not taken as the gate-line currents still moved by 0.1 %" in log
    assert figure(log, f"i{line}_na") > 1.0
    for name in FIGURES[bench] + ("window_open_tau",):
        with pytest.raises(FigureError):
            figure(log, name)


@pytest.mark.parametrize("sample", [0, 1, 3])
def test_window_opens_at_the_first_settled_sample(tmp_path, sample):
    log = simulate(stand_in("supply", cell_current="20n", read_s=settling_at(sample)), tmp_path)
    assert figure(log, "window_open_tau") == sample
    assert figure(log, "is_na") == pytest.approx(1 + 0.01 * sample, rel=1e-6)


def test_window_waits_for_the_last_move(tmp_path):
    # still over tau 1 to 2, then 1 % a tau again up to tau 4
    read_t = "1n * (1 + 0.01 * (min(max(time - ramp, 0), tau) + max(min(time - ramp, 4 * tau) - 2 * tau, 0)) / tau)"
    log = simulate(stand_in("supply", cell_current="20n", read_t=read_t), tmp_path)
    assert figure(log, "window_open_tau") == 4


@pytest.mark.parametrize("bench", DECKS)
def test_window_opening_too_late_prints_no_figure(tmp_path, bench):
    samples, window = run_length(bench)
    log = simulate(stand_in(bench, cell_current="20n", read_t=settling_at(samples - window + 1)), tmp_path)
    assert "too late for a window of" in log
    for name in FIGURES[bench] + ("window_open_tau",):
        with pytest.raises(FigureError):
            figure(log, name)


def test_window_opening_at_the_latest_sample_is_taken(tmp_path):
    samples, window = run_length("supply")
    log = simulate(stand_in("supply", cell_current="20n", read_t=settling_at(samples - window)), tmp_path)
    assert figure(log, "window_open_tau") == samples - window
    assert figure(log, "idd_na") == pytest.approx(20, rel=1e-4)


# supply

@pytest.mark.parametrize("current_na", [44.9, 45.1, 3.0])
def test_supply_current_is_read_in_na(tmp_path, current_na):
    log = simulate(stand_in("supply", cell_current=f"{current_na}n"), tmp_path)
    assert figure(log, "idd_na") == pytest.approx(current_na, rel=1e-4)
    assert figure(log, "it_na") == pytest.approx(1.0, rel=1e-6)
    assert figure(log, "is_na") == pytest.approx(1.0, rel=1e-6)


def test_supply_current_is_the_mean_over_the_window(tmp_path):
    # the window runs from tau 2 to tau 5, where a current rising 1 nA a tau has its mean at tau 3.5
    _, window = run_length("supply")
    cell_current = "20n + 1n * max(time - ramp, 0) / tau"
    log = simulate(stand_in("supply", cell_current=cell_current, read_t=settling_at(2)), tmp_path)
    assert figure(log, "window_open_tau") == 2
    assert figure(log, "idd_na") == pytest.approx(20 + 2 + window / 2, rel=1e-3)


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


@pytest.mark.parametrize("change_pct", [0.29, 0.31, -0.31, 0.0123])
def test_supply_change_from_0v9_to_1v2(tmp_path, change_pct):
    # I_t grows linearly with the supply, so the change from 0.9 to 1.2 V is 0.3 V times the coefficient
    read_t = f"1n * (1 + {change_pct / 100 / 0.3} * (v(VDD) - 0.9))"
    log = simulate(stand_in("ratio", read_t=read_t), tmp_path)
    assert figure(log, "supply_change_pct") == pytest.approx(abs(change_pct), rel=1e-4)


@pytest.mark.parametrize("read_s, name", [
    ("(temper > 62 ? 0 : 1n)", "least_slope_pct"), ("(temper < -32 ? 0 : 1n)", "least_slope_pct"),
    ("(temper > 29 && temper < 31 ? 0 : 1n)", "least_slope_pct"),
    ("(v(VDD) > 1.1 ? 0 : 1n)", "supply_change_pct"), ("(v(VDD) < 0.95 ? 0 : 1n)", "supply_change_pct"),
])
def test_ratio_with_a_point_without_current_prints_no_figure(tmp_path, read_s, name):
    log = simulate(stand_in("ratio", read_s=read_s), tmp_path)
    assert figure(log, "window_open_tau") == 0
    assert f"{name}: not taken as only" in log
    with pytest.raises(FigureError):
        figure(log, name)
    other = ({"least_slope_pct", "supply_change_pct"} - {name}).pop()
    figure(log, other)


# The expression fails only in ops that hold the temperature, because the
# transient op that ngspice falls back on would pass a supply ramp through.
@pytest.mark.parametrize("read_s, name", [
    ("(temper > 62 ? sqrt(-1) : 1n)", "least_slope_pct"), ("(temper > 26 && temper < 28 ? sqrt(-1) : 1n)", "supply_change_pct"),
])
def test_ratio_with_a_failed_op_prints_no_figure(tmp_path, read_s, name):
    log = simulate(stand_in("ratio", read_s=read_s, temp=0), tmp_path)
    assert "op simulation(s) aborted" in log
    assert figure(log, "window_open_tau") == 0
    assert f"{name}: not taken as only" in log
    with pytest.raises(FigureError):
        figure(log, name)
    other = ({"least_slope_pct", "supply_change_pct"} - {name}).pop()
    figure(log, other)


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


def test_startup_op_without_a_current_prints_no_figure(tmp_path):
    # time is 0 in the operating point, so the op alone reads no current
    log = simulate(stand_in("startup", read_t="(time > 0 ? 1n : 0)"), tmp_path)
    assert figure(log, "window_open_tau") == 0
    assert "settle_error_pct: not taken as the seeded op failed or reads no current" in log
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
    ("idd_na: not taken as the gate-line currents still moved\n", "printed 0 times"),
    ("idd_na = 1.8148\x00\x1b[0m2e+01\n", "not a number"),
])
def test_figure_reader_refuses_bad_logs(log, message):
    with pytest.raises(FigureError, match=message):
        figure(log, "idd_na")


def test_figure_reader_reads_ngspice_print():
    assert figure("least_slope_pct = -7.22217e-01\n", "least_slope_pct") == pytest.approx(-0.722217)
