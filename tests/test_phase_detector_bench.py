"""The phase detector bench: deck conventions, and its capture checks on stand-in flip-flops with known faults."""

import re
from pathlib import Path

import pytest

from bench_log import FigureError, figure, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "phase_detector.sp"
FIGURES = (
    "captures", "aperture_captures", "aperture_ns", "valid_bo", "valid_bcm",
    "wrong_value", "wrong_level", "wrong_change", "wrong_captures",
)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def count(log: str, name: str) -> int:
    value = figure(log, name)
    assert value == round(value), f"{name} = {value} is not a whole number"
    return round(value)


# deck parameters and the walk they make

def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def parameters(text: str) -> dict:
    """Every .param of the deck, expressions worked out in order."""
    values = {}
    for name, value in re.findall(r"^\.param (\w+)=(.+?)\s*$", text, re.M):
        if value.startswith("{"):
            values[name] = eval(value.strip("{}"), {"abs": abs, "__builtins__": {}}, dict(values))
        else:
            values[name] = number(value)
    return values


class Walk:
    """Clock and D edges of the deck's sources, at their mid-rail crossings."""

    def __init__(self, text: str):
        p = parameters(text)
        self.period, self.aperture, self.step = p["period"], p["aperture"], p["step"]
        stop = p["stop"]
        self.rises = [p["start"] + p["edge"] / 2 + k * p["period"] for k in range(int(stop / p["period"]) + 1)]
        self.rises = [t for t in self.rises if t < stop]
        self.falls = [t + p["period"] / 2 for t in self.rises]
        first_d = p["start"] + p["step"] / 2 + p["edge"] / 2
        self.d_edges = [first_d + j * p["hold_d"] for j in range(int(stop / p["hold_d"]) + 1)]
        self.d_edges = [t for t in self.d_edges if t < stop]
        # captures: a clock edge whose stretch starts after the ramp, and that has a next one
        self.edges = [k for k, t in enumerate(self.rises) if t - self.aperture > p["ramp"]][:-1]

    def d(self, time: float) -> int:
        return sum(1 for t in self.d_edges if t < time) % 2

    def exempt(self, k: int) -> bool:
        return any(abs(t - self.rises[k]) < self.aperture for t in self.d_edges)

    def offsets(self, sense: int) -> list:
        """Offsets of the D edges of one sense (1 rising) from the nearest clock edge."""
        found = []
        for j, t in enumerate(self.d_edges):
            if (j + 1) % 2 == sense:
                nearest = min(self.rises, key=lambda r: abs(t - r))
                found.append(t - nearest)
        return found


def wrong_of(walk: Walk, changes, read) -> dict:
    """The deck's rules applied to a flip-flop given by its BO change times and its BO value at a time."""
    found = {"wrong_value": 0, "wrong_change": 0, "wrong_captures": 0}
    for k in walk.edges:
        opens, turns, closes = (walk.rises[k] - walk.aperture, walk.falls[k] - walk.aperture,
                                walk.rises[k + 1] - walk.aperture)
        early = sum(1 for t in changes if opens <= t < turns)
        late = sum(1 for t in changes if turns <= t < closes)
        bad_value = not walk.exempt(k) and read(closes) != walk.d(walk.rises[k])
        bad_change = early > 1 or late > 0
        found["wrong_value"] += bad_value
        found["wrong_change"] += bad_change
        found["wrong_captures"] += bad_value or bad_change
    return found


def flip_flop(walk: Walk, samples: list, delay: float):
    """BO change times and value of a flip-flop that starts low, takes D at the sample times and shows it after delay."""
    state, changes, held = 0, [], []
    for t in samples:
        value = walk.d(t)
        if value != state:
            changes.append(t + delay)
            state = value
        held.append((t + delay, value))

    def read(time):
        value = 0
        for t, v in held:
            if t < time:
                value = v
        return value

    return changes, read


# deck conventions

