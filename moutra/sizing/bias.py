"""PTAT bias: two matched voltage-to-current converters on a constant-inversion tail bias, and the start-up."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from moutra.sizing import models
from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

CELL = "ptat_bias"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = tuple(range(-40, 86, 5))
TRIM_C = 30
SHAPE_WINDOW_C = (-30, 70)
NOMINAL = ("tt", 27.0, 1.0)
SUPPLIES = (0.9, 1.2)

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
MIM = "cap_mim_m3_1"

# gate-line unit that the rings mirror, and the rings' pfet unit
NFET_UNIT = (2.0, 4.0)
PFET_UNIT = (4.0, 4.0)
GATE_LINE_UNITS = 4

# triode resistors, one matched stack per converter; the length is set here and nowhere else
RESISTOR_LENGTH_UM = 20.0
RESISTOR_WIDTH_UM = 0.42
RESISTOR_STACK = 8

# converters
RATIO = 8
PAIR_UNIT = (0.42, 20.0)
PTAT_FOLLOWER = (0.42, 20.0)
REFERENCE_FOLLOWER = (1.0, 4.0)
LOAD_UNIT = (0.42, 10.0)
PASS_UNIT = (4.0, 4.0)
SINK_UNIT = (1.0, 4.0)
SINK_STACK = 4
TAIL_UNITS = 2
REFERENCE_STACKS = (1, 2, 3, 4)
COMPENSATION_SIDES_UM = (10.0, 15.0, 20.0, 25.0, 30.0)

# constant-inversion tail bias
BIAS_STACK = 2
BIAS_RATIO = 8
LONG_N = (0.42, 20.0)
LONG_P = (0.42, 20.0)
CASCODE_UNIT = (1.0, 4.0)
BIAS_GATE_PER_RESISTOR = (4, 3)
BIAS_MULTIPLES = range(1, 9)
CASCODE_DIODE_STACK = 2
TARGET_TAIL_A = 1.0e-9

# start-up
KICK_UNIT = (0.42, 20.0)
DISCHARGE_STACK = 2
KICK_CAP_UM = (16.0, 16.0)

# limits the analysis holds the design to
TRIODE_LIMIT = 0.5
SATURATION_UT = 4.0
PHASE_MARGIN_DEG = 60.0
KICK_LEAK_SHARE = 0.01
STUDY_LIMITS = {"slope_pct_per_c": 0.15, "shape_c": 1.0, "supply_pct": 0.3, "current_na": 25.0}

# sensor budgets of the other cells at tt, 27 C, for the bound of the halved-resistor fault
RING_AND_DETECTOR_A = {"tco_ring": 20e-9, "dco_ring": 25e-9, "phase_detector": 5e-9}
FAULT_LENGTH_UM = RESISTOR_LENGTH_UM / 2


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    reference_stack: int
    bias_resistor_stack: int
    bias_gate_stack: int
    compensation_um: float


@dataclass(frozen=True)
class Converter:
    drop_v: float
    current_a: float
    tail_split: float
    offset_v: float
    out_v: float
    mirror_v: float
    tail_v: float
    follower_v: float


@dataclass(frozen=True)
class Point:
    """The bias solved at one corner, temperature and supply."""

    corner: str
    temp_c: float
    vdd: float
    tail_a: float
    vptat_v: float
    vref_v: float
    it_total_a: float
    is_total_a: float
    ptat: Converter
    reference: Converter
    supply_a: float

    @property
    def ratio(self) -> float:
        return self.it_total_a / self.is_total_a

    @property
    def it_a(self) -> float:
        """I_t in one gate-line unit, as a ring mirror sees it."""
        return self.it_total_a / GATE_LINE_UNITS

    @property
    def is_a(self) -> float:
        return self.is_total_a / GATE_LINE_UNITS


# devices

def device(model: str, geometry: tuple, corner: str, temp_c: float, units: int = 1, stack: int = 1, triode: bool = False):
    """Units in parallel, each a stack of equal devices with a common bulk, as one device."""
    p = models.params(model, *geometry, corner, temp_c)
    if triode:
        p = models.triode_params(p)
    p = models.stacked(p, stack)
    return replace(p, is_a=p.is_a * units, triode_is_a=p.triode_is_a * units)


def gate_source(p, current: float, source_v: float = 0.0) -> float:
    """|V_GS| in saturation with the source source_v above its bulk (below, for a pfet)."""
    return p.polarity * models.gate_voltage(p, current, p.polarity * source_v) - source_v


def solve_increasing(function, low: float, high: float, tolerance: float = 1e-9, steps: int = 200) -> float:
    """Root of an increasing function between low and high, by the Illinois form of regula falsi."""
    f_low, f_high = function(low), function(high)
    if not f_low < 0 < f_high:
        raise SizingError("no root between the bracket ends")
    side = 0
    for _ in range(steps):
        if not (math.isfinite(f_low) and math.isfinite(f_high)):
            middle = 0.5 * (low + high)
        else:
            middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(high - low) < tolerance or f_middle == 0:
            return middle
        if f_middle < 0:
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
    raise SizingError("the root search did not converge")


def solve_log(function, low: float, high: float) -> float:
    """Root of an increasing function of log current between two currents."""
    return math.exp(solve_increasing(function, math.log(low), math.log(high), tolerance=1e-10))


def solve_linear(function, low: float, high: float) -> float:
    """Root of an increasing function of a voltage between two voltages."""
    return solve_increasing(function, low, high, tolerance=1e-12)


# triode stack

def stack_drops(corner: str, temp_c: float, vdd: float, current_a: float, length_um: float = RESISTOR_LENGTH_UM) -> list:
    """V_SD of each device of a resistor stack from VDD down, gates on VSS and each well on its own source."""
    p = models.triode_params(models.params(PFET, RESISTOR_WIDTH_UM, length_um, corner, temp_c))
    drops, source = [], vdd
    for _ in range(RESISTOR_STACK):
        def excess(drop, source=source):
            return models.drain_current(p, -source, 0.0, -drop) - current_a
        full = models.drain_current(p, -source, 0.0, -source)
        if not full > current_a:
            raise SizingError(f"{corner}, {temp_c:g} C, {vdd:g} V: a stack device cannot carry {current_a * 1e9:.3g} nA")
        drop = solve_linear(excess, 0.0, source)
        drops.append(drop)
        source -= drop
    return drops


def stack_current(corner: str, temp_c: float, vdd: float, drop_v: float, length_um: float = RESISTOR_LENGTH_UM) -> float:
    """Current of a resistor stack with drop_v across it."""
    def excess(log_current):
        try:
            return math.log(sum(stack_drops(corner, temp_c, vdd, math.exp(log_current), length_um)) / drop_v)
        except SizingError:
            return math.inf
    return solve_log(excess, 1e-13, 1e-6)


def overdrive(corner: str, temp_c: float, source_v: float) -> float:
    p = models.triode_params(models.params(PFET, RESISTOR_WIDTH_UM, RESISTOR_LENGTH_UM, corner, temp_c))
    return source_v - p.vt0_v


# tail bias

def _bias_devices(sizes: Sizes, corner: str, temp_c: float) -> dict:
    unit = (SINK_UNIT, corner, temp_c)
    return {
        "diode": device(NFET, *unit, stack=BIAS_STACK),
        "ratio": device(NFET, *unit, units=BIAS_RATIO, stack=BIAS_STACK),
        "gate": device(NFET, LONG_N, corner, temp_c, stack=sizes.bias_gate_stack),
    }


def loop_mismatch(level: float, share: float, ratio: int = BIAS_RATIO) -> float:
    """ln of the resistor's current over the loop current, with the gate diode at inversion coefficient level.

    The diode and the ratio device stay in weak inversion, so the ratio device's source sits U_T ln K
    above VSS. The resistor is a stack of the gate diode's unit, so share, the ratio of the two stacks'
    lengths, is the ratio of their specific currents, and the loop holds a constant inversion coefficient.
    """
    reverse = float(models.interpolation(models.normalised_pinch(level) - math.log(ratio)))
    carried = share * (level - reverse)
    return math.log(carried / level) if carried > 0 else -math.inf


def bias_roots(sizes: Sizes, corner: str, temp_c: float) -> list:
    """Every loop current from a gate-diode inversion coefficient of 1e-4 to 1e3, with its loop gain."""
    gate = _bias_devices(sizes, corner, temp_c)["gate"]
    share = sizes.bias_gate_stack / sizes.bias_resistor_stack

    def mismatch(log_level):
        return loop_mismatch(math.exp(log_level), share)

    grid = np.linspace(math.log(1e-4), math.log(1e3), 141)
    values = [mismatch(x) for x in grid]
    found = []
    for low, high, f_low, f_high in zip(grid, grid[1:], values, values[1:]):
        if f_low * f_high < 0:
            log_level = solve_increasing(lambda x: -mismatch(x), low, high) if f_low > 0 else solve_increasing(mismatch, low, high)
            step = 1e-3
            slope = (mismatch(log_level + step) - mismatch(log_level - step)) / (2 * step)
            found.append((math.exp(log_level) * gate.is_a, 1.0 + slope))
    return found


def tail_current(sizes: Sizes, corner: str, temp_c: float) -> float:
    """The loop's one stable current; the zero-current state is left to the start-up."""
    found = bias_roots(sizes, corner, temp_c)
    stable = [current for current, gain in found if gain < 1]
    if len(stable) != 1:
        listed = ", ".join(f"{current * 1e9:.3g} nA (gain {gain:.2f})" for current, gain in found) or "none"
        raise SizingError(f"tail bias at {corner}, {temp_c:g} C: {len(stable)} stable currents; roots {listed}")
    return stable[0]


