"""The PTAT bias cell, drawn from its device table rows with the primitives and routed in one channel."""

from dataclasses import dataclass, field

import klayout.db as db

from moutra import devices
from moutra.geometry import DBU, LABEL_DATATYPE, LAYERS, Cell, box, snap
from moutra.primitives import current_mirror as mirror_primitive
from moutra.primitives import matched_pair as pair_primitive
from moutra.primitives import stack as stack_primitive
from moutra.primitives.current_mirror import current_mirror
from moutra.primitives.matched_pair import matched_pair
from moutra.primitives.stack import stack
from moutra.primitives.starved_inverter import Row, Transistor
from moutra.schematics import ptat_bias as drawing
from moutra.sizing import bias, table

CELL = bias.CELL
PORTS = ("VDD", "VSS", "gn", "ns")

# drain, gate, source and bulk of every transistor, and the capacitor's plates, from the schematic
_MEMBERS = [member for _, members in drawing.GROUPS if members for member in members]
CONNECTIONS = {device: tuple(nets) for device, *nets in _MEMBERS if len(nets) == 4}
CAPACITORS = {device: tuple(nets) for device, *nets in _MEMBERS if len(nets) == 2}
DIODE_PREFIX = drawing.STRING_PREFIX
DIODE_TOP, DIODE_BOTTOM, DIODE_TAP = drawing.STRING_TOP, drawing.STRING_BOTTOM, drawing.STRING_TAP

# Mirrors drawn by current_mirror: the reference, its outputs and each device's cascode
MIRRORS = {
    "pmirror": {"reference": "M3", "outputs": ("MBNS", "MSH"), "cascodes": {}},
}

# The ratio pair M1:M2 is a matched_pair in common centroid (DA is M1, DB is M2). The cascodes
# MC1 and MC2 have their sources on a1 and a2 rather than the rail, so they cannot form a second
# pair. They stand with M7 and MC7 in a row of single devices across the channel from it.
RATIO = "ratio"
RATIO_PAIR = ("M1", "M2")
RATIO_ROW = ("MC1", "MC2", "M7", "MC7")

STACK_PER_ROW = 4
BLOCK_GAP = 3.0
CHANNEL_CLEAR = 2.0
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.40
COLUMN_WIDTH = 0.30
# columns closer than this would bring their met3 and met4 pads within spacing
SEPARATION = 1.2
PAD_HALF = 0.20
REACH_MARGIN = 0.8
EXTENSION_CLEAR = 0.30


# circuit

def diode_string(rows: dict) -> dict:
    """Drain, gate, source and bulk of MD1 to MDn, from VDD down to gc, with the tap t1 below MD1."""
    numbers = sorted(int(name[len(DIODE_PREFIX):]) for name in rows if name.startswith(DIODE_PREFIX) and name[len(DIODE_PREFIX):].isdigit())
    if len(numbers) < 2 or numbers != list(range(1, len(numbers) + 1)):
        raise table.TableError(f"{CELL}: the diode string needs {DIODE_PREFIX}1 to {DIODE_PREFIX}N with N of at least 2, not {numbers}")
    taps = [DIODE_TOP, DIODE_TAP] + [f"d{number}" for number in numbers[1:-1]] + [DIODE_BOTTOM]
    return {f"{DIODE_PREFIX}{number}": (taps[number], taps[number], taps[number - 1], taps[number - 1]) for number in numbers}


def cell_rows(rows=None) -> dict:
    rows = bias.rows() if rows is None else rows
    found = {row.device: row for row in rows if row.cell == CELL}
    if not found:
        raise table.TableError(f"no {CELL} rows in the device table")
    return found


def connections(rows: dict) -> dict:
    nets = {**CONNECTIONS, **diode_string(rows)}
    missing = sorted((set(nets) | set(CAPACITORS)) - set(rows))
    unknown = sorted(set(rows) - set(nets) - set(CAPACITORS))
    if missing or unknown:
        raise table.TableError(f"{CELL}: the table lacks {', '.join(missing) or 'nothing'} and has unknown rows {', '.join(unknown) or 'none'}")
    return nets


# blocks

@dataclass
class Access:
    """Where a net can leave its block: a layer, a y and the x positions to try, best first."""

    net: str
    layer: str
    y: float
    xs: list
    x: float | None = None


