"""Equal transistors in series with a common gate, folded into rows, with dummies, inside a guard ring."""

import math
import re
from numbers import Integral

import klayout.db as db

from moutra import devices
from moutra.geometry import Cell, box, snap, snap_up
from moutra.primitives.guard_ring import guard_ring, ring_metal_centre
from moutra.primitives.matched_pair import BUS_CLEAR, DIFF_GAP, RING_MARGIN, ROW_GAP, implant_cover, tie_dummy
from moutra.primitives.sizes import check_transistor

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
KIT_PREFIX = "sky130_fd_pr__"
PER_ROW = 8
TRACK_WIDTH = 0.30
JOIN_CLEAR = 0.30
PIN_HALF = 0.15
PAD_HALF = 0.20
GATE_ROOM = 0.60
BULK_START = 1.0
BULK_LENGTH = 3.0
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# circuit

def default_bulk(device: str) -> str:
    return "VDD" if device.startswith("pfet") else "VSS"


def ports(device: str, bulk: str | None = None) -> list:
    return ["D", "G", "S", bulk or default_bulk(device)]


def row_counts(count: int, per_row: int) -> list:
    """Devices in each row, bottom row first, the longer rows at the bottom."""
    rows = math.ceil(count / per_row)
    base, extra = divmod(count, rows)
    return [base + (1 if index < extra else 0) for index in range(rows)]


def validate(device: str, w: float, l: float, count: int, bulk: str | None, per_row: int) -> tuple:
    check_transistor("stack", MODELS, device, w, l)

    for key, value in (("count", count), ("per_row", per_row)):
        if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
            raise ValueError(f"{key} must be a whole number of at least 1, not {value!r}")

    bulk = bulk or default_bulk(device)
    if not isinstance(bulk, str) or not NET_NAME.fullmatch(bulk):
        raise ValueError(f"bulk must be a net name, not {bulk!r}")
    if bulk.upper() in ("D", "G", "S"):
        raise ValueError(f"the bulk net must not be one of the stack's own pins D, G and S, not {bulk}")
    # an nfet body is the substrate, which this kit ties to VSS unless a deep n-well is drawn
    if device.startswith("nfet") and bulk != "VSS":
        raise ValueError(f"an nfet stack sits in the substrate on VSS, so its bulk cannot be {bulk}")
    return float(w), float(l), int(count), bulk, int(per_row)


def chain(count: int) -> list:
    """Nets along the stack from the source pin to the drain pin."""
    return ["S"] + [f"N{step}" for step in range(1, count)] + ["D"]


# layout

