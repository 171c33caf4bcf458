"""MiM bank checks: a full grid inside a closed dummy ring, binary-weighted bits, switch rows."""

from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from moutra.checks import netlist as schematic_netlist
from moutra.checks.dummies import check_dummies
from moutra.checks.extract import LAYERS, connect_metals, extract, net_names, read_layout
from moutra.checks.guard_ring import check_guard_ring

RAILS = {"VSS", "VDD"}
SIZE_TOLERANCE = 0.001
GRID_TOLERANCE = 0.005


@dataclass(frozen=True)
class MimUnit:
    """One capm shape: its centre and size in um and the nets of its two plates."""

    x: float
    y: float
    w: float
    l: float
    top: str
    bottom: str

    @property
    def dummy(self) -> bool:
        return self.top == self.bottom


def extract_caps(layout: db.Layout, top: db.Cell) -> list:
    """Every MiM unit of the flattened cell, with its top net (capm, via3, met4) and bottom net (met3 under it)."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    shapes = {name: l2n.make_layer(flat.layer(*layer), name) for name, layer in LAYERS.items()}
    connect_metals(l2n, shapes, flat)
    l2n.extract_netlist()

    capm = db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS["capm"]))).merged()
    met3 = db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS["met3"])))
    units = []
    for polygon in capm.each():
        bbox = polygon.bbox()
        centre = bbox.center()
        top_net = l2n.probe_net(shapes["capm"], _point_in(db.Region(polygon)))
        under = met3 & db.Region(polygon)
        bottom_net = None if under.is_empty() else l2n.probe_net(shapes["met3"], _point_in(under))
        units.append(
            MimUnit(
                round(centre.x * flat.dbu, 4),
                round(centre.y * flat.dbu, 4),
                round(bbox.width() * flat.dbu, 4),
                round(bbox.height() * flat.dbu, 4),
                _name(top_net),
                _name(bottom_net),
            )
        )
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def _point_in(region: db.Region) -> db.Point:
    return region.merged().decompose_convex_to_region()[0].bbox().center()


def _name(net) -> str:
    return net.expanded_name() if net is not None else ""


# grid and ring

def _axis(values: list) -> tuple:
    """Origin and pitch of the most common step between distinct positions along one axis."""
    distinct = sorted({round(value, 3) for value in values})
    if len(distinct) < 2:
        return distinct[0], None
    steps = Counter(round(high - low, 3) for low, high in zip(distinct, distinct[1:]))
    pitch = max(steps.items(), key=lambda item: (item[1], -item[0]))[0]
    return distinct[0], pitch


def _index(value: float, origin: float, pitch: float | None) -> int | None:
    if pitch is None:
        return 0 if abs(value - origin) <= GRID_TOLERANCE else None
    index = round((value - origin) / pitch)
    return index if abs(origin + index * pitch - value) <= GRID_TOLERANCE else None


def _counts(numbers) -> str:
    return ", ".join(str(number) for number in numbers)


def _place_name(column: int, row: int, columns: int, rows: int) -> str:
    if row == 0 or row == rows - 1:
        return f"column {column + 1} of the {'bottom' if row == 0 else 'top'} row"
    if column == 0 or column == columns - 1:
        return f"row {row + 1} of the {'left' if column == 0 else 'right'} column"
    return f"column {column + 1} of row {row + 1}"


def check_mim(caps: list) -> list:
    if not caps:
        return ["no MiM units found"]
    findings = []

    sizes = sorted({(unit.w, unit.l) for unit in caps})
    if len(sizes) > 1:
        findings.append(f"units differ in size: {', '.join(f'{w:g} x {l:g} um' for w, l in sizes)}")
    for unit in caps:
        if not unit.top or not unit.bottom:
            findings.append(f"unit at ({unit.x:.3f}, {unit.y:.3f}) has no {'top' if not unit.top else 'bottom'} plate net")

    # every unit on one grid, every place filled once
    x0, pitch_x = _axis([unit.x for unit in caps])
    y0, pitch_y = _axis([unit.y for unit in caps])
    places = {}
    for unit in caps:
        column, row = _index(unit.x, x0, pitch_x), _index(unit.y, y0, pitch_y)
        if column is None or row is None:
            findings.append(f"unit at ({unit.x:.3f}, {unit.y:.3f}) is off the grid")
            continue
        places.setdefault((column, row), []).append(unit)
    if not places:
        return findings
    columns = max(column for column, _ in places) + 1
    rows = max(row for _, row in places) + 1
    if columns < 3 or rows < 3:
        findings.append(f"a {columns} x {rows} grid has no room for a dummy ring around its core")

    for row in range(rows):
        for column in range(columns):
            held = places.get((column, row), [])
            where = _place_name(column, row, columns, rows)
            ring = row in (0, rows - 1) or column in (0, columns - 1)
            if len(held) > 1:
                findings.append(f"{len(held)} units overlap at {where}")
            if not held:
                findings.append(f"no dummy unit at {where}" if ring else f"no unit at {where}")
            elif ring and not held[0].dummy:
                findings.append(f"unit at {where} is not a dummy")

    # active units: one top net, binary-weighted bottom groups
    active = [unit for unit in caps if not unit.dummy]
    if not active:
        return findings + ["no active units: every unit has its plates tied together"]
    tops = sorted({unit.top for unit in active})
    if len(tops) > 1:
        findings.append(f"active units do not share one top net: {', '.join(tops)}")
    counts = sorted(Counter(unit.bottom for unit in active).values())
    expected = [2**bit for bit in range(len(counts))]
    if counts != expected:
        findings.append(f"bottom-plate groups hold {_counts(counts)} units, not {_counts(expected)}")
    return findings


def group_counts(caps: list) -> list:
    return sorted(Counter(unit.bottom for unit in caps if not unit.dummy).values())


# against the schematic

def check_schematic(caps: list, parts: list) -> list:
    capacitors = [part for part in parts if part.kind == "cap"]
    if not capacitors:
        return ["the schematic has no MiM capacitors"]
    findings = []
    units = Counter()
    for part in capacitors:
        units[part.nets["bottom"]] += part.units
    schematic_counts, layout_counts = sorted(units.values()), group_counts(caps)
    if schematic_counts != layout_counts:
        findings.append(f"the schematic's bottom-plate groups hold {_counts(schematic_counts)} units, the layout's {_counts(layout_counts)}")

    drawn = sorted({(unit.w, unit.l) for unit in caps if not unit.dummy})
    for part in capacitors:
        if not any(abs(part.w - w) <= SIZE_TOLERANCE and abs(part.l - l) <= SIZE_TOLERANCE for w, l in drawn):
            sizes = ", ".join(f"{w:g} x {l:g} um" for w, l in drawn)
            findings.append(f"schematic capacitor {part.name} is {part.w:g} x {part.l:g} um, the layout's units {sizes}")
    return findings


def signal_nets(devices: list) -> set:
    nets = set()
    for device in devices:
        nets |= device.channel_nets() | net_names(device.gate)
    return nets - RAILS - {""}


def check_file(gds, netlist=None, cell: str | None = None) -> tuple:
    """The checked cell's name and the findings; CheckError when the GDS or the netlist cannot be read."""
    layout, top = read_layout(gds, cell)
    caps = extract_caps(layout, top)
    findings = check_mim(caps)

    devices, stray = extract(layout, top)
    findings += stray
    if devices:
        findings += check_dummies(devices, signal_nets(devices))
    else:
        findings.append(f"no switches found in {top.name}")
    findings += check_guard_ring(layout, top, devices)

    if netlist is not None:
        findings += check_schematic(caps, schematic_netlist.read(netlist, top.name))
    return top.name, findings
