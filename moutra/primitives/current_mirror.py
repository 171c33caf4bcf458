"""Current mirror of unit fingers in one row, with an optional cascode row, inside a guard ring."""

from dataclasses import dataclass
from numbers import Integral

import klayout.db as db

from moutra import devices
from moutra.geometry import Cell, box, snap, snap_up
from moutra.primitives.guard_ring import MET1_WIDTH, guard_ring, ring_metal_centre
from moutra.primitives.matched_pair import (
    BUS_CLEAR,
    BUS_PITCH,
    BUS_WIDTH,
    COLUMN_PITCH,
    COLUMN_WIDTH,
    DIFF_GAP,
    RING_MARGIN,
    ROW_GAP,
    implant_cover,
    tie_dummy,
)
from moutra.primitives.sizes import check_transistor

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
KIT_PREFIX = "sky130_fd_pr__"
COLUMN_OFFSET = 0.6
PIN_HALF = 0.15


@dataclass(frozen=True)
class Transistor:
    """One schematic device of the mirror, drawn as units of one finger each."""

    name: str
    drain: str
    gate: str
    source: str
    units: int
    index: int
    cascode: bool


# circuit

def output_names(units) -> list:
    count = len(units) - 1
    return ["OUT"] if count == 1 else [f"OUT{number}" for number in range(1, count + 1)]


def ports(device: str, units, cascode: bool) -> list:
    rail = "VDD" if device.startswith("pfet") else "VSS"
    return ["IREF", *output_names(units)] + (["VC"] if cascode else []) + [rail]


def transistors(device: str, units, cascode: bool) -> list:
    """Mirror devices first, then their cascodes; index 0 is the reference."""
    rail = ports(device, units, cascode)[-1]
    labels = ["REF", *output_names(units)]
    drains = ["IREF", *output_names(units)]
    mirrors, cascodes = [], []
    for index, (label, count) in enumerate(zip(labels, units)):
        if cascode:
            internal = f"N{label}"
            mirrors.append(Transistor(f"M{label}", internal, "IREF", rail, count, index, False))
            cascodes.append(Transistor(f"MC{label}", drains[index], "VC", internal, count, index, True))
        else:
            mirrors.append(Transistor(f"M{label}", drains[index], "IREF", rail, count, index, False))
    return mirrors + cascodes


def validate(device: str, w: float, l: float, units, cascode: bool = False) -> tuple:
    check_transistor("current mirror", MODELS, device, w, l)

    units = tuple(units)
    if len(units) < 2:
        raise ValueError(f"units needs a reference count and at least one output count, not {units}")
    for count in units:
        if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
            raise ValueError(f"every unit count must be a whole number of at least 1, not {count!r} in {units}")
    if not isinstance(cascode, bool):
        raise ValueError(f"cascode must be True or False, not {cascode!r}")
    return float(w), float(l), tuple(int(count) for count in units)


# unit order

def unit_order(units) -> list:
    """Device index of each unit along the row, the same read from either end where the counts allow.

    The odd units left over go in the middle with the smallest device nearest the centre, because
    an offset of one pitch moves its centroid the most.
    """
    keyed = []
    for index, count in enumerate(units):
        half = count // 2
        keyed += [((number + 0.5) / half, index) for number in range(half)]
    left = [index for _, index in sorted(keyed)]

    middle = []
    odd = sorted((index for index, count in enumerate(units) if count % 2), key=lambda index: (units[index], index))
    for place, index in enumerate(odd):
        if place % 2:
            middle.insert(0, index)
        else:
            middle.append(index)
    return left + middle + left[::-1]


# layout