# converters

def _split(corner: str, temp_c: float, vdd: float, tail_a: float, out_v: float, mirror_v: float) -> float:
    """Share of the tail current in the output-side pair device, from the load mirror's drain difference."""
    load = models.params(PFET, *LOAD_UNIT, corner, temp_c)
    gain = math.exp(load.sigma_v_per_v * ((vdd - out_v) - (vdd - mirror_v)) / (load.n * load.ut))
    return gain / (1 + gain)


def _converter(corner, temp_c, vdd, tail_a, drop_of_split, follower, follower_body):
    """Drop, current and node voltages of one converter, iterated once on the load mirror's split.

    follower_body gives the VDD-side follower's body shift from the pair's V_GS below its source.
    """
    sink = tail_a / TAIL_UNITS
    split = 0.5
    for _ in range(2):
        drop, pair_gate = drop_of_split(split)
        current = stack_current(corner, temp_c, vdd, drop)
        follower_v = gate_source(device(NFET, follower, corner, temp_c), sink) + follower_body(pair_gate)
        tail_v = vdd - follower_v - pair_gate
        passing = device(PFET, PASS_UNIT, corner, temp_c)
        out_v = vdd - drop - gate_source(passing, current)
        mirror_v = vdd - gate_source(device(PFET, LOAD_UNIT, corner, temp_c), tail_a * (1 - split))
        split = _split(corner, temp_c, vdd, tail_a, out_v, mirror_v)
    offset = drop - drop_of_split(0.5)[0]
    return Converter(drop, current, split, offset, out_v, mirror_v, tail_v, follower_v)


def ptat_converter(corner: str, temp_c: float, vdd: float, tail_a: float) -> Converter:
    one = device(NFET, PAIR_UNIT, corner, temp_c)
    many = device(NFET, PAIR_UNIT, corner, temp_c, units=RATIO)

    def drop(split):
        # the one-unit device sits on the mirror diode, the K-unit device on the output
        single = gate_source(one, tail_a * (1 - split))
        return single - gate_source(many, tail_a * split), single
    return _converter(corner, temp_c, vdd, tail_a, drop, PTAT_FOLLOWER, lambda gate: 0.0)


