"""Worst-state off current of every cell at ff and 85 C, from the rows of the device table."""

import importlib
import math
from dataclasses import dataclass, replace

from moutra.sizing import models
from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

CORNER = "ff"
TEMP_C = 85.0

BUDGETS_A = {
    "ptat_bias": 25e-9,
    "tco_ring": 20e-9,
    "dco_ring": 25e-9,
    "phase_detector": 5e-9,
    "level_shifter": 20e-9,
}
SENSOR_CELLS = ("ptat_bias", "tco_ring", "dco_ring", "phase_detector")
SENSOR_LIMIT_A = 30e-9

# tabulated drains of the off currents in the device parameters
OFF_DRAINS = ((1.0, "ioff_1v0_a"), (1.2, "ioff_1v2_a"), (1.8, "ioff_1v8_a"))

# off-state classes
QUIET = "quiet"
ALWAYS = "always"
EITHER = "either"
OPEN = "open"

QUIET_ROLES = ("ratio", "pair", "mirror", "cascode", "triode", "diode", "sink", "source", "load", "limiter", "capacitor", "pass", "follower")
ALWAYS_ROLES = ("startup",)
EITHER_ROLES = ("logic", "pullup", "pulldown", "ring_switch", "hysteresis")
OPEN_ROLES = ("switch",)


class LeakageError(ValueError):
    pass


# device parameters

def device_params(model: str, w: float, l: float, corner: str = CORNER, temp_c: float = TEMP_C) -> tuple:
    """Parameters of one transistor and how they were found.

    A width that the fixture lacks is taken from the nearest width of the
    same length, with is_a and the off currents scaled by W.
    """
    table = models.default_table()
    if model not in table.models:
        raise LeakageError(f"{model} has no device parameters; the fixture has {', '.join(table.models)}")
    w, l = round(float(w), 6), round(float(l), 6)
    if not (w > 0 and l > 0 and math.isfinite(w) and math.isfinite(l)):
        raise LeakageError(f"{model}: W and L must be positive, not {w} and {l}")
    if (w, l) in table.geometries(model):
        return models.params(model, w, l, corner, temp_c), f"{w:g}/{l:g}"

    widths = [width for width, length in table.geometries(model) if length == l]
    if not widths:
        lengths = ", ".join(f"{length:g}" for length in sorted({length for _, length in table.geometries(model)}))
        raise LeakageError(f"no {model} of L = {l:g} um in the fixture to scale from; its lengths are {lengths}")
    nearest = min(widths, key=lambda width: (abs(math.log(width / w)), width))
    base = models.params(model, nearest, l, corner, temp_c)
    scale = w / nearest
    scaled = replace(
        base, w=w, is_a=base.is_a * scale, triode_is_a=base.triode_is_a * scale, ioff_1v0_a=base.ioff_1v0_a * scale,
        ioff_1v2_a=base.ioff_1v2_a * scale, ioff_1v8_a=base.ioff_1v8_a * scale,
    )
    return scaled, f"scaled from {nearest:g}/{l:g}"


def off_current(p: models.DeviceParams, drain_v: float) -> tuple:
    """Drain current at V_GS = 0 and the given |V_DS|, and whether it is a bound.

    Between the tabulated drains we interpolate in log. Below 1.0 V the 1.0 V
    value is taken, which bounds the current from above because the off
    current only grows with the drain voltage.
    """
    if not (math.isfinite(drain_v) and 0 < drain_v <= OFF_DRAINS[-1][0] + 1e-9):
        raise LeakageError(f"no off current of {p.model} at |V_DS| = {drain_v} V; the fixture holds 1.0 to 1.8 V")
    if drain_v < OFF_DRAINS[0][0] - 1e-9:
        return getattr(p, OFF_DRAINS[0][1]), True
    for value, name in OFF_DRAINS:
        if abs(drain_v - value) < 1e-9:
            return getattr(p, name), False
    for (low, low_name), (high, high_name) in zip(OFF_DRAINS, OFF_DRAINS[1:]):
        if drain_v <= high + 1e-9:
            fraction = min(1.0, max(0.0, (drain_v - low) / (high - low)))
            first, second = getattr(p, low_name), getattr(p, high_name)
            return math.exp((1 - fraction) * math.log(first) + fraction * math.log(second)), False
    raise LeakageError(f"|V_DS| = {drain_v} V is past the fixture's drains")


# off-state rule

@dataclass(frozen=True)
class OffState:
    kind: str
    group: str = ""


def pair_name(device: str) -> str:
    """The name shared by the two halves of a complementary pair.

    The first P or N after the leading letter marks the polarity, so MP3
    pairs with MN3 and MSP1 with MSN1. A name without one stands alone.
    """
    for index, letter in enumerate(device[1:], start=1):
        if letter in "PN":
            return device[:index] + "*" + device[index + 1:]
    return device