@dataclass
class Block:
    name: str
    cell: db.Cell
    accesses: list = field(default_factory=list)
    x: float = 0.0
    y: float = 0.0

    @property
    def bbox(self) -> db.DBox:
        return self.cell.dbbox()


def adopt(target: db.Layout, source: db.Layout) -> db.Cell:
    """Copy the top cell of another layout, sharing device cells that the target already holds."""
    mapping = {}
    for index in source.each_cell_bottom_up():
        cell = source.cell(index)
        existing = target.cell(cell.name)
        if existing is not None and cell.name.startswith(tuple(devices.DEVICES)):
            mapping[index] = existing.cell_index()
            continue
        if existing is not None:
            raise ValueError(f"cell {cell.name} is drawn twice")
        copy = target.create_cell(cell.name)
        copy.copy_shapes(cell)
        for instance in cell.each_inst():
            array = instance.cell_inst.dup()
            array.cell_index = mapping[instance.cell_index]
            copy.insert(array)
        mapping[index] = copy.cell_index()
    return target.cell(mapping[source.top_cell().cell_index()])


def span_xs(start: float, end: float, prefer: float) -> list:
    """Grid positions along a track at least PAD_HALF from its ends, nearest the preferred x first."""
    first, last = snap(start + PAD_HALF + 0.05), snap(end - PAD_HALF - 0.05)
    count = int(round((last - first) / 0.05)) + 1
    return sorted((snap(first + index * 0.05) for index in range(max(count, 0))), key=lambda x: abs(x - prefer))


def labelled_accesses(cell: db.Cell, nets: dict) -> list:
    """Accesses along the metal under each pin label of a primitive, mapped to the block's nets."""
    layout = cell.layout()
    found = []
    for metal in ("met1", "met2"):
        number, datatype = LAYERS[metal]
        metal_region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        for shape in cell.shapes(layout.layer(number, LABEL_DATATYPE)).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            if name not in nets:
                raise ValueError(f"{cell.name}: pin {name} has no net in the block")
            point = shape.text.trans.disp
            under = [polygon for polygon in metal_region.each() if polygon.inside(point)]
            if not under:
                raise ValueError(f"{cell.name}: pin {name} sits on no {metal}")
            polygon = db.Region(under[0])
            y = point.y * DBU
            label_x = snap(point.x * DBU)
            if metal == "met2":
                extension = _extension(cell, metal_region, polygon, label_x, y)
                polygon = (polygon + extension).merged()
                metal_region = (metal_region + extension).merged()
            bounds = polygon.bbox().to_dtype(DBU)
            xs = [x for x in span_xs(bounds.left, bounds.right, label_x)
                  if (db.Region(box(x - PAD_HALF, y - 0.1, x + PAD_HALF, y + 0.1).to_itype(DBU)) - polygon).is_empty()]
            found.append(Access(nets[name], metal, y, [label_x] + [x for x in xs if x != label_x]))
    return found


def _extension(cell: db.Cell, metal: db.Region, own: db.Region, x: float, y: float) -> db.Region:
    """A met2 track at the pin's height, drawn across the block as far as other nets leave it room."""
    reach = cell.dbbox().enlarged(-REACH_MARGIN, -REACH_MARGIN)
    strip = box(reach.left, y - 0.15, reach.right, y + 0.15)
    left, right = strip.left, strip.right
    others = metal.not_interacting(own)
    for polygon in others.interacting(db.Region(strip.enlarged(EXTENSION_CLEAR, EXTENSION_CLEAR).to_itype(DBU))).each():
        bounds = polygon.bbox().to_dtype(DBU)
        if bounds.right < x:
            left = max(left, bounds.right + EXTENSION_CLEAR)
        elif bounds.left > x:
            right = min(right, bounds.left - EXTENSION_CLEAR)
        else:
            return db.Region()
    if right - left < 2 * PAD_HALF:
        return db.Region()
    extension = box(left, strip.bottom, right, strip.top)
    cell.shapes(cell.layout().layer(*LAYERS["met2"])).insert(extension)
    return db.Region(extension.to_itype(DBU))


def mirror_devices() -> set:
    return {device for mirror in MIRRORS.values() for device in (mirror["reference"], *mirror["outputs"], *mirror["cascodes"].values())}


