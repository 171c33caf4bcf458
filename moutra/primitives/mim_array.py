"""Binary-weighted bank of MiM units, each bit switched to VSS or tied to the top plate."""

import math
from dataclasses import dataclass

import klayout.db as db

from moutra import devices
from moutra.geometry import GRID, LAYERS, Cell, box, snap, snap_up
from moutra.primitives.guard_ring import MET1_WIDTH, TAP_WIDTH, guard_ring, ring_metal_centre
from moutra.primitives.matched_pair import BUS_CLEAR, BUS_PITCH, BUS_WIDTH, DIFF_GAP, RING_MARGIN
from moutra.sizing.table import PFET_MIN_L_1V0

MIM, NFET, PFET = "cap_mim_m3_1", "nfet_01v8_lvt", "pfet_01v8_lvt"
KIT_PREFIX = "sky130_fd_pr__"
MIN_UNIT = 2.0

# gate contacts below the rows, so the buses above meet no gate line
GATE_BELOW = {"topc": 0, "botc": 1}

# array
TRACK_OFFSET = 0.45
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
TAB_HALF = 0.4

# Plates keep 1.2 um from each other and from other met3. The kit's deck grows
# capm by 0.14 um and wants 1.2 um between the grown plates, and Magic wants
# 1.34 um from capm to unrelated met3.
PLATE_SPACE = 1.2
ROW_GAP = 1.2
STRAP_WIDTH = 0.4
STUB_WIDTH = 0.6
BRIDGE_HALF = 0.3
BAND_CLEAR = 1.2
BAND_WIDTH = 0.4
BAND_PITCH = 0.8

# switch rows
MIN_SLOT = 1.8
SEGMENT_WIDTH = 0.4
RING_SPACE = 1.0
DROP_WIDTH = 0.4
SPINE_WIDTH = 0.6
SPINE_CLEAR = 0.8
GATE_LINE = 0.3
PIN_LENGTH = 0.6
NWELL_CLEAR = 0.6


@dataclass(frozen=True)
class Bank:
    bits: int
    unit: tuple
    switch_n: tuple
    gate_n: tuple
    gate_p: tuple


def validate(bits=4, unit=(2.0, 2.0), switch_n=(0.42, 1.0), gate_n=(0.42, 1.0), gate_p=(0.42, 2.0)) -> Bank:
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"a bank needs at least one bit, not {bits!r}")
    sizes = {"unit": unit, "switch_n": switch_n, "gate_n": gate_n, "gate_p": gate_p}
    for label, pair in sizes.items():
        if len(pair) != 2:
            raise ValueError(f"{label} must be a (w, l) pair in um, not {pair!r}")
        for value in pair:
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"{label} size {value:.10g} um is off the {GRID * 1000:g} nm grid")
    if min(unit) < MIN_UNIT - 1e-9:
        raise ValueError(f"unit {unit[0]:g} x {unit[1]:g} um is smaller than the generator's {MIN_UNIT:g} x {MIN_UNIT:g} um")
    if gate_p[1] < PFET_MIN_L_1V0 - 1e-9:
        raise ValueError(f"pfet_01v8_lvt l={gate_p[1]:.10g} um on the 1.0 V supply is below the specification's {PFET_MIN_L_1V0:g} um")
    for label, model in (("switch_n", NFET), ("gate_n", NFET), ("gate_p", PFET)):
        problems = devices.size_problems(model, *sizes[label])
        if problems:
            raise ValueError(f"{label}: {'; '.join(problems)}")
    return Bank(bits, tuple(float(value) for value in unit), *(tuple(float(value) for value in sizes[key]) for key in ("switch_n", "gate_n", "gate_p")))


def ports(bits: int) -> list:
    return ["TOP", "VSS", "VDD"] + [f"EN{bit}" for bit in range(bits)] + [f"ENB{bit}" for bit in range(bits)]


# unit arrangement

