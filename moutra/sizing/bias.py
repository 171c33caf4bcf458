"""PTAT bias: the loop of M1 to M7, its CTAT gate bias, the I_s generator and the start-up."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from moutra.sizing import models, study
from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

CELL = "ptat_bias"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = tuple(range(-40, 86, 5))
TRIM_C = 30
SHAPE_WINDOW_C = (-30, 70)
NOMINAL = ("tt", 27.0, 1.0)

# loop and targets at tt, 27 C
RATIO = 8
TARGET_BIAS_A = 1.5e-9
TARGET_GATE_LEVEL = 3.0
M3_LEVEL = 0.3
CASCODE_OFFSET_V = 0.2

# I_s generator: a string of DIVIDER diodes taps V_SG6 / DIVIDER, buffered across R7, plus SHARE I_B
DIVIDER = 10
SHARE = 1.0

# the active resistor's channel length is set here and nowhere else
M5_LENGTH_UM = 20.0

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NFET_UNIT = (2.0, 4.0)
PFET_UNIT = (4.0, 4.0)
LONG = (0.42, 20.0)
STRING_UNIT = (0.42, 2.0)
STARTUP_UNIT = (0.42, 10.0)
STARTUP_SOURCE = (0.42, 8.0)
STARTUP_CAP = (10.0, 10.0)

# limits the analysis holds the design to
TRIODE_LIMIT = 0.5
STARTUP_LEAK_SHARE = 0.01
WEAK = 0.1
SATURATION_UT = 4.0
STUDY_LIMITS = {"slope_pct_per_c": study.LIMITS["slope"], "shape_c": study.LIMITS["shape"],
                "supply_pct": study.LIMITS["supply"], "current_na": study.LIMITS["current"]}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    pair_units: int
    m5_stack: int
    m6_stack: int
    r7_stack: int
    cascode_n_stack: int
    cascode_p_stack: int


@dataclass(frozen=True)
class Point:
    """One solution of the loop at a corner, temperature and supply."""

    corner: str
    temp_c: float
    vdd: float
    bias_a: float
    loop_gain: float
    vptat_v: float
    vsg3_v: float
    vsg6_v: float
    vt6_v: float
    vgs2_v: float
    levels: dict
    it_a: float
    is_a: float
    r7_a: float
    supply_a: float

    @property
    def ratio(self) -> float:
        return self.it_a / self.is_a


# devices

def device(model: str, geometry: tuple, corner: str, temp_c: float, units: int = 1, stack: int = 1, triode: bool = False):
    """Parameters of units in parallel, each a stack of equal devices, as one device."""
    p = models.params(model, *geometry, corner, temp_c)
    if triode:
        p = models.triode_params(p)
    return replace(p, is_a=p.is_a * units / stack)


def gate_source(p, current: float) -> float:
    """V_GS of an nfet or V_SG of a pfet in saturation with the source on the bulk; it goes negative where a
    leaky pfet would need its gate beyond its source."""
    return p.polarity * models.gate_voltage(p, current)


def triode_current(p, vsg: float, vsd: float) -> float:
    return float(models.drain_current(p, -vsg, 0.0, -vsd))


# loop

def _branch(sizes: Sizes, corner: str, temp_c: float, vdd: float, bias_a: float, drift: float = 0.0) -> dict:
    """Every voltage and current of the loop for a trial I_B, with the M1 and M7 currents scaled by exp(drift)."""
    p3 = device(PFET, PFET_UNIT, corner, temp_c, units=sizes.pair_units)
    p6 = device(PFET, LONG, corner, temp_c, stack=sizes.m6_stack)
    p5 = device(PFET, (LONG[0], M5_LENGTH_UM), corner, temp_c, stack=sizes.m5_stack, triode=True)
    p2 = device(NFET, NFET_UNIT, corner, temp_c)
    ratio = RATIO * math.exp(drift)
    vsg3 = gate_source(p3, ratio * bias_a)
    vsg4 = gate_source(p3, bias_a)
    vptat = vsg3 - vsg4
    vsg6 = gate_source(p6, bias_a * math.exp(drift))
    return {
        "p3": p3, "p5": p5, "p6": p6, "p2": p2, "vsg3": vsg3, "vptat": vptat, "vsg6": vsg6,
        "m5_a": triode_current(p5, vsg6, vptat), "vgs2": gate_source(p2, bias_a),
    }


def _mismatch(sizes, corner, temp_c, vdd, log_bias, drift=0.0) -> float:
    # a triode current that underflows to zero reads as 1e-30 A, far below any trial I_B
    current = _branch(sizes, corner, temp_c, vdd, math.exp(log_bias), drift)["m5_a"]
    return math.log(max(current, 1e-30)) - log_bias


def roots(sizes: Sizes, corner: str, temp_c: float, vdd: float = 1.0, drift: float = 0.0) -> list:
    """Every I_B from 1 pA to 1 uA at which M5 carries I_B, with the loop gain there."""
    grid = np.linspace(math.log(1e-12), math.log(1e-6), 241)
    values = [_mismatch(sizes, corner, temp_c, vdd, x, drift) for x in grid]
    found = []
    for low, high, f_low, f_high in zip(grid, grid[1:], values, values[1:]):
        if f_low == 0 or f_low * f_high < 0:
            for _ in range(80):
                middle = 0.5 * (low + high)
                f_middle = _mismatch(sizes, corner, temp_c, vdd, middle, drift)
                if f_low * f_middle <= 0:
                    high, f_high = middle, f_middle
                else:
                    low, f_low = middle, f_middle
            log_bias = 0.5 * (low + high)
            step = 1e-3
            slope = (_mismatch(sizes, corner, temp_c, vdd, log_bias + step, drift)
                     - _mismatch(sizes, corner, temp_c, vdd, log_bias - step, drift)) / (2 * step)
            found.append((math.exp(log_bias), 1.0 + slope))
    return found


def supply_drift(corner: str, temp_c: float, vdd: float) -> float:
    """Log change of the M1 and M7 currents for a supply away from 1.0 V, through DIBL of each device and its cascode."""
    main = models.params(NFET, *NFET_UNIT, corner, temp_c)
    ut = models.thermal_voltage(temp_c)
    return main.sigma_v_per_v ** 2 * (vdd - 1.0) / (main.n * ut)


def solve(sizes: Sizes, corner: str, temp_c: float, vdd: float = 1.0) -> Point:
    """The intended solution: the stable root whose M6 sits above weak inversion."""
    drift = supply_drift(corner, temp_c, vdd)
    found = roots(sizes, corner, temp_c, vdd, drift)
    bias_a, gain, branch = _intended(found, sizes, corner, temp_c, vdd, drift)
    return _point(sizes, corner, temp_c, vdd, bias_a, gain, branch)


def _intended(found: list, sizes, corner, temp_c, vdd, drift):
    candidates = []
    for bias_a, gain in found:
        branch = _branch(sizes, corner, temp_c, vdd, bias_a, drift)
        level6 = models.inversion_coefficient(branch["p6"], bias_a)
        if gain < 1 and level6 > WEAK:
            candidates.append((bias_a, gain, branch))
    if len(candidates) != 1:
        listed = ", ".join(f"{bias * 1e9:.3g} nA (gain {gain:.2f})" for bias, gain in found) or "none"
        raise SizingError(f"{corner} {temp_c:g} C {vdd:g} V: {len(candidates)} stable solutions above weak inversion; roots {listed}")
    return candidates[0]


def _point(sizes, corner, temp_c, vdd, bias_a, gain, branch) -> Point:
    p7 = device(PFET, LONG, corner, temp_c, stack=sizes.r7_stack, triode=True)
    r7_a = triode_current(p7, branch["vsg6"], branch["vsg6"] / DIVIDER)
    is_a = SHARE * bias_a + r7_a
    levels = {
        "M1": models.inversion_coefficient(device(NFET, NFET_UNIT, corner, temp_c, units=RATIO), RATIO * bias_a),
        "M2": models.inversion_coefficient(branch["p2"], bias_a),
        "M3": models.inversion_coefficient(branch["p3"], RATIO * bias_a),
        "M4": models.inversion_coefficient(branch["p3"], bias_a),
        "M6": models.inversion_coefficient(branch["p6"], bias_a),
    }
    supply_a = (RATIO + 5 + SHARE) * bias_a + r7_a
    return Point(corner, float(temp_c), vdd, bias_a, gain, branch["vptat"], branch["vsg3"], branch["vsg6"],
                 branch["p6"].vt0_v, branch["vgs2"], levels, bias_a, is_a, r7_a, supply_a)


# sizing

def _closest(values: dict, target: float):
    return min(values, key=lambda key: abs(math.log(values[key] / target)))


@lru_cache(maxsize=None)
def size() -> Sizes:
    corner, temp_c, vdd = NOMINAL
    unit = models.params(PFET, *PFET_UNIT, corner, temp_c)
    pair_units = RATIO * math.ceil(RATIO * TARGET_BIAS_A / (unit.is_a * M3_LEVEL) / RATIO)

    long = models.params(PFET, *LONG, corner, temp_c)
    m6_stack = max(1, round(TARGET_GATE_LEVEL ** 2 * long.is_a / TARGET_BIAS_A))

    # M5 sets the current for a given M6
    currents = {}
    for stack in range(1, 41):
        trial = Sizes(pair_units, stack, m6_stack, 1, 1, 1)
        try:
            currents[stack] = solve(trial, corner, temp_c, vdd).bias_a
        except SizingError:
            continue
    if not currents:
        raise SizingError("no M5 stack from 1 to 40 gives a single stable solution at tt, 27 C")
    m5_stack = _closest(currents, TARGET_BIAS_A)

    # R7 carries about I_B
    point = solve(Sizes(pair_units, m5_stack, m6_stack, 1, 1, 1), corner, temp_c, vdd)
    r7 = {}
    for stack in range(1, 41):
        p7 = device(PFET, LONG, corner, temp_c, stack=stack, triode=True)
        r7[stack] = triode_current(p7, point.vsg6_v, point.vsg6_v / DIVIDER)
    r7_stack = _closest(r7, point.bias_a)

    # cascode gates sit CASCODE_OFFSET_V above and below the ratio devices' gates
    main_n = models.params(NFET, *NFET_UNIT, corner, temp_c)
    offsets_n = {stack: gate_source(device(NFET, LONG, corner, temp_c, stack=stack), point.bias_a)
                 - gate_source(main_n, point.bias_a) for stack in range(1, 41)}
    cascode_n_stack = min(offsets_n, key=lambda stack: abs(offsets_n[stack] - CASCODE_OFFSET_V))
    offsets_p = {stack: gate_source(device(PFET, LONG, corner, temp_c, stack=stack), point.bias_a)
                 - point.vsg3_v for stack in range(1, 41)}
    cascode_p_stack = min(offsets_p, key=lambda stack: abs(offsets_p[stack] - CASCODE_OFFSET_V))
    return Sizes(pair_units, m5_stack, m6_stack, r7_stack, cascode_n_stack, cascode_p_stack)


# figures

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


def study_figures() -> dict:
    """The four figures of the I_s study from the hand analysis, worst over the corners, and each corner's."""
    temps = np.array(TEMPS, float)
    trim = TEMPS.index(TRIM_C)
    window = (temps >= SHAPE_WINDOW_C[0]) & (temps <= SHAPE_WINDOW_C[1])
    typical = np.log([point.ratio for point in sweep("tt")])
    typical_slope = np.gradient(typical, temps)
    per_corner = {}
    for corner in CORNERS:
        log_ratio = np.log([point.ratio for point in sweep(corner)])
        scaled = log_ratio - log_ratio[trim] + typical[trim]
        low, high = (solve(size(), corner, 27.0, vdd).ratio for vdd in (0.9, 1.2))
        per_corner[corner] = {
            "slope_pct_per_c": 100 * float(np.gradient(log_ratio, temps).min()),
            "shape_c": float(np.abs((scaled - typical) / typical_slope)[window].max()),
            "supply_pct": 100 * abs(high / low - 1),
        }
    figures = worst(per_corner)
    figures["current_na"] = 1e9 * solve(size(), *NOMINAL).supply_a
    return {"worst": figures, "corners": per_corner}