def pair_unit(rows: dict):
    """The unit row of the ratio pair, after checking that M1 and M2 share it."""
    first, second = (rows[device] for device in RATIO_PAIR)
    for row in (first, second):
        if (row.model, row.w, row.l, row.stack) != (first.model, first.w, first.l, 1):
            raise table.TableError(f"{CELL}: {' and '.join(RATIO_PAIR)} must share one unstacked unit to form the ratio pair")
    return first


def pair_block(layout: db.Layout, name: str, rows: dict, nets: dict, cache) -> Block:
    unit = pair_unit(rows)
    first, second = RATIO_PAIR
    rail = "VDD" if unit.model.startswith("pfet") else "VSS"
    gate = nets[first][1]
    if any(nets[device][1:] != (gate, rail, rail) for device in RATIO_PAIR):
        raise ValueError(f"{CELL}: {' and '.join(RATIO_PAIR)} need one gate and their source and bulk on {rail} to form the ratio pair")

    drawn = matched_pair(f"{name}_{RATIO}", unit.model, unit.w, unit.l, rows[first].units, rows[second].units, style="centroid", cache=cache)
    cell = adopt(layout, drawn)
    return Block(RATIO, cell, labelled_accesses(cell, {"DA": nets[first][0], "DB": nets[second][0], "G": gate, rail: rail}))


def ratio_row_block(layout: db.Layout, name: str, rows: dict, nets: dict, library: dict) -> Block:
    bulks = {nets[device][3] for device in RATIO_ROW}
    if len(bulks) != 1:
        raise ValueError(f"{CELL}: {', '.join(RATIO_ROW)} must share one bulk to stand in one row")
    members = []
    for device in RATIO_ROW:
        row = rows[device]
        if row.stack != 1:
            raise table.TableError(f"{CELL} {device}: the ratio row takes unstacked devices only")
        drain, gate, source, _ = nets[device]
        members += [Transistor(f"{device}_{unit}", row.model, row.w, row.l, drain, gate, source) for unit in range(1, row.units + 1)]
    block = row_block(layout, f"{name}_{RATIO}_row", members, bulks.pop(), library)
    block.name = f"{RATIO}_row"
    return block


def mirror_block(layout: db.Layout, name: str, mirror: str, rows: dict, nets: dict, cache) -> Block:
    plan = MIRRORS[mirror]
    reference, outputs, cascodes = plan["reference"], plan["outputs"], plan["cascodes"]
    members = [reference, *outputs, *cascodes.values()]
    unit = rows[reference]
    for device in members:
        row = rows[device]
        if (row.model, row.w, row.l, row.stack) != (unit.model, unit.w, unit.l, 1):
            raise table.TableError(f"{CELL}: {', '.join(members)} must share one unstacked unit to form {mirror}")
    for device, cascode in cascodes.items():
        if rows[cascode].units != rows[device].units:
            raise table.TableError(f"{CELL}: {cascode} needs the {rows[device].units} units of {device}")

    # the mirror's ports on the cell's nets, after checking that the wiring fits a mirror
    drain, gate, rail, _ = nets[reference]
    port_nets = {"IREF": gate, rail: rail}
    labels = ["OUT"] if len(outputs) == 1 else [f"OUT{number}" for number in range(1, len(outputs) + 1)]
    for label, device in zip(labels, outputs):
        port_nets[label] = nets[cascodes[device]][0] if cascodes else nets[device][0]
    wiring = [nets[device][1:3] == (gate, rail) for device in (reference, *outputs)]
    if cascodes:
        gates = {nets[cascode][1] for cascode in cascodes.values()}
        port_nets["VC"] = gates.pop()
        wiring += [not gates, nets[cascodes[reference]][0] == gate]
        wiring += [nets[cascode][2] == nets[device][0] for device, cascode in cascodes.items()]
    else:
        wiring.append(drain == gate)
    if not all(wiring):
        raise ValueError(f"{CELL}: the connections of {', '.join(members)} do not form a current mirror")

    units = [rows[reference].units] + [rows[device].units for device in outputs]
    drawn = current_mirror(f"{name}_{mirror}", unit.model, unit.w, unit.l, units, cascode=bool(cascodes), cache=cache)
    cell = adopt(layout, drawn)
    return Block(mirror, cell, labelled_accesses(cell, port_nets))