def core_shape(bits: int) -> tuple:
    """Columns and rows of the core, which holds 2**bits places."""
    return 2 ** (bits // 2), 2 ** ((bits + 1) // 2)


def arrangement(bits: int) -> list:
    """Rows of the whole grid, bottom first: a bit number per active place, None for a dummy.

    The core places are taken in point-symmetric pairs about the core centre, so
    every bit above bit 0 has its centroid there. Bit 0 shares the innermost pair
    with the one spare place. The larger bits take every other pair outward, so
    each bit spreads over the whole core rather than filling one ring of it.
    """
    columns, rows = core_shape(bits)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    pairs = []
    for column in range(columns):
        for row in range(rows):
            mirror = (columns - 1 - column, rows - 1 - row)
            if (column, row) < mirror:
                distance = (column - centre[0]) ** 2 + (row - centre[1]) ** 2
                pairs.append((distance, math.atan2(row - centre[1], column - centre[0]), (column, row), mirror))
    pairs.sort()

    core = {}
    for index, (_, _, place, mirror) in enumerate(pairs):
        if index == 0:
            core[place] = 0
            continue
        trailing = (index & -index).bit_length() - 1
        core[place] = core[mirror] = bits - 1 - trailing

    grid = []
    for row in range(rows + 2):
        grid.append([core.get((column - 1, row - 1)) for column in range(columns + 2)])
    return grid


# generated devices

def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*LAYERS[name])


@dataclass
class Units:
    """The two unit cells, with the capm and met3 outlines of the generated unit in um."""

    active: db.Cell
    dummy: db.Cell
    capm: db.DBox
    plate: db.DBox


def _unit_cells(cell: Cell, cap: devices.Device) -> Units:
    """The generator's unit without its bottom-plate contact, and a dummy with both plates joined."""
    layout = cell.layout
    generated = devices.instantiate(layout, cap)
    capm = db.Region(generated.begin_shapes_rec(_layer(layout, "capm")))
    met4 = db.Region(generated.begin_shapes_rec(_layer(layout, "met4")))
    top = met4.interacting(capm).bbox().to_dtype(layout.dbu)
    contact = met4.not_interacting(capm).bbox().to_dtype(layout.dbu)

    # Met4 stays off the bank apart from the top-plate straps, so the active unit
    # loses its contact. The met3 tab under that contact goes too, because in the
    # out state the bottom plate's own capacitance to VSS loads TOP.
    active = Cell(layout, layout.create_cell(f"{generated.name}_active"))
    active.cell.copy_shapes(generated)
    plate = db.Region(generated.begin_shapes_rec(_layer(layout, "met3")))
    margin = capm.bbox().left - plate.bbox().left
    trimmed = {
        "met4": lambda shapes: shapes.interacting(capm),
        "via3": lambda shapes: shapes.inside(capm),
        "met3": lambda shapes: db.Region(capm.bbox().enlarged(margin, margin)),
    }
    for name, keep in trimmed.items():
        target = active.cell.shapes(_layer(layout, name))
        kept = keep(db.Region(target))
        target.clear()
        target.insert(kept)

    dummy = Cell(layout, layout.create_cell(f"{generated.name}_dummy"))
    dummy.place(generated)
    centre = capm.bbox().to_dtype(layout.dbu).center().y
    dummy.add("met4", box(top.right - 0.1, centre - BRIDGE_HALF, contact.left + 0.1, centre + BRIDGE_HALF))
    return Units(active.cell, dummy.cell, capm.bbox().to_dtype(layout.dbu), plate.bbox().to_dtype(layout.dbu))


@dataclass
class Array:
    """Where the array's nets leave it: bus heights and spans, straps and its outline."""

    bus_y: dict
    bus_span: dict
    straps: list
    outline: db.DBox


