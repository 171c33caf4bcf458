"""One current-starved ring stage, with the optional swing-limiting pair."""

from dataclasses import dataclass

import klayout.db as db

from moutra import devices
from moutra.geometry import GRID, Cell, box, snap
from moutra.primitives.guard_ring import MET1_WIDTH, TAP_WIDTH, guard_ring, ring_metal_centre
from moutra.primitives.matched_pair import tie_dummy
from moutra.sizing.table import PFET_MIN_L_1V0, PFET_MIN_L_RING_SWITCH

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
PORTS = ("VDD", "VSS", "IN", "OUT", "VBP", "VBN")

DIFF_GAP = 0.50
BUS_WIDTH = 0.30
BUS_PITCH = 0.60
BUS_CLEAR = 0.50
GATE_STUB = 0.26
RING_MARGIN = 0.40
RING_GAP = 1.20
COLUMN_CLEAR = 0.60
COLUMN_PITCH = 0.80
COLUMN_WIDTH = 0.40
PIN_HALF = 0.15


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str

    @property
    def bulk(self) -> str:
        return "VDD" if self.model == PFET else "VSS"

    @property
    def key(self) -> tuple:
        return (self.model, self.w, self.l)


def stage_transistors(
    starve_p=(1.0, 4.0),
    switch_p=(0.42, 4.0),
    switch_n=(0.42, 1.0),
    starve_n=(1.0, 4.0),
    limit_swing=False,
    limiter_p=(0.42, 2.0),
    limiter_n=(0.42, 1.0),
) -> list:
    """The stage's transistors, after the sizes have been checked against the kit and the specification."""
    sizes = {"starve_p": starve_p, "switch_p": switch_p, "switch_n": switch_n, "starve_n": starve_n}
    if limit_swing:
        sizes.update(limiter_p=limiter_p, limiter_n=limiter_n)
    sizes = _checked(sizes)

    pull_up, pull_down = ("pull_up", "pull_down") if limit_swing else ("OUT", "OUT")
    transistors = [
        Transistor("MPS", PFET, *sizes["starve_p"], "starve_p", "VBP", "VDD"),
        Transistor("MP", PFET, *sizes["switch_p"], pull_up, "IN", "starve_p"),
    ]
    # limiters as followers with their sources on OUT
    if limit_swing:
        transistors += [
            Transistor("ML", PFET, *sizes["limiter_p"], pull_down, "VSS", "OUT"),
            Transistor("MH", NFET, *sizes["limiter_n"], pull_up, "VDD", "OUT"),
        ]
    transistors += [
        Transistor("MN", NFET, *sizes["switch_n"], pull_down, "IN", "starve_n"),
        Transistor("MNS", NFET, *sizes["starve_n"], "starve_n", "VBN", "VSS"),
    ]
    return transistors


def _checked(sizes: dict) -> dict:
    """Sizes as (w, l) floats, or ValueError naming every size that has no model, breaks a floor or is off the grid."""
    problems, checked = [], {}
    for key, size in sizes.items():
        model = PFET if key.endswith("_p") else NFET
        try:
            w, l = (float(value) for value in size)
        except (TypeError, ValueError):
            problems.append(f"{key} must be a (w, l) pair in um, not {size!r}")
            continue
        checked[key] = (w, l)

        found = devices.size_problems(model, w, l)
        problems += [f"{key}: {problem}" for problem in found]
        if found:
            continue
        for label, value in (("w", w), ("l", l)):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                problems.append(f"{key} {label}={value:g} um is off the {GRID * 1000:g} nm grid")
        floor = PFET_MIN_L_RING_SWITCH if key == "switch_p" else PFET_MIN_L_1V0
        if model == PFET and l < floor - devices.LIMIT_TOLERANCE:
            problems.append(f"{key} l={l:g} um is below the specification's {floor:g} um for this pfet")
    if problems:
        raise ValueError("; ".join(problems))
    return checked