def stack_block(layout: db.Layout, name: str, device: str, row, nets: tuple, cache) -> Block:
    drain, gate, source, bulk = nets
    if row.units != 1:
        raise table.TableError(f"{CELL} {device}: a stack is drawn as one unit, not {row.units}")
    drawn = stack(f"{name}_{device.lower()}", row.model, row.w, row.l, row.stack, bulk=bulk if row.model.startswith("pfet") else None,
                  per_row=STACK_PER_ROW, cache=cache)
    cell = adopt(layout, drawn)
    pin_bulk = bulk if row.model.startswith("pfet") else "VSS"
    return Block(device, cell, labelled_accesses(cell, {"D": drain, "G": gate, "S": source, pin_bulk: bulk}))


def row_block(layout: db.Layout, name: str, members: list, bulk: str, library: dict) -> Block:
    cell = Cell.create(name, layout)
    pmos = members[0].model.startswith("pfet")
    row = Row(cell, members, bulk, "psdm" if pmos else "nsdm", library)
    row.draw(row.inner.left, row.inner.right, {})

    # Every track has a y of its own, so it can run the width of the row and give its column room.
    left, right = row.inner.left + 0.5, row.inner.right - 0.5
    accesses = []
    for (net, _), (start, end, y) in row.spans.items():
        cell.add("met2", box(left, y - 0.15, right, y + 0.15))
        accesses.append(Access(net, "met2", y, span_xs(left, right, (start + end) / 2)))
    return Block(name, cell.cell, accesses)


def capacitor_block(layout: db.Layout, name: str, device: str, row, nets: tuple, cache) -> Block:
    if row.units != 1 or row.stack != 1:
        raise table.TableError(f"{CELL} {device}: a capacitor is drawn as one unit")
    generated = devices.device(row.model, cache=cache, w=row.w, l=row.l)
    cell = Cell.create(f"{name}_{device.lower()}", layout)
    cell.place(devices.instantiate(layout, generated))
    accesses = []
    for terminal, net in zip(("top", "bottom"), nets):
        shape = generated.terminals[terminal][0]
        centre = snap(shape.center().x)
        accesses.append(Access(net, "met4", shape.center().y, span_xs(shape.left, shape.right, centre) or [centre]))
    return Block(device, cell.cell, accesses)


# layout

def ptat_bias(name: str = CELL, rows=None, cache=None) -> db.Layout:
    rows = cell_rows(rows)
    nets = connections(rows)
    top = Cell.create(name)
    layout = top.layout

    # blocks
    apart = mirror_devices() | set(RATIO_PAIR) | set(RATIO_ROW)
    lower = [pair_block(layout, name, rows, nets, cache)]
    upper = [mirror_block(layout, name, "pmirror", rows, nets, cache)]
    for device in sorted(nets, key=list(rows).index):
        row = rows[device]
        if device not in apart and row.stack > 1:
            lower.append(stack_block(layout, name, device, row, nets[device], cache))
    for device, capacitor_nets in CAPACITORS.items():
        lower.append(capacitor_block(layout, name, device, rows[device], capacitor_nets, cache))

    groups = {}
    for device in sorted(nets, key=list(rows).index):
        row = rows[device]
        if device in apart or row.stack > 1:
            continue
        drain, gate, source, bulk = nets[device]
        members = [Transistor(f"{device}_{unit}", row.model, row.w, row.l, drain, gate, source) for unit in range(1, row.units + 1)]
        groups.setdefault((row.model, row.w, row.l, bulk), []).extend(members)
    keys = sorted({(model, w, l) for model, w, l, _ in groups} | {(rows[device].model, rows[device].w, rows[device].l) for device in RATIO_ROW})
    library = dict(zip(keys, devices.generate([(model, {"w": w, "l": l}) for model, w, l in keys], cache)))
    upper.insert(0, ratio_row_block(layout, name, rows, nets, library))
    for number, ((model, w, l, bulk), members) in enumerate(groups.items(), start=1):
        upper.append(row_block(layout, f"{name}_row{number}", members, bulk, library))

    # tiers on either side of the channel
    routed = _routed_nets(lower + upper)
    height = (len(routed) + 1) * TRACK_PITCH
    _place_tier(top, lower, -CHANNEL_CLEAR, below=True)
    _place_tier(top, upper, height + CHANNEL_CLEAR, below=False)
    _choose_columns(lower + upper, routed)

    # Each routed net leaves its block on a met4 column straight into the channel, where one met3
    # track a net joins the columns. The blocks hold no met4 apart from the MiM capacitor, so a
    # column may cross its own block as long as no two columns come within SEPARATION.
    tracks = {net: snap((index + 1) * TRACK_PITCH) for index, net in enumerate(routed)}
    columns = {net: [] for net in routed}
    for block in lower + upper:
        for access in block.accesses:
            if access.net not in tracks:
                continue
            x, y = access.x + block.x, access.y + block.y
            track = tracks[access.net]
            if access.layer == "met1":
                top.via("met1", "met2", x, y)
            if access.layer in ("met1", "met2"):
                top.via("met2", "met3", x, y)
                top.via("met3", "met4", x, y, horizontal=False)
            top.wire("met4", (x, y), (x, track), COLUMN_WIDTH)
            top.via("met3", "met4", x, track)
            columns[access.net].append(x)
    for net, xs in columns.items():
        y = tracks[net]
        top.add("met3", box(min(xs) - 0.4, y - TRACK_WIDTH / 2, max(xs) + 0.4, y + TRACK_WIDTH / 2))
        if net in PORTS:
            top.pin(net, "met3", box(min(xs) - 0.4, y - TRACK_WIDTH / 2, min(xs) + 0.1, y + TRACK_WIDTH / 2))
    return layout