def _draw_array(cell: Cell, cap: devices.Device, bits: int) -> Array:
    units = _unit_cells(cell, cap)
    capm, plate = units.capm, units.plate
    width, length = capm.width(), capm.height()
    margin_left, margin_bottom = capm.left - plate.left, capm.bottom - plate.bottom
    plate_right = plate.right - capm.left

    nets = ["VSS"] + [f"B{bit}" for bit in range(bits)]
    grid = arrangement(bits)
    columns, rows = len(grid[0]), len(grid)

    # each column carries a met2 track for every net it holds, VSS first
    column_nets = [sorted({"VSS" if row[column] is None else f"B{row[column]}" for row in grid}, key=nets.index) for column in range(columns)]
    track_x = [snap(width + TRACK_OFFSET + index * TRACK_PITCH) for index in range(max(map(len, column_nets)))]
    reach = max(plate_right, track_x[-1] + TAB_HALF / 2)
    pitch_x = snap_up(reach + PLATE_SPACE + margin_left)
    pitch_y = snap_up(length + 2 * margin_bottom + ROW_GAP)

    tracks = {}
    straps = {}
    for row, places in enumerate(grid):
        for column, bit in enumerate(places):
            left, bottom = column * pitch_x, row * pitch_y
            cell.place(units.active if bit is not None else units.dummy, left - capm.left, bottom - capm.bottom)
            net = "VSS" if bit is None else f"B{bit}"
            index = column_nets[column].index(net)
            centre_y = snap(bottom + length / 2)

            # bottom plate to its track
            x = left + track_x[index]
            cell.add("met3", box(left + width + 0.05, centre_y - TAB_HALF, x + TAB_HALF / 2, centre_y + TAB_HALF))
            cell.via("met2", "met3", x, centre_y, horizontal=False)
            tracks.setdefault((column, net), []).append(centre_y)

            # top plate to the strap below the row
            if bit is not None:
                strap_y = snap(bottom - margin_bottom - ROW_GAP / 2)
                centre_x = snap(left + width / 2)
                cell.add("met4", box(centre_x - STUB_WIDTH / 2, strap_y, centre_x + STUB_WIDTH / 2, bottom + 0.4))
                straps.setdefault(strap_y, []).append(centre_x + STUB_WIDTH / 2)

    # buses below the array, bits first and VSS lowest
    array_bottom = -margin_bottom
    order = nets[1:] + nets[:1]
    bus_y = {net: snap(array_bottom - BAND_CLEAR - BAND_WIDTH / 2 - position * BAND_PITCH) for position, net in enumerate(order)}
    bus_span = {net: [] for net in nets}
    for (column, net), heights in sorted(tracks.items()):
        x = column * pitch_x + track_x[column_nets[column].index(net)]
        y = bus_y[net]
        cell.add("met2", box(x - TRACK_WIDTH / 2, y - 0.2, x + TRACK_WIDTH / 2, max(heights) + 0.3))
        cell.via("met2", "met3", x, y, horizontal=True)
        bus_span[net].append(x)

    outline = box(-margin_left, array_bottom, (columns - 1) * pitch_x + plate_right, (rows - 1) * pitch_y + length + margin_bottom)
    return Array(bus_y, {net: (min(xs), max(xs)) for net, xs in bus_span.items()}, sorted(straps.items()), outline)


# switch rows

@dataclass
class Placed:
    """A transistor placed in a row, its terminal boxes moved to where it sits."""

    x: float
    y: float
    source: db.DBox
    drain: db.DBox
    gate: db.DBox
    bbox: db.DBox
    diff: db.DBox

    def moved(self, dy: float) -> "Placed":
        shapes = (self.source, self.drain, self.gate, self.bbox, self.diff)
        return Placed(self.x, snap(self.y + dy), *(shape.moved(0, dy) for shape in shapes))


def _place(cell: Cell, layout_cell: db.Cell, dev: devices.Device, x: float, y: float) -> Placed:
    cell.place(layout_cell, x, y)
    term = dev.terminals
    return Placed(x, y, *(shape.moved(x, y) for shape in (term["S"][0], term["D"][0], term["G"][0], term["bbox"], term["diff"][0])))


def _tie_dummy(cell: Cell, device: Placed) -> None:
    source, drain, gate = device.source, device.drain, device.gate
    cell.add("met1", box(source.left, gate.bottom, drain.right, gate.top))
    cell.add("met1", box(source.left, gate.bottom + 0.05, source.right, source.bottom + 0.05))
    cell.add("met1", box(drain.left, gate.bottom + 0.05, drain.right, drain.bottom + 0.05))


def _drop(cell: Cell, column: db.DBox, y: float) -> float:
    cell.add("met1", box(column.left, column.bottom, column.right, y))
    x = column.center().x
    cell.via("met1", "met2", x, y, horizontal=False)
    return x


