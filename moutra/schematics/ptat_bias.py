"""The ptat_bias schematic, drawn from the device table so that its stacks follow the sizing."""

import re
from dataclasses import dataclass

CELL = "ptat_bias"
PORTS = ("VDD", "VSS", "gn", "ns")
COMMAND = "python3 -m moutra.schematics"
XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"

# diode string: MD1 at VDD down to MDn at gc, each in its own well
STRING_PREFIX = "MD"
STRING_TOP = "VDD"
STRING_BOTTOM = "gc"
STRING_TAP = "t1"

# drain, gate, source, bulk of each transistor row, and both plates of the capacitor
GROUPS = (
    ("ratio pair and its cascodes", (
        ("M1", "a1", "gn", "VSS", "VSS"),
        ("MC1", "pg", "vcn", "a1", "VSS"),
        ("M2", "a2", "gn", "VSS", "VSS"),
        ("MC2", "gn", "vcn", "a2", "VSS"),
    )),
    ("pfet pair, M4 in its own well", (
        ("M3", "pg", "pg", "VDD", "VDD"),
        ("M4", "b1", "pg", "x", "x"),
        ("MC4", "gn", "vcp", "b1", "VDD"),
    )),
    ("active resistor and its gate bias", (
        ("M5", "x", "gc", "VDD", "VDD"),
        ("M6", "gc", "gc", "VDD", "VDD"),
        ("M7", "c7", "gn", "VSS", "VSS"),
        ("MC7", "gc", "vcn", "c7", "VSS"),
    )),
    ("cascode gates", (
        ("MBN", "vcn", "vcn", "VSS", "VSS"),
        ("MBNS", "vcn", "pg", "VDD", "VDD"),
        ("MBP", "vcp", "vcp", "VDD", "VDD"),
        ("MBPS", "vcp", "gn", "VSS", "VSS"),
    )),
    ("divider string, tap t1 below MD1", None),
    ("R7 and the buffer that holds y at t1", (
        ("MR7", "y", "gc", "VDD", "VDD"),
        ("MI1", "o1", "y", "tail", "VSS"),
        ("MI2", "og", "t1", "tail", "VSS"),
        ("MT", "tail", "gn", "VSS", "VSS"),
        ("ML1", "o1", "o1", "VDD", "VDD"),
        ("ML2", "og", "o1", "VDD", "VDD"),
        ("MS", "y", "og", "ns", "VSS"),
    )),
    ("I_s gate line with its share of I_B", (
        ("MIS", "ns", "ns", "VSS", "VSS"),
        ("MSH", "ns", "pg", "VDD", "VDD"),
    )),
    ("start-up", (
        ("MU", "gn", "su", "VDD", "VDD"),
        ("MUN", "vcn", "su", "VDD", "VDD"),
        ("MUR", "VSS", "su", "gc", "VDD"),
        ("MUC", "su", "pg", "VDD", "VDD"),
        ("CU", "su", "VSS"),
    )),
)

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


def string_devices(rows: dict) -> list:
    numbers = sorted(int(name[len(STRING_PREFIX):]) for name in rows if re.fullmatch(rf"{STRING_PREFIX}\d+", name))
    if len(numbers) < 2 or numbers != list(range(1, len(numbers) + 1)):
        raise SchematicError(f"the table needs {STRING_PREFIX}1 to {STRING_PREFIX}N with N of at least 2, not {numbers}")
    taps = [STRING_TOP, STRING_TAP] + [f"d{number}" for number in numbers[1:-1]] + [STRING_BOTTOM]
    return [(f"{STRING_PREFIX}{number}", taps[number], taps[number], taps[number - 1], taps[number - 1])
            for number in numbers]


def devices(rows) -> list:
    """(title, [Device]) for every group, after checking that every row of the cell is drawn exactly once."""
    by_name = {row.device: row for row in rows if row.cell == CELL}
    groups, used = [], []
    for title, entries in GROUPS:
        entries = string_devices(by_name) if entries is None else entries
        found = []
        for name, *nodes in entries:
            if name not in by_name:
                raise SchematicError(f"{name}: no {CELL} row of that name in the device table")
            row = by_name[name]
            capacitor = row.model.startswith("cap_")
            if len(nodes) != (2 if capacitor else 4):
                raise SchematicError(f"{name}: {len(nodes)} nodes for a {row.model}")
            if row.model not in SYMBOLS:
                raise SchematicError(f"{name}: no kit symbol for {row.model}")
            if row.stack > 1 and row.units > 1:
                raise SchematicError(f"{name}: {row.units} units of a {row.stack}-high stack cannot be drawn with mult")
            if capacitor and row.stack > 1:
                raise SchematicError(f"{name}: a capacitor cannot be stacked")
            found.append(Device(row, tuple(nodes)))
            used.append(name)
        groups.append((title, found))
    missing = sorted(set(by_name) - set(used))
    if missing:
        raise SchematicError(f"the schematic has no place for {', '.join(missing)}")
    return groups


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


