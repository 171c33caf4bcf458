"""The ring frequency bench: deck conventions, and its control logic on stand-in rings of known frequency and current."""

import math
import re
from pathlib import Path

import pytest

from bench_log import FigureError, figure, simulate, values
from moutra.sizing import bias

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ring_frequency.sp"

RINGS = ("tco_trim2", "tco_trim4", "dco_cm_in", "dco_cm_out")
FREQUENCY = {"tco_trim2": "ft_trim2_khz", "tco_trim4": "ft_trim4_khz", "dco_cm_in": "fl_khz", "dco_cm_out": "fh_khz"}
CURRENT = {"tco_trim2": "tco_idd_na", "tco_trim4": "tco_idd_na", "dco_cm_in": "dco_idd_na", "dco_cm_out": "dco_idd_na"}
# code bits of each ring as the deck ties them: TRIM0..3, or BCM and CM0..3
CODES = {"tco_trim2": (0, 1, 0, 0), "tco_trim4": (0, 0, 1, 0), "dco_cm_in": (1, 0, 1, 1, 0), "dco_cm_out": (0, 0, 1, 1, 0)}
SWEEP = tuple(range(-40, 86, 5))
SIZING_TOLERANCE = 1e-3
LINE_OHMS = 100e6

# stand-in codes, read from the pins as the cells read them
TCO_CODE = "((v(TRIM0) > 0.5) + 2 * (v(TRIM1) > 0.5) + 4 * (v(TRIM2) > 0.5) + 8 * (v(TRIM3) > 0.5))"
DCO_CODE = "((v(BCM) > 0.5) * ((v(CM0) > 0.5) + 2 * (v(CM1) > 0.5) + 4 * (v(CM2) > 0.5) + 8 * (v(CM3) > 0.5)))"
TAU = "max(time - ramp, 0)"


def ring_figures(log: str, ring: str, suffix: str = "") -> dict:
    """Frequency, current and opening cycle of one ring; the current is the ring's own among two under one name."""
    position = 0 if ring in ("tco_trim2", "dco_cm_in") else 1
    currents = values(log, CURRENT[ring] + suffix)
    if len(currents) != 2:
        raise FigureError(f"{CURRENT[ring]}{suffix} is printed {len(currents)} times, not once for each ring")
    return {"frequency": figure(log, FREQUENCY[ring] + suffix), "current": currents[position],
            "open": figure(log, f"{ring}_open_cycle{suffix}")}


def void_reason(log: str, deck: str) -> str:
    """Why the run is void: a failed measure whose name other lines use, or an ngspice error; '' if neither."""
    for name in re.findall(r"^\s*meas\s+\w+\s+(\w+)\b.*\bfailed!\s*$", log, re.M | re.I):
        users = [line for line in deck.splitlines() if re.search(rf"\b{name}\b", line) and not line.lstrip().lower().startswith("meas")]
        if users:
            return f"measure {name} failed and {users[0].strip()!r} uses it"
    for line in log.splitlines():
        if line.startswith("Error") and "measure " not in line:
            return line
    return ""


def sizing_held(deck_a: float, sized_a: float) -> bool:
    return math.isfinite(deck_a) and sized_a > 0 and abs(deck_a / sized_a - 1) <= SIZING_TOLERANCE


def deck_current(text: str, name: str) -> float:
    found = re.findall(rf"^\.param {name}=(\S+)$", text, re.M)
    if len(found) != 1:
        raise FigureError(f".param {name} is set {len(found)} times")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)n", found[0])
    if not match:
        raise FigureError(f".param {name}={found[0]} is not a current in nA")
    return float(match.group(1)) * 1e-9


def deck_param_s(name: str) -> float:
    text = DECK.read_text()
    value, unit = re.search(rf"^\.param {name}=(\d+)(u|n)$", text, re.M).groups()
    return int(value) * {"u": 1e-6, "n": 1e-9}[unit]


# deck conventions