def triode_checks() -> list:
    """V_SD/V_ov of M5 and R7 where the overdrive is least and the drop largest."""
    found = []
    for corner, temp_c, vdd in (("ss", -40.0, 1.0), ("ff", 85.0, 1.2)):
        point = attempt(corner, temp_c, vdd)
        if isinstance(point, str):
            found += [{"device": name, "corner": corner, "temp_c": temp_c, "vdd": vdd, "vsd_v": math.nan,
                       "vov_v": math.nan, "ratio": math.inf} for name in ("M5", "R7")]
            continue
        overdrive = point.vsg6_v - point.vt6_v
        for name, drop in (("M5", point.vptat_v), ("R7", point.vsg6_v / DIVIDER)):
            found.append({"device": name, "corner": corner, "temp_c": temp_c, "vdd": vdd,
                          "vsd_v": drop, "vov_v": overdrive, "ratio": drop / overdrive if overdrive > 0 else math.inf})
    return found


def headroom() -> list:
    """Margin left by each stack between the rails, at the slow corner's two low points and their crossing."""
    found = []
    for corner, temp_c, vdd in (("ss", -40.0, 1.0), ("ss", 27.0, 0.9), ("ss", -40.0, 0.9)):
        point = attempt(corner, temp_c, vdd)
        if isinstance(point, str):
            found.append({"stack": "every stack (no solution)", "corner": corner, "temp_c": temp_c, "vdd": vdd,
                          "need_v": math.nan, "margin_v": math.nan})
            continue
        saturation = SATURATION_UT * models.thermal_voltage(temp_c)
        stacks = {
            "A: M3, MC1, M1": point.vsg3_v + 2 * saturation,
            "B: M5, M4, MC4, MC2 and M2": point.vptat_v + 2 * saturation + point.vgs2_v,
            "M6, MC7, M7": point.vsg6_v + 2 * saturation,
            "R7, MS, MIS": point.vsg6_v / DIVIDER + saturation + point.vgs2_v,
            "OTA: MI, MT": point.vsg6_v / DIVIDER + point.vgs2_v + saturation,
        }
        for name, need in stacks.items():
            found.append({"stack": name, "corner": corner, "temp_c": temp_c, "vdd": vdd, "need_v": need, "margin_v": vdd - need})
    return found