def stack(
    name: str,
    device: str = "pfet_01v8_lvt",
    w: float = 0.42,
    l: float = 20.0,
    count: int = 2,
    bulk: str | None = None,
    per_row: int = PER_ROW,
    cache=None,
) -> db.Layout:
    w, l, count, bulk, per_row = validate(device, w, l, count, bulk, per_row)
    pmos = device.startswith("pfet")
    counts = row_counts(count, per_row)

    cell = Cell.create(name)
    unit = devices.device(device, cache=cache, w=w, l=l)
    unit_cell = devices.instantiate(cell.layout, unit)
    term = unit.terminals
    diff, outline = term["diff"][0], term["bbox"]
    source, drain, gate = term["S"][0], term["D"][0], term["G"][0]
    pitch = snap(diff.width() + DIFF_GAP)

    # rows and their tracks below the diffusion
    track = snap(diff.bottom - BUS_CLEAR - TRACK_WIDTH / 2)
    lowest = min(track - PAD_HALF, outline.bottom)
    row_pitch = snap_up(max(gate.top, outline.top) - lowest + ROW_GAP)
    widest = max(counts) + 2
    join_x = {
        "left": snap(outline.left - JOIN_CLEAR - TRACK_WIDTH / 2),
        "right": snap((widest - 1) * pitch + outline.right + JOIN_CLEAR + TRACK_WIDTH / 2),
    }

    extent = db.DBox()
    ends, bars = [], []
    for number, active in enumerate(counts):
        y = number * row_pitch
        slots = active + 2
        for slot in range(slots):
            x = slot * pitch
            cell.place(unit_cell, x, y)
            extent += outline.moved(x, y)
            if slot in (0, slots - 1):
                tie_dummy(cell, *(shape.moved(x, y) for shape in (source, drain, gate)))

        # source of one slot to drain of the next, across the gap
        for slot in range(1, active):
            left, right = drain.moved(slot * pitch, y), source.moved((slot + 1) * pitch, y)
            cell.add("met1", box(left.left, left.bottom, right.right, left.top))

        first, last = source.moved(pitch, y), drain.moved(active * pitch, y)
        ends.append({"left": first, "right": last, "track": y + track})
        bars.append(box(gate.left + pitch, y + gate.bottom, gate.right + active * pitch, y + gate.top))
        cell.add("met1", bars[-1])

    # ring around rows and joins, dummies tied to it on met1
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    inner = box(
        min(inner.left, join_x["left"] - TRACK_WIDTH / 2 - RING_MARGIN),
        min(inner.bottom, lowest - RING_MARGIN),
        max(inner.right, join_x["right"] + TRACK_WIDTH / 2 + RING_MARGIN),
        inner.top,
    )
    ring = guard_ring(cell.layout, inner, "ntap" if pmos else "ptap", pin=bulk, name=f"{name}_ring")
    cell.place(ring.cell)
    ring_x = ring_metal_centre(inner)
    for number, active in enumerate(counts):
        y = number * row_pitch
        outer_source, outer_drain = source.moved(0, y), drain.moved((active + 1) * pitch, y)
        cell.add("met1", box(ring_x["left"], outer_source.bottom, outer_source.right, outer_source.top))
        cell.add("met1", box(outer_drain.left, outer_drain.bottom, ring_x["right"], outer_drain.top))
    cell.add("psdm" if pmos else "nsdm", implant_cover(cell, unit_cell, [(number * row_pitch, active + 2) for number, active in enumerate(counts)], pitch))

    # chain ends down to their tracks and out to the join columns
    stubs = {}
    for number, row in enumerate(ends):
        for side in ("left", "right"):
            column, y = row[side], row["track"]
            centre = column.center().x
            cell.add("met1", box(column.left, y, column.right, column.bottom))
            cell.via("met1", "met2", centre, y, horizontal=False)
            cell.add("met2", box(min(centre, join_x[side]) - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, max(centre, join_x[side]) + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2))
            stubs[(number, side)] = y

    # rows joined at alternate ends, right first
    for number in range(len(counts) - 1):
        side = "right" if number % 2 == 0 else "left"
        x = join_x[side]
        cell.add("met2", box(x - TRACK_WIDTH / 2, stubs[(number, side)], x + TRACK_WIDTH / 2, stubs[(number + 1, side)]))

    # common gate on a met2 column between the chain ends of the shortest row
    free = (source.center().x + pitch + TRACK_WIDTH / 2, drain.center().x + min(counts) * pitch - TRACK_WIDTH / 2)
    if len(counts) > 1 and free[1] - free[0] < GATE_ROOM:
        raise ValueError(f"a folded stack of L={l:g} um leaves no room for its gate column; put two devices or more in each row")
    gate_x = snap((free[0] + free[1]) / 2)
    for bar in bars:
        cell.via("met1", "met2", gate_x, bar.center().y)
    if len(bars) > 1:
        cell.add("met2", box(gate_x - TRACK_WIDTH / 2, bars[0].center().y, gate_x + TRACK_WIDTH / 2, bars[-1].center().y))

    # pins
    last = len(counts) - 1
    drain_side = "right" if last % 2 == 0 else "left"
    for pin, (number, side) in (("S", (0, "left")), ("D", (last, drain_side))):
        x, y = join_x[side], stubs[(number, side)]
        cell.pin(pin, "met2", box(x - PIN_HALF, y - TRACK_WIDTH / 2, x + PIN_HALF, y + TRACK_WIDTH / 2))
    top_bar = bars[-1].center().y
    cell.pin("G", "met2", box(gate_x - PIN_HALF, top_bar - PIN_HALF, gate_x + PIN_HALF, top_bar + PIN_HALF))

    # bulk on a met2 strip over the ring's bottom side, clear of the gate column in the middle
    rail_y = ring_x["bottom"]
    length = min(BULK_LENGTH, ring_x["right"] - ring_x["left"] - 2 * BULK_START)
    strip = box(ring_x["left"] + BULK_START, rail_y - PIN_HALF, ring_x["left"] + BULK_START + length, rail_y + PIN_HALF)
    cell.add("met2", strip)
    for x in (strip.left + 0.2, strip.right - 0.2):
        cell.via("met1", "met2", x, rail_y)
    centre = snap(strip.center().x)
    cell.pin(bulk, "met2", box(centre - PIN_HALF, rail_y - PIN_HALF, centre + PIN_HALF, rail_y + PIN_HALF))
    return cell.layout


# schematic

def schematic(
    name: str,
    device: str = "pfet_01v8_lvt",
    w: float = 0.42,
    l: float = 20.0,
    count: int = 2,
    bulk: str | None = None,
    per_row: int = PER_ROW,
    **_,
) -> str:
    """The stack as a SPICE subcircuit of kit devices, one line a transistor, without the dummies."""
    w, l, count, bulk, _ = validate(device, w, l, count, bulk, per_row)
    nets = chain(count)
    lines = [
        f"* stack {name}: {count} x {device} W={w:g} L={l:g} in series, bulk {bulk}",
        f".subckt {name} {' '.join(ports(device, bulk))}",
    ]
    for step in range(1, count + 1):
        lines.append(f"XM{step} {nets[step]} G {nets[step - 1]} {bulk} {KIT_PREFIX}{device} L={l:g} W={w:g} nf=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