def _implant(cell: Cell, layout_cells: list, placed: list, layer: str) -> None:
    """One implant box over a row, so that the gaps between devices hold no narrow slot."""
    cover = db.DBox()
    index = _layer(cell.layout, layer)
    for layout_cell, device in zip(layout_cells, placed):
        shapes = db.Region(layout_cell.begin_shapes_rec(index))
        if not shapes.is_empty():
            cover += shapes.bbox().to_dtype(cell.layout.dbu).moved(device.x, device.y)
    if not cover.empty():
        cell.add(layer, box(cover.left, cover.bottom, cover.right, cover.top))


def _bus(cell: Cell, left: float, right: float, y: float, width: float = BUS_WIDTH) -> None:
    cell.add("met2", box(left, y - width / 2, right, y + width / 2))


def mim_array(
    name: str,
    bits: int = 4,
    unit: tuple = (2.0, 2.0),
    switch_n: tuple = (0.42, 1.0),
    gate_n: tuple = (0.42, 1.0),
    gate_p: tuple = (0.42, 2.0),
    cache=None,
) -> db.Layout:
    bank = validate(bits, unit, switch_n, gate_n, gate_p)
    cap, switch, gate_nfet, gate_pfet = devices.generate(
        [
            (MIM, {"w": bank.unit[0], "l": bank.unit[1]}),
            (NFET, {"w": bank.switch_n[0], "l": bank.switch_n[1], **GATE_BELOW}),
            (NFET, {"w": bank.gate_n[0], "l": bank.gate_n[1], **GATE_BELOW}),
            (PFET, {"w": bank.gate_p[0], "l": bank.gate_p[1], **GATE_BELOW}),
        ],
        cache,
    )
    cell = Cell.create(name)
    array = _draw_array(cell, cap, bits)
    layouts = {id(dev): devices.instantiate(cell.layout, dev) for dev in (switch, gate_nfet, gate_pfet)}

    # slot pitches: the pfet of each bit sits under its switch
    def span(dev):
        return dev.terminals["diff"][0].width()

    pitch_n = snap_up(max(span(switch) + DIFF_GAP, span(gate_nfet) + DIFF_GAP, MIN_SLOT, (span(gate_pfet) + DIFF_GAP) / 2))
    pitch_p = snap_up(span(gate_pfet) + DIFF_GAP)
    slots = 2 * bits + 2
    first = snap((array.outline.left + array.outline.right) / 2 - (slots - 1) * pitch_n / 2)

    # n row, placed at y = 0 for now and moved under the array below
    n_devices = [(switch, "D")] + [pair for bit in range(bits) for pair in ((switch, "MS"), (gate_nfet, "MTN"))] + [(gate_nfet, "D")]
    row_n = Cell.create(f"{name}_n", cell.layout)
    n_placed = [_place(row_n, layouts[id(dev)], dev, first + slot * pitch_n, 0.0) for slot, (dev, _) in enumerate(n_devices)]
    n_levels = _levels(n_placed)

    p_x = [first + (1 + 2 * bit) * pitch_n for bit in range(bits)]
    p_slots = [p_x[0] - pitch_p] + p_x + [p_x[-1] + pitch_p]
    row_p = Cell.create(f"{name}_p", cell.layout)
    p_placed = [_place(row_p, layouts[id(gate_pfet)], gate_pfet, x, 0.0) for x in p_slots]
    p_levels = _levels(p_placed)

    # rows under the array
    n_inner = _ring_box(n_placed, n_levels)
    n_top = array.bus_y["VSS"] - BAND_WIDTH / 2 - RING_SPACE - TAP_WIDTH
    n_shift = snap(n_top - n_inner.top)
    p_inner = _ring_box(p_placed, p_levels)
    p_top = n_inner.bottom + n_shift - TAP_WIDTH - RING_SPACE - TAP_WIDTH - NWELL_CLEAR
    p_shift = snap(p_top - p_inner.top)
    cell.place(row_n.cell, 0, n_shift)
    cell.place(row_p.cell, 0, p_shift)
    n_placed = [device.moved(n_shift) for device in n_placed]
    p_placed = [device.moved(p_shift) for device in p_placed]
    n_levels = [snap(level + n_shift) for level in n_levels]
    p_levels = [snap(level + p_shift) for level in p_levels]
    n_inner, p_inner = n_inner.moved(0, n_shift), p_inner.moved(0, p_shift)

    _implant(cell, [layouts[id(dev)] for dev, _ in n_devices], n_placed, "nsdm")
    _implant(cell, [layouts[id(gate_pfet)]] * len(p_placed), p_placed, "psdm")
    rings = {}
    for key, inner, kind, rail in (("n", n_inner, "ptap", "VSS"), ("p", p_inner, "ntap", "VDD")):
        ring = guard_ring(cell.layout, inner, kind, pin=rail, name=f"{name}_ring_{key}")
        cell.place(ring.cell)
        rings[key] = ring_metal_centre(inner)
    spine_x = snap(min(array.outline.left, n_inner.left - TAP_WIDTH, p_inner.left - TAP_WIDTH - NWELL_CLEAR) - SPINE_CLEAR - SPINE_WIDTH / 2)

    # n row: each bit's switch to VSS and its gate nfet to TOP
    b_level, rail_level, top_level = n_levels
    top_x, landings, gates = [spine_x], [], {}
    for slot, ((_, role), device) in enumerate(zip(n_devices, n_placed)):
        if role == "D":
            _tie_dummy(cell, device)
            _drop(cell, device.source, rail_level)
            _drop(cell, device.drain, rail_level)
        elif role == "MS":
            _drop(cell, device.source, rail_level)
            left = _drop(cell, device.drain, b_level)
            partner = n_placed[slot + 1]
            right = _drop(cell, partner.source, b_level)
            landings.append(snap((left + right) / 2))
            _bus(cell, left - 0.2, right + 0.2, b_level, SEGMENT_WIDTH)
            gates[f"EN{(slot - 1) // 2}"] = device.gate
        else:
            top_x.append(_drop(cell, device.drain, top_level))
            gates[f"ENB{(slot - 2) // 2}"] = device.gate
    ring_n = rings["n"]
    _bus(cell, ring_n["left"] - MET1_WIDTH / 2, ring_n["right"] + MET1_WIDTH / 2, rail_level)
    for x in (ring_n["left"], ring_n["right"]):
        cell.via("met1", "met2", x, rail_level, horizontal=False)
    _bus(cell, spine_x - 0.2, max(top_x) + 0.2, top_level)
    cell.via_stack("met2", "met4", spine_x, top_level, horizontal=False)

    # p row: each bit's pfet between its plate and TOP
    pb_level, ptop_level, vdd_level = p_levels
    p_top_x = [spine_x]
    for index, device in enumerate(p_placed):
        if index in (0, len(p_placed) - 1):
            _tie_dummy(cell, device)
            _drop(cell, device.source, vdd_level)
            _drop(cell, device.drain, vdd_level)
            continue
        bit = index - 1
        p_top_x.append(_drop(cell, device.source, ptop_level))
        drain = _drop(cell, device.drain, pb_level)
        _bus(cell, min(drain, landings[bit]) - 0.2, max(drain, landings[bit]) + 0.2, pb_level, SEGMENT_WIDTH)
    ring_p = rings["p"]
    _bus(cell, ring_p["left"] - MET1_WIDTH / 2, ring_p["right"] + MET1_WIDTH / 2, vdd_level)
    for x in (ring_p["left"], ring_p["right"]):
        cell.via("met1", "met2", x, vdd_level, horizontal=False)
    _bus(cell, spine_x - 0.2, max(p_top_x) + 0.2, ptop_level)
    cell.via_stack("met2", "met4", spine_x, ptop_level, horizontal=False)

    # bottom plates: met4 from each bus down to both rows
    for bit, x in enumerate(landings):
        net = f"B{bit}"
        y = array.bus_y[net]
        low, high = array.bus_span[net]
        cell.add("met3", box(min(low, x) - 0.4, y - BAND_WIDTH / 2, max(high, x) + 0.4, y + BAND_WIDTH / 2))
        cell.via("met3", "met4", x, y, horizontal=True)
        cell.add("met4", box(x - DROP_WIDTH / 2, pb_level - 0.4, x + DROP_WIDTH / 2, y + 0.2))
        for level in (b_level, pb_level):
            cell.via_stack("met2", "met4", x, level, horizontal=False)

    # dummies of the array to the n ring
    vss_y = array.bus_y["VSS"]
    low, high = array.bus_span["VSS"]
    vss_x = snap(min(max((ring_n["left"] + ring_n["right"]) / 2, low), high))
    cell.add("met3", box(low - 0.4, vss_y - BAND_WIDTH / 2, high + 0.4, vss_y + BAND_WIDTH / 2))
    cell.via("met2", "met3", vss_x, vss_y, horizontal=True)
    cell.add("met2", box(vss_x - 0.15, ring_n["top"], vss_x + 0.15, vss_y))
    cell.via("met1", "met2", vss_x, ring_n["top"], horizontal=True)

    # top plates: straps to the spine
    strap_ys = [y for y, _ in array.straps]
    for y, ends in array.straps:
        cell.add("met4", box(spine_x - SPINE_WIDTH / 2, y - STRAP_WIDTH / 2, max(ends), y + STRAP_WIDTH / 2))
    cell.add("met4", box(spine_x - SPINE_WIDTH / 2, ptop_level - 0.4, spine_x + SPINE_WIDTH / 2, max(strap_ys) + STRAP_WIDTH / 2))

    # gate lines on met3 down past the p ring, EN through the pfet of its bit
    pin_bottom = snap(p_inner.bottom - TAP_WIDTH - NWELL_CLEAR - 0.2 - PIN_LENGTH)
    p_gates = {f"EN{bit}": p_placed[bit + 1].gate for bit in range(bits)}
    for net, gate in gates.items():
        x = snap(gate.center().x)
        y = snap(gate.center().y)
        cell.via_stack("met1", "met3", x, y, horizontal=True)
        cell.add("met3", box(x - GATE_LINE / 2, pin_bottom, x + GATE_LINE / 2, y))
        if net in p_gates:
            cell.via_stack("met1", "met3", x, snap(p_gates[net].center().y), horizontal=True)
        cell.pin(net, "met3", box(x - GATE_LINE / 2, pin_bottom, x + GATE_LINE / 2, pin_bottom + PIN_LENGTH))

    # pins
    cell.pin("TOP", "met4", box(spine_x - SPINE_WIDTH / 2, ptop_level - 0.4, spine_x + SPINE_WIDTH / 2, ptop_level + 0.4))
    for pin, ring, level in (("VSS", ring_n, rail_level), ("VDD", ring_p, vdd_level)):
        centre = snap((ring["left"] + ring["right"]) / 2)
        cell.pin(pin, "met2", box(centre - 0.15, level - BUS_WIDTH / 2, centre + 0.15, level + BUS_WIDTH / 2))
    return cell.layout


