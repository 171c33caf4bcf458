"""xschem sheets drawn from the device table, one group of devices to a tier."""

from dataclasses import dataclass

from moutra.templates import OWN

COMMAND = "python3 -m moutra.schematics"
XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"

SYMBOLS = {
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
    "cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym",
}

# pin places of the kit symbols, unrotated
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}

# grid
COLUMN = 260
PITCH = 100
STUB = 20
MARGIN = 80
GROUP_GAP = 160
PORT_X = -400

MOS_LVS_FORMAT = "@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One table row with its nodes: drain, gate, source, bulk, or the two plates of a capacitor."""

    row: object
    nodes: tuple

    @property
    def name(self) -> str:
        return self.row.device


def devices(cell: str, groups: tuple, rows) -> list:
    """(title, [Device]) for every group, after checking that every row of the cell is drawn exactly once."""
    by_name = {row.device: row for row in rows if row.cell == cell}
    found_groups, used = [], []
    for title, entries in groups:
        found = []
        for name, *nodes in entries:
            if name not in by_name:
                raise SchematicError(f"{name}: no {cell} row of that name in the device table")
            row = by_name[name]
            capacitor = row.model.startswith("cap_")
            if len(nodes) != (2 if capacitor else 4):
                raise SchematicError(f"{name}: {len(nodes)} nodes for a {row.model}")
            if row.model not in SYMBOLS:
                raise SchematicError(f"{name}: no kit symbol for {row.model}")
            if capacitor and row.stack > 1:
                raise SchematicError(f"{name}: a capacitor cannot be stacked")
            if nodes[-1] == OWN and (capacitor or row.model.startswith("nfet")):
                raise SchematicError(f"{name}: only a pfet stack can have each well on its own source")
            if name in used:
                raise SchematicError(f"{name}: drawn twice")
            found.append(Device(row, tuple(nodes)))
            used.append(name)
        found_groups.append((title, found))
    missing = sorted(set(by_name) - set(used))
    if missing:
        raise SchematicError(f"the schematic has no place for {', '.join(missing)}")
    return found_groups


class Sheet:
    """The lines of one .sch file, with running names for labels."""

    def __init__(self):
        self.wires, self.parts, self.labels = [], [], []

    def label(self, net: str, pin: tuple, direction: str) -> None:
        # a short stub from the pin, then a lab_pin facing away from the device
        x, y = pin
        step = {"up": (0, -STUB), "down": (0, STUB), "left": (-STUB, 0), "right": (STUB, 0)}[direction]
        rotation = {"up": 1, "down": 3, "left": 0, "right": 2}[direction]
        end = (x + step[0], y + step[1])
        self.wires.append(f"N {x} {y} {end[0]} {end[1]} {{lab={net}}}")
        self.labels.append(f"C {{devices/lab_pin.sym}} {end[0]} {end[1]} {rotation} 0 "
                           f"{{name=l{len(self.labels) + 1} sig_type=std_logic lab={net}}}")

    def wire(self, start: tuple, end: tuple) -> None:
        self.wires.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{}}")


def field(cell: str, device: str, name: str) -> str:
    return f'"tcleval($::dev({cell},{device},{name}))"'


def transistor(symbol: str, name: str, row, x: int, y: int, units: bool = True) -> str:
    cell, device = row.cell, row.device
    return "\n".join([
        f"C {{{symbol}}} {x} {y} 0 0 {{name={name}",
        f"W={field(cell, device, 'w')}",
        f"L={field(cell, device, 'l')}",
        "nf=1",
        f"mult={field(cell, device, 'units') if units else 1}",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={field(cell, device, 'model')}",
        "spiceprefix=X",
        f'lvs_format="{MOS_LVS_FORMAT}"',
        "}",
    ])


def capacitor(symbol: str, row, x: int, y: int) -> str:
    cell, device = row.cell, row.device
    return "\n".join([
        f"C {{{symbol}}} {x} {y} 0 0 {{name={device}",
        f"W={field(cell, device, 'w')}",
        f"L={field(cell, device, 'l')}",
        f"MF={field(cell, device, 'units')}",
        f"model={field(cell, device, 'model')}",
        "spiceprefix=X",
        "}",
    ])