def test_deck_follows_the_conventions():
    text = DECK.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("phase_detector: ")
    assert "set num_threads=1" in text
    assert re.search(r"^option method=gear$", text, re.M)
    assert re.search(r"^\.lib \$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", text, re.M)
    assert re.search(r"^\.include \.\./build/netlist/phase_detector\.spice$", text, re.M)
    assert re.search(r"^Vdd VDD 0 dc 0 pwl\(0 0 \{ramp\} \{vdd\}\)$", text, re.M)
    assert re.search(r"^xdut VDD VSS D CK BCM BO CLK phase_detector$", text, re.M)
    assert re.search(r"^\.param max_step=20n$", text, re.M)
    assert re.search(r"^\.tran \{max_step\} \{stop\} 0 \{max_step\}$", text, re.M)
    assert not re.search(r"^\.ic\b|\buic\b", text, re.M | re.I)
    for name in FIGURES:
        assert len(re.findall(rf"^\s*print {name}$", text, re.M)) == 1


@pytest.mark.parametrize("name, reason", [("edge", "schmitt_edges.py"), ("aperture", "threshold"), ("max_step", "ff, -40 C")])
def test_edge_and_aperture_carry_their_reason(name, reason):
    text = DECK.read_text()
    assert len(re.findall(rf"^\.param {name}=", text, re.M)) == 1
    above = text[:text.index(f".param {name}=")].rstrip("\n").split("\n\n")[-1]
    assert all(line.startswith("* ") for line in above.splitlines())
    assert reason in above


def test_inputs_are_slow_and_start_after_the_ramp():
    p = parameters(DECK.read_text())
    assert 1e-6 <= p["edge"] <= p["period"] / 2
    assert 80e3 <= 1 / p["period"] <= 120e3
    assert p["start"] > p["ramp"] > 0
    # the aperture must leave a falling-edge or transparent capture well outside it
    assert p["aperture"] == pytest.approx(p["edge"] / 2)
    assert p["aperture"] < p["period"] / 4


def test_walk_visits_every_phase_at_a_fine_step():
    walk = Walk(DECK.read_text())
    assert walk.step <= walk.period / 100
    every = sorted(o % walk.period for sense in (0, 1) for o in walk.offsets(sense))
    gaps = [b - a for a, b in zip(every, every[1:])] + [every[0] + walk.period - every[-1]]
    assert max(gaps) <= walk.step * 1.001
    for sense in (0, 1):
        phases = sorted(o % walk.period for o in walk.offsets(sense))
        gaps = [b - a for a, b in zip(phases, phases[1:])] + [phases[0] + walk.period - phases[-1]]
        assert max(gaps) <= 2 * walk.step * 1.001
    # no D edge within a hundredth of a step of a stretch boundary
    for t in walk.d_edges:
        for r in walk.rises:
            for boundary in (r - walk.aperture, r + walk.aperture, r + walk.period / 2 - walk.aperture):
                assert abs(t - boundary) > walk.step / 100


# stand-in flip-flops

def sigmoid(x: str, width: str = "1m") -> str:
    return f"(0.5 + 0.5 * tanh(({x}) / {width}))"


HALF = "v(VDD) / 2"


def latch(node: str, source: str, clock: str, open_high: bool, lag: str = "0") -> list:
    """A node that follows source while clock is high (or low), with its opening lag volts past mid-rail."""
    opens = f"v({clock}) - {HALF} - {lag}" if open_high else f"{HALF} - {lag} - v({clock})"
    return [f"B{node} VSS {node} I={{(v({source}) - v({node})) * 1m * {sigmoid(opens, '0.1m')}}}", f"C{node} {node} VSS 1p"]