def startup_leak() -> dict:
    """Off current of the two stacked pull-up pfets at ff, 85 C and 1.0 V against a share of the M1 current."""
    corner, temp_c = "ff", 85.0
    # two off devices in series leak about as one of twice the length
    stacked = models.params(PFET, STARTUP_UNIT[0], 2 * STARTUP_UNIT[1], corner, temp_c)
    point = attempt(corner, temp_c, 1.0)
    if isinstance(point, str):
        raise SizingError(f"no M1 current to compare the start-up leak with: {point}")
    limit = STARTUP_LEAK_SHARE * RATIO * point.bias_a
    return {"leak_a": stacked.ioff_1v0_a, "limit_a": limit, "m1_a": RATIO * point.bias_a}


def triode_held(ratio: float) -> bool:
    return ratio <= TRIODE_LIMIT


def headroom_held(margin_v: float) -> bool:
    return margin_v >= 0


def leak_held(leak_a: float, limit_a: float) -> bool:
    return leak_a <= limit_a


def worst(per_corner: dict) -> dict:
    """Least slope and largest shape and supply change over the corners; a missing figure is the worst."""
    def pick(key, choose):
        values = [row[key] for row in per_corner.values()]
        if not values or any(value is None or math.isnan(value) for value in values):
            return math.nan
        return choose(values)

    return {"slope_pct_per_c": pick("slope_pct_per_c", min), "shape_c": pick("shape_c", max), "supply_pct": pick("supply_pct", max)}


