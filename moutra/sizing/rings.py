"""Rings: starve mirrors, stage loads, the Cm and TRIM banks, lock range, resolution and leakage."""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from moutra.loop import arithmetic
from moutra.sizing import bias, models
from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

TCO = "tco_ring"
DCO = "dco_ring"
CELLS = (TCO, DCO)
CORNERS = bias.CORNERS
TEMPS = bias.TEMPS
TABLE_TEMPS = (-40, 30, 85)
VDD = 1.0

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
MIM = "cap_mim_m3_1"

# Ring constant k of f = I / (k V C), with C the mean switched capacitance of a
# stage, from benches/probes/ring_calibration.py: the sized TCO at tt and 27 C
# with TRIM 2 ran at 97.94 kHz and drew 20.09 nA besides its reference source
# (ngspice-45, the kit's combined models). Run the probe again after any change
# of size.
RING_CONSTANT = 1.921
PROBE_SUPPLY_A = 20.09e-9
CALIBRATION_TRIM = 2

# The same probe with --trim 0 and --trim 6 ran at 115.1 and 79.18 kHz.
PROBE_BANK_HZ = {0: 115.1e3, 6: 79.18e3}

# f_H of the ring bench at tt on a held starve current (signoff sim of
# ring_frequency on the schematic, signoff 1.6c)
BENCH_F_H_HZ = {-40: 107.3e3, 27: 95.4e3}

# sizes
STARVE_N = bias.NFET_UNIT
STARVE_P = bias.PFET_UNIT
SWITCH_P = (0.42, 4.0)
SWITCH_N = (0.42, 1.0)
TRIGGER_P = (0.42, 2.0)
TRIGGER_N = (0.42, 0.5)
LOGIC_P = (0.42, 4.0)
LOGIC_N = (0.42, 1.0)
BANK_SWITCH_N = (0.42, 1.0)
BANK_GATE_N = (0.42, 1.0)
BANK_GATE_P = (0.42, 2.0)
MIM_UNIT = (2.0, 2.0)
BITS = 4
STAGE_UNITS = 6
# the two converters of the bias give I_t and I_s near equal at 30 C, so both rings take the full gate-line unit
DCO_SPLIT = 1
TCO_UNITS = STAGE_UNITS
DCO_UNITS = STAGE_UNITS // DCO_SPLIT
LOADS = (3, 2, 1)
TRIGGER_NODE = 2
TRIGGER_UNITS = 1

# targets and the specification's limits
DESIGN_Q = arithmetic.DESIGN_Q
LOCK_MARGIN = 0.05
WINDOW_S = 10e-3
RESOLUTION_LIMIT = 0.5
TRIM_C = bias.TRIM_C
Q_TOLERANCE = 0.02
SPARE_CODES = 1
LEAK_CORNER = "ff"
LEAK_TEMPS = (70, 85)
BUDGETS_A = {TCO: 20e-9, DCO: 25e-9}