def reference_converter(sizes: Sizes, corner: str, temp_c: float, vdd: float, tail_a: float) -> Converter:
    pair = device(NFET, PAIR_UNIT, corner, temp_c, stack=sizes.reference_stack)
    follower = models.params(NFET, *REFERENCE_FOLLOWER, corner, temp_c)

    def drop(split):
        # the VDD follower's body sits on the tail, one pair V_GS below its source
        diode_side = gate_source(pair, tail_a * (1 - split))
        output_side = gate_source(pair, tail_a * split)
        return models.body_shift(follower, diode_side) + diode_side - output_side, diode_side
    return _converter(corner, temp_c, vdd, tail_a, drop, REFERENCE_FOLLOWER, lambda gate: models.body_shift(follower, gate))


def solve(sizes: Sizes, corner: str, temp_c: float, vdd: float = 1.0) -> Point:
    tail = tail_current(sizes, corner, temp_c)
    ptat = ptat_converter(corner, temp_c, vdd, tail)
    reference = reference_converter(sizes, corner, temp_c, vdd, tail)
    # three loop branches, the cascode-gate branch, and per converter a tail and two follower sinks
    supply = ptat.current_a + reference.current_a + 4 * tail + 2 * (tail + 2 * tail / TAIL_UNITS)
    return Point(corner, float(temp_c), vdd, tail, ptat.drop_v, reference.drop_v, ptat.current_a, reference.current_a,
                 ptat, reference, supply)


# sizing

@lru_cache(maxsize=None)
def size() -> Sizes:
    corner, temp_c, vdd = NOMINAL

    # tail bias: the gate and resistor stacks keep their ratio, and the multiple sets the current
    gate_units, resistor_units = BIAS_GATE_PER_RESISTOR
    currents = {}
    for multiple in BIAS_MULTIPLES:
        trial = Sizes(1, resistor_units * multiple, gate_units * multiple, COMPENSATION_SIDES_UM[-1])
        try:
            currents[multiple] = tail_current(trial, corner, temp_c)
        except SizingError:
            continue
    if not currents:
        raise SizingError("no multiple of the tail bias stacks gives one stable current at tt, 27 C")
    multiple = min(currents, key=lambda key: abs(math.log(currents[key] / TARGET_TAIL_A)))
    resistor_stack, gate_stack = resistor_units * multiple, gate_units * multiple

    # V_REF nearest V_PTAT at the trim temperature
    tail = currents[multiple]
    vptat = ptat_converter(corner, TRIM_C, vdd, tail).drop_v
    drops = {}
    for stack in REFERENCE_STACKS:
        trial = Sizes(stack, resistor_stack, gate_stack, COMPENSATION_SIDES_UM[-1])
        drops[stack] = reference_converter(trial, corner, TRIM_C, vdd, tail).drop_v
    reference_stack = min(drops, key=lambda stack: abs(math.log(drops[stack] / vptat)))

    # smallest compensation that keeps the phase margin everywhere
    for side in COMPENSATION_SIDES_UM:
        trial = Sizes(reference_stack, resistor_stack, gate_stack, side)
        if all(row["margin_deg"] >= PHASE_MARGIN_DEG for row in loop_table(trial)):
            return trial
    return Sizes(reference_stack, resistor_stack, gate_stack, COMPENSATION_SIDES_UM[-1])


def attempt(corner: str, temp_c: float, vdd: float = 1.0):
    """The solution, or the reason there is none."""
    try:
        return solve(size(), corner, temp_c, vdd)
    except SizingError as error:
        return str(error)


@lru_cache(maxsize=None)
def sweep(corner: str, vdd: float = 1.0) -> tuple:
    points = tuple(attempt(corner, temp_c, vdd) for temp_c in TEMPS)
    missing = [point for point in points if isinstance(point, str)]
    if missing:
        raise SizingError(missing[0])
    return points


# figures

def worst(per_corner: dict) -> dict:
    """Least slope and largest shape and supply change over the corners; a missing figure is the worst."""
    def pick(key, choose):
        values = [row[key] for row in per_corner.values()]
        if not values or any(value is None or math.isnan(value) for value in values):
            return math.nan
        return choose(values)

    return {"slope_pct_per_c": pick("slope_pct_per_c", min), "shape_c": pick("shape_c", max), "supply_pct": pick("supply_pct", max)}


def shape_errors(log_ratio, typical) -> np.ndarray:
    """Each corner's ln X scaled to tt at the trim temperature, taken to C through the local slope of tt."""
    temps = np.array(TEMPS, float)
    trim = TEMPS.index(TRIM_C)
    scaled = np.asarray(log_ratio) - log_ratio[trim] + typical[trim]
    return (scaled - typical) / np.gradient(typical, temps)


@lru_cache(maxsize=None)
def study_figures() -> dict:
    """The four figures of the bias from the hand analysis, each corner's and the worst."""
    temps = np.array(TEMPS, float)
    window = (temps >= SHAPE_WINDOW_C[0]) & (temps <= SHAPE_WINDOW_C[1])
    typical = np.log([point.ratio for point in sweep("tt")])
    per_corner = {}
    for corner in CORNERS:
        log_ratio = np.log([point.ratio for point in sweep(corner)])
        low, high = (solve(size(), corner, 27.0, vdd).ratio for vdd in SUPPLIES)
        per_corner[corner] = {
            "slope_pct_per_c": 100 * float((np.diff(log_ratio) / np.diff(temps)).min()),
            "shape_c": float(np.abs(shape_errors(log_ratio, typical))[window].max()),
            "supply_pct": 100 * abs(high / low - 1),
        }
    figures = worst(per_corner)
    figures["current_na"] = 1e9 * solve(size(), *NOMINAL).supply_a
    return {"worst": figures, "corners": per_corner}


def pair_sensitivity(corner: str, temp_c: float, step: float = 0.05) -> float:
    """d ln V_PTAT / d ln I of the pair, in % per neper of its tail current."""
    tail = tail_current(size(), corner, temp_c)
    low, high = (ptat_converter(corner, temp_c, 1.0, tail * math.exp(sign * step)).drop_v for sign in (-1, 1))
    return 100 * math.log(high / low) / (2 * step)


def drop_sensitivity(corner: str, temp_c: float, drop_v: float, step: float = 0.05) -> float:
    """d ln G / d ln drop of a resistor stack at drop_v, in %: the stack's own dependence on its drop."""
    low, high = (stack_current(corner, temp_c, 1.0, drop_v * math.exp(sign * step)) / (drop_v * math.exp(sign * step))
                 for sign in (-1, 1))
    return 100 * math.log(high / low) / (2 * step)