def cell(kind: str = "ideal", bo: str = "v(q)", bcm: str = "v(q)", clock_delay: str = "", extra: tuple = (),
         ports: str = "VDD VSS D CK BCM BO CLK") -> str:
    """A behavioural phase detector. D is squared up at mid-rail, the latches hand over 10 mV apart so that
    they never conduct together, and q is the slave's level squared up again."""
    lines = [f".subckt phase_detector {ports}", f"Bdd dd VSS V={{v(VDD) * {sigmoid(f'v(D) - {HALF}')}}}"]
    clock = "CK"
    if clock_delay:
        lines += [f"Tclock CK VSS ckd VSS Z0=1k TD={clock_delay}", "Rclock ckd VSS 1k"]
        clock = "ckd"
    if kind == "ideal":
        lines += latch("m", "dd", clock, open_high=False) + latch("s", "m", clock, open_high=True, lag="10m")
    elif kind == "falling":
        lines += latch("m", "dd", clock, open_high=True) + latch("s", "m", clock, open_high=False, lag="10m")
    elif kind == "transparent":
        lines += latch("s", "dd", clock, open_high=True, lag="10m")
    else:
        raise ValueError(kind)
    lines.append(f"Bq q VSS V={{v(VDD) * {sigmoid(f'v(s) - {HALF}')}}}")
    lines += list(extra)
    if bo:
        lines.append(f"Bbo BO VSS V={{{bo}}}")
    if bcm:
        lines.append(f"Bbcm BCM VSS V={{{bcm}}}")
    lines.append(f"Bclk CLK VSS V={{v(VDD) * {sigmoid(f'v(CK) - {HALF}')}}}")
    lines.append(".ends phase_detector")
    return "\n".join(lines)


def delayed(node: str, source: str, delay: str) -> tuple:
    """An ideal delay line from source to node, matched at its far end."""
    return (f"T{node} {source} VSS {node} VSS Z0=1k TD={delay}", f"R{node} {node} VSS 1k")


# The stand-ins have no regenerative node for a long step to pass over, so
# they run at 50 ns steps, which took the ideal one from 11 s to 7 s.
COARSE_STEP = ".param max_step=50n"


def stand_in(cell_text: str, changes: dict | None = None, temp: int = 27) -> str:
    """The deck with the behavioural cell, and any deck line replaced by the line given for its first word."""
    changes = {".param max_step": COARSE_STEP, **(changes or {})}
    lines = []
    for line in DECK.read_text().splitlines():
        first = line.split("=")[0].split(" ")[0] if line else ""
        if line.startswith(".lib "):
            lines += [".param vdd=1.0", f".temp {temp}"]
        elif line.startswith(".include "):
            lines.append(cell_text)
        elif line.startswith(".param ") and line.split("=")[0] in changes:
            lines.append(changes[line.split("=")[0]])
        elif first in changes:
            lines.append(changes[first])
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def walk() -> Walk:
    return Walk(DECK.read_text())


def test_stand_in_replaces_every_kit_part():
    deck = stand_in(cell())
    assert "sky130_fd_pr__" not in deck and ".lib " not in deck and "Bdd dd VSS" in deck
    assert deck.count(COARSE_STEP) == 1


# a good flip-flop

def test_ideal_flip_flop_makes_no_wrong_capture(tmp_path, walk):
    # 2 * 10 us / 50 ns + 2 captures. Within the 2 us aperture lie 40 D edges
    # after a clock edge and 40 before one, and the 201st edge repeats the
    # first one's 25 ns.
    log = simulate(stand_in(cell()), tmp_path)
    assert count(log, "wrong_captures") == 0
    assert count(log, "wrong_value") == count(log, "wrong_level") == count(log, "wrong_change") == 0
    assert count(log, "captures") == len(walk.edges) == 402
    assert count(log, "valid_bo") == count(log, "valid_bcm") == 402
    assert count(log, "aperture_captures") == sum(walk.exempt(k) for k in walk.edges) == 81
    assert figure(log, "aperture_ns") == pytest.approx(2000)


def test_ideal_flip_flop_samples_at_the_clock_crossing(tmp_path):
    # The D edges sit at odd multiples of 25 ns from the clock edge, rising
    # ones at 25 + 100 i and falling ones at 75 + 100 i, so the nearest to a
    # flip-flop that takes D at the crossing lie at -75 and 25, -25 and 75 ns.
    log = simulate(stand_in(cell()), tmp_path)
    assert figure(log, "rise_taken_latest_ns") == pytest.approx(-75, abs=1)
    assert figure(log, "rise_missed_earliest_ns") == pytest.approx(25, abs=1)
    assert figure(log, "fall_taken_latest_ns") == pytest.approx(-25, abs=1)
    assert figure(log, "fall_missed_earliest_ns") == pytest.approx(75, abs=1)


