"""Layout check of a starved inverter stage: dummies, guard rings and transistor counts."""

from collections import Counter

from moutra.checks.dummies import check_dummies, is_dummy
from moutra.checks.extract import extract, read_layout
from moutra.checks.guard_ring import check_guard_ring
from moutra.checks.netlist import read as read_netlist

SIGNALS = {"IN", "OUT", "VBP", "VBN"}
KINDS = {"n": "nfets", "p": "pfets"}


def check_stage(devices: list) -> list:
    if not devices:
        return ["no transistors found"]
    return check_dummies(devices, SIGNALS)


def check_counts(devices: list, parts: list) -> list:
    """As many active transistors of each kind in the layout as in the schematic."""
    drawn = Counter(device.kind for device in devices if not is_dummy(device, SIGNALS))
    wanted = Counter()
    findings = []
    for part in parts:
        kind = part.model[0] if part.model.startswith(("nfet_", "pfet_")) else None
        if kind is None:
            findings.append(f"schematic device {part.name} ({part.model}) is not a transistor")
        else:
            wanted[kind] += part.units
    for kind, label in KINDS.items():
        if drawn[kind] != wanted[kind]:
            findings.append(f"layout holds {drawn[kind]} active {label}, the schematic {wanted[kind]}")
    return findings


def check_file(gds, netlist=None, cell: str | None = None) -> tuple:
    """The checked cell's name and the findings; CheckError when the GDS or netlist cannot be read."""
    layout, top = read_layout(gds, cell)
    devices, findings = extract(layout, top)
    findings += check_stage(devices)
    findings += check_guard_ring(layout, top, devices)
    if netlist is not None:
        findings += check_counts(devices, read_netlist(netlist, top.name))
    return top.name, findings