def current_mirror(
    name: str,
    device: str = "nfet_01v8_lvt",
    w: float = 2.0,
    l: float = 4.0,
    units=(1, 4),
    cascode: bool = False,
    cache=None,
) -> db.Layout:
    w, l, units = validate(device, w, l, units, cascode)
    pmos = device.startswith("pfet")
    rail = ports(device, units, cascode)[-1]
    parts = transistors(device, units, cascode)

    cell = Cell.create(name)
    unit = devices.device(device, cache=cache, w=w, l=l)
    unit_cell = devices.instantiate(cell.layout, unit)
    term = unit.terminals
    diff = term["diff"][0]
    source, drain, gate = term["S"][0], term["D"][0], term["G"][0]
    pitch = snap(diff.width() + DIFF_GAP)
    order = [None] + unit_order(units) + [None]

    # nets of each row, mirror row at the bottom
    rows = []
    for is_cascode in ([False, True] if cascode else [False]):
        members = {part.index: part for part in parts if part.cascode == is_cascode}
        buses = [rail]
        for part in members.values():
            buses += [net for net in (part.source, part.drain) if net not in buses]
        rows.append({"members": members, "gate": "VC" if is_cascode else "IREF", "buses": buses})

    # row heights
    origin = 0.0
    for row in rows:
        lowest = diff.bottom - BUS_CLEAR - BUS_WIDTH - (len(row["buses"]) - 1) * BUS_PITCH
        if row is not rows[0]:
            origin = snap_up(origin + gate.top + ROW_GAP - lowest)
        row["y"] = origin
        row["bus_y"] = {net: snap(origin + diff.bottom - BUS_CLEAR - BUS_WIDTH / 2 - number * BUS_PITCH) for number, net in enumerate(row["buses"])}

    # units, dummies and drops to the buses
    extent = db.DBox()
    spans = []
    gate_bars = {}
    for row in rows:
        y0 = row["y"]
        drops = {net: [] for net in row["buses"]}
        active_gates = []
        for slot, index in enumerate(order):
            x = slot * pitch
            cell.place(unit_cell, x, y0)
            extent += unit_cell.dbbox().moved(x, y0)
            s, d, g = (shape.moved(x, y0) for shape in (source, drain, gate))
            if index is None:
                tie_dummy(cell, s, d, g)
                drops[rail] += [s, d]
            else:
                part = row["members"][index]
                drops[part.source].append(s)
                drops[part.drain].append(d)
                active_gates.append(g)

        for net, columns in drops.items():
            y = row["bus_y"][net]
            for column in columns:
                cell.add("met1", box(column.left, y, column.right, column.bottom))
                cell.via("met1", "met2", column.center().x, y, horizontal=False)
            left = min(column.center().x for column in columns) - 0.3
            right = max(column.center().x for column in columns) + 0.3
            spans.append([net, left, right, y])

        bar = box(min(g.left for g in active_gates), gate.bottom + y0, max(g.right for g in active_gates), gate.top + y0)
        cell.add("met1", bar)
        gate_bars[row["gate"]] = bar

    # joins on met3 at the right
    joined = ["IREF"] + [part.drain for part in parts if cascode and not part.cascode]
    last = (len(order) - 1) * pitch
    columns_x = {net: snap(last + pitch / 2 + COLUMN_OFFSET + number * COLUMN_PITCH) for number, net in enumerate(joined)}
    for span in spans:
        if span[0] in columns_x:
            span[2] = columns_x[span[0]]
    iref_bar = gate_bars["IREF"]
    iref_bar_y = iref_bar.center().y
    cell.via("met1", "met2", iref_bar.right - 0.2, iref_bar_y)
    cell.add("met2", box(iref_bar.right - 0.4, iref_bar_y - BUS_WIDTH / 2, columns_x["IREF"] + 0.2, iref_bar_y + BUS_WIDTH / 2))
    for net, x in columns_x.items():
        ys = [y for other, _, _, y in spans if other == net]
        if net == "IREF":
            ys.append(iref_bar_y)
        cell.add("met3", box(x - COLUMN_WIDTH / 2, min(ys) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2, max(ys) + COLUMN_WIDTH / 2))
        for y in ys:
            cell.via("met2", "met3", x, y, horizontal=False)

    # ring, implant and rail
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    lowest = min(y for _, _, _, y in spans) - BUS_WIDTH / 2 - RING_MARGIN
    right = max(columns_x.values()) + COLUMN_WIDTH / 2 + RING_MARGIN
    inner = box(inner.left, min(inner.bottom, lowest), max(inner.right, right), inner.top)
    ring = guard_ring(cell.layout, inner, "ntap" if pmos else "ptap", pin=rail, name=f"{name}_ring")
    cell.place(ring.cell)
    ring_x = ring_metal_centre(inner)
    cell.add("psdm" if pmos else "nsdm", implant_cover(cell, unit_cell, [(row["y"], len(order)) for row in rows], pitch))

    for net, left, right, y in spans:
        if net == rail:
            left, right = ring_x["left"] - MET1_WIDTH / 2, ring_x["right"] + MET1_WIDTH / 2
            cell.via("met1", "met2", ring_x["left"], y, horizontal=False)
            cell.via("met1", "met2", ring_x["right"], y, horizontal=False)
        cell.add("met2", box(left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2))

    # pins
    unlabelled = set(ports(device, units, cascode)) - {"VC"}
    for net, left, right, y in spans:
        if net not in unlabelled:
            continue
        centre = (ring_x["left"] + ring_x["right"]) / 2 if net == rail else (left + right) / 2
        cell.pin(net, "met2", box(centre - PIN_HALF, y - PIN_HALF, centre + PIN_HALF, y + PIN_HALF))
        unlabelled.discard(net)
    if cascode:
        bar = gate_bars["VC"]
        centre = bar.center()
        cell.pin("VC", "met1", box(centre.x - PIN_HALF, centre.y - 0.1, centre.x + PIN_HALF, centre.y + 0.1))
    return cell.layout


# schematic

def schematic(name: str, device: str = "nfet_01v8_lvt", w: float = 2.0, l: float = 4.0, units=(1, 4), cascode: bool = False) -> str:
    """The mirror as a SPICE subcircuit of kit devices, without the dummies."""
    w, l, units = validate(device, w, l, units, cascode)
    rail = ports(device, units, cascode)[-1]
    lines = [
        f"* current mirror {name}: {device} W={w:g} L={l:g}, units {', '.join(str(count) for count in units)}" + (", cascode" if cascode else ""),
        f".subckt {name} {' '.join(ports(device, units, cascode))}",
    ]
    for part in transistors(device, units, cascode):
        nets = f"{part.drain} {part.gate} {part.source} {rail}"
        lines.append(f"X{part.name} {nets} {KIT_PREFIX}{device} L={l:g} W={w:g} nf=1 m={part.units}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