def test_reversed_walk_finds_the_same_sampling_instant(tmp_path):
    # D edges now come one step earlier each time, rising at -25 - 100 i and
    # falling at -75 - 100 i, so the extremes are met in the other order.
    deck = stand_in(cell(), {".param step": ".param step=-50n"})
    log = simulate(deck, tmp_path)
    assert count(log, "wrong_captures") == 0
    assert count(log, "captures") == 402
    assert figure(log, "rise_taken_latest_ns") == pytest.approx(-25, abs=1)
    assert figure(log, "rise_missed_earliest_ns") == pytest.approx(75, abs=1)
    assert figure(log, "fall_taken_latest_ns") == pytest.approx(-75, abs=1)
    assert figure(log, "fall_missed_earliest_ns") == pytest.approx(25, abs=1)


# The far end of a delay line is stepped no finer than the 50 ns limit of
# the stand-in runs, so a delayed BO crossing is placed to about 20 ns.

def test_delay_is_measured_from_the_clock_crossing(tmp_path):
    # the slave opens 10 mV past mid-rail, 40 ns up the 0.25 V/us clock ramp
    deck = stand_in(cell(bo="v(VDD) * (0.5 + 0.5 * tanh((v(late) - v(VDD) / 2) / 1m))",
                         extra=delayed("late", "q", "300n")))
    log = simulate(deck, tmp_path)
    assert count(log, "wrong_captures") == 0
    assert figure(log, "bo_delay_max_ns") == pytest.approx(340, abs=20)
    assert figure(log, "bcm_delay_max_ns") == pytest.approx(40, abs=5)


@pytest.mark.parametrize("join", ["and", "or"])
def test_greatest_delay_is_picked_for_either_sense(tmp_path, join):
    # BO after two lines of 100 and 300 ns, joined by AND (rises late) or OR (falls late)
    both = "v(fast) * v(slow) / v(VDD)" if join == "and" else "v(fast) + v(slow) - v(fast) * v(slow) / v(VDD)"
    deck = stand_in(cell(bo=f"v(VDD) * (0.5 + 0.5 * tanh(({both} - v(VDD) / 2) / 1m))",
                         extra=delayed("fast", "q", "100n") + delayed("slow", "q", "300n")))
    log = simulate(deck, tmp_path)
    assert count(log, "wrong_captures") == 0
    assert figure(log, "bo_delay_max_ns") == pytest.approx(340, abs=20)


# faulty flip-flops

def test_falling_edge_flip_flop(tmp_path, walk):
    # D changes every second clock period, and each change reaches BO after
    # a falling edge, so at least every second capture is wrong
    changes, read = flip_flop(walk, walk.falls, 40e-9)
    expected = wrong_of(walk, changes, read)
    log = simulate(stand_in(cell("falling")), tmp_path)
    assert expected["wrong_captures"] >= 200
    for name, value in expected.items():
        assert count(log, name) == value


def test_flip_flop_transparent_while_the_clock_is_high(tmp_path, walk):
    # The latch opens 10 mV past mid-rail on either clock ramp, 40 ns after
    # the rising crossing and 40 ns before the falling one. A D edge from the
    # aperture's end to the falling crossing (3 of every 10 us) reaches BO, so
    # about 60 of the 201 D edges make a wrong capture.
    lag = 40e-9
    opened = [(r + lag, r + walk.period / 2 - lag) for r in walk.rises]
    samples = sorted([a for a, _ in opened] + [t + 1e-9 for t in walk.d_edges if any(a < t < b for a, b in opened)])
    changes, read = flip_flop(walk, samples, 0)
    expected = wrong_of(walk, changes, read)
    log = simulate(stand_in(cell("transparent")), tmp_path)
    assert 50 <= expected["wrong_captures"] <= 70
    for name, value in expected.items():
        assert count(log, name) == value