def _routed_nets(blocks: list) -> list:
    """Nets with accesses in more than one place, and the ports, in a fixed order."""
    count = {}
    for block in blocks:
        for access in block.accesses:
            count[access.net] = count.get(access.net, 0) + 1
    missing = [port for port in PORTS if port not in count]
    if missing:
        raise ValueError(f"no block reaches the ports {', '.join(missing)}")
    return list(PORTS) + sorted(net for net, number in count.items() if number > 1 and net not in PORTS)


def _place_tier(top: Cell, blocks: list, edge: float, below: bool) -> None:
    x = 0.0
    for block in blocks:
        bounds = block.bbox
        block.x = snap(x - bounds.left)
        block.y = snap(edge - bounds.top) if below else snap(edge - bounds.bottom)
        top.place(block.cell, block.x, block.y)
        x = block.x + bounds.right + BLOCK_GAP


def _choose_columns(blocks: list, routed: list) -> None:
    """An x for every routed access, no two within SEPARATION, the accesses with the fewest choices first."""
    taken = []
    everything = [(block, access) for block in blocks for access in block.accesses if access.net in routed]
    for block, access in sorted(everything, key=lambda item: len(item[1].xs)):
        for x in access.xs:
            if all(abs(x + block.x - other) >= SEPARATION for other in taken):
                access.x = x
                taken.append(x + block.x)
                break
        else:
            raise ValueError(f"no room for a column of {access.net} in block {block.name}")


# primitive checks of the structures inside the cell

def structures(name: str = CELL, rows=None) -> list:
    """The ratio pair, each mirror and each stack drawn into the cell, as (check kind, sub-cell name, its netlist)."""
    rows = cell_rows(rows)
    nets = connections(rows)
    unit = pair_unit(rows)
    cell = f"{name}_{RATIO}"
    units = {"units_a": rows[RATIO_PAIR[0]].units, "units_b": rows[RATIO_PAIR[1]].units}
    found = [("matched_pair", cell, pair_primitive.schematic(cell, unit.model, unit.w, unit.l, **units))]
    for mirror, plan in MIRRORS.items():
        unit = rows[plan["reference"]]
        units = [unit.units] + [rows[device].units for device in plan["outputs"]]
        cell = f"{name}_{mirror}"
        found.append(("current_mirror", cell, mirror_primitive.schematic(cell, unit.model, unit.w, unit.l, units, cascode=bool(plan["cascodes"]))))
    mirrored = mirror_devices()
    for device in sorted(nets, key=list(rows).index):
        row = rows[device]
        if device in mirrored or row.stack == 1:
            continue
        bulk = nets[device][3] if row.model.startswith("pfet") else None
        cell = f"{name}_{device.lower()}"
        found.append(("stack", cell, stack_primitive.schematic(cell, row.model, row.w, row.l, row.stack, bulk=bulk, per_row=STACK_PER_ROW)))
    return found