def shifted(pins: dict, x: int, y: int) -> dict:
    return {name: (x + dx, y + dy) for name, (dx, dy) in pins.items()}


def draw_capacitor(sheet: Sheet, device: Device, x: int, top: int) -> tuple:
    y = top + MARGIN
    sheet.parts.append(capacitor(SYMBOLS[device.row.model], device.row, x, y))
    pins = shifted(CAP_PINS, x, y)
    sheet.label(device.nodes[0], pins["c0"], "up")
    sheet.label(device.nodes[1], pins["c1"], "down")
    return 2 * MARGIN, 1


def draw_transistor(sheet: Sheet, device: Device, x: int, top: int) -> tuple:
    """Each unit as a stack from source to drain, element 1 at the source; returns the height and columns used.

    Units of a one-high row are one instance with mult. Units of a taller stack are drawn as
    stacks side by side, because units in parallel with mult would share their inner nodes.
    """
    drain, gate, source, bulk = device.nodes
    row = device.row
    nfet = row.model.startswith("nfet")
    pins = NFET_PINS if nfet else PFET_PINS
    count = row.stack
    span = (count - 1) * PITCH
    columns = row.units if count > 1 else 1

    # an nfet stack grows upwards from its source, a pfet stack downwards
    first = top + MARGIN + span if nfet else top + MARGIN
    step = -PITCH if nfet else PITCH
    for unit in range(1, columns + 1):
        left = x + (unit - 1) * COLUMN
        prefix = f"{row.device}_{unit}" if columns > 1 else row.device
        joints = [source] + [f"{prefix.lower()}_{index}" for index in range(1, count)]
        placed = []
        for index in range(1, count + 1):
            y = first + (index - 1) * step
            name = f"{prefix}_{index}" if count > 1 else row.device
            sheet.parts.append(transistor(SYMBOLS[row.model], name, row, left, y, units=columns == 1))
            placed.append(shifted(pins, left, y))
            sheet.label(gate, placed[-1]["g"], "left")
            sheet.label(joints[index - 1] if bulk == OWN else bulk, placed[-1]["b"], "right")
        for index, (lower, upper) in enumerate(zip(placed, placed[1:]), start=1):
            if bulk == OWN:
                # the joint is named, so each well can reach its own source
                sheet.label(joints[index], lower["d"], "down" if nfet else "up")
                sheet.label(joints[index], upper["s"], "up" if nfet else "down")
            else:
                sheet.wire(lower["d"], upper["s"])
        sheet.label(source, placed[0]["s"], "down" if nfet else "up")
        sheet.label(drain, placed[-1]["d"], "up" if nfet else "down")
    return span + 2 * MARGIN, columns


def schematic(cell: str, ports: tuple, groups: tuple, rows) -> str:
    """The .sch text of a cell drawn from its rows of the device table, group by group."""
    groups = devices(cell, groups, rows)
    sheet = Sheet()
    notes = [f"T {{Generated by {COMMAND} from the device table. Do not edit.\n"
             f"Sizes, models and unit counts are read from build/sizing/device_table.tcl,\n"
             f"and the stack heights and stacked unit counts are those of the table when it was generated.}} "
             f"{PORT_X} -260 0 0 0.3 0.3 {{}}"]

    top = 0
    for title, found in groups:
        notes.append(f"T {{{title}}} {PORT_X + 200} {top} 0 0 0.4 0.4 {{}}")
        height, column = 0, 0
        for device in found:
            draw = draw_capacitor if device.row.model.startswith("cap_") else draw_transistor
            used, columns = draw(sheet, device, column * COLUMN, top)
            height = max(height, used)
            column += columns
        top += height + GROUP_GAP

    ports = [f"C {{devices/iopin.sym}} {PORT_X} {-160 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}"
             for index, port in enumerate(ports)]
    lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines += notes + sheet.wires + ports + sheet.parts + sheet.labels
    return "\n".join(lines) + "\n"