def role_rule(row: Row) -> OffState:
    """The default off-state rule, by role.

    Devices that conduct by design, or sit in series with a switching device
    that is counted, carry no leakage of their own. The start-up pull-up is
    off whenever the cell runs. Complementary devices are paired by name (see
    pair_name), and only the worse of a pair is off in a given state. A switch
    is counted as open, with its n and p halves both off.
    """
    if row.role in QUIET_ROLES:
        return OffState(QUIET)
    if row.role in ALWAYS_ROLES:
        return OffState(ALWAYS)
    if row.role in EITHER_ROLES:
        return OffState(EITHER, pair_name(row.device))
    if row.role in OPEN_ROLES:
        return OffState(OPEN)
    raise LeakageError(f"{row.name}: no off-state rule for the role {row.role!r}")


# sums

@dataclass(frozen=True)
class DeviceLeak:
    row: Row
    state: OffState
    current_a: float
    source: str
    counted: bool
    bound: bool


@dataclass(frozen=True)
class CellLeak:
    cell: str
    devices: tuple
    total_a: float
    bound: bool

    @property
    def budget_a(self):
        return BUDGETS_A.get(self.cell)


def row_leak(row: Row, corner: str = CORNER, temp_c: float = TEMP_C, drain_v: float | None = None) -> tuple:
    """Off current of one row, with its supply or drain_v across it: units in parallel, each a stack in series.

    A stack of k devices is taken as one device of k times the length where
    the fixture has it, and otherwise as one of its devices alone, which
    bounds it from above.
    """
    if not isinstance(row, Row):
        raise LeakageError(f"{row!r} is not a table row")
    bound = False
    if row.stack > 1:
        try:
            p, source = device_params(row.model, row.w, row.l * row.stack, corner, temp_c)
            source = f"{source} for a stack of {row.stack}"
        except LeakageError:
            p, source = device_params(row.model, row.w, row.l, corner, temp_c)
            source, bound = f"{source}, one device of the stack of {row.stack}", True
    else:
        p, source = device_params(row.model, row.w, row.l, corner, temp_c)
    current, drain_bound = off_current(p, row.supply if drain_v is None else drain_v)
    return row.units * current, source, bound or drain_bound


def cell_leak(rows: list, cell: str, rule=role_rule, corner: str = CORNER, temp_c: float = TEMP_C) -> CellLeak:
    """The worst-state off current of one cell.

    The sum is exact only when every counted device is off in one and the same
    state. With a complementary pair, an open switch or a stack bound it is an
    upper bound, because the pairs are maximised one by one.
    """
    if cell not in cells(rows):
        raise LeakageError(f"{cell}: no rows")

    found = []
    for row in [row for row in rows if row.cell == cell]:
        state = rule(row)
        if not isinstance(state, OffState) or state.kind not in (QUIET, ALWAYS, EITHER, OPEN):
            raise LeakageError(f"{row.name}: the rule gave {state!r}, not an off state")
        if state.kind == QUIET:
            found.append(DeviceLeak(row, state, 0.0, "", False, False))
            continue
        current, source, bound = row_leak(row, corner, temp_c)
        found.append(DeviceLeak(row, state, current, source, True, bound))

    # the worse half of every pair, the first listed on a tie
    groups = {}
    for index, leak in enumerate(found):
        if leak.state.kind == EITHER:
            groups.setdefault(leak.state.group, []).append(index)
    paired = False
    for indices in groups.values():
        if len(indices) > 1:
            paired = True
        worse = max(indices, key=lambda index: (found[index].current_a, -index))
        for index in indices:
            if index != worse:
                found[index] = replace(found[index], counted=False)

    counted = [leak for leak in found if leak.counted]
    total = sum(leak.current_a for leak in counted)
    bound = paired or any(leak.bound or leak.state.kind == OPEN for leak in counted)
    return CellLeak(cell, tuple(found), total, bound)


def cells(rows: list) -> list:
    names = []
    for row in rows:
        if not isinstance(row, Row):
            raise LeakageError(f"{row!r} is not a table row")
        if row.cell not in names:
            names.append(row.cell)
    if not names:
        raise LeakageError("no rows to sum")
    return names


def cell_leaks(rows: list, rule=role_rule, corner: str = CORNER, temp_c: float = TEMP_C) -> list:
    return [cell_leak(rows, cell, rule, corner, temp_c) for cell in cells(rows)]


def held(current_a: float, limit_a: float) -> bool:
    if not (math.isfinite(current_a) and current_a >= 0 and math.isfinite(limit_a) and limit_a > 0):
        raise LeakageError(f"cannot compare {current_a} A with a limit of {limit_a} A")
    return current_a <= limit_a


def tightest(leaks: list) -> CellLeak:
    """The budgeted cell that uses the largest share of its budget."""
    budgeted = [leak for leak in leaks if leak.budget_a is not None]
    if not budgeted:
        raise LeakageError("no cell with a leakage budget")
    return max(budgeted, key=lambda leak: leak.total_a / leak.budget_a)