def test_inverting_flip_flop_is_wrong_outside_the_aperture(tmp_path):
    log = simulate(stand_in(cell(bo="v(VDD) - v(q)", bcm="v(VDD) - v(q)")), tmp_path)
    assert count(log, "wrong_captures") == 402 - 81
    assert count(log, "wrong_value") == 402 - 81
    assert count(log, "wrong_change") == 0


def test_inverted_bcm_alone_is_caught(tmp_path):
    log = simulate(stand_in(cell(bcm="v(VDD) - v(q)")), tmp_path)
    assert count(log, "wrong_captures") == 402 - 81


def test_glitch_after_every_clock_edge(tmp_path):
    # BO turns over while the clock is between 0.6 and 0.7 V, on both ramps,
    # so every stretch holds at least two more crossings of BO
    window = f"({sigmoid('v(CK) - 0.6 * v(VDD)')} - {sigmoid('v(CK) - 0.7 * v(VDD)')})"
    log = simulate(stand_in(cell(bo=f"v(q) + {window} * (v(VDD) - 2 * v(q))")), tmp_path)
    assert count(log, "wrong_captures") == 402
    assert count(log, "wrong_change") == 402
    assert count(log, "wrong_value") == 0


# limits

@pytest.mark.parametrize("delay, late", [("2.9u", False), ("3.1u", True)])
def test_change_just_before_and_after_the_falling_ramp(tmp_path, walk, delay, late):
    # The first part of a stretch ends where the falling clock ramp starts,
    # half a period less the aperture (3 us) after the clock crossing, and the
    # slave adds its 40 ns. Past that, every capture that changes BO is wrong.
    changes, read = flip_flop(walk, walk.rises, number(delay) + 40e-9)
    expected = wrong_of(walk, changes, read)
    changed = sum(1 for k in walk.edges if any(walk.rises[k] < t < walk.rises[k + 1] for t in changes))
    assert expected["wrong_captures"] == (changed if late else 0)
    assert changed >= 150
    deck = stand_in(cell(bo="v(VDD) * (0.5 + 0.5 * tanh((v(late) - v(VDD) / 2) / 1m))",
                         extra=delayed("late", "q", delay)))
    log = simulate(deck, tmp_path)
    assert count(log, "wrong_captures") == expected["wrong_captures"]
    assert count(log, "wrong_change") == expected["wrong_change"]
    assert count(log, "wrong_value") == 0


@pytest.mark.parametrize("delay, wrong", [("1.95u", 0), ("2.05u", 1)])
def test_sampling_just_inside_and_outside_the_aperture(tmp_path, walk, delay, wrong):
    # A flip-flop that takes D late gets a D edge after the clock edge wrong
    # only once that edge lies outside the aperture. Of the offsets 25 + 50 j ns
    # only 2025 ns lies between 2 and 2.05 us.
    samples = [t + number(delay) for t in walk.rises]
    changes, read = flip_flop(walk, samples, 40e-9)
    assert wrong_of(walk, changes, read)["wrong_captures"] == wrong
    log = simulate(stand_in(cell(clock_delay=delay)), tmp_path)
    assert count(log, "wrong_captures") == wrong
    assert count(log, "wrong_value") == wrong
    if wrong == 0:
        assert figure(log, "rise_taken_latest_ns") == pytest.approx(1925, abs=1)
        assert figure(log, "fall_taken_latest_ns") == pytest.approx(1875, abs=1)
        assert figure(log, "fall_missed_earliest_ns") == pytest.approx(1975, abs=1)