def problems() -> list:
    """Every margin of the hand analysis that the design misses, one message each."""
    found = [f"{row['device']} at {row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V: V_SD/V_ov = {row['ratio']:.2f} above {TRIODE_LIMIT:g}"
             for row in triode_checks() if not triode_held(row["ratio"])]
    found += [f"stack {row['stack']} at {row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V: margin {row['margin_v'] * 1e3:.0f} mV"
              for row in headroom() if not headroom_held(row["margin_v"])]
    leak = startup_leak()
    if not leak_held(leak["leak_a"], leak["limit_a"]):
        found.append(f"start-up pull-up leaks {leak['leak_a'] * 1e12:.1f} pA at ff, 85 C against {leak['limit_a'] * 1e12:.1f} pA")
    for corner in CORNERS:
        for temp_c in (-40.0, 27.0, 85.0):
            point = attempt(corner, temp_c)
            if isinstance(point, str):
                found.append(point)
            elif not point.levels["M3"] <= WEAK:
                found.append(f"M3 at {corner}, {temp_c:g} C: inversion coefficient {point.levels['M3']:.2f} above {WEAK:g}")
    return found


# device table

def rows() -> list:
    sizes = size()

    def row(name, model, geometry, role, units=1, stack=1):
        return Row(CELL, name, model, geometry[0], geometry[1], units, stack, 1.0, role)

    found = [
        # ratio pair and its cascodes
        row("M1", NFET, NFET_UNIT, "ratio", units=RATIO),
        row("M2", NFET, NFET_UNIT, "ratio"),
        row("MC1", NFET, NFET_UNIT, "cascode", units=RATIO),
        row("MC2", NFET, NFET_UNIT, "cascode"),
        # pfet pair, active resistor and its gate bias
        row("M3", PFET, PFET_UNIT, "pair", units=sizes.pair_units),
        row("M4", PFET, PFET_UNIT, "pair", units=sizes.pair_units),
        row("MC4", PFET, PFET_UNIT, "cascode", units=sizes.pair_units),
        row("M5", PFET, (LONG[0], M5_LENGTH_UM), "triode", stack=sizes.m5_stack),
        row("M6", PFET, LONG, "diode", stack=sizes.m6_stack),
        row("M7", NFET, NFET_UNIT, "sink"),
        row("MC7", NFET, NFET_UNIT, "cascode"),
        # cascode gate bias
        row("MBN", NFET, LONG, "diode", stack=sizes.cascode_n_stack),
        row("MBNS", PFET, PFET_UNIT, "source", units=sizes.pair_units // RATIO),
        row("MBP", PFET, LONG, "diode", stack=sizes.cascode_p_stack),
        row("MBPS", NFET, NFET_UNIT, "sink"),
        # I_s generator
        row("MR7", PFET, LONG, "triode", stack=sizes.r7_stack),
        row("MI1", NFET, NFET_UNIT, "pair"),
        row("MI2", NFET, NFET_UNIT, "pair"),
        row("ML1", PFET, PFET_UNIT, "load"),
        row("ML2", PFET, PFET_UNIT, "load"),
        row("MT", NFET, NFET_UNIT, "sink"),
        row("MS", NFET, NFET_UNIT, "source"),
        row("MSH", PFET, PFET_UNIT, "source", units=max(1, round(SHARE * sizes.pair_units / RATIO))),
        row("MIS", NFET, NFET_UNIT, "diode"),
        # start-up
        row("MU", PFET, STARTUP_UNIT, "startup", stack=2),
        row("MUN", PFET, STARTUP_UNIT, "startup", stack=2),
        row("MUR", PFET, STARTUP_UNIT, "startup", stack=2),
        row("MUC", PFET, STARTUP_SOURCE, "source"),
        Row(CELL, "CU", "cap_mim_m3_1", STARTUP_CAP[0], STARTUP_CAP[1], 1, 1, 1.0, "capacitor"),
    ]
    found += [row(f"MD{index}", PFET, STRING_UNIT, "diode") for index in range(1, DIVIDER + 1)]
    return found


# notes





def _number(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}g}"