def field(device: str, name: str) -> str:
    return f'"tcleval($::dev({CELL},{device},{name}))"'


def transistor(symbol: str, name: str, device: str, x: int, y: int) -> str:
    return "\n".join([
        f"C {{{symbol}}} {x} {y} 0 0 {{name={name}",
        f"W={field(device, 'w')}",
        f"L={field(device, 'l')}",
        "nf=1",
        f"mult={field(device, 'units')}",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={field(device, 'model')}",
        "spiceprefix=X",
        f'lvs_format="{MOS_LVS_FORMAT}"',
        "}",
    ])


def capacitor(symbol: str, device: str, x: int, y: int) -> str:
    return "\n".join([
        f"C {{{symbol}}} {x} {y} 0 0 {{name={device}",
        f"W={field(device, 'w')}",
        f"L={field(device, 'l')}",
        f"MF={field(device, 'units')}",
        f"model={field(device, 'model')}",
        "spiceprefix=X",
        "}",
    ])


def shifted(pins: dict, x: int, y: int) -> dict:
    return {name: (x + dx, y + dy) for name, (dx, dy) in pins.items()}


def draw_capacitor(sheet: Sheet, device: Device, x: int, top: int) -> int:
    y = top + MARGIN
    sheet.parts.append(capacitor(SYMBOLS[device.row.model], device.name, x, y))
    pins = shifted(CAP_PINS, x, y)
    sheet.label(device.nodes[0], pins["c0"], "up")
    sheet.label(device.nodes[1], pins["c1"], "down")
    return 2 * MARGIN


def draw_transistor(sheet: Sheet, device: Device, x: int, top: int) -> int:
    """A stack from source to drain, element 1 at the source; returns the height used."""
    drain, gate, source, bulk = device.nodes
    row = device.row
    nfet = row.model.startswith("nfet")
    pins = NFET_PINS if nfet else PFET_PINS
    count = row.stack
    span = (count - 1) * PITCH

    # an nfet stack grows upwards from its source, a pfet stack downwards
    first = top + MARGIN + span if nfet else top + MARGIN
    step = -PITCH if nfet else PITCH
    placed = []
    for index in range(1, count + 1):
        y = first + (index - 1) * step
        name = f"{row.device}_{index}" if count > 1 else row.device
        sheet.parts.append(transistor(SYMBOLS[row.model], name, row.device, x, y))
        placed.append(shifted(pins, x, y))
        sheet.label(gate, placed[-1]["g"], "left")
        sheet.label(bulk, placed[-1]["b"], "right")
    for lower, upper in zip(placed, placed[1:]):
        sheet.wire(lower["d"], upper["s"])

    sheet.label(source, placed[0]["s"], "down" if nfet else "up")
    sheet.label(drain, placed[-1]["d"], "up" if nfet else "down")
    return span + 2 * MARGIN


def schematic(rows) -> str:
    """The .sch text for the cell's rows of the device table."""
    groups = devices(rows)
    sheet = Sheet()
    notes = [f"T {{Generated by {COMMAND} from the device table. Do not edit.\n"
             f"Sizes, models and unit counts are read from build/sizing/device_table.tcl,\n"
             f"and the stack heights are those of the table when it was generated.}} "
             f"{PORT_X} -260 0 0 0.3 0.3 {{}}"]

    top = 0
    for title, found in groups:
        notes.append(f"T {{{title}}} {PORT_X + 200} {top} 0 0 0.4 0.4 {{}}")
        height = 0
        for column, device in enumerate(found):
            x = column * COLUMN
            draw = draw_capacitor if device.row.model.startswith("cap_") else draw_transistor
            height = max(height, draw(sheet, device, x, top))
        top += height + GROUP_GAP

    ports = [f"C {{devices/iopin.sym}} {PORT_X} {-160 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}"
             for index, port in enumerate(PORTS)]
    lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines += notes + sheet.wires + ports + sheet.parts + sheet.labels
    return "\n".join(lines) + "\n"