def schematic(name: str, **sizes) -> str:
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for item in stage_transistors(**sizes):
        nets = f"{item.drain} {item.gate} {item.source} {item.bulk}"
        lines.append(f"X{item.name} {nets} sky130_fd_pr__{item.model} L={item.l:g} W={item.w:g} nf=1 m=1")
    return "\n".join(lines + [".ends", ""])


def starved_inverter(
    name: str,
    starve_p=(1.0, 4.0),
    switch_p=(0.42, 4.0),
    switch_n=(0.42, 1.0),
    starve_n=(1.0, 4.0),
    limit_swing=False,
    limiter_p=(0.42, 2.0),
    limiter_n=(0.42, 1.0),
    cache=None,
) -> db.Layout:
    transistors = stage_transistors(starve_p, switch_p, switch_n, starve_n, limit_swing, limiter_p, limiter_n)
    by_name = {item.name: item for item in transistors}
    keys = sorted({item.key for item in transistors})
    generated = devices.generate([(model, {"w": w, "l": l}) for model, w, l in keys], cache)
    library = dict(zip(keys, generated))

    cell = Cell.create(name)
    orders = ((("MNS", "MN", "MH"), "VSS", "nsdm"), (("MPS", "MP", "ML"), "VDD", "psdm"))
    rows = [Row(cell, [by_name[key] for key in order if key in by_name], rail, implant, library) for order, rail, implant in orders]

    # pfet row above the nfet row, both rings of one width
    nfets, pfets = rows
    pfets.shift = snap(nfets.inner.top - pfets.inner.bottom + 2 * TAP_WIDTH + RING_GAP)
    left = min(row.inner.left for row in rows)
    right = max(row.inner.right for row in rows)

    # met3 columns at the right for nets in both rows
    shared = [net for net in nfets.nets() if net in pfets.nets()]
    first = right + TAP_WIDTH + COLUMN_CLEAR + COLUMN_WIDTH / 2
    columns = {net: snap(first + index * COLUMN_PITCH) for index, net in enumerate(shared)}

    for row in rows:
        row.draw(left, right, columns)
    for net, x in columns.items():
        ys = [y for row in rows for y in row.track_ys(net)]
        cell.add("met3", box(x - COLUMN_WIDTH / 2, min(ys) - COLUMN_WIDTH / 2, x + COLUMN_WIDTH / 2, max(ys) + COLUMN_WIDTH / 2))
        for y in ys:
            cell.via("met2", "met3", x, y, horizontal=False)

    for port in PORTS:
        (pfets if port in ("VDD", "VBP") else nfets).pin(port)
    return cell.layout


