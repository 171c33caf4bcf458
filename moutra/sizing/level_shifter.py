"""Sizes of the level shifter from the 1.0 V domain to 1.8 V, with its flip margin and static current."""

import math
from dataclasses import replace

from moutra.sizing import models
from moutra.sizing.leakage import LeakageError, device_params, row_leak
from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

CELL = "level_shifter"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

HIGH_V = 1.8
LOW_SUPPLIES_V = (0.8, 1.0, 1.2)

# sizes, W and L in um
PULLDOWN = (0.42, 0.5)
PULLUP = (0.42, 4.0)
SERIES = (0.42, 4.0)
INVERTER_N = (0.42, 1.0)
INVERTER_P = (0.42, 2.0)

# flip criterion
FLIP_CORNER = "ss"
FLIP_TEMP_C = -40.0
FLIP_LOW_V = 0.8
FLIP_NODE_V = HIGH_V / 2
MARGIN = 2.0
FLOOR_W = 0.42

# static current
STATIC_CORNER = "ff"
STATIC_TEMP_C = 85.0
STATIC_LIMIT_A = 20e-9
STATES = ("high", "low")

# arms: pull-down, latch pull-up and series pfet of the node each one pulls down
ARMS = {"x": ("MN1", "MP1", "MS1"), "out": ("MN2", "MP2", "MS2")}


class SizingError(ValueError):
    pass


# device table

def rows() -> list:
    def row(name, model, geometry, supply, role):
        return Row(CELL, name, model, geometry[0], geometry[1], 1, 1, supply, role)

    return [
        # low-side inverter
        row("MNI", NFET, INVERTER_N, 1.0, "logic"),
        row("MPI", PFET, INVERTER_P, 1.0, "logic"),
        # pull-downs, MN1 on x from IN and MN2 on OUT from the inverter
        row("MN1", NFET, PULLDOWN, HIGH_V, "pulldown"),
        row("MN2", NFET, PULLDOWN, HIGH_V, "pulldown"),
        # latch pull-ups and the series pfets that weaken them
        row("MP1", PFET, PULLUP, HIGH_V, "pullup"),
        row("MP2", PFET, PULLUP, HIGH_V, "pullup"),
        row("MS1", PFET, SERIES, HIGH_V, "limiter"),
        row("MS2", PFET, SERIES, HIGH_V, "limiter"),
    ]


def by_device(found: list | None = None) -> dict:
    found = rows() if found is None else found
    devices = {row.device: row for row in found if isinstance(row, Row) and row.cell == CELL}
    needed = {name for arm in ARMS.values() for name in arm} | {"MNI", "MPI"}
    missing = sorted(needed - set(devices))
    if missing:
        raise SizingError(f"the level shifter has no row for {', '.join(missing)}")
    return devices


def row_params(row: Row, corner: str, temp_c: float) -> tuple:
    """One row as one device, with units in parallel and a stack in series."""
    try:
        p, source = device_params(row.model, row.w, row.l, corner, temp_c)
    except LeakageError as error:
        raise SizingError(f"{row.name}: {error}") from None
    p = replace(p, is_a=p.is_a * row.units, triode_is_a=p.triode_is_a * row.units)
    return models.stacked(p, row.stack), source


# flip margin

def pulldown_current(row: Row, corner: str, temp_c: float, low_v: float, node_v: float) -> float:
    p, _ = row_params(row, corner, temp_c)
    return models.drain_current(p, low_v, 0.0, node_v)


def pullup_current(pullup: Row, series: Row, corner: str, temp_c: float, low_v: float, node_v: float) -> float:
    """Current of the latch pull-up, fully on, through the series pfet gated from the low side into the node.

    Both pfets sit in the VDDH well, so voltages are taken from VDDH. The
    middle node is found by bisection, where the two currents are equal.
    """
    upper, _ = row_params(pullup, corner, temp_c)
    lower, _ = row_params(series, corner, temp_c)
    if not 0 < node_v < HIGH_V:
        raise SizingError(f"the node must lie between the rails, not at {node_v} V")

    def excess(middle):
        top = models.drain_current(upper, -HIGH_V, 0.0, middle - HIGH_V)
        bottom = models.drain_current(lower, low_v - HIGH_V, middle - HIGH_V, node_v - HIGH_V)
        return top - bottom

    low, high = node_v, HIGH_V
    for _ in range(80):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    return models.drain_current(lower, low_v - HIGH_V, middle - HIGH_V, node_v - HIGH_V)


