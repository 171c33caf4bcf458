"""Two matched devices of unit fingers, interdigitated or common centroid, with dummies."""

import klayout.db as db

from moutra import devices
from moutra.geometry import LAYERS, Cell, box, snap
from moutra.primitives.guard_ring import MET1_WIDTH, guard_ring, ring_metal_centre

DIFF_GAP = 0.50
BUS_WIDTH = 0.30
BUS_PITCH = 0.60
BUS_CLEAR = 0.50
ROW_GAP = 0.80
RING_MARGIN = 0.40
COLUMN_PITCH = 0.80
COLUMN_WIDTH = 0.40


def symmetric_row(units_a: int, units_b: int, alternate: bool) -> str | None:
    """A row that reads the same from both ends, or None when the counts allow none."""
    odd = [letter for letter, count in (("A", units_a), ("B", units_b)) if count % 2]
    if len(odd) > 1:
        return None
    half_a, half_b = units_a // 2, units_b // 2
    if alternate:
        half = "".join("AB"[index % 2] for index in range(2 * min(half_a, half_b)))
        half += "A" * (half_a - min(half_a, half_b)) + "B" * (half_b - min(half_a, half_b))
    else:
        half = _spread(half_a, half_b)
    return half + "".join(odd) + half[::-1]


def _spread(count_a: int, count_b: int) -> str:
    """B units spread evenly among A units, starting with A."""
    total = count_a + count_b
    if count_b == 0:
        return "A" * count_a
    row, placed = [], 0
    for index in range(total):
        due = round((index + 1) * count_b / total)
        if due > placed:
            row.append("B")
            placed += 1
        else:
            row.append("A")
    return "".join(row)