def triode_checks() -> list:
    """V_SD/V_ov of every resistor-stack device where the overdrive is least and the drop largest."""
    found = []
    for corner, temp_c, vdd in (("ss", -40.0, 1.0), ("ff", 85.0, 1.2)):
        point = attempt(corner, temp_c, vdd)
        for name, converter in (("MRT", "ptat"), ("MRS", "reference")):
            if isinstance(point, str):
                found.append({"device": name, "index": 0, "corner": corner, "temp_c": temp_c, "vdd": vdd,
                              "vsd_v": math.nan, "vov_v": math.nan, "ratio": math.inf})
                continue
            current = getattr(point, converter).current_a
            source = vdd
            for index, drop in enumerate(stack_drops(corner, temp_c, vdd, current), start=1):
                vov = overdrive(corner, temp_c, source)
                found.append({"device": name, "index": index, "corner": corner, "temp_c": temp_c, "vdd": vdd,
                              "vsd_v": drop, "vov_v": vov, "ratio": drop / vov if vov > 0 else math.inf})
                source -= drop
    return found


def headroom() -> list:
    """Margin of every saturated device over SATURATION_UT thermal voltages, at the headroom points."""
    found = []
    points = [(corner, temp_c, 1.0) for corner in CORNERS for temp_c in (-40.0, 85.0)]
    points += [(corner, 27.0, 0.9) for corner in CORNERS]
    sizes = size()
    for corner, temp_c, vdd in points:
        point = attempt(corner, temp_c, vdd)
        if isinstance(point, str):
            found.append({"node": "every node (no solution)", "corner": corner, "temp_c": temp_c, "vdd": vdd,
                          "room_v": math.nan, "margin_v": math.nan})
            continue
        saturation = SATURATION_UT * models.thermal_voltage(temp_c)
        rooms = {}
        for tag, converter in (("T", point.ptat), ("S", point.reference)):
            rooms[f"MT{tag} tail sink"] = converter.tail_v
            rooms[f"MA1{tag} output-side pair"] = converter.out_v - converter.tail_v
            rooms[f"MA2{tag} diode-side pair"] = converter.mirror_v - converter.tail_v
            rooms[f"ML1{tag} output load"] = vdd - converter.out_v
            rooms[f"MS1{tag} follower sink"] = vdd - converter.follower_v
        rooms.update(_bias_rooms(sizes, corner, temp_c, vdd, point.tail_a))
        for node, room in rooms.items():
            found.append({"node": node, "corner": corner, "temp_c": temp_c, "vdd": vdd, "room_v": room,
                          "margin_v": room - saturation})
    return found


def _bias_rooms(sizes: Sizes, corner: str, temp_c: float, vdd: float, current: float) -> dict:
    """Drain room of the tail bias's saturated devices: mirrors, their cascodes and the cascoded ratio device."""
    parts = _bias_devices(sizes, corner, temp_c)
    mirror = device(PFET, LONG_P, corner, temp_c)
    cascode_p = device(PFET, CASCODE_UNIT, corner, temp_c)
    cascode_n = device(NFET, CASCODE_UNIT, corner, temp_c)
    cascode_gate = vdd - gate_source(device(PFET, LONG_P, corner, temp_c, stack=CASCODE_DIODE_STACK), current)
    cascode_source = cascode_gate + gate_source(cascode_p, current)
    mirror_gate = vdd - gate_source(mirror, current)
    gate = models.gate_voltage(parts["diode"], current)
    resistor_gate = models.gate_voltage(parts["gate"], current)
    ratio_drain = resistor_gate - gate_source(cascode_n, current)
    ratio_source = models.thermal_voltage(temp_c) * math.log(BIAS_RATIO)
    return {
        "MBP pfet mirror": vdd - cascode_source,
        "MBQC cascode into nb": cascode_source - gate,
        "MBSC cascode into bg": cascode_source - resistor_gate,
        "MBC nfet cascode": mirror_gate - ratio_drain,
        "MBB ratio device": ratio_drain - ratio_source,
    }


def loop_table(sizes: Sizes = None) -> list:
    """DC loop gain, unity-gain frequency and phase margin of each converter at the corners' ends."""
    from moutra.sizing import rings  # rings imports this module, so it is read at call time

    sizes = sizes or size()
    found = []
    for corner in CORNERS:
        for temp_c in (-40.0, 85.0):
            tail = tail_current(sizes, corner, temp_c)
            for name, converter, pair_units, follower in (
                ("I_t", ptat_converter(corner, temp_c, 1.0, tail), RATIO, PTAT_FOLLOWER),
                ("I_s", reference_converter(sizes, corner, temp_c, 1.0, tail), 1, REFERENCE_FOLLOWER),
            ):
                ut = models.thermal_voltage(temp_c)
                pair = models.params(NFET, *PAIR_UNIT, corner, temp_c)
                load = models.params(PFET, *LOAD_UNIT, corner, temp_c)
                passing = models.params(PFET, *PASS_UNIT, corner, temp_c)
                half = tail / 2
                gm_pair = half / (pair.n * ut)
                gm_load = half / (load.n * ut)
                out_conductance = gm_pair * pair.sigma_v_per_v + gm_load * load.sigma_v_per_v
                gm_pass = converter.current_a / (passing.n * ut)
                resistance = converter.drop_v / converter.current_a
                feedback = gm_pass * resistance / (1 + gm_pass * resistance)
                gain = gm_pair / out_conductance * feedback

                compensation = rings.MIM_CORNERS["nominal"][0] * (sizes.compensation_um + rings.MIM_CORNERS["nominal"][1]) ** 2
                unity_hz = gm_pair * feedback / (2 * math.pi * compensation)
                stack = sizes.reference_stack if name == "I_s" else 1
                pair_gate = pair_units * stack * rings.gate_capacitance(NFET, *PAIR_UNIT)
                follower_hz = (half / (pair.n * ut)) / (2 * math.pi * pair_gate)
                load_hz = gm_load / (2 * math.pi * 2 * rings.gate_capacitance(PFET, *LOAD_UNIT))
                node_b = rings.gate_capacitance(PFET, *PASS_UNIT) / 3 + rings.gate_capacitance(NFET, *follower)
                node_b_hz = (1 + gm_pass * resistance) / (2 * math.pi * resistance * node_b)
                margin = 90 - sum(math.degrees(math.atan(unity_hz / pole)) for pole in (follower_hz, load_hz, node_b_hz))
                found.append({"converter": name, "corner": corner, "temp_c": temp_c, "gain": gain, "unity_hz": unity_hz,
                              "follower_hz": follower_hz, "node_b_hz": node_b_hz, "margin_deg": margin})
    return found