def arm_margin(devices: dict, arm: str, corner: str = FLIP_CORNER, temp_c: float = FLIP_TEMP_C,
               low_v: float = FLIP_LOW_V, node_v: float = FLIP_NODE_V) -> dict:
    """Pull-down current over pull-up current with the node at the flip point and the latch not yet moved."""
    pulldown, pullup, series = (devices[name] for name in ARMS[arm])
    sink = pulldown_current(pulldown, corner, temp_c, low_v, node_v)
    source = pullup_current(pullup, series, corner, temp_c, low_v, node_v)
    if not (sink > 0 and source > 0):
        raise SizingError(f"arm {arm}: no current to compare, pull-down {sink} A and pull-up {source} A")
    margin = sink / source
    ratio = (pulldown.units * pulldown.w / (pulldown.stack * pulldown.l)) / (series.units * series.w / (series.stack * series.l))

    # needed and failing widths take the pull-down current as proportional to W at its L
    return {
        "arm": arm, "pulldown": pulldown, "sink_a": sink, "source_a": source, "margin": margin,
        "needed_w": pulldown.w * MARGIN / margin, "failing_w": pulldown.w / margin,
        "ratio": ratio, "needed_ratio": ratio * MARGIN / margin,
    }


def worse_arm(arms: list) -> dict:
    """The arm with the smaller margin, the first listed on a tie."""
    if not arms:
        raise SizingError("no arm to compare")
    for arm in arms:
        if not math.isfinite(arm["margin"]):
            raise SizingError(f"arm {arm['arm']}: margin {arm['margin']} is not a number")
    return min(arms, key=lambda arm: arm["margin"])


def flip(found: list | None = None) -> dict:
    devices = by_device(found)
    arms = [arm_margin(devices, arm) for arm in ARMS]
    return {"arms": arms, "worse": worse_arm(arms)}


def margin_held(margin: float) -> bool:
    if not math.isfinite(margin):
        raise SizingError(f"margin {margin} is not a number")
    return margin >= MARGIN


def above_floor(width_um: float) -> bool:
    if not (math.isfinite(width_um) and width_um > 0):
        raise SizingError(f"width {width_um} um is not a positive number")
    return width_um >= FLOOR_W


# static current

def off(row: Row, drain_v: float, corner: str, temp_c: float) -> tuple:
    try:
        current, _, bound = row_leak(row, corner, temp_c, drain_v)
    except LeakageError as error:
        raise SizingError(f"{row.name}: {error}") from None
    return current, bound


def state_currents(devices: dict, state: str, low_v: float, corner: str = STATIC_CORNER,
                   temp_c: float = STATIC_TEMP_C) -> dict:
    """Off current of every device that is off in one input state, from both supplies.

    With IN high, MN1 holds x low, MP2 pulls OUT to VDDH, and MP1, MN2 and the
    inverter's pfet are off. With IN low it is the mirror image. The off
    pull-up is taken with all of VDDH across it, which bounds the arm, because
    its series pfet takes part of the drop.
    """
    if state not in STATES:
        raise SizingError(f"input state {state!r} is neither high nor low")
    if not 0 < low_v <= HIGH_V:
        raise SizingError(f"low side of {low_v} V is outside 0 to {HIGH_V} V")
    if state == "high":
        off_devices = (("MP1", HIGH_V), ("MN2", HIGH_V), ("MPI", low_v))
    else:
        off_devices = (("MP2", HIGH_V), ("MN1", HIGH_V), ("MNI", low_v))
    found = {}
    for name, drain_v in off_devices:
        current, bound = off(devices[name], drain_v, corner, temp_c)
        found[name] = {"current_a": current, "drain_v": drain_v, "bound": bound}
    return found


def worse_state(totals: dict) -> str:
    """The input state with the larger static current, high on a tie."""
    if set(totals) != set(STATES):
        raise SizingError(f"need both input states, not {sorted(totals)}")
    for state, total in totals.items():
        if not (math.isfinite(total) and total >= 0):
            raise SizingError(f"state {state}: static current {total} A is not a number")
    return max(STATES, key=lambda state: (totals[state], state == "high"))


def static(found: list | None = None, corner: str = STATIC_CORNER, temp_c: float = STATIC_TEMP_C) -> list:
    devices = by_device(found)
    lines = []
    for low_v in LOW_SUPPLIES_V:
        states = {state: state_currents(devices, state, low_v, corner, temp_c) for state in STATES}
        totals = {state: sum(item["current_a"] for item in devices_off.values()) for state, devices_off in states.items()}
        worse = worse_state(totals)
        lines.append({"low_v": low_v, "states": states, "totals": totals, "worse": worse,
                      "current_a": totals[worse], "bound": any(item["bound"] for item in states[worse].values())})
    return lines


def static_held(current_a: float) -> bool:
    if not (math.isfinite(current_a) and current_a >= 0):
        raise SizingError(f"static current {current_a} A is not a number")
    return current_a <= STATIC_LIMIT_A


def problems(found: list | None = None) -> list:
    missed = []
    worse = flip(found)["worse"]
    if not margin_held(worse["margin"]):
        missed.append(f"flip margin {worse['margin']:.2f} of arm {worse['arm']} below {MARGIN:g}")
    for line in static(found):
        if not static_held(line["current_a"]):
            missed.append(f"static current {line['current_a'] * 1e9:.2f} nA at a {line['low_v']:g} V low side "
                          f"over {STATIC_LIMIT_A * 1e9:g} nA")
    return missed