def pattern_for(units_a: int, units_b: int, style: str) -> str:
    if units_a < 1 or units_b < 1:
        raise ValueError(f"a matched pair needs at least one unit of each device, not {units_a} and {units_b}")
    if units_a % 2 and units_b % 2:
        raise ValueError(f"{units_a} and {units_b} units are both odd, so no arrangement shares one centroid")
    if style == "interdigitated":
        return f"D{symmetric_row(units_a, units_b, alternate=True)}D"
    if style == "centroid":
        if units_a % 2 == 0 and units_b % 2 == 0:
            top = symmetric_row(units_a // 2, units_b // 2, alternate=False)
            if top is not None:
                bottom = top.translate(str.maketrans("AB", "BA")) if units_a == units_b else top[::-1]
                return f"D{top}D/D{bottom}D"
        return f"D{symmetric_row(units_a, units_b, alternate=False)}D"
    raise ValueError(f"style must be interdigitated or centroid, not {style}")


def matched_pair(
    name: str,
    device: str = "nfet_01v8_lvt",
    w: float = 1.0,
    l: float = 4.0,
    units_a: int = 4,
    units_b: int = 4,
    style: str = "interdigitated",
    pattern: str | None = None,
    cache=None,
) -> db.Layout:
    pattern = pattern or pattern_for(units_a, units_b, style)
    rows = pattern.split("/")
    if any(set(row) - set("ABD") for row in rows) or not all(rows):
        raise ValueError(f"pattern {pattern!r} may hold only A, B and D in non-empty rows")
    pmos = device.startswith("pfet")
    rail = "VDD" if pmos else "VSS"

    cell = Cell.create(name)
    unit = devices.device(device, cache=cache, w=w, l=l)
    unit_cell = devices.instantiate(cell.layout, unit)
    term = unit.terminals
    diff = term["diff"][0]
    source, drain, gate = term["S"][0], term["D"][0], term["G"][0]

    pitch = snap(diff.width() + DIFF_GAP)
    row_top = gate.top
    bus_y = [snap(diff.bottom - BUS_CLEAR - BUS_WIDTH / 2 - index * BUS_PITCH) for index in range(3)]
    row_height = snap(row_top - (bus_y[-1] - BUS_WIDTH / 2) + ROW_GAP)
    width = pitch * max(len(row) for row in rows)
    multirow = len(rows) > 1
    columns_x = [snap(width - pitch / 2 + 0.6 + index * COLUMN_PITCH) for index in range(4)] if multirow else []

    buses = {rail: [], "DA": [], "DB": [], "G": []}
    extent = db.DBox()
    for row_index, row in enumerate(rows):
        origin_y = -row_index * row_height
        nets = {rail: bus_y[0] + origin_y, "DA": bus_y[1] + origin_y, "DB": bus_y[2] + origin_y}
        drops = {net: [] for net in nets}
        gate_span = []

        for slot, letter in enumerate(row):
            x = slot * pitch
            cell.place(unit_cell, x, origin_y)
            extent += unit_cell.dbbox().moved(x, origin_y)
            s, d, g = (shape.moved(x, origin_y) for shape in (source, drain, gate))
            if letter == "D":
                tie_dummy(cell, s, d, g)
                drops[rail] += [s, d]
            else:
                drops[rail].append(s)
                drops["DA" if letter == "A" else "DB"].append(d)
                gate_span.append(g)

        # drops to the buses
        for net, columns in drops.items():
            if not columns:
                continue
            y = nets[net]
            for column in columns:
                centre = column.center().x
                cell.add("met1", box(column.left, y, column.right, column.bottom))
                cell.via("met1", "met2", centre, y, horizontal=False)
            left = min(column.center().x for column in columns) - 0.3
            right = max(column.center().x for column in columns) + 0.3
            buses[net].append((left, right, y))

        # gate bar over the active devices
        if gate_span:
            bar = box(min(g.left for g in gate_span), gate_span[0].bottom, max(g.right for g in gate_span), gate_span[0].top)
            cell.add("met1", bar)
            buses["G"].append((bar.left, bar.right, bar.center().y))

    # ring and rail
    inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
    lowest = min(y for spans in buses.values() for _, _, y in spans) - BUS_WIDTH / 2 - RING_MARGIN
    right = columns_x[-1] + COLUMN_WIDTH / 2 + RING_MARGIN if multirow else inner.right
    inner = box(inner.left, min(inner.bottom, lowest), max(inner.right, right), inner.top)
    ring = guard_ring(cell.layout, inner, "ntap" if pmos else "ptap", pin=rail, name=f"{name}_ring")
    cell.place(ring.cell)
    ring_x = ring_metal_centre(inner)
    cell.add("nsdm" if not pmos else "psdm", implant_cover(cell, unit_cell, [(-index * row_height, len(row)) for index, row in enumerate(rows)], pitch))

    for left, right, y in buses[rail]:
        cell.add("met2", box(ring_x["left"] - MET1_WIDTH / 2, y - BUS_WIDTH / 2, ring_x["right"] + MET1_WIDTH / 2, y + BUS_WIDTH / 2))
        cell.via("met1", "met2", ring_x["left"], y, horizontal=False)
        cell.via("met1", "met2", ring_x["right"], y, horizontal=False)
    for net in ("DA", "DB"):
        for left, right, y in buses[net]:
            right = columns_x[("DA", "DB").index(net) + 1] if multirow else right
            cell.add("met2", box(left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2))

    # rows joined on met3 at the right
    if multirow:
        _join_rows(cell, buses, columns_x, rail)

    # pins
    for net in ("DA", "DB", rail):
        left, right, y = buses[net][0]
        centre = (left + right) / 2 if net != rail else (ring_x["left"] + ring_x["right"]) / 2
        cell.pin(net, "met2", box(centre - 0.15, y - BUS_WIDTH / 2, centre + 0.15, y + BUS_WIDTH / 2))
    left, right, y = buses["G"][0]
    cell.pin("G", "met1", box((left + right) / 2 - 0.15, y - 0.1, (left + right) / 2 + 0.15, y + 0.1))
    return cell.layout


def tie_dummy(cell: Cell, source: db.DBox, drain: db.DBox, gate: db.DBox) -> None:
    """Gate, source and drain of a dummy joined on met1, gate contact above the channel."""
    cell.add("met1", box(source.left, gate.bottom, drain.right, gate.top))
    cell.add("met1", box(source.left, source.top - 0.05, source.right, gate.bottom + 0.05))
    cell.add("met1", box(drain.left, drain.top - 0.05, drain.right, gate.bottom + 0.05))


def implant_cover(cell: Cell, unit_cell: db.Cell, rows: list, pitch: float) -> db.Region:
    """One implant box over each row of (y, slots), so the gaps between units hold no narrow slot."""
    layout = cell.layout
    cover = db.Region()
    for layer in ("nsdm", "psdm"):
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        shapes = db.Region(unit_cell.begin_shapes_rec(index))
        if shapes.is_empty():
            continue
        unit_box = shapes.bbox().to_dtype(layout.dbu)
        for y, slots in rows:
            cover.insert(box(unit_box.left, unit_box.bottom + y, unit_box.right + (slots - 1) * pitch, unit_box.top + y).to_itype(layout.dbu))
    return cover


def _join_rows(cell: Cell, buses: dict, columns_x: list, rail: str) -> None:
    for net, x in zip((rail, "DA", "DB", "G"), columns_x):
        ys = [y for _, _, y in buses[net]]
        cell.add("met3", box(x - COLUMN_WIDTH / 2, min(ys) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2, max(ys) + COLUMN_WIDTH / 2))
        for left, right, y in buses[net]:
            if net == "G":
                cell.via("met1", "met2", right - 0.2, y)
                cell.add("met2", box(right - 0.4, y - BUS_WIDTH / 2, x + 0.2, y + BUS_WIDTH / 2))
            cell.via("met2", "met3", x, y, horizontal=False)


def schematic(name: str, device: str = "nfet_01v8_lvt", w: float = 1.0, l: float = 4.0, units_a: int = 4, units_b: int = 4, **_) -> str:
    rail = "VDD" if device.startswith("pfet") else "VSS"
    lines = [f".subckt {name} DA DB G {rail}"]
    for label, drain, units in (("MA", "DA", units_a), ("MB", "DB", units_b)):
        lines.append(f"X{label} {drain} G {rail} {rail} sky130_fd_pr__{device} L={l:g} W={w:g} nf=1 m={units}")
    return "\n".join(lines + [".ends", ""])