def _levels(placed: list) -> list:
    top = max(device.diff.top for device in placed)
    return [snap(top + BUS_CLEAR + BUS_WIDTH / 2 + index * BUS_PITCH) for index in range(3)]


def _ring_box(placed: list, levels: list) -> db.DBox:
    left = min(device.bbox.left for device in placed) - RING_MARGIN
    right = max(device.bbox.right for device in placed) + RING_MARGIN
    bottom = min(device.bbox.bottom for device in placed) - RING_MARGIN
    return box(left, bottom, right, levels[-1] + BUS_WIDTH / 2 + RING_MARGIN)


# netlist

def schematic(name: str, bits: int = 4, unit: tuple = (2.0, 2.0), switch_n: tuple = (0.42, 1.0), gate_n: tuple = (0.42, 1.0), gate_p: tuple = (0.42, 2.0)) -> str:
    bank = validate(bits, unit, switch_n, gate_n, gate_p)
    width, length = bank.unit
    lines = [f"* {name}", f".subckt {name} {' '.join(ports(bits))}"]
    for bit in range(bits):
        lines.append(f"XC{bit} TOP B{bit} {KIT_PREFIX}{MIM} W={width:g} L={length:g} m={2 ** bit}")
    for bit in range(bits):
        for label, gate, other, body, model, (w, l) in (
            ("MS", f"EN{bit}", "VSS", "VSS", NFET, bank.switch_n),
            ("MTN", f"ENB{bit}", "TOP", "VSS", NFET, bank.gate_n),
            ("MTP", f"EN{bit}", "TOP", "VDD", PFET, bank.gate_p),
        ):
            lines.append(f"X{label}{bit} B{bit} {gate} {other} {body} {KIT_PREFIX}{model} L={l:g} W={w:g} nf=1 m=1")
    return "\n".join(lines + [".ends", ""])
