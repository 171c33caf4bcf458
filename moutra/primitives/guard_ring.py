"""Closed tap ring around a box: p+ for nfets, n-well ring for pfets."""

import klayout.db as db

from moutra.geometry import Cell, box, snap

TAP_WIDTH = 0.17
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
MET1_WIDTH = 0.23
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18


def guard_ring(layout: db.Layout, inner: db.DBox, kind: str = "ptap", pin: str | None = None, name: str | None = None) -> Cell:
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"guard ring kind must be ptap or ntap, not {kind}")
    pin = pin or ("VSS" if kind == "ptap" else "VDD")
    cell = Cell.create(name or f"guard_ring_{kind}_{_size_name(inner)}", layout)
    inner = box(inner.left, inner.bottom, inner.right, inner.top)
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)

    # ring body
    sides = ring_sides(inner, TAP_WIDTH)
    ring = db.Region()
    for side in sides.values():
        ring.insert(_dbu(side))
    cell.add("tap", ring.merged())
    cell.add("li1", ring.merged())

    # implant and well
    implant = db.Region(_dbu(outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)))
    implant -= db.Region(_dbu(inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)))
    cell.add("psdm" if kind == "ptap" else "nsdm", implant)
    if kind == "ntap":
        cell.add("nwell", outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))

    # contacts on every side
    for side_name, side in sides.items():
        along_x = side_name in ("bottom", "top")
        for x, y in _contact_centres(side, along_x, CONTACT_PITCH, corner_clear=TAP_WIDTH + 0.17):
            cell.add("licon", box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
        for x, y in _contact_centres(side, along_x, MCON_PITCH, corner_clear=TAP_WIDTH + 0.19):
            cell.add("mcon", box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))

    # met1 over the ring
    metal = db.Region()
    grow = (MET1_WIDTH - TAP_WIDTH) / 2
    for side in ring_sides(inner.enlarged(-grow, -grow), MET1_WIDTH).values():
        metal.insert(_dbu(side))
    cell.add("met1", metal.merged())

    bottom = sides["bottom"]
    centre = bottom.center().x
    cell.pin(pin, "met1", box(centre - 0.5, bottom.bottom - grow, centre + 0.5, bottom.top + grow))
    return cell


def ring_sides(inner: db.DBox, width: float) -> dict:
    outer = inner.enlarged(width, width)
    return {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, inner.bottom, inner.left, inner.top),
        "right": box(inner.right, inner.bottom, outer.right, inner.top),
    }


def ring_metal_centre(inner: db.DBox) -> dict:
    """Centre lines of the ring's met1 sides, for wires that land on it."""
    half = TAP_WIDTH / 2
    return {
        "left": snap(inner.left - half),
        "right": snap(inner.right + half),
        "bottom": snap(inner.bottom - half),
        "top": snap(inner.top + half),
    }


def _contact_centres(side: db.DBox, along_x: bool, pitch: float, corner_clear: float) -> list:
    start, stop = (side.left, side.right) if along_x else (side.bottom, side.top)
    start += corner_clear + CONTACT / 2
    stop -= corner_clear + CONTACT / 2
    if stop < start:
        return []
    count = int((stop - start) / pitch + 1e-9) + 1
    first = snap(start + (stop - start - (count - 1) * pitch) / 2)
    centre = side.center()
    positions = [round(first + index * pitch, 6) for index in range(count)]
    return [(position, centre.y) if along_x else (centre.x, position) for position in positions]


def _dbu(shape: db.DBox) -> db.Box:
    return shape.to_itype(0.001)


def _size_name(inner: db.DBox) -> str:
    return f"{inner.width():g}x{inner.height():g}".replace(".", "p")


# the transistor that a ring drawn alone holds, so LVS has a device to match
RING_DEVICES = {"ptap": ("nfet_01v8_lvt", 1.0, 1.0), "ntap": ("pfet_01v8_lvt", 1.0, 2.0)}


def ring_cell(name: str, width: float, height: float, kind: str = "ptap", cache=None) -> db.Layout:
    """A guard ring around a box of width x height um that holds one transistor at its centre."""
    from moutra import devices

    if kind not in RING_DEVICES:
        raise ValueError(f"guard ring kind must be ptap or ntap, not {kind}")
    model, w, l = RING_DEVICES[kind]
    cell = Cell.create(name)
    unit = devices.device(model, cache=cache, w=w, l=l)
    bbox = unit.terminals["bbox"]
    if width < bbox.width() + 1.0 or height < bbox.height() + 1.0:
        raise ValueError(f"a {width} x {height} um ring cannot hold its {bbox.width():.2f} x {bbox.height():.2f} um transistor with 0.5 um to spare")

    x, y = snap(width / 2 - bbox.center().x), snap(height / 2 - bbox.center().y)
    cell.place(devices.instantiate(cell.layout, unit), x, y)
    ring = guard_ring(cell.layout, box(0, 0, width, height), kind, name=f"{name}_ring")
    cell.place(ring.cell)

    # pins need drawn metal of the top cell under them
    terminals = [(pin, unit.terminals[pin][0].moved(x, y)) for pin in ("D", "G", "S")]
    for pin, shape in terminals + [(item.name, item.box) for item in ring.pins]:
        cell.add("met1", shape)
        cell.pin(pin, "met1", shape)
    return cell.layout


def schematic(name: str, kind: str = "ptap", **_) -> str:
    model, w, l = RING_DEVICES[kind]
    rail = "VSS" if kind == "ptap" else "VDD"
    return f".subckt {name} D G S {rail}\nXM D G S {rail} sky130_fd_pr__{model} L={l:g} W={w:g} nf=1 m=1\n.ends\n"