def test_deck_follows_the_conventions():
    text = DECK.read_text()
    assert text.splitlines()[0].startswith("ring_frequency: ")
    assert "set num_threads=1" in text
    assert re.search(r"^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", text, re.M)
    assert re.search(r"^\.include \S+/tco_ring\.spice$", text, re.M)
    assert re.search(r"^\.include \S+/dco_ring\.spice$", text, re.M)
    assert not re.search(r"^\.ic\b|\buic\b|^\.temp\b|^\.param vdd\b", text, re.M | re.I)
    assert not re.search(r"\bm=\d", "\n".join(line for line in text.splitlines() if line.startswith("x")))


def test_each_ring_has_its_own_supply_and_gate_line():
    text = DECK.read_text()
    for ring in RINGS:
        assert re.search(rf"^V{ring} vdd_{ring} 0 dc 0 pwl\(0 0 \{{ramp\}} \{{vdd\}}\)$", text, re.M)
        line = "gn" if ring.startswith("tco") else "ns"
        feed = "it" if ring.startswith("tco") else "is"
        assert re.search(rf"^I{ring} 0 {line}_{ring} \{{{feed}\}}$", text, re.M)
        # the bias's gate-line diode: 4 units of the 2/4 lvt nfet, drain and gate on the line
        assert re.search(rf"^Xline_{ring} {line}_{ring} {line}_{ring} VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=4$", text, re.M)
        pins = " ".join(f"vdd_{ring}" if bit else "VSS" for bit in CODES[ring])
        cell = "tco_ring" if ring.startswith("tco") else "dco_ring"
        assert re.search(rf"^x{ring} vdd_{ring} VSS {line}_{ring} {pins} {ring} {cell}$", text, re.M)
    assert len(re.findall(r"^x\w+ ", text, re.M)) == 4
    assert len(re.findall(r"^I\w+ ", text, re.M)) == 4


def test_codes_are_the_sizing_picks():
    from moutra.sizing import rings

    trims = rings.design()["trim"].values()
    assert (min(trims), max(trims)) == (2, 4)
    assert rings.cm_code() == 6
    for ring, trim in (("tco_trim2", 2), ("tco_trim4", 4)):
        assert sum(bit << index for index, bit in enumerate(CODES[ring])) == trim
    for ring, bcm in (("dco_cm_in", 1), ("dco_cm_out", 0)):
        assert CODES[ring][0] == bcm
        assert sum(bit << index for index, bit in enumerate(CODES[ring][1:])) == rings.cm_code()


def test_windows_are_counted_in_cycles():
    text = DECK.read_text()
    control = text[text.index(".control"):]
    assert re.search(r"^set cycles = 10$", control, re.M)
    assert re.search(r"^set spread_limit = 5e-4$", control, re.M)
    assert re.search(r"^\.tran \{step\} \{stop\} 0 \{step\}$", text, re.M)
    assert not re.search(r"\b(from|to|at)=", control)
    # the stop bound carries its reason above it
    above = text[:text.index(".param stop=")].splitlines()[-1]
    assert above.startswith("* ")


@pytest.mark.xfail(strict=True, reason="the deck sweeps -40 and 85 C only, because the 5 C grid took 16.8 min a "
                                       "corner at ss on one core")
def test_sweep_runs_in_the_same_process():
    text = DECK.read_text()
    listed = re.search(r"^foreach celsius here ((?:-?\d+ ?)+)$", text, re.M).group(1).split()
    assert tuple(int(value) for value in listed) == SWEEP
    assert re.search(r"^\s+option temp = \$celsius$", text, re.M)
    for name in ("ft_trim2_khz", "tco_idd_na", "q"):
        assert name in text


# starve currents against the sizing code

def test_starve_currents_match_the_sizing_code():
    text = DECK.read_text()
    nominal = bias.solve(bias.size(), "tt", 27)
    assert sizing_held(deck_current(text, "it"), nominal.it_total_a)
    assert sizing_held(deck_current(text, "is"), nominal.is_total_a)