def kick_leak() -> dict:
    """Off current of the two kick devices at ff, 85 C against a share of the tail-bias current."""
    corner, temp_c = "ff", 85.0
    kick = models.params(NFET, *KICK_UNIT, corner, temp_c)
    tail = tail_current(size(), corner, temp_c)
    return {"leak_a": 2 * kick.ioff_1v0_a, "limit_a": KICK_LEAK_SHARE * tail, "tail_a": tail}


def kick_release_s() -> float:
    """Time for the discharge device to take the kick node from VDD to VSS at tt, 27 C, at the settled current."""
    from moutra.sizing import rings  # rings imports this module, so it is read at call time

    corner, temp_c, vdd = NOMINAL
    tail = tail_current(size(), corner, temp_c)
    diode = device(NFET, SINK_UNIT, corner, temp_c, stack=BIAS_STACK)
    discharge = device(NFET, LONG_N, corner, temp_c, stack=DISCHARGE_STACK)
    current = models.drain_current(discharge, models.gate_voltage(diode, tail), 0.0, vdd / 2)
    area, growth = rings.MIM_CORNERS["nominal"]
    capacitance = area * (KICK_CAP_UM[0] + growth) * (KICK_CAP_UM[1] + growth)
    return capacitance * vdd / current


def fault_bound() -> dict:
    """Sensor supply predicted with the resistor length halved in both stacks: tt, 27 C and the worst grid point."""
    found = {}
    for label, points in (("tt, 27 C", [NOMINAL]), ("worst", [(c, t, 1.0) for c in CORNERS for t in (-40.0, 27.0, 85.0)])):
        worst_a, where = 0.0, None
        for corner, temp_c, vdd in points:
            point = solve(size(), corner, temp_c, vdd)
            nominal = solve(size(), *NOMINAL)
            halved_t = stack_current(corner, temp_c, vdd, point.vptat_v, FAULT_LENGTH_UM)
            halved_s = stack_current(corner, temp_c, vdd, point.vref_v, FAULT_LENGTH_UM)
            bias = point.supply_a - point.it_total_a - point.is_total_a + halved_t + halved_s
            # rings and flip-flop scale with the starve currents from their budgets at tt, 27 C
            rings = (RING_AND_DETECTOR_A["tco_ring"] * halved_t / nominal.it_total_a
                     + RING_AND_DETECTOR_A["dco_ring"] * halved_s / nominal.is_total_a)
            total = bias + rings + RING_AND_DETECTOR_A["phase_detector"]
            if total > worst_a:
                worst_a, where = total, (corner, temp_c)
        found[label] = (worst_a, where)
    return found


def triode_held(ratio: float) -> bool:
    return ratio <= TRIODE_LIMIT


def headroom_held(margin_v: float) -> bool:
    return margin_v >= 0


def margin_held(margin_deg: float) -> bool:
    return margin_deg >= PHASE_MARGIN_DEG


def leak_held(leak_a: float, limit_a: float) -> bool:
    return leak_a <= limit_a


def problems() -> list:
    """Every margin of the hand analysis that the design misses, one message each."""
    found = [f"{row['device']} device {row['index']} at {row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V: "
             f"V_SD/V_ov = {row['ratio']:.2f} above {TRIODE_LIMIT:g}" for row in triode_checks() if not triode_held(row["ratio"])]
    found += [f"{row['node']} at {row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V: "
              f"{row['margin_v'] * 1e3:.0f} mV short of {SATURATION_UT:g} V_T" for row in headroom() if not headroom_held(row["margin_v"])]
    found += [f"{row['converter']} converter at {row['corner']}, {row['temp_c']:g} C: phase margin {row['margin_deg']:.0f} deg"
              for row in loop_table() if not margin_held(row["margin_deg"])]
    leak = kick_leak()
    if not leak_held(leak["leak_a"], leak["limit_a"]):
        found.append(f"kick devices leak {leak['leak_a'] * 1e12:.1f} pA at ff, 85 C against {leak['limit_a'] * 1e12:.1f} pA")
    figures = study_figures()["worst"]
    if not figures["slope_pct_per_c"] >= STUDY_LIMITS["slope_pct_per_c"]:
        found.append(f"least slope of I_t/I_s {figures['slope_pct_per_c']:.3f} %/C against {STUDY_LIMITS['slope_pct_per_c']:g}")
    if not figures["shape_c"] <= STUDY_LIMITS["shape_c"]:
        found.append(f"process shape {figures['shape_c']:.2f} C against {STUDY_LIMITS['shape_c']:g}")
    if not figures["supply_pct"] <= STUDY_LIMITS["supply_pct"]:
        found.append(f"supply change {figures['supply_pct']:.3f} % against {STUDY_LIMITS['supply_pct']:g}")
    if not figures["current_na"] <= STUDY_LIMITS["current_na"]:
        found.append(f"bias current {figures['current_na']:.1f} nA against {STUDY_LIMITS['current_na']:g}")
    return found


# device table

