"""Transistors and nets of a GDS, extracted with klayout.db."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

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
}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3"]
LABEL_DATATYPE = 5
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The layout cannot be checked at all."""


@dataclass(frozen=True)
class Device:
    kind: str
    x: float
    y: float
    gate: str
    source: str
    drain: str

    def channel_nets(self) -> set:
        return net_names(self.source) | net_names(self.drain)


def net_names(net: str) -> set:
    # KLayout joins the names of a net that carries several labels with commas
    return set(net.split(","))


def read_layout(path, cell: str | None = None) -> tuple:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(4)
    if not header:
        raise CheckError(f"{path}: empty file")
    if header != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error

    if cell is not None:
        if not layout.has_cell(cell):
            raise CheckError(f"{path}: no cell named {cell}")
        return layout, layout.cell(cell)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def region(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def extract(layout: db.Layout, top: db.Cell) -> tuple:
    """Return the devices of the flattened top cell and any findings about stray gates."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in LAYERS.items()}
    nwell, diff, poly, nsdm, psdm = (shapes[name] for name in ("nwell", "diff", "poly", "nsdm", "psdm"))

    # device recognition
    gate = poly & diff
    channel = diff - poly
    gates = {"n": (gate & nsdm) - nwell, "p": gate & psdm & nwell}
    terminals = {"n": channel - nwell, "p": channel & nwell}
    for kind, name in (("n", "NMOS"), ("p", "PMOS")):
        l2n.register(gates[kind], f"{kind}gate")
        l2n.register(terminals[kind], f"{kind}sd")
        extractor = db.DeviceExtractorMOS3Transistor(name)
        l2n.extract_devices(extractor, {"SD": terminals[kind], "G": gates[kind], "P": poly})

    # connectivity
    for lower in (terminals["n"], terminals["p"], shapes["tap"], poly):
        l2n.connect(lower)
        l2n.connect(lower, shapes["licon"])
    l2n.connect(shapes["licon"])
    l2n.connect(shapes["licon"], shapes["li1"])
    connect_metals(l2n, shapes, layout)

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    devices = []
    if circuit is not None:
        for device in circuit.each_device():
            centre = device.trans.disp
            nets = [_net_name(device.net_for_terminal(terminal)) for terminal in ("G", "S", "D")]
            devices.append(Device("n" if device.device_class().name == "NMOS" else "p", centre.x, centre.y, *nets))

    # gates that neither extractor took
    def flat(name):
        return region(layout, top, name)

    typed = (flat("nsdm") - flat("nwell")) + (flat("psdm") & flat("nwell"))
    findings = []
    for polygon in ((flat("poly") & flat("diff")) - typed).each():
        centre = polygon.bbox().center()
        findings.append(f"gate at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) is neither an nfet nor a pfet")
    return sorted(devices, key=lambda device: (device.y, device.x)), findings


def connect_metals(l2n: db.LayoutToNetlist, shapes: dict, layout: db.Layout) -> None:
    """li1 up to met4 with their labels, where a MiM's plates stay apart."""
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(shapes[lower])
        l2n.connect(shapes[lower], shapes[upper])

    # via3 over capm lands on the top plate, elsewhere on met3
    capm, via3, met3, met4 = (shapes[name] for name in ("capm", "via3", "met3", "met4"))
    top_via, plate_via = via3 & capm, via3 - capm
    l2n.register(top_via, "via3_capm")
    l2n.register(plate_via, "via3_met3")
    for layer in (met3, capm, top_via, plate_via, met4):
        l2n.connect(layer)
    l2n.connect(capm, top_via)
    l2n.connect(top_via, met4)
    l2n.connect(met3, plate_via)
    l2n.connect(plate_via, met4)

    for metal in ("li1", "met1", "met2", "met3", "met4"):
        number = LAYERS[metal][0]
        labels = l2n.make_text_layer(layout.layer(number, LABEL_DATATYPE), f"{metal}_label")
        l2n.connect(shapes[metal], labels)


def _net_name(net) -> str:
    return net.expanded_name() if net is not None else ""