class Row:
    """A row of one transistor kind between two dummies, with met2 tracks below for source and drain and above for gates."""

    def __init__(self, cell: Cell, transistors: list, rail: str, implant: str, library: dict):
        self.cell, self.rail, self.implant = cell, rail, implant
        self.shift = 0.0
        self.slots = []
        self.terminals = []

        # channel centres on one line, which the dummy check takes as the row
        slots = [(None, transistors[0])] + [(item, item) for item in transistors] + [(None, transistors[-1])]
        edge = None
        for item, size in slots:
            dev = library[size.key]
            diff, channel = dev.terminals["diff"][0], dev.terminals["channel"][0]
            x = 0.0 if edge is None else snap(edge + DIFF_GAP - diff.left)
            y = snap(-channel.center().y)
            edge = x + diff.right
            self.slots.append((item, dev, x, y))
            source, drain, gate = (dev.terminals[key][0].moved(x, y) for key in ("S", "D", "G"))
            if item is None:
                self.terminals += [(rail, "sd", source), (rail, "sd", drain)]
            else:
                self.terminals += [(item.source, "sd", source), (item.drain, "sd", drain), (item.gate, "gate", gate)]

        # one track per net, the rail nearest the row
        below = [rail] + _unique(net for net, side, _ in self.terminals if side == "sd" and net != rail)
        above = _unique(net for net, side, _ in self.terminals if side == "gate")
        lowest = min(shape.bottom for _, side, shape in self.terminals if side == "sd")
        highest = max(shape.top for _, side, shape in self.terminals if side == "gate")
        self.tracks = {}
        for index, net in enumerate(below):
            self.tracks[(net, "sd")] = snap(lowest - BUS_CLEAR - BUS_WIDTH / 2 - index * BUS_PITCH)
        for index, net in enumerate(above):
            self.tracks[(net, "gate")] = snap(highest + BUS_CLEAR + BUS_WIDTH / 2 + index * BUS_PITCH)

        extent = db.DBox()
        for _, dev, x, y in self.slots:
            extent += dev.terminals["bbox"].moved(x, y)
        bottom = min(self.tracks.values()) - BUS_WIDTH / 2
        top = max(self.tracks.values()) + BUS_WIDTH / 2
        self.inner = box(extent.left - RING_MARGIN, bottom - RING_MARGIN, extent.right + RING_MARGIN, top + RING_MARGIN)

    def nets(self) -> list:
        return _unique(net for net, _ in self.tracks)

    def track_ys(self, net: str) -> list:
        return [y + self.shift for (name, _), y in self.tracks.items() if name == net]

    def draw(self, left: float, right: float, columns: dict) -> None:
        cell, shift = self.cell, self.shift
        inner = box(left, self.inner.bottom + shift, right, self.inner.top + shift)
        ring_x = ring_metal_centre(inner)

        # devices, dummies tied to the rail
        for item, dev, x, y in self.slots:
            cell.place(devices.instantiate(cell.layout, dev), x, y + shift)
            if item is None:
                tie_dummy(cell, *(dev.terminals[key][0].moved(x, y + shift) for key in ("S", "D", "G")))
        cell.add(self.implant, self._implant_cover())

        # drops to the tracks
        spans = {}
        for net, side, shape in self.terminals:
            shape = shape.moved(0, shift)
            y = self.tracks[(net, side)] + shift
            centre = shape.center().x
            if side == "sd":
                cell.add("met1", box(shape.left, y, shape.right, shape.bottom))
            else:
                cell.add("met1", box(centre - GATE_STUB / 2, shape.bottom, centre + GATE_STUB / 2, y))
            cell.via("met1", "met2", centre, y, horizontal=False)
            spans.setdefault((net, side), []).append(centre)

        # tracks, the rail across the ring and shared nets out to their column
        self.spans = {}
        for (net, side), xs in spans.items():
            y = self.tracks[(net, side)] + shift
            start, end = min(xs) - 0.3, max(xs) + 0.3
            if net == self.rail and side == "sd":
                start, end = ring_x["left"] - MET1_WIDTH / 2, ring_x["right"] + MET1_WIDTH / 2
                cell.via("met1", "met2", ring_x["left"], y, horizontal=False)
                cell.via("met1", "met2", ring_x["right"], y, horizontal=False)
            self.spans[(net, side)] = (start, end, y)
            if net in columns:
                end = columns[net] + COLUMN_WIDTH / 2
            cell.add("met2", box(start, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2))

        ring = guard_ring(cell.layout, inner, "ptap" if self.rail == "VSS" else "ntap", pin=self.rail, name=f"{cell.name}_{self.rail.lower()}_ring")
        cell.place(ring.cell)

    def pin(self, net: str) -> None:
        side = "sd" if (net, "sd") in self.spans else "gate"
        start, end, y = self.spans[(net, side)]
        centre = (start + end) / 2
        self.cell.pin(net, "met2", box(centre - PIN_HALF, y - BUS_WIDTH / 2, centre + PIN_HALF, y + BUS_WIDTH / 2))

    def _implant_cover(self) -> db.Region:
        """One implant box over the row, so the gaps between devices hold no narrow slot."""
        layout = self.cell.layout
        cover = db.DBox()
        for _, dev, x, y in self.slots:
            child = layout.cell(devices.dev_cell_name(dev))
            shapes = db.Region(child.begin_shapes_rec(self.cell.index(self.implant)))
            cover += shapes.bbox().to_dtype(layout.dbu).moved(x, y + self.shift)
        return db.Region(box(cover.left, cover.bottom, cover.right, cover.top).to_itype(layout.dbu))


def _unique(items) -> list:
    return list(dict.fromkeys(items))