def rows() -> list:
    sizes = size()

    def row(name, model, geometry, role, units=1, stack=1):
        return Row(CELL, name, model, geometry[0], geometry[1], units, stack, 1.0, role)

    found = [
        # constant-inversion tail bias
        row("MBA", NFET, SINK_UNIT, "diode", stack=BIAS_STACK),
        row("MBB", NFET, SINK_UNIT, "ratio", units=BIAS_RATIO, stack=BIAS_STACK),
        row("MBC", NFET, CASCODE_UNIT, "cascode"),
        row("MBR", NFET, LONG_N, "triode", stack=sizes.bias_resistor_stack),
        row("MBG", NFET, LONG_N, "diode", stack=sizes.bias_gate_stack),
        row("MBP", PFET, LONG_P, "mirror"),
        row("MBPC", PFET, CASCODE_UNIT, "cascode"),
        row("MBQ", PFET, LONG_P, "mirror"),
        row("MBQC", PFET, CASCODE_UNIT, "cascode"),
        row("MBS", PFET, LONG_P, "mirror"),
        row("MBSC", PFET, CASCODE_UNIT, "cascode"),
        row("MBV", PFET, LONG_P, "diode", stack=CASCODE_DIODE_STACK),
        row("MBVS", NFET, SINK_UNIT, "sink", stack=BIAS_STACK),
        # start-up
        row("MUK", NFET, KICK_UNIT, "startup"),
        row("MUV", NFET, KICK_UNIT, "startup"),
        # the discharge device is a copy of the tail bias and holds ks at VSS, so it is no off device
        row("MUD", NFET, LONG_N, "sink", stack=DISCHARGE_STACK),
        Row(CELL, "CU", MIM, KICK_CAP_UM[0], KICK_CAP_UM[1], 1, 1, 1.0, "capacitor"),
    ]
    for tag, pair_units, pair_stack, follower in (("T", RATIO, 1, PTAT_FOLLOWER), ("S", 1, sizes.reference_stack, REFERENCE_FOLLOWER)):
        found += [
            row(f"MR{tag}", PFET, (RESISTOR_WIDTH_UM, RESISTOR_LENGTH_UM), "triode", stack=RESISTOR_STACK),
            row(f"MP{tag}", PFET, PASS_UNIT, "pass"),
            row(f"MD{tag}", NFET, NFET_UNIT, "diode", units=GATE_LINE_UNITS),
            row(f"MF1{tag}", NFET, follower, "follower"),
            row(f"MF2{tag}", NFET, follower, "follower"),
            row(f"MS1{tag}", NFET, SINK_UNIT, "sink", stack=SINK_STACK),
            row(f"MS2{tag}", NFET, SINK_UNIT, "sink", stack=SINK_STACK),
            row(f"MA1{tag}", NFET, PAIR_UNIT, "pair", units=pair_units, stack=pair_stack),
            row(f"MA2{tag}", NFET, PAIR_UNIT, "pair", stack=pair_stack),
            row(f"MT{tag}", NFET, SINK_UNIT, "sink", units=TAIL_UNITS, stack=SINK_STACK),
            row(f"ML1{tag}", PFET, LOAD_UNIT, "load"),
            row(f"ML2{tag}", PFET, LOAD_UNIT, "load"),
            Row(CELL, f"CC{tag}", MIM, sizes.compensation_um, sizes.compensation_um, 1, 1, 1.0, "capacitor"),
        ]
    return found


# notes

def _mv(value: float) -> str:
    return f"{value * 1e3:.1f}"


def _na(value: float) -> str:
    return f"{value * 1e9:.3g}"


