"""klayout.db helpers shared by the primitives."""

from dataclasses import dataclass, field

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

METALS = ["li1", "met1", "met2", "met3", "met4"]
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# cut, size, lower enclosure (side, end), upper enclosure (side, end)
VIAS = {
    ("li1", "met1"): ("mcon", 0.17, (0.0, 0.0), (0.03, 0.06)),
    ("met1", "met2"): ("via", 0.15, (0.055, 0.085), (0.055, 0.085)),
    ("met2", "met3"): ("via2", 0.20, (0.04, 0.085), (0.065, 0.065)),
    ("met3", "met4"): ("via3", 0.20, (0.06, 0.09), (0.065, 0.065)),
}

MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def snap_up(value: float) -> float:
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round((int(steps) + (1 if steps > 0 else 0)) * GRID, 6)


def box(left: float, bottom: float, right: float, top: float) -> db.DBox:
    return db.DBox(snap(left), snap(bottom), snap(right), snap(top))


@dataclass
class Pin:
    name: str
    layer: str
    box: db.DBox


@dataclass
class Cell:
    """A cell under construction, with its pins kept beside the layout."""

    layout: db.Layout
    cell: db.Cell
    pins: list = field(default_factory=list)

    @classmethod
    def create(cls, name: str, layout: db.Layout | None = None) -> "Cell":
        if layout is None:
            layout = db.Layout()
            layout.dbu = DBU
        return cls(layout, layout.create_cell(name))

    @property
    def name(self) -> str:
        return self.cell.name

    def index(self, layer: str, datatype: int | None = None) -> int:
        number, default = LAYERS[layer]
        return self.layout.layer(number, default if datatype is None else datatype)

    def add(self, layer: str, shape) -> None:
        target = self.cell.shapes(self.index(layer))
        if isinstance(shape, db.Region):
            target.insert(shape)
        elif isinstance(shape, db.DBox):
            target.insert(box(shape.left, shape.bottom, shape.right, shape.top))
        else:
            target.insert(shape)

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self) -> db.DBox:
        return self.cell.dbbox()

    def wire(self, layer: str, start: tuple, end: tuple, width: float) -> db.DBox:
        """A straight wire between two points, with square ends of half the width."""
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        if abs(y0 - y1) < 1e-9:
            shape = box(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x0 - x1) < 1e-9:
            shape = box(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError(f"wire on {layer} from {start} to {end} is neither horizontal nor vertical")
        self.add(layer, shape)
        return shape

    def via(self, lower: str, upper: str, x: float, y: float, horizontal: bool = True) -> None:
        """One cut between adjacent layers, with the longer enclosure along x when horizontal."""
        cut, size, (side0, end0), (side1, end1) = VIAS[(lower, upper)]
        half = size / 2
        self.add(cut, box(x - half, y - half, x + half, y + half))
        for layer, side, end in ((lower, side0, end0), (upper, side1, end1)):
            along, across = (end, side) if horizontal else (side, end)
            pad = box(x - half - along, y - half - across, x + half + along, y + half + across)
            pad = _grown_to_area(pad, MIN_AREA.get(layer, 0.0), horizontal)
            self.add(layer, pad)

    def via_stack(self, bottom: str, top: str, x: float, y: float, horizontal: bool = True) -> None:
        low, high = METALS.index(bottom), METALS.index(top)
        if low >= high:
            raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
        for lower, upper in zip(METALS[low:high], METALS[low + 1 : high + 1]):
            self.via(lower, upper, x, y, horizontal)

    def pin(self, name: str, layer: str, shape: db.DBox) -> None:
        """Label a pin on metal: a pin box and a text at its centre."""
        if layer not in METALS:
            raise ValueError(f"pin {name} must sit on metal, not {layer}")
        shape = box(shape.left, shape.bottom, shape.right, shape.top)
        self.cell.shapes(self.index(layer, PIN_DATATYPE)).insert(shape)
        text = db.DText(name, db.DTrans(shape.center().x, shape.center().y))
        self.cell.shapes(self.index(layer, LABEL_DATATYPE)).insert(text)
        self.pins.append(Pin(name, layer, shape))

    def place(self, child: db.Cell, x: float = 0.0, y: float = 0.0, rotation: int = 0, mirror: bool = False) -> db.DCplxTrans:
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def write(self, path) -> None:
        self.layout.write(str(path))


def _grown_to_area(pad: db.DBox, area: float, horizontal: bool) -> db.DBox:
    if pad.width() * pad.height() >= area - 1e-9:
        return pad
    if horizontal:
        length = snap_up(area / pad.height())
        grow = snap_up((length - pad.width()) / 2)
        return box(pad.left - grow, pad.bottom, pad.right + grow, pad.top)
    length = snap_up(area / pad.width())
    grow = snap_up((length - pad.height()) / 2)
    return box(pad.left, pad.bottom - grow, pad.right, pad.top + grow)