# gate oxide of each model (toxe) and the MiM area capacitance and edge growth, from the kit's models
VACUUM_F_PER_UM = 8.8541878128e-18
OXIDE_PERMITTIVITY = 3.9
OXIDE_UM = {NFET: 4.148e-3, PFET: 4.23e-3}
MIM_CORNERS = {"low": (1.78e-15, 0.055), "nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}


class RingError(ValueError):
    pass


# capacitance

def gate_capacitance(model: str, w: float, l: float) -> float:
    """Oxide capacitance of the whole gate area, in F."""
    if model not in OXIDE_UM:
        raise RingError(f"no gate oxide known for {model}")
    if not (w > 0 and l > 0 and math.isfinite(w) and math.isfinite(l)):
        raise RingError(f"{model} needs a positive w and l, not {w} and {l}")
    return OXIDE_PERMITTIVITY * VACUUM_F_PER_UM * w * l / OXIDE_UM[model]


def unit_capacitance(mim: str = "nominal") -> float:
    if mim not in MIM_CORNERS:
        raise RingError(f"unknown MiM corner {mim!r}; known are {', '.join(MIM_CORNERS)}")
    area, growth = MIM_CORNERS[mim]
    return area * (MIM_UNIT[0] + growth) * (MIM_UNIT[1] + growth)


def stage_gate() -> float:
    return gate_capacitance(PFET, *SWITCH_P) + gate_capacitance(NFET, *SWITCH_N)


def trigger_gate() -> float:
    # the Schmitt trigger's input drives two pfets and two nfets
    return 2 * gate_capacitance(PFET, *TRIGGER_P) + 2 * gate_capacitance(NFET, *TRIGGER_N)


def nodes(mim: str = "nominal") -> list:
    """Gate and MiM part of each stage node without the bank, in F."""
    return [(stage_gate() + (trigger_gate() if node == TRIGGER_NODE else 0.0), units * unit_capacitance(mim))
            for node, units in enumerate(LOADS, start=1)]


def ring_capacitance(bank_units: int, mim: str = "nominal") -> float:
    """Switched capacitance of the three nodes together with bank_units MiM units in."""
    if not isinstance(bank_units, int) or isinstance(bank_units, bool) or not 0 <= bank_units < 2 ** BITS:
        raise RingError(f"a {BITS}-bit bank holds 0 to {2 ** BITS - 1} units, not {bank_units!r}")
    return sum(gate + load for gate, load in nodes(mim)) + bank_units * unit_capacitance(mim)


def frequency(current_a: float, capacitance_f: float, constant: float = RING_CONSTANT, vdd: float = VDD) -> float:
    """f = I / (k V C), with capacitance_f the sum of the three nodes and C its mean."""
    values = (current_a, capacitance_f, constant, vdd)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise RingError(f"ring frequency needs positive current, capacitance, constant and supply, not {values}")
    return current_a / (constant * vdd * capacitance_f / 3)


# loop arithmetic

def density(f_t: float, f_h: float, f_l: float) -> float:
    """Ones per DCO cycle in lock."""
    try:
        return arithmetic.density(f_t, f_h, f_l)
    except arithmetic.LoopError as error:
        raise RingError(str(error)) from None


def step(frequency_hz: float, slope_per_c: float, window_s: float = WINDOW_S) -> float:
    """Resolution in C per count: 1 / (M |dmu/dT|) with M the DCO cycles of one window."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0 and math.isfinite(window_s) and window_s > 0):
        raise RingError(f"resolution needs a positive frequency and window, not {frequency_hz} Hz and {window_s} s")
    if not math.isfinite(slope_per_c):
        raise RingError(f"the slope {slope_per_c} is not a number")
    if slope_per_c == 0:
        return math.inf
    return 1 / (frequency_hz * window_s * abs(slope_per_c))


def lock_held(margin: float) -> bool:
    return margin >= LOCK_MARGIN


def resolution_held(step_c: float) -> bool:
    return step_c <= RESOLUTION_LIMIT


def spared(code: int) -> bool:
    return SPARE_CODES <= code <= 2 ** BITS - 1 - SPARE_CODES


def least(values: dict):
    """Key and value of the least entry; an empty or unreadable set fails."""
    return _pick(values, min)


def greatest(values: dict):
    return _pick(values, max)


def _pick(values: dict, choose):
    if not values:
        raise RingError("nothing to choose from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise RingError(f"{key}: {value!r} is not a number")
    key = choose(values, key=values.get)
    return key, values[key]


# operating points

@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    it_a: float
    is_a: float
    f_t: float
    f_h: float
    f_l: float

    @property
    def tco_a(self) -> float:
        return TCO_UNITS * self.it_a

    @property
    def dco_a(self) -> float:
        return DCO_UNITS * self.is_a

    @property
    def q(self) -> float:
        return self.f_l / self.f_h

    @property
    def r(self) -> float:
        return self.f_t / self.f_h

    @property
    def mu(self) -> float:
        return density(self.f_t, self.f_h, self.f_l)


@lru_cache(maxsize=None)
def currents(corner: str) -> dict:
    """I_t and I_s of the bias at every temperature of the grid."""
    try:
        points = bias.sweep(corner)
    except bias.SizingError as error:
        raise RingError(str(error)) from None
    return {p.temp_c: (p.it_a, p.is_a) for p in points}


def point(corner: str, temp_c: float, trim: int, cm: int, mim: str = "nominal") -> Point:
    here = currents(corner)
    if float(temp_c) not in here:
        raise RingError(f"no bias point at {temp_c} C; the grid runs from {TEMPS[0]} to {TEMPS[-1]} C in 5 C steps")
    it_a, is_a = here[float(temp_c)]
    high = ring_capacitance(0, mim)
    return Point(corner, float(temp_c), it_a, is_a,
                 frequency(TCO_UNITS * it_a, ring_capacitance(trim, mim)),
                 frequency(DCO_UNITS * is_a, high),
                 frequency(DCO_UNITS * is_a, ring_capacitance(cm, mim)))


@lru_cache(maxsize=None)
def cm_code() -> int:
    """The CM code whose q lies nearest the design q at nominal MiM."""
    high = ring_capacitance(0)
    return min(range(1, 2 ** BITS), key=lambda code: abs(high / ring_capacitance(code) - DESIGN_Q))


def trim_code(corner: str, target_r: float) -> int:
    """The TRIM code that brings r at the trim temperature nearest target_r."""
    ratios = {code: point(corner, TRIM_C, code, cm_code()).r for code in range(2 ** BITS)}
    return min(ratios, key=lambda code: abs(math.log(ratios[code] / target_r)))


def trim_codes(nominal: int) -> dict:
    target = point("tt", TRIM_C, nominal, cm_code()).r
    return {corner: trim_code(corner, target) for corner in CORNERS}


def sweep(corner: str, trim: int, cm: int) -> tuple:
    return tuple(point(corner, temp_c, trim, cm) for temp_c in TEMPS)


def margins(points: tuple) -> dict:
    """Least room above f_t to f_H and below f_t to f_L, each with its temperature."""
    above = {p.temp_c: p.f_h / p.f_t - 1 for p in points}
    below = {p.temp_c: p.f_t / p.f_l - 1 for p in points}
    return {"high": least(above), "low": least(below)}


@lru_cache(maxsize=None)
def nominal_trim() -> int:
    """The nominal TRIM code at tt whose trimmed corners keep the widest lock margin."""
    least_margin = {}
    for nominal in range(2 ** BITS):
        codes = trim_codes(nominal)
        found = [margins(sweep(corner, codes[corner], cm_code())) for corner in CORNERS]
        least_margin[nominal] = min(min(each["high"][1], each["low"][1]) for each in found)
    return greatest(least_margin)[0]


@lru_cache(maxsize=None)
def design() -> dict:
    """Codes and the trimmed sweep of every corner."""
    codes = trim_codes(nominal_trim())
    return {"cm": cm_code(), "nominal_trim": nominal_trim(), "trim": codes,
            "sweeps": {corner: sweep(corner, codes[corner], cm_code()) for corner in CORNERS}}


def resolutions(points: tuple) -> dict:
    """Step in C per count at every temperature of a sweep, from the slope of mu on the 5 C grid."""
    temps = np.array([p.temp_c for p in points])
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise RingError("a resolution sweep needs at least two rising temperatures")
    # a point out of lock gives no reading, so its step and its neighbours' are infinite
    slopes = np.gradient(np.array([locked_density(p) for p in points]), temps)
    return {p.temp_c: step(p.f_t, float(slope)) if math.isfinite(slope) else math.inf for p, slope in zip(points, slopes)}


def locked_density(p) -> float:
    """mu of a point, or NaN where f_t lies outside the lock range."""
    try:
        return p.mu
    except RingError:
        return math.nan


def worst_resolution() -> dict:
    """The coarsest step of every corner, with its temperature."""
    return {corner: greatest(resolutions(points)) for corner, points in design()["sweeps"].items()}


def coverage() -> dict:
    codes = design()["trim"]
    return {"codes": codes, "covered": all(spared(code) for code in codes.values())}


def cm_step() -> float:
    """Relative change of f_L for one CM code."""
    code = cm_code()
    return ring_capacitance(code + 1) / ring_capacitance(code) - 1


def trim_step() -> float:
    code = design()["nominal_trim"]
    return ring_capacitance(code + 1) / ring_capacitance(code) - 1


def q_spread() -> dict:
    """q of the chosen CM code at the MiM corners, with the gate share of C_H."""
    code = cm_code()
    found = {}
    for mim in MIM_CORNERS:
        high = ring_capacitance(0, mim)
        gate = sum(part for part, _ in nodes(mim))
        found[mim] = {"q": high / ring_capacitance(code, mim), "gate_share": gate / high,
                      "high_f": high, "cm_f": code * unit_capacitance(mim)}
    return found


def leak_ratios() -> list:
    """Off current of each stage switch at the leak corner against the starve current of both rings.

    A leak on either edge slows that edge, so f falls by about the mean of the
    pfet and nfet leaks over the starve current. The two starve currents part
    with temperature, so r moves by the difference, worth shift / (d ln r / dT) in C.
    """
    found = []
    for temp_c in LEAK_TEMPS:
        p = models.params(PFET, *SWITCH_P, LEAK_CORNER, temp_c)
        n = models.params(NFET, *SWITCH_N, LEAK_CORNER, temp_c)
        it_a, is_a = currents(LEAK_CORNER)[float(temp_c)]
        tco, dco = TCO_UNITS * it_a, DCO_UNITS * is_a
        mean_leak = (p.ioff_1v0_a + n.ioff_1v0_a) / 2
        shift = (1 - mean_leak / tco) / (1 - mean_leak / dco) - 1
        by_temp = {each.temp_c: each for each in design()["sweeps"][LEAK_CORNER]}
        lower, upper = by_temp[temp_c - 5], by_temp[min(temp_c + 5, TEMPS[-1])]
        slope = math.log(upper.r / lower.r) / (upper.temp_c - lower.temp_c)
        found.append({"temp_c": temp_c, "pfet_a": p.ioff_1v0_a, "nfet_a": n.ioff_1v0_a, "tco_a": tco, "dco_a": dco,
                      "pfet_tco": p.ioff_1v0_a / tco, "pfet_dco": p.ioff_1v0_a / dco,
                      "nfet_tco": n.ioff_1v0_a / tco, "nfet_dco": n.ioff_1v0_a / dco,
                      "r_shift": shift, "shift_c": shift / slope})
    return found


def problems() -> list:
    """Every margin of the ring sizing that the design misses, one message each."""
    found = []
    for corner, points in design()["sweeps"].items():
        room = margins(points)
        for side, name in (("high", "f_H above f_t"), ("low", "f_L below f_t")):
            temp_c, margin = room[side]
            if not lock_held(margin):
                found.append(f"{corner}: {name} by {100 * margin:.1f}% at {temp_c:g} C, under {100 * LOCK_MARGIN:g}%")
    for corner, (temp_c, step_c) in worst_resolution().items():
        if math.isinf(step_c):
            found.append(f"{corner}: no resolution at {temp_c:g} C, where f_t lies outside the lock range")
        elif not resolution_held(step_c):
            found.append(f"{corner}: resolution {step_c:.3f} C/LSB at {temp_c:g} C, over {RESOLUTION_LIMIT:g}")
    codes = coverage()["codes"]
    found += [f"{corner}: TRIM code {code} leaves no code to spare" for corner, code in codes.items() if not spared(code)]
    if not cm_step() < LOCK_MARGIN:
        found.append(f"one CM code moves f_L by {100 * cm_step():.1f}%, not less than the {100 * LOCK_MARGIN:g}% lock margin")
    low, high = sorted(PROBE_BANK_HZ)
    measured, related = PROBE_BANK_HZ[high] / PROBE_BANK_HZ[low], ring_capacitance(low) / ring_capacitance(high)
    if abs(measured - related) > Q_TOLERANCE:
        found.append(f"q of {high} bank units is {measured:.3f} in the probe against {related:.3f} from the relation")
    if PROBE_SUPPLY_A > BUDGETS_A[TCO]:
        found.append(f"{TCO}: {PROBE_SUPPLY_A * 1e9:.1f} nA in the probe, over its {BUDGETS_A[TCO] * 1e9:g} nA budget")
    return found


# device table

def rows() -> list:
    found = []
    for cell in CELLS:
        def row(name, model, geometry, role, count=1):
            return Row(cell, name, model, geometry[0], geometry[1], count, 1, VDD, role)

        # Both rings take their starve lines through the same chain of diodes, and every
        # stage unit carries about the same current in both. A 6-unit stage at I_t ran
        # some 15% faster than a 3-unit stage at I_s in the calibration probe, and an
        # nfet line taken straight from the bias ran 18% below one through the chain.
        split = 1 if cell == TCO else DCO_SPLIT
        found += [
            row("MNR", NFET, STARVE_N, "mirror"),
            row("MPR", PFET, STARVE_P, "mirror", split),
            row("MPN", PFET, STARVE_P, "source"),
            row("MND", NFET, STARVE_N, "mirror"),
        ]
        for stage in (1, 2, 3):
            found += [
                row(f"MPS{stage}", PFET, STARVE_P, "source", STAGE_UNITS),
                row(f"MP{stage}", PFET, SWITCH_P, "ring_switch"),
                row(f"MN{stage}", NFET, SWITCH_N, "ring_switch"),
                row(f"MNS{stage}", NFET, STARVE_N, "sink", STAGE_UNITS),
                row(f"CL{stage}", MIM, MIM_UNIT, "capacitor", LOADS[stage - 1]),
            ]

        # bank on the third node, switched as in mim_array
        for bit in range(BITS):
            found += [
                row(f"C{bit}", MIM, MIM_UNIT, "capacitor", 2 ** bit),
                row(f"MS{bit}", NFET, BANK_SWITCH_N, "switch"),
                row(f"MTN{bit}", NFET, BANK_GATE_N, "switch"),
                row(f"MTP{bit}", PFET, BANK_GATE_P, "switch"),
            ]

        # Schmitt trigger on n2, limited by its own mirror outputs
        found += [
            row("MSPL", PFET, STARVE_P, "source", TRIGGER_UNITS),
            row("MSP1", PFET, TRIGGER_P, "logic"),
            row("MSP2", PFET, TRIGGER_P, "logic"),
            row("MSP3", PFET, TRIGGER_P, "hysteresis"),
            row("MSN1", NFET, TRIGGER_N, "logic"),
            row("MSN2", NFET, TRIGGER_N, "logic"),
            row("MSN3", NFET, TRIGGER_N, "hysteresis"),
            row("MSNL", NFET, STARVE_N, "sink", TRIGGER_UNITS),
        ]

        # bank gates: static TRIM inverters in the TCO, b_o AND CM[bit] in the DCO
        for bit in range(BITS):
            if cell == TCO:
                found += [row(f"MIP{bit}", PFET, LOGIC_P, "logic"), row(f"MIN{bit}", NFET, LOGIC_N, "logic")]
            else:
                found += [
                    row(f"MDP{bit}A", PFET, LOGIC_P, "logic"),
                    row(f"MDP{bit}B", PFET, LOGIC_P, "logic"),
                    row(f"MDN{bit}A", NFET, LOGIC_N, "logic"),
                    row(f"MDN{bit}B", NFET, LOGIC_N, "logic"),
                    row(f"MEP{bit}", PFET, LOGIC_P, "logic"),
                    row(f"MEN{bit}", NFET, LOGIC_N, "logic"),
                ]
    return found


# notes

def _khz(value: float) -> str:
    return f"{value * 1e-3:.1f}"


def sections() -> list:
    found = design()
    cm, nominal, codes, sweeps = found["cm"], found["nominal_trim"], found["trim"], found["sweeps"]
    unit = unit_capacitance()
    parts = ["Rings\n-----"]
    parts.append(fill(f"""
        Both rings are three starved stages of the starved_inverter primitive. Each starve
        device is {STAGE_UNITS} units, and every unit carries I_t in the TCO and I_s/{DCO_SPLIT}
        in the DCO, so the starve currents are {TCO_UNITS} I_t and {DCO_UNITS:g} I_s. A unit of the
        bias's {STARVE_N[0]:g}/{STARVE_N[1]:g} nfet on the bias gate line feeds a pfet diode of
        one unit in the TCO and {DCO_SPLIT} in the DCO, and a pfet copy of it feeds the nfet diode of
        the stage nfets. Both rings thus have the same chain and the same current in every unit.
        The two starve currents are also nearly equal, so an off-current leak slows both rings
        alike and mostly cancels in r. The swing limiters are left out, because no run has shown
        them saving current."""))
    parts.append(fill(f"""
        The stage loads are {', '.join(str(units) for units in LOADS)} MiM units on n1, n2 and n3.
        The Schmitt trigger that feeds the flip-flop sits on n{TRIGGER_NODE} and the four-bit bank on
        n3, so the three nodes are about equally loaded near the nominal codes. This matters,
        because a node much heavier than the others turns back before it reaches the rails, and
        a unit on it then adds less to the period than the relation assumes. With two units on
        every node and the trigger on n3, the probe gave a q of 0.776 for six bank units where the
        relation gives 0.691, and n3 swung only 0.58 V."""))
    parts.append(fill(f"""
        The frequency follows f = I/(k V C), with C the mean switched capacitance of a stage
        and V = {VDD:g} V. C counts the MiM units in circuit and the oxide capacitance of the
        gates that a node drives. k = {RING_CONSTANT:g} comes from one transient of the sized TCO
        at tt and 27 C with TRIM {CALIBRATION_TRIM} (``benches/probes/ring_calibration.py``), and it
        also absorbs the junction capacitance that C leaves out. Because r, q and mu are ratios, k
        enters only through the count M. In that run the TCO drew {PROBE_SUPPLY_A * 1e9:.1f} nA
        against its {BUDGETS_A[TCO] * 1e9:g} nA budget, of which 3 nA go to the two diode branches
        and about 1.2 nA to the Schmitt trigger. The DCO's supply current was not run."""))
    parts.append(fill(f"""
        The constant is fitted at tt and 27 C only, and the relation does not hold over
        temperature. At a held starve current it keeps f_H constant, while the ring bench's f_H at
        tt falls from {_khz(BENCH_F_H_HZ[-40])} kHz at -40 C to {_khz(BENCH_F_H_HZ[27])} kHz at
        27 C (signoff sim of ring_frequency on the schematic). The frequencies and margins below
        are the relation's."""))

    # sizes and capacitance
    gate_total = sum(part for part, _ in nodes())
    lines = [
        ["starve units", f"{STAGE_UNITS}, at I_t in the TCO and I_s/{DCO_SPLIT} in the DCO", "about 9 nA a ring at tt, 27 C; 5 units take the coarsest step to 0.501 C/LSB"],
        ["starve devices", f"nfet {STARVE_N[0]:g}/{STARVE_N[1]:g}, pfet {STARVE_P[0]:g}/{STARVE_P[1]:g}", "the bias's mirror units"],
        ["switching devices", f"pfet {SWITCH_P[0]:g}/{SWITCH_P[1]:g}, nfet {SWITCH_N[0]:g}/{SWITCH_N[1]:g}", "the ring switch floor of the pfet"],
        ["stage loads", f"{', '.join(str(units) for units in LOADS)} x {unit * 1e15:.2f} fF", "balanced nodes; a fourth unit on n1 leaves f_H 4.8% above f_t at ff, 85 C"],
        ["bank", f"{BITS} bits of {MIM_UNIT[0]:g} x {MIM_UNIT[1]:g} um units", "the generator's smallest unit"],
        ["Schmitt trigger", f"pfet {TRIGGER_P[0]:g}/{TRIGGER_P[1]:g}, nfet {TRIGGER_N[0]:g}/{TRIGGER_N[1]:g}, limited to {TRIGGER_UNITS} unit", "the least input load at the 1.0 V pfet floor"],
        ["bank gate logic", f"pfet {LOGIC_P[0]:g}/{LOGIC_P[1]:g}, nfet {LOGIC_N[0]:g}/{LOGIC_N[1]:g}", "a quarter of the off current of a 2 um pfet"],
    ]
    parts.append("Sizes\n~~~~~\n\n" + list_table(["choice", "value", "why"], lines))
    lines = [[f"n{index}", f"{gate * 1e15:.1f}", f"{load * 1e15:.1f}"] for index, (gate, load) in enumerate(nodes(), start=1)]
    lines.append(["bank unit", "", f"{unit * 1e15:.2f}"])
    lines.append(["C_H, all nodes", f"{gate_total * 1e15:.1f}", f"{(ring_capacitance(0) - gate_total) * 1e15:.1f}"])
    parts.append("Capacitance\n~~~~~~~~~~~\n\n" + fill(f"""
        Switched capacitance of each node in fF. The gate part is the oxide capacitance of the
        next stage's switching pair, and on n{TRIGGER_NODE} also of the Schmitt trigger's four
        input gates.""") + "\n\n" + list_table(["node", "gate (fF)", "MiM (fF)"], lines))

    # frequencies
    lines = []
    for corner, points in sweeps.items():
        by_temp = {p.temp_c: p for p in points}
        for temp_c in TABLE_TEMPS:
            p = by_temp[float(temp_c)]
            mu = locked_density(p)
            lines.append([corner, f"{temp_c:g}", _khz(p.f_t), _khz(p.f_h), _khz(p.f_l), f"{p.q:.4f}", f"{p.r:.4f}",
                          f"{mu:.3f}" if math.isfinite(mu) else "out of lock"])
    parts.append("Frequencies\n~~~~~~~~~~~\n\n" + fill(f"""
        Each corner at its own TRIM code and CM {cm}, from the bias currents of the hand
        analysis.""") + "\n\n" + list_table(["corner", "T (C)", "f_t (kHz)", "f_H (kHz)", "f_L (kHz)", "q", "r", "mu"], lines))

    # lock range
    lines = []
    for corner, points in sweeps.items():
        room = margins(points)
        lines.append([corner, str(codes[corner]), f"{100 * room['high'][1]:.1f} at {room['high'][0]:g} C",
                      f"{100 * room['low'][1]:.1f} at {room['low'][0]:g} C",
                      "pass" if lock_held(room["high"][1]) and lock_held(room["low"][1]) else "fail"])
    parts.append("Lock range\n~~~~~~~~~~\n\n" + fill(f"""
        The lock range must hold f_t at every temperature, with f_H at least
        {100 * LOCK_MARGIN:g}% above f_t and f_L at least {100 * LOCK_MARGIN:g}% below it. Each
        corner is trimmed at {TRIM_C} C to the r of tt with TRIM {nominal}, the nominal code that
        leaves the widest least margin over the corners.""") + "\n\n"
        + list_table(["corner", "TRIM", "f_H above f_t, least (%)", "f_L below f_t, least (%)", "result"], lines))

    # q, Cm and TRIM
    spread = q_spread()
    lines = [[mim, f"{spread[mim]['high_f'] * 1e15:.1f}", f"{spread[mim]['cm_f'] * 1e15:.1f}",
              f"{100 * spread[mim]['gate_share']:.0f}", f"{spread[mim]['q']:.4f}"] for mim in MIM_CORNERS]
    verdict = coverage()
    parts.append("Cm and TRIM\n~~~~~~~~~~~\n\n" + fill(f"""
        CM {cm} gives the q nearest the design q of {DESIGN_Q:.2f}. The gate part of C_H does not
        follow the MiM corner, so q moves with it, and the reading still inverts with
        {DESIGN_Q:.2f}.""") + "\n\n"
        + list_table(["MiM corner", "C_H (fF)", "Cm (fF)", "gate share of C_H (%)", "q"], lines) + "\n\n"
        + fill(f"""
        One CM code moves f_L by {100 * cm_step():.2f}%, against the {100 * LOCK_MARGIN:g}% lock
        margin. One TRIM code at the nominal code moves f_t by {100 * trim_step():.2f}%. TRIM
        codes by corner: {', '.join(f'{corner} {code}' for corner, code in verdict['codes'].items())}.
        The four-bit range {'covers' if verdict['covered'] else 'does not cover'} the spread of r at
        {TRIM_C} C with a code to spare at each end."""))
    low, high = sorted(PROBE_BANK_HZ)
    measured = PROBE_BANK_HZ[high] / PROBE_BANK_HZ[low]
    related = ring_capacitance(low) / ring_capacitance(high)
    parts[-1] += "\n\n" + fill(f"""
        In the probe, {high} bank units lowered the TCO from {PROBE_BANK_HZ[low] * 1e-3:.1f} to
        {PROBE_BANK_HZ[high] * 1e-3:.1f} kHz, a ratio of {measured:.3f} where the relation gives
        {related:.3f}.""")

    # resolution
    worst = worst_resolution()
    lines = [[corner, f"{temp_c:g}", f"{step_c:.3f}", f"{100 * (RESOLUTION_LIMIT / step_c - 1):.0f}"]
             for corner, (temp_c, step_c) in worst.items()]
    corner, (temp_c, step_c) = max(worst.items(), key=lambda item: item[1][1])
    parts.append("Resolution\n~~~~~~~~~~\n\n" + fill(f"""
        A conversion counts mu M ones in M = f_t x {WINDOW_S * 1e3:g} ms DCO cycles, so the step
        is 1/(M |dmu/dT|), with the slope taken on the 5 C grid. The step works out as
        (1/q - 1)/(f_H x {WINDOW_S * 1e3:g} ms x d ln r/dT), so it is set by f_H and by the slope of
        I_t/I_s, not by TRIM. The coarsest step is {step_c:.3f} C/LSB at {corner}, {temp_c:g} C,
        against the specification's {RESOLUTION_LIMIT:g} C/LSB.""") + "\n\n"
        + list_table(["corner", "T (C)", "coarsest step (C/LSB)", "margin (%)"], lines))

    # leakage
    lines = []
    for row in leak_ratios():
        lines += [[f"pfet {SWITCH_P[0]:g}/{SWITCH_P[1]:g}", f"{row['temp_c']:g}", f"{row['pfet_a'] * 1e12:.1f}",
                   f"{100 * row['pfet_tco']:.2f}", f"{100 * row['pfet_dco']:.2f}"],
                  [f"nfet {SWITCH_N[0]:g}/{SWITCH_N[1]:g}", f"{row['temp_c']:g}", f"{row['nfet_a'] * 1e12:.1f}",
                   f"{100 * row['nfet_tco']:.2f}", f"{100 * row['nfet_dco']:.2f}"]]
    shifts = ", ".join(f"{100 * row['r_shift']:.2f}% ({row['shift_c']:.2f} C) at {row['temp_c']:g} C" for row in leak_ratios())
    parts.append("Leakage\n~~~~~~~\n\n" + fill(f"""
        Off current of a stage's switching devices at {LEAK_CORNER} with 1.0 V across, against the
        starve current of each ring. Each edge slows by its leak, so r moves by {shifts}. This
        counts the switching devices only. At fs and ff, 85 C the pfet of each ring's starve mirror
        leaks a large part of, or more than, the unit current it mirrors, so the starve currents no
        longer follow I_t and I_s, and r flattens above 70 C at fs.""")
        + "\n\n" + list_table(["device", "T (C)", "off current (pA)", f"I_leak/({TCO_UNITS} I_t) (%)", f"I_leak/({DCO_UNITS} I_s) (%)"], lines))

    missed = problems()
    text = "Ring margins missed by the relation\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    if missed:
        text += fill("The ring relation and its calibration probe miss these margins.") + "\n\n" + "\n".join(f"- {line}" for line in missed)
    else:
        text += "The ring relation and its calibration probe miss no ring margin."
    parts.append(text)
    return ["\n\n".join(parts) + "\n"]