@pytest.mark.parametrize("high, low, invalid", [
    (0.91, 0.0, None), (0.89, 0.0, "high"), (1.0, 0.09, None), (1.0, 0.11, "low"),
])
def test_output_level_just_inside_and_outside_a_tenth_of_the_supply(tmp_path, walk, high, low, invalid):
    bo = f"v(VDD) * {low} + v(q) * {high - low}"
    log = simulate(stand_in(cell(bo=bo)), tmp_path)
    highs = sum(walk.d(walk.rises[k]) for k in walk.edges)
    invalid = {None: 0, "high": highs, "low": len(walk.edges) - highs}[invalid]
    assert count(log, "wrong_level") == invalid
    assert count(log, "wrong_captures") == invalid
    assert count(log, "valid_bo") == 402 - invalid
    assert 0 < highs < 402


def test_captures_are_counted_only_after_the_ramp(tmp_path):
    # With the clock starting at 1 us, its edges at 3 and 13 us open their
    # stretch before the ramp ends at 20 us and the one at 23 us after it,
    # so of 403 edges the last 401 give 400 captures.
    deck = stand_in(cell(), {".param start": ".param start=1u"})
    log = simulate(deck, tmp_path)
    assert count(log, "captures") == 400
    assert count(log, "wrong_captures") == 0


# no figure

def no_figure(log: str, message: str):
    assert message in log
    with pytest.raises(FigureError):
        figure(log, "wrong_captures")


def test_output_stuck_mid_rail_prints_no_figure(tmp_path):
    log = simulate(stand_in(cell(bo="v(VDD) / 2")), tmp_path)
    assert count(log, "valid_bo") == 0
    no_figure(log, "never ended a stretch at a valid level")


def test_undriven_output_prints_no_figure(tmp_path):
    log = simulate(stand_in(cell(bo="")), tmp_path)
    assert count(log, "valid_bo") == 0
    no_figure(log, "never ended a stretch at a valid level")


def test_cell_without_the_output_port_prints_no_figure(tmp_path):
    log = simulate(stand_in(cell(bo="", ports="VDD VSS D CK BCM CLK")), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "wrong_captures")
    with pytest.raises(FigureError):
        figure(log, "captures")


def test_clock_without_edges_prints_no_figure(tmp_path):
    log = simulate(stand_in(cell(), {"Vck": "Vck CK 0 0"}), tmp_path)
    no_figure(log, "the clock had no two rising edges after the ramp")


def test_clock_with_a_dip_prints_no_figure(tmp_path):
    dip = ("Vck ck_pulse 0 pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})\n"
           "Vdip dip 0 pulse(0 1 {start + edge + period / 20} 10n 10n 100n {period})\n"
           "Bck CK 0 V={v(ck_pulse) * (1 - v(dip))}")
    log = simulate(stand_in(cell(), {"Vck": dip}), tmp_path)
    no_figure(log, "a clock phase was no longer than the aperture")


@pytest.mark.parametrize("high_us, taken", [(2.1, True), (1.9, False), (7.9, True), (8.1, False)])
def test_clock_phase_just_longer_and_shorter_than_the_aperture(tmp_path, high_us, taken):
    # a sharp clock, high for the given time, against the 2 us aperture
    sharp = f"Vck CK 0 pulse(0 {{vdd}} {{start}} 10n 10n {high_us}u {{period}})"
    log = simulate(stand_in(cell(), {"Vck": sharp}), tmp_path)
    if taken:
        assert count(log, "wrong_captures") == 0
        assert count(log, "captures") == 402
    else:
        no_figure(log, "a clock phase was no longer than the aperture")


# figure reader

@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("wrong_captures = 0\nwrong_captures = 1\n", "printed 2 times"),
    ("wrong_captures = 0x1\n", "not a number"),
    ("wrong_captures = nan\n", "not finite"),
    ("wrong_captures: not taken as BO or BCM never ended a stretch at a valid level\n", "printed 0 times"),
    ("wrong_captures_total = 0\n", "printed 0 times"),
])
def test_figure_reader_refuses_bad_logs(log, message):
    with pytest.raises(FigureError, match=message):
        figure(log, "wrong_captures")


def test_count_reader_refuses_a_fraction():
    with pytest.raises(AssertionError):
        count("captures = 4.015000e+02\n", "captures")
    assert count("captures = 4.020000e+02\n", "captures") == 402