def sections() -> list:
    sizes = size()
    parts = ["PTAT bias\n---------"]
    parts.append(fill(f"""
        M2 (one unit) and M1 ({RATIO} units)
        share a gate, so branch A carries {RATIO} times the current of branch B. M3 is the pfet
        diode of branch A. M4 mirrors it in branch B from its own well, with its source one drop
        below VDD across the triode pfet M5, so the drop is the difference of the two pfets'
        source-gate voltages. M6 is a pfet diode fed by M7, a copy of I_B, and holds the gate of M5
        at VDD minus V_SG6. Every ratio device and mirror output has a cascode. I_s is the current
        of a second triode pfet R7 on the gate line of M5, across which the buffered tap of a
        string of {DIVIDER} diode-connected pfets puts V_SG6/{DIVIDER}, plus {SHARE:g} I_B."""))
    parts.append(fill("""
        Every figure below is computed by ``python3 -m moutra.sizing`` (the ``make sizing``
        target) from the device parameters in tests/fixtures/device_params.csv, which
        ``python3 -m moutra.sizing.extract`` took from the kit's models. Devices are modelled by
        the simplified EKV equations of that fit, with the triode fit for M5 and R7."""))

    # sizes
    heads = ["choice", "value", "why"]
    lines = [
        ["K (M1 units over M2)", str(RATIO), "the ratio of the sample pair cell"],
        ["I_B at tt, 27 C", f"{TARGET_BIAS_A * 1e9:g} nA target", "keeps the whole bias under the 25 nA budget"],
        ["M3 and M4", f"{sizes.pair_units} units of {PFET_UNIT[0]:g}/{PFET_UNIT[1]:g}", f"the fewest multiple of {RATIO} units that keeps M3 below an inversion coefficient of {M3_LEVEL:g} at tt, 27 C"],
        ["M6", f"{sizes.m6_stack} x {LONG[0]:g}/{LONG[1]:g} in series", f"square root of its inversion coefficient near {TARGET_GATE_LEVEL:g}"],
        ["M5", f"{sizes.m5_stack} x {LONG[0]:g}/{M5_LENGTH_UM:g} in series", "the stack whose solution lies nearest the target I_B"],
        ["R7", f"{sizes.r7_stack} x {LONG[0]:g}/{LONG[1]:g} in series", "carries about I_B at tt, 27 C"],
        ["diode string", f"{DIVIDER} x {STRING_UNIT[0]:g}/{STRING_UNIT[1]:g}", "the longest study tap (8) left R7 at a V_SD/V_ov of 0.56 at ss, -40 C, so the tap is V_SG6/10"],
        ["I_B share in I_s", f"{SHARE:g}", "the chosen attempt of the I_s study"],
        ["cascode gate diodes", f"nfet {sizes.cascode_n_stack}, pfet {sizes.cascode_p_stack} x {LONG[0]:g}/{LONG[1]:g}", f"gates about {CASCODE_OFFSET_V:g} V from the ratio devices' gates"],
    ]
    parts.append("Sizes\n~~~~~\n\n" + list_table(heads, lines))

    # PTAT slope
    lines = []
    for corner in CORNERS:
        cells = [corner]
        for temp_c in (-40.0, 27.0, 85.0):
            p = models.params(PFET, *PFET_UNIT, corner, temp_c)
            cells.append(f"{p.eta:.3f}, {1e3 * p.eta * models.thermal_voltage(temp_c) * math.log(RATIO):.1f}")
        lines.append(cells)
    parts.append("PTAT slope\n~~~~~~~~~~\n\n" + fill(f"""
        The drop across M5 is eta V_T ln {RATIO} while M3 and M4 stay in weak inversion, with eta
        the weak-inversion slope factor of the pfet unit taken from the kit's models. Each entry
        gives eta and the drop in mV.""") + "\n\n" + list_table(["corner", "-40 C", "27 C", "85 C"], lines))

    # loop solutions
    lines = []
    for corner in CORNERS:
        for temp_c in (-40.0, 27.0, 85.0):
            point = attempt(corner, temp_c)
            if isinstance(point, str):
                lines.append([corner, f"{temp_c:g}", "no solution", "", "", "", "", "", "", "", ""])
                continue
            others = [f"{current * 1e9:.3g} ({gain:.1f})" for current, gain in roots(sizes, corner, temp_c)
                      if not math.isclose(current, point.bias_a, rel_tol=1e-6)]
            lines.append([corner, f"{temp_c:g}", _number(point.bias_a * 1e9), f"{point.loop_gain:.2f}",
                          f"{point.vptat_v * 1e3:.1f}", f"{point.vsg6_v:.3f}", _number(point.levels["M2"], 2),
                          _number(point.levels["M3"], 2), _number(point.levels["M4"], 2), _number(point.levels["M6"], 2),
                          ", ".join(others) or "none"])
    parts.append("Loop solutions\n~~~~~~~~~~~~~~\n\n" + fill(f"""
        The loop is solved for I_B at 1.0 V by scanning from 1 pA to 1 uA for every current that M5
        carries back. The loop gain is d ln I(M5) / d ln I_B at the solution and must stay below
        one for a stable point. A solution counts only where M6 is above weak inversion
        (inversion coefficient above {WEAK:g}), because the other roots are the degenerate
        weak-inversion state. M3 and M4 must stay below {WEAK:g} for the drop to be PTAT. The last
        column lists every other root with its loop gain, so a strong-inversion solution would show
        there.""")
        + "\n\n" + list_table(["corner", "T (C)", "I_B (nA)", "loop gain", "drop (mV)", "V_SG6 (V)", "IC M2", "IC M3",
                             "IC M4", "IC M6", "other roots, nA (gain)"], lines))

    # ratio and study figures
    try:
        figures = study_figures()
    except SizingError as error:
        figures = None
        reason = str(error)
    lines = []
    for corner in CORNERS:
        cells = [corner]
        for temp_c in (-40.0, 30.0, 85.0):
            point = attempt(corner, temp_c)
            cells.append("none" if isinstance(point, str) else f"{point.ratio:.4f}")
        lines.append(cells)
    text = "I_t over I_s\n~~~~~~~~~~~~\n\n" + list_table(["corner", "-40 C", "30 C", "85 C"], lines) + "\n\n"
    if figures is None:
        text += fill(f"The four study figures cannot be computed from the hand analysis, because the loop has no solution at one point: {reason}.")
    else:
        worst = figures["worst"]
        study = [
            ["least slope of ln(I_t/I_s)", "%/C", f"{worst['slope_pct_per_c']:.3f}", f"at least {STUDY_LIMITS['slope_pct_per_c']:g}"],
            ["process shape, -30 to 70 C", "C", f"{worst['shape_c']:.2f}", f"at most {STUDY_LIMITS['shape_c']:g}"],
            ["change from 0.9 to 1.2 V at 27 C", "%", f"{worst['supply_pct']:.3f}", f"at most {STUDY_LIMITS['supply_pct']:g}"],
            ["bias current at tt, 27 C", "nA", f"{worst['current_na']:.1f}", f"at most {STUDY_LIMITS['current_na']:g}"],
        ]
        text += fill("The four figures of the I_s study from the hand analysis, each the worst over the five corners:") + "\n\n"
        text += list_table(["figure", "unit", "hand analysis", "target"], study)
    parts.append(text)

    # triode
    lines = [[row["device"], f"{row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V", f"{row['vsd_v'] * 1e3:.1f}",
              f"{row['vov_v'] * 1e3:.1f}", f"{row['ratio']:.2f}", "pass" if row["ratio"] <= TRIODE_LIMIT else "fail"]
             for row in _safe(triode_checks)]
    parts.append("Triode devices\n~~~~~~~~~~~~~~\n\n" + fill(f"""
        M5 and R7 must stay in deep triode, with V_SD at most {TRIODE_LIMIT:g} times the overdrive
        V_SG6 - V_T0 of their shared gate line.""") + "\n\n"
        + list_table(["device", "point", "V_SD (mV)", "overdrive (mV)", "V_SD/V_ov", "result"], lines))

    # headroom
    lines = [[row["stack"], f"{row['corner']}, {row['temp_c']:g} C, {row['vdd']:g} V", f"{row['need_v']:.3f}",
              f"{row['margin_v'] * 1e3:.0f}"] for row in _safe(headroom)]
    parts.append("Headroom\n~~~~~~~~\n\n" + fill(f"""
        Each stack needs its gate-source voltages and {SATURATION_UT:g} V_T for every saturated
        device between the rails. The ss, -40 C, 0.9 V point is the crossing that runs outside
        CI.""") + "\n\n" + list_table(["stack", "point", "needs (V)", "margin (mV)"], lines))

    # start-up and budget
    leak = _safe(startup_leak)
    if leak:
        leak = leak[0]
        parts.append("Start-up\n~~~~~~~~\n\n" + fill(f"""
            The pull-up MU is two pfets of {STARTUP_UNIT[0]:g}/{STARTUP_UNIT[1]:g} in series. Off at ff and
            85 C with 1.0 V across, they leak about as one device of twice the length,
            {leak['leak_a'] * 1e12:.2f} pA, against {STARTUP_LEAK_SHARE * 100:g}% of the M1 current,
            {leak['limit_a'] * 1e12:.1f} pA. Two more stacks of the same size, gated by su like MU,
            pull the cascode gate line vcn up (MUN) and the gate line gc of M5, M6 and R7 down
            (MUR) while the loop starts. Their leakage does not enter M1. MUC of
            {STARTUP_SOURCE[0]:g}/{STARTUP_SOURCE[1]:g} charges the {STARTUP_CAP[0]:g} x {STARTUP_CAP[1]:g} um
            capacitor CU on su slowly enough that the pull-ups stay on until the loop has settled
            (``python3 benches/probes/startup_probe.py``)."""))

    missed = problems()
    text = "Margins missed\n~~~~~~~~~~~~~~\n\n"
    if missed:
        text += fill("The hand analysis finds these margins missed. Each stays open until the design changes.") + "\n\n"
        text += "\n".join(f"- {line}" for line in missed)
    else:
        text += "The hand analysis finds no margin missed."
    parts.append(text)
    return ["\n\n".join(parts) + "\n"]


def _safe(function) -> list:
    try:
        found = function()
    except SizingError:
        return []
    return found if isinstance(found, list) else [found]