# notes





def sections() -> list:
    devices = by_device()
    found = flip()
    worse = found["worse"]
    parts = ["Level shifter\n-------------"]
    parts.append(fill(f"""
        The level shifter is a cross-coupled latch on VDDH. MN1 pulls x down when IN is high, and MN2
        pulls OUT down when the low-side inverter (MNI, MPI on VDDL) drives its output high. MP1 and
        MP2 form the latch, MP1 gated by OUT and MP2 by x. The series pfets MS1 and MS2 take the
        same gate as their arm's pull-down, so the arm that must give way sources less current
        while it is pulled down. In either state one arm is held off, so the static current is
        leakage. Every pfet on VDDH is at L = {PULLUP[1]:g} um and the inverter's pfet at
        {INVERTER_P[1]:g} um, the floors of the device table."""))

    groups = (("MN1, MN2", "MN1", "pull-downs"), ("MP1, MP2", "MP1", "latch pull-ups"),
              ("MS1, MS2", "MS1", "series pfets"), ("MNI", "MNI", "inverter nfet"), ("MPI", "MPI", "inverter pfet"))
    lines = [[label, devices[name].model, f"{devices[name].w:g}/{devices[name].l:g}", what] for label, name, what in groups]
    parts.append("Devices\n~~~~~~~\n\n" + list_table(["devices", "model", "W/L (um)", "function"], lines))

    # flip margin
    lines = [[arm["arm"], f"{arm['source_a'] * 1e9:.1f}", f"{arm['sink_a'] * 1e9:.1f}", f"{arm['margin']:.2f}",
              f"{arm['needed_ratio']:.3g}", f"{arm['ratio']:.3g}", "pass" if margin_held(arm["margin"]) else "fail"]
             for arm in found["arms"]]
    parts.append("Flip margin\n~~~~~~~~~~~\n\n" + fill(f"""
        The hard case is the {FLIP_LOW_V:g} V low side at {FLIP_CORNER} and {FLIP_TEMP_C:g} C. We take
        the node that is pulled down at the flip point, half of VDDH ({FLIP_NODE_V:g} V), while the
        latch has not moved yet, so the pull-up is fully on and only the series pfet, with
        {FLIP_LOW_V:g} V on its gate, limits it. The pull-down, with {FLIP_LOW_V:g} V on its gate,
        must sink at least {MARGIN:g} times the current that this stack sources. The ratio below is
        the pull-down's W/L over the series pfet's, as needed for a margin of {MARGIN:g} and as
        chosen. Currents come from the EKV fit, whose pull-down inversion coefficient here lies a
        little above the fit range.""") + "\n\n"
        + list_table(["node", "pull-up (nA)", "pull-down (nA)", "margin", "ratio needed", "ratio chosen", "result"], lines))

    text = f"""
        With is_a scaled by W from the {worse['pulldown'].w:g}/{worse['pulldown'].l:g} pull-down, the
        margin falls to one at W = {worse['failing_w']:.3f} um, which is where the latch stops
        switching by this criterion. A margin of {MARGIN:g} needs W = {worse['needed_w']:.3f} um. The
        failing width is {"above" if above_floor(worse["failing_w"]) else "below"} the model floor of {FLOOR_W:g} um."""
    if not above_floor(worse["failing_w"]):
        text += """ A pull-down narrowed to the floor therefore still switches, so a fault that only
        narrows the pull-down cannot fail the low-side pattern check, and it stays a listed miss."""
    parts.append(fill(text))

    # static current
    lines = []
    for line in static():
        lines.append([f"{line['low_v']:g}", f"{line['totals']['high'] * 1e9:.3f}", f"{line['totals']['low'] * 1e9:.3f}",
                      line["worse"], f"{line['current_a'] * 1e9:.3f}", f"{STATIC_LIMIT_A * 1e9:g}",
                      "pass" if static_held(line["current_a"]) else "fail"])
    parts.append("Static current\n~~~~~~~~~~~~~~\n\n" + fill(f"""
        At {STATIC_CORNER} and {STATIC_TEMP_C:g} C the static current from both supplies is the sum of
        the off currents in each input state. With IN high, MP1, MN2 and MPI are off, and with IN
        low, MP2, MN1 and MNI. An off pull-up is taken with all of VDDH across it, and the 0.8 V low
        side takes the inverter's off current at 1.0 V, the lowest drain of the device parameters.
        Both make the figure an upper bound. The worse state is the figure.""") + "\n\n"
        + list_table(["VDDL (V)", "IN high (nA)", "IN low (nA)", "worse", "static (nA)", "limit (nA)", "result"], lines))
    return ["\n\n".join(parts) + "\n"]