def sensor_total(leaks: list) -> float:
    """The sum over the sensor's cells; every one of them must be present."""
    by_cell = {leak.cell: leak for leak in leaks}
    missing = [cell for cell in SENSOR_CELLS if cell not in by_cell]
    if missing:
        raise LeakageError(f"the sensor total needs the rows of {', '.join(missing)}")
    return sum(by_cell[cell].total_a for cell in SENSOR_CELLS)


def problems(leaks: list) -> list:
    found = [f"{leak.cell}: off current {leak.total_a * 1e9:.2f} nA over its budget of {leak.budget_a * 1e9:g} nA"
             for leak in leaks if leak.budget_a is not None and not held(leak.total_a, leak.budget_a)]
    try:
        total = sensor_total(leaks)
    except LeakageError:
        return found
    if not held(total, SENSOR_LIMIT_A):
        found.append(f"sensor: off current {total * 1e9:.2f} nA over the leakage line of {SENSOR_LIMIT_A * 1e9:g} nA")
    return found


# device table

def rows() -> list:
    return []


def table_rows() -> list:
    """Every row of the other sizing modules, so the sums follow the table."""
    from moutra.sizing.__main__ import MODULES

    return [row for name in MODULES if name != __name__ for row in importlib.import_module(name).rows()]


# notes





def _words(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _pico(current_a: float) -> str:
    return f"{current_a * 1e12:.1f}"


def _treatment(leak: DeviceLeak) -> str:
    if leak.state.kind == ALWAYS:
        return "always off"
    if leak.state.kind == OPEN:
        return "open switch"
    return "worse of its pair" if leak.counted else "on while its pair is off"


def sections(rows: list | None = None) -> list:
    leaks = cell_leaks(table_rows() if rows is None else rows)
    parts = ["Leakage\n-------"]
    parts.append(fill(f"""
        Every cell's off current is summed at {CORNER} and {TEMP_C:g} C from its rows of the device
        table, with the row's supply across each off device. The off currents are those of the
        device parameters at V_GS = 0. Rows of the roles {_words(QUIET_ROLES)} carry no
        leakage, because they conduct by design, are passive, or (a limiter) sit in series with a
        switching device that is counted. The start-up pull-up is always off. Devices of the roles
        {_words(EITHER_ROLES)} are paired by name (MP3 with MN3, MSP1 with MSN1), and only the
        worse of each pair counts. A switch counts as open, with both halves off. Pairs are
        maximised one by one, so the figure of a cell with pairs or switches is an upper bound on
        its worst state rather than an enumerated state."""))

    lines = []
    for leak in leaks:
        budget = "none" if leak.budget_a is None else f"{leak.budget_a * 1e9:g}"
        result = "" if leak.budget_a is None else ("pass" if held(leak.total_a, leak.budget_a) else "fail")
        lines.append([leak.cell, f"{leak.total_a * 1e9:.3f}", "upper bound" if leak.bound else "exact",
                      budget, result])
    try:
        total = sensor_total(leaks)
        lines.append(["sensor (" + ", ".join(SENSOR_CELLS) + ")", f"{total * 1e9:.3f}", "sum of the above",
                      f"{SENSOR_LIMIT_A * 1e9:g}", "pass" if held(total, SENSOR_LIMIT_A) else "fail"])
        note = ""
    except LeakageError:
        missing = [cell for cell in SENSOR_CELLS if cell not in {leak.cell for leak in leaks}]
        note = "\n\n" + fill(f"The sensor total against the {SENSOR_LIMIT_A * 1e9:g} nA leakage line is not formed, "
                              f"because the table lacks the rows of {_words(missing)}.")
    parts.append(list_table(["cell", "off current (nA)", "kind", "budget (nA)", "result"], lines) + note)

    quiet = [leak.cell for leak in leaks if all(device.state.kind == QUIET for device in leak.devices)]
    if quiet:
        parts.append(fill(f"No device of {_words(quiet)} is off by design."))
    for leak in leaks:
        if leak.cell in quiet:
            continue
        groups = {}
        for device in leak.devices:
            if device.state.kind == QUIET:
                continue
            row = device.row
            key = (row.role, row.model, f"{row.w:g}/{row.l:g}", f"{row.units} x {row.stack}", f"{row.supply:g}",
                   _pico(device.current_a) + (" (bound)" if device.bound else ""), device.source, _treatment(device))
            groups.setdefault(key, []).append(row.device)
        lines = [[", ".join(names), *key] for key, names in groups.items()]
        parts.append(f"{leak.cell}\n{'~' * len(leak.cell)}\n\n" + list_table(
            ["devices", "role", "model", "W/L (um)", "units x stack", "V_DS (V)", "off current each (pA)",
             "parameters", "counted as"], lines))
    return ["\n\n".join(parts) + "\n"]