def sections() -> list:
    sizes = size()
    parts = ["PTAT bias\n---------", fill(f"""
        Two converters force a voltage across matched triode stacks of {RESISTOR_STACK} pfet_01v8_lvt of
        {RESISTOR_WIDTH_UM:g}/{RESISTOR_LENGTH_UM:g}, each with its source towards VDD, its gate on VSS and its well
        on its own source. The I_t converter forces V_PTAT, the gate-source difference of a {RATIO}:1 pair of
        nfet_01v8_lvt, and the I_s converter forces V_REF, the body-effect shift of its VDD-side follower, whose
        p-well sits on the pair's tail one pair V_GS below its source. Each amplifier drives a pfet pass device under
        its stack, whose drain feeds the gate-line diode (gn or ns, {GATE_LINE_UNITS} units of
        {NFET_UNIT[0]:g}/{NFET_UNIT[1]:g}). A loop whose resistor is a triode nfet stack on its own gate diode sets
        the tails and follower sinks at a constant inversion coefficient."""), fill("""
        Every figure below is computed by ``python3 -m moutra.sizing`` (the ``make sizing`` target) from the
        device parameters in tests/fixtures/device_params.csv, which ``python3 -m moutra.sizing.extract`` took
        from the kit's models. Devices follow the simplified EKV equations of that fit, with the triode fit for
        the stacks and the tail bias's resistor, and the fitted body-effect curve for the reference follower.""")]

    # sizes
    lines = [
        ["K", str(RATIO), "the PTAT pair ratio that the bias study starts from"],
        ["resistor stacks", f"{RESISTOR_STACK} x {RESISTOR_WIDTH_UM:g}/{RESISTOR_LENGTH_UM:g}",
         "about 5 nA per converter at a 75 mV drop, and every device's V_SD under a tenth of its overdrive"],
        ["reference pair", f"stack of {sizes.reference_stack} x {PAIR_UNIT[0]:g}/{PAIR_UNIT[1]:g}",
         f"the stack of {', '.join(str(stack) for stack in REFERENCE_STACKS)} whose V_REF at tt, {TRIM_C} C lies nearest V_PTAT"],
        ["PTAT pair", f"{RATIO} and 1 x {PAIR_UNIT[0]:g}/{PAIR_UNIT[1]:g}", "weak inversion at the tail current"],
        ["followers", f"{PTAT_FOLLOWER[0]:g}/{PTAT_FOLLOWER[1]:g} (I_t), {REFERENCE_FOLLOWER[0]:g}/{REFERENCE_FOLLOWER[1]:g} (I_s)",
         "the longer I_t follower lowers the I_t tail for the output's room at sf, the shorter I_s follower keeps its tail above 4 V_T at fs, -40 C"],
        ["pass devices", f"pfet {PASS_UNIT[0]:g}/{PASS_UNIT[1]:g}", "keeps V_SG above zero at fs, 85 C and the output above the tail at sf, -40 C"],
        ["tail and sinks", f"{TAIL_UNITS} and 1 x {SINK_UNIT[0]:g}/{SINK_UNIT[1]:g} in stacks of {SINK_STACK}", "tail equal to the loop current, sinks half"],
        ["tail bias", f"resistor {sizes.bias_resistor_stack}, gate diode {sizes.bias_gate_stack} x {LONG_N[0]:g}/{LONG_N[1]:g}",
         f"stacks in the ratio {BIAS_GATE_PER_RESISTOR[0]}:{BIAS_GATE_PER_RESISTOR[1]}, the multiple nearest {TARGET_TAIL_A * 1e9:g} nA at tt, 27 C"],
        ["compensation", f"MiM {sizes.compensation_um:g} x {sizes.compensation_um:g} um from each amplifier output to VDD",
         f"the smallest side that keeps a {PHASE_MARGIN_DEG:g} degree margin at every corner at -40 and 85 C"],
        ["kick capacitor", f"MiM {KICK_CAP_UM[0]:g} x {KICK_CAP_UM[1]:g} um", "holds the kick through the slowest ramp (see Start-up)"],
    ]
    parts.append("Sizes\n~~~~~\n\n" + list_table(["choice", "value", "why"], lines))

    # tail bias
    lines = []
    for corner in CORNERS:
        for temp_c in (-40.0, 27.0, 85.0):
            roots = bias_roots(sizes, corner, temp_c)
            stable = [f"{_na(current)} ({gain:.2f})" for current, gain in roots if gain < 1]
            other = [f"{current * 1e12:.3g} pA ({gain:.2f})" for current, gain in roots if gain >= 1]
            lines.append([corner, f"{temp_c:g}", ", ".join(stable) or "none", ", ".join(other) or "none"])
    parts.append("Tail bias\n~~~~~~~~~\n\n" + fill("""
        The loop is solved for its current by scanning from 1 pA to 1 uA for every current that the triode
        resistor carries back. The loop gain is 1 + d ln I(resistor) / d ln I at the root, and a root is stable
        below one. The unstable root near the zero-current state is the one that the start-up must carry the
        loop past.""") + "\n\n" + list_table(["corner", "T (C)", "stable current, nA (gain)", "other roots (gain)"], lines))

    # converters
    lines = []
    for corner in CORNERS:
        for temp_c in (-40.0, 30.0, 85.0):
            point = attempt(corner, temp_c)
            if isinstance(point, str):
                lines.append([corner, f"{temp_c:g}", "no solution", "", "", "", "", ""])
                continue
            lines.append([corner, f"{temp_c:g}", _na(point.tail_a), _mv(point.vptat_v), _mv(point.vref_v),
                          _na(point.it_total_a), _na(point.is_total_a), f"{point.ratio:.4f}"])
    parts.append("Converters\n~~~~~~~~~~\n\n" + list_table(
        ["corner", "T (C)", "tail (nA)", "V_PTAT (mV)", "V_REF (mV)", "I_t (nA)", "I_s (nA)", "X = I_t/I_s"], lines))

    # terms of the drop
    lines = []
    for corner in CORNERS:
        for temp_c in (-40.0, 30.0, 85.0):
            point = attempt(corner, temp_c)
            if isinstance(point, str):
                continue
            lines.append([corner, f"{temp_c:g}", f"{pair_sensitivity(corner, temp_c):.2f}",
                          f"{drop_sensitivity(corner, temp_c, point.vptat_v):.2f}",
                          f"{drop_sensitivity(corner, temp_c, point.vref_v):.2f}",
                          f"{point.ptat.offset_v * 1e3:+.3f}", f"{point.reference.offset_v * 1e3:+.3f}"])
    parts.append("Terms of the drops\n~~~~~~~~~~~~~~~~~~\n\n" + fill("""
        V_PTAT moves with its pair's current, so the tails come from the constant-inversion loop. The stacks'
        conductance depends on their own drop, which is why V_REF is sized equal to V_PTAT at the trim
        temperature, and each amplifier has a systematic input error from the drain difference of its load
        mirror. The first column is d ln V_PTAT / d ln I of the pair, the next two d ln G / d ln V of each
        stack at its own drop minus one, and the last two the systematic error added to each drop.""") + "\n\n"
        + list_table(["corner", "T (C)", "V_PTAT (%/neper)", "stack at V_PTAT (%)", "stack at V_REF (%)",
                      "I_t error (mV)", "I_s error (mV)"], lines))

    # study figures
    try:
        figures = study_figures()
    except SizingError as error:
        parts.append(fill(f"The four figures of the bias cannot be computed from the hand analysis: {error}."))
        figures = None
    if figures:
        lines = [[corner, f"{row['slope_pct_per_c']:.3f}", f"{row['shape_c']:.2f}", f"{row['supply_pct']:.3f}"]
                 for corner, row in figures["corners"].items()]
        worst_figures = figures["worst"]
        lines.append(["worst", f"{worst_figures['slope_pct_per_c']:.3f}", f"{worst_figures['shape_c']:.2f}",
                      f"{worst_figures['supply_pct']:.3f}"])
        lines.append(["target", f"at least {STUDY_LIMITS['slope_pct_per_c']:g}", f"at most {STUDY_LIMITS['shape_c']:g}",
                      f"at most {STUDY_LIMITS['supply_pct']:g}"])
        parts.append("Figures of X\n~~~~~~~~~~~~\n\n" + fill(f"""
            The least slope of ln X over every 5 C step from -40 to 85 C, the process shape from
            {SHAPE_WINDOW_C[0]} to {SHAPE_WINDOW_C[1]} C after scaling each corner to tt at {TRIM_C} C and taking the
            difference to C through the local slope of tt, and the change of X from {SUPPLIES[0]:g} to
            {SUPPLIES[1]:g} V at 27 C. The hand analysis counts the drain-induced shift of every device but not the
            output conductance of the tails, so its supply figure is an estimate that may err either way: the
            schematic netlist's ratio_supply row reads 0.332 % at tt and 0.129 % at sf (sign-off run of
            temp_sensor on the schematic, signoff 1.6c). The whole cell draws
            {worst_figures['current_na']:.1f} nA at tt, 27 C against {STUDY_LIMITS['current_na']:g} nA.""") + "\n\n"
            + list_table(["corner", "least slope (%/C)", "process shape (C)", "supply change (%)"], lines))

    # triode
    lines = [[f"{row['device']} {row['index']}", f"{row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V", _mv(row["vsd_v"]),
              _mv(row["vov_v"]), f"{row['ratio']:.3f}", "pass" if triode_held(row["ratio"]) else "fail"] for row in triode_checks()]
    parts.append("Triode devices\n~~~~~~~~~~~~~~\n\n" + fill(f"""
        Every device of both stacks, numbered from VDD down, must stay in deep triode with V_SD at most
        {TRIODE_LIMIT:g} times its overdrive V_SG - V_T0. The gate sits on VSS, so V_SG is the device's
        source voltage and falls down the stack. The tail bias's resistor MBR is not held to this limit,
        because its current is set by the loop equation in moderate inversion and not by a resistance.""") + "\n\n"
        + list_table(["device", "point", "V_SD (mV)", "overdrive (mV)", "V_SD/V_ov", "result"], lines))

    # headroom
    rooms = headroom()
    text = ["Headroom\n~~~~~~~~", fill(f"""
        Each entry is the drain room of a saturated device less {SATURATION_UT:g} V_T, in mV, so a negative
        entry is a miss. The points are every corner at -40 and 85 C with 1.0 V and at 27 C with 0.9 V. The
        cold 0.9 V crossing runs outside CI.""")]
    for temp_c, vdd in ((-40.0, 1.0), (85.0, 1.0), (27.0, 0.9)):
        nodes = list(dict.fromkeys(row["node"] for row in rooms if (row["temp_c"], row["vdd"]) == (temp_c, vdd)))
        lines = []
        for node in nodes:
            cells = [node]
            for corner in CORNERS:
                match = [row for row in rooms if (row["node"], row["corner"], row["temp_c"], row["vdd"]) == (node, corner, temp_c, vdd)]
                cells.append(f"{match[0]['margin_v'] * 1e3:.0f}" if match and math.isfinite(match[0]["margin_v"]) else "none")
            lines.append(cells)
        text.append(f"At {temp_c:g} C and {vdd:g} V:\n\n" + list_table(["device", *CORNERS], lines))
    parts.append("\n\n".join(text))

    # loop
    lines = [[row["converter"], row["corner"], f"{row['temp_c']:g}", f"{20 * math.log10(row['gain']):.0f}",
              f"{row['unity_hz']:.0f}", f"{row['follower_hz']:.0f}", f"{row['node_b_hz']:.0f}", f"{row['margin_deg']:.0f}"]
             for row in loop_table()]
    parts.append("Loop gain and compensation\n~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n" + fill(f"""
        The amplifier's gain is the pair's transconductance over the output conductance of its pair device and
        load, taken from the drain-induced threshold shift of the fit. The loop closes through the pass device
        into its stack, which returns gm R / (1 + gm R) of the output swing to node B. The compensation MiM on the
        output sets the unity-gain frequency, and the phase margin counts the poles of the follower driving the
        pair's gates, the load mirror and node B. {sizes.compensation_um:g} x {sizes.compensation_um:g} um is
        the smallest side of {', '.join(f'{side:g}' for side in COMPENSATION_SIDES_UM)} um that keeps
        {PHASE_MARGIN_DEG:g} degrees everywhere.""") + "\n\n" + list_table(
        ["converter", "corner", "T (C)", "DC loop gain (dB)", "unity gain (Hz)", "follower pole (Hz)", "node B pole (Hz)",
         "phase margin (deg)"], lines))

    # start-up
    leak = kick_leak()
    parts.append("Start-up\n~~~~~~~~\n\n" + fill(f"""
        The tail bias has a zero-current state. At power-up the MiM CU of {KICK_CAP_UM[0]:g} x {KICK_CAP_UM[1]:g} um
        couples the kick node ks up with VDD, and the kick devices MUK and MUV ({KICK_UNIT[0]:g}/{KICK_UNIT[1]:g})
        pull the loop's pfet mirror gate and its cascode gate down. Once the loop carries current, MUD (a stack of
        {DISCHARGE_STACK} x {LONG_N[0]:g}/{LONG_N[1]:g} on the loop's gate line) discharges ks, which takes
        {kick_release_s() * 1e3:.2f} ms at tt, 27 C, and the kick draws nothing after that. The kick never
        reaches a gate line that the rings mirror. The converters need no kick of their own: each compensation
        MiM sits between the amplifier output and VDD, so the output starts at VDD with the pass device off, and
        the amplifier pulls it down once its tail runs, so the gate lines start from zero and carry no kick
        current. This analysis does not follow the transient, so how far the gate lines rise past their final
        value is left to the ramp benches.
        Off at ff, 85 C, the two kick devices leak {leak['leak_a'] * 1e12:.2f} pA against
        {KICK_LEAK_SHARE * 100:g} % of the tail current, {leak['limit_a'] * 1e12:.1f} pA."""))

    # planted fault
    bound = fault_bound()
    typical, _ = bound["tt, 27 C"]
    worst_a, (corner, temp_c) = bound["worst"]
    parts.append("Resistor length halved\n~~~~~~~~~~~~~~~~~~~~~~\n\n" + fill(f"""
        The planted fault halves the length of both stacks' devices to {FAULT_LENGTH_UM:g} um. Both converter
        currents roughly double while X hardly moves, and with the rings and the flip-flop scaled from their
        budgets by the starve currents, the sensor is predicted to draw {typical * 1e9:.0f} nA at tt, 27 C and
        {worst_a * 1e9:.0f} nA at the worst point of the grid ({corner}, {temp_c:g} C), against the
        specification's 400 nA. The fault therefore cannot fail the supply-current row."""))

    missed = problems()
    text = "Margins missed\n~~~~~~~~~~~~~~\n\n"
    if missed:
        text += fill("The hand analysis finds these margins missed. Each stays open until the design changes.") + "\n\n"
        text += "\n".join(f"- {line}" for line in missed)
    else:
        text += "The hand analysis finds no margin missed."
    parts.append(text)
    return ["\n\n".join(parts) + "\n"]