@pytest.mark.parametrize("ratio, held", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False), (math.nan, False)])
def test_sizing_check_at_its_limit(ratio, held):
    assert sizing_held(5.1e-9 * ratio, 5.1e-9) is held


@pytest.mark.parametrize("line, message", [
    ("", "set 0 times"), (".param it=5.1n\n.param it=5.2n", "set 2 times"),
    (".param it=5.1", "not a current in nA"), (".param it=5.1x", "not a current in nA"), (".param it=5,1n", "not a current in nA"),
])
def test_deck_current_refuses_bad_lines(line, message):
    with pytest.raises(FigureError, match=message):
        deck_current(line + "\n", "it")


# stand-in rings

def wave(phase: str) -> str:
    """Output rising through VDD/2 at every phase of m + 1/4 cycles, from a phase in cycles."""
    return f"0.5 * v(VDD) * (1 - cos(2 * pi * ({phase})))"


def steady(frequency: str) -> str:
    return f"({frequency}) * {TAU}"


def stand_in(tco_phase: str = steady("100k"), dco_phase: str = steady("100k"), tco_current: str = "10n", dco_current: str = "20n",
             tco_out: str = "", dco_out: str = "", temps=(), temp: int = 27) -> str:
    """The deck with behavioural rings and resistors in place of the gate-line diodes."""
    cells = (
        ".subckt tco_ring VDD VSS gn TRIM0 TRIM1 TRIM2 TRIM3 out\n"
        f"Bout out VSS V={{{tco_out or wave(tco_phase)}}}\n"
        f"Bsupply VDD VSS I={{{tco_current}}}\n"
        ".ends tco_ring\n"
        ".subckt dco_ring VDD VSS ns BCM CM0 CM1 CM2 CM3 out\n"
        f"Bout out VSS V={{{dco_out or wave(dco_phase)}}}\n"
        f"Bsupply VDD VSS I={{{dco_current}}}\n"
        ".ends dco_ring"
    )
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib "):
            lines += [".param vdd=1.0", f".temp {temp}"]
        elif line.startswith(".include ") and line.endswith("tco_ring.spice"):
            lines.append(cells)
        elif line.startswith(".include "):
            continue
        elif line.startswith("Xline_"):
            name, net = line.split()[:2]
            lines.append(f"R{name[1:]} {net} VSS {LINE_OHMS:g}")
        elif line.startswith("foreach celsius here "):
            lines.append(" ".join(["foreach celsius here", *map(str, temps)]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder: Path, **stand_ins) -> tuple:
    deck = stand_in(**stand_ins)
    return simulate(deck, folder), deck


def geometric(spread: float, frequency: float = 100e3) -> str:
    """Periods growing by one ratio a cycle, so that any 10 of them spread by exactly the given fraction."""
    ratio = (1 + spread) ** (1 / 9)
    return f"ln(1 + {TAU} * {(ratio - 1) * frequency}) / {math.log(ratio)}"


CHIRP = 1.001


def switch_s(cycle: int, frequency: float = 100e3) -> float:
    """Time after the ramp at which the chirp of settling() has run its cycles."""
    return (CHIRP ** cycle - 1) / ((CHIRP - 1) * frequency)


def settling(cycle: int, frequency: float = 100e3) -> str:
    """Periods growing 0.1 % a cycle up to whole cycle number cycle, then steady at frequency."""
    switch = switch_s(cycle, frequency)
    chirp = f"ln(1 + {TAU} * {(CHIRP - 1) * frequency}) / {math.log(CHIRP)}"
    return f"({TAU} < {switch} ? {chirp} : {cycle} + {frequency} * ({TAU} - {switch}))"


def stopping(cycle: int, frequency: float = 100e3) -> str:
    """Steady, and still from whole cycle number cycle on, with out low."""
    return f"min({frequency} * {TAU}, {cycle})"


def test_stand_in_replaces_every_kit_part():
    deck = stand_in()
    assert "sky130_fd_pr__" not in deck and ".lib " not in deck and "Rline_tco_trim2" in deck


# frequency

def test_frequency_is_read_back(tmp_path):
    # f = 100 kHz / (1 + 0.1 code) in the TCO and 100 kHz / (1 + 0.05 code) in the DCO,
    # so TRIM 2 and 4 run at 83.333 and 71.429 kHz, CM 6 in and out at 76.923 and 100 kHz
    log, deck = run(tmp_path, tco_phase=steady(f"100k / (1 + 0.1 * {TCO_CODE})"), dco_phase=steady(f"100k / (1 + 0.05 * {DCO_CODE})"))
    assert not void_reason(log, deck)
    hand = {"tco_trim2": 83.33333, "tco_trim4": 71.42857, "dco_cm_in": 76.92308, "dco_cm_out": 100.0}
    for ring, khz in hand.items():
        found = ring_figures(log, ring)
        assert found["frequency"] == pytest.approx(khz, rel=1e-5)
        assert found["open"] == 1


def test_q_is_f_low_over_f_high(tmp_path):
    log, _ = run(tmp_path, dco_phase=steady(f"100k / (1 + 0.05 * {DCO_CODE})"))
    assert figure(log, "q") == pytest.approx(1 / 1.3, rel=1e-5)


def test_each_ring_runs_on_its_own_gate_line(tmp_path):
    # the stand-in runs at 100 kHz per 0.5 V on its line, which reads I_t or I_s through 100 Mohm
    log, deck = run(tmp_path, tco_phase=steady("100k * v(gn) / 0.5"), dco_phase=steady("100k * v(ns) / 0.5"))
    text = DECK.read_text()
    for ring in RINGS:
        line_a = deck_current(text, "it" if ring.startswith("tco") else "is")
        assert ring_figures(log, ring)["frequency"] == pytest.approx(100 * line_a * LINE_OHMS / 0.5, rel=1e-5)


def test_crossing_on_a_sharp_knee(tmp_path):
    # Out sits at 0.3 V and turns up on a parabola 110 ns before it crosses 0.5 V,
    # so that the four samples around a crossing lie on one quadratic. A straight line
    # between two samples would scatter these periods by 4e-3 at 1.07 MHz.
    frequency, vertex = 1.07e6, 110e-9
    curve = 0.2 / vertex ** 2
    phase = f"{frequency} * {TAU}"
    offset = f"(({phase}) - floor({phase}) - 0.25) / {frequency}"
    shifted = f"(({offset}) + {vertex})"
    rising = f"({offset} >= {-vertex} ? min(0.5 + {curve} * ({shifted} * {shifted} - {vertex ** 2}), 1.2) : 0.3)"
    out = f"(({phase}) - floor({phase}) < 0.5 ? {rising} : 0)"
    log, _ = run(tmp_path, tco_out=out)
    for ring in ("tco_trim2", "tco_trim4"):
        found = ring_figures(log, ring)
        assert found["frequency"] == pytest.approx(1070.0, rel=1e-5)
        assert found["open"] == 1


# settling test

@pytest.mark.parametrize("ring", RINGS)
def test_drift_just_inside_the_limit_opens_the_window(tmp_path, ring):
    kind = "tco_phase" if ring.startswith("tco") else "dco_phase"
    log, _ = run(tmp_path, **{kind: geometric(0.00049)})
    assert ring_figures(log, ring)["open"] == 1


@pytest.mark.parametrize("ring", RINGS)
def test_drift_just_past_the_limit_keeps_the_window_shut(tmp_path, ring):
    kind = "tco_phase" if ring.startswith("tco") else "dco_phase"
    log, deck = run(tmp_path, **{kind: geometric(0.00051)})
    assert f"not taken as the periods of {ring} never held within 0.05 % over 10 cycles" in log
    with pytest.raises(FigureError):
        figure(log, FREQUENCY[ring])
    with pytest.raises(FigureError):
        figure(log, f"{ring}_open_cycle")
    assert "missing_crossing" in void_reason(log, deck)


@pytest.mark.parametrize("cycle", [3, 30])
def test_window_opens_at_the_first_steady_cycle(tmp_path, cycle):
    # Crossing m lies at cycle m - 3/4, so the period from crossing cycle + 1 on
    # is the first steady one. At cycle 30 the window closes after the first
    # check at 250 us, so the run resumes.
    log, deck = run(tmp_path, tco_phase=settling(cycle))
    assert not void_reason(log, deck)
    for ring in ("tco_trim2", "tco_trim4"):
        found = ring_figures(log, ring)
        assert found["open"] == cycle + 1
        assert found["frequency"] == pytest.approx(100.0, rel=1e-5)


def test_window_at_the_end_of_the_run(tmp_path):
    # The last crossing of a window opening at cycle + 1 lies 10.25 periods after
    # the chirp, and it must come before the stop bound. The latest such cycle is
    # taken, and the next one is not.
    stop, ramp = deck_param_s("stop"), deck_param_s("ramp")
    ends = {cycle: ramp + switch_s(cycle) + 10.25 / 100e3 for cycle in range(1, 100)}
    latest = max(cycle for cycle, end in ends.items() if end < stop)
    assert ends[latest] < stop - 1e-6 and ends[latest + 1] > stop + 1e-6
    log, _ = run(tmp_path, tco_phase=settling(latest))
    assert ring_figures(log, "tco_trim2")["open"] == latest + 1
    log, _ = run(tmp_path, tco_phase=settling(latest + 1))
    assert "not taken as the periods of tco_trim2 never held" in log
    with pytest.raises(FigureError):
        figure(log, "ft_trim2_khz")


# rings that do not run

def test_ring_that_never_oscillates_voids_the_run(tmp_path):
    log, deck = run(tmp_path, dco_phase="0")
    assert "fl_khz, dco_idd_na and dco_cm_in_open_cycle: not taken as dco_cm_in made only 0 rising crossings" in log
    for name in ("fl_khz", "fh_khz", "q", "dco_cm_in_open_cycle"):
        with pytest.raises(FigureError):
            figure(log, name)
    assert values(log, "dco_idd_na") == []
    assert "missing_crossing" in void_reason(log, deck)
    assert figure(log, "ft_trim2_khz") == pytest.approx(100.0, rel=1e-5)


def test_ring_that_stops_after_its_window_voids_the_run(tmp_path):
    # still from cycle 19, about 200 us, before the first check at 250 us
    log, deck = run(tmp_path, tco_phase=stopping(19))
    assert re.search(r"tco_trim2_open_cycle: not taken as tco_trim2 stopped \S+ periods before the end of the run", log)
    with pytest.raises(FigureError):
        figure(log, "ft_trim2_khz")
    assert "missing_crossing" in void_reason(log, deck)


def test_ring_that_stops_before_ten_periods_gives_no_figure(tmp_path):
    log, deck = run(tmp_path, tco_phase=stopping(6))
    assert "not taken as tco_trim2 made only 6 rising crossings" in log
    assert "missing_crossing" in void_reason(log, deck)


def test_ring_missing_in_the_sweep_alone_leaves_the_run(tmp_path):
    log, deck = run(tmp_path, tco_phase=f"(temper < -30 ? 0 : {steady('100k')})", temps=(-40, 27))
    assert not void_reason(log, deck)
    assert "ft_trim2_khz_m40, tco_idd_na_m40 and tco_trim2_open_cycle_m40: not taken" in log
    assert values(log, "tco_idd_na_m40") == []
    assert figure(log, "ft_trim2_khz_p27") == pytest.approx(100.0, rel=1e-5)
    assert figure(log, "ft_trim2_khz") == pytest.approx(100.0, rel=1e-5)
    assert figure(log, "fh_khz_m40") == pytest.approx(100.0, rel=1e-5)


# supply current

def test_supply_current_of_each_ring_from_its_own_source(tmp_path):
    # 10 nA + 1 nA a TRIM code and 20 nA + 1 nA a CM unit: 12, 14, 26 and 20 nA
    log, deck = run(tmp_path, tco_current=f"10n + 1n * {TCO_CODE}", dco_current=f"20n + 1n * {DCO_CODE}")
    assert not void_reason(log, deck)
    assert values(log, "tco_idd_na") == pytest.approx([12.0, 14.0], rel=1e-6)
    assert values(log, "dco_idd_na") == pytest.approx([26.0, 20.0], rel=1e-6)


def test_supply_current_is_the_mean_over_whole_cycles(tmp_path):
    # half again as much on one half of each cycle, so half a cycle too many or too few moves the mean by 1.5 %
    pulse = f"(1 + 0.5 * sin(2 * pi * {steady('100k')}))"
    log, _ = run(tmp_path, tco_current=f"13n * {pulse}", dco_current=f"(v(BCM) > 0.5 ? 23n : 19n) * {pulse}")
    assert values(log, "tco_idd_na") == pytest.approx([13.0, 13.0], rel=1e-4)
    assert values(log, "dco_idd_na") == pytest.approx([23.0, 19.0], rel=1e-4)


# sweep

def test_sweep_prints_every_temperature(tmp_path):
    # 100 kHz rising 0.2 % a degree from 27 C
    log, deck = run(tmp_path, tco_phase=steady("100k * (1 + 0.002 * (temper - 27))"), temps=SWEEP)
    assert not void_reason(log, deck)
    assert figure(log, "ft_trim2_khz") == pytest.approx(100.0, rel=1e-5)
    for celsius in SWEEP:
        suffix = f"_m{-celsius}" if celsius < 0 else f"_p{celsius}"
        expected = 100 * (1 + 0.002 * (celsius - 27))
        assert figure(log, f"ft_trim2_khz{suffix}") == pytest.approx(expected, rel=1e-5)
        assert figure(log, f"ft_trim4_khz{suffix}") == pytest.approx(expected, rel=1e-5)
        assert figure(log, f"q{suffix}") == pytest.approx(1.0, rel=1e-5)
        assert len(values(log, f"dco_idd_na{suffix}")) == 2


# helpers

@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("fh_khz = 95.1\nfh_khz = 95.2\n", "printed 2 times"),
    ("fh_khz = 9x5\n", "not a number"),
    ("fh_khz = nan\n", "not finite"),
    ("fh_khz: not taken as dco_cm_out made only 0 rising crossings\n", "printed 0 times"),
    ("fh_khz_m40 = 95.1\n", "printed 0 times"),
])
def test_figure_reader_refuses_bad_logs(log, message):
    with pytest.raises(FigureError, match=message):
        figure(log, "fh_khz")


def test_ring_reader_needs_both_currents():
    log = "ft_trim2_khz = 82.0\ntco_idd_na = 17.2\ntco_trim2_open_cycle = 11\n"
    with pytest.raises(FigureError, match="printed 1 times"):
        ring_figures(log, "tco_trim2")
    found = ring_figures(log + "tco_idd_na = 16.9\n", "tco_trim2")
    assert found == {"frequency": 82.0, "current": 17.2, "open": 11}


def test_void_reason_needs_a_user_of_the_failed_measure():
    deck = "meas tran edge when v(a)=0.5 rise=9\nlet period = edge\n"
    log = " meas tran edge when v(a)=0.5 rise=9 failed!\n"
    assert "edge" in void_reason(log, deck)
    assert void_reason(log, "meas tran edge when v(a)=0.5 rise=9\n") == ""
    assert void_reason("Error: argument out of range for divide\n", "") == "Error: argument out of range for divide"
    assert void_reason("fh_khz = 95.1\n", deck) == ""
