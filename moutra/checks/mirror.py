"""Dummies and unit counts of a current mirror against its schematic."""

from moutra.checks.dummies import check_dummies, is_dummy
from moutra.checks.extract import extract, net_names, read_layout
from moutra.checks.guard_ring import check_guard_ring
from moutra.checks.netlist import read


def _names(net: str) -> set:
    return {name.upper() for name in net_names(net) if name}


def _device(part) -> str:
    return part.name[1:] if part.name[:1] in "xX" else part.name


def _labelled(net: str) -> bool:
    # KLayout names an unlabelled net $N
    return bool(net) and not net.startswith("$")


def check_mirror(devices: list, parts: list) -> list:
    findings = [f"{_device(part)} is a {part.model}, not a transistor" for part in parts if part.kind != "mos"]
    parts = [part for part in parts if part.kind == "mos"]
    if not devices:
        return findings + ["no transistors found in the layout"]
    if not parts:
        return findings + ["the schematic holds no transistors"]

    bodies = {part.nets["B"] for part in parts}
    signals = {net for part in parts for net in part.nets.values()} - bodies
    findings += check_dummies(devices, signals)
    active = [device for device in devices if not is_dummy(device, signals)]
    labels = {name for device in active for net in (device.gate, device.source, device.drain) for name in _names(net) if _labelled(name)}

    def wired(device, part, drain: set) -> bool:
        channel = _names(device.source) | _names(device.drain)
        source = part.nets["S"].upper()
        return (
            part.nets["G"].upper() in _names(device.gate)
            and bool(channel & drain)
            and (source in channel or source not in labels)
        )

    # units on a labelled drain first
    taken = {}
    for part in parts:
        drain = part.nets["D"].upper()
        if drain in labels:
            taken[part.name] = [device for device in active if wired(device, part, {drain})]

    # A mirror unit under a cascode drains into an unlabelled node, so it is found through the
    # cascode units whose sources sit on that node; this repeats for stacks of cascodes.
    waiting = [part for part in parts if part.name not in taken]
    while waiting:
        found = []
        for part in waiting:
            cascodes = [other for other in parts if other.name in taken and other.nets["S"].upper() == part.nets["D"].upper()]
            if not cascodes:
                continue
            nodes = set()
            for cascode in cascodes:
                for device in taken[cascode.name]:
                    nodes |= {name for name in _names(device.source) | _names(device.drain) if not _labelled(name)}
            taken[part.name] = [device for device in active if wired(device, part, nodes)]
            found.append(part)
        if not found:
            break
        waiting = [part for part in waiting if part not in found]
    for part in waiting:
        findings.append(f"{_device(part)}: drain {part.nets['D']} is neither labelled in the layout nor the source of a cascode")

    # counts
    for part in parts:
        if part.name in taken and len(taken[part.name]) != part.units:
            findings.append(f"{_device(part)}: {len(taken[part.name])} units in the layout, {part.units} in the schematic")
    claims = {}
    for part in parts:
        for device in taken.get(part.name, []):
            claims.setdefault(device, []).append(_device(part))
    shared = sorted({" and ".join(sorted(names)) for names in claims.values() if len(names) > 1})
    findings += [f"layout units are taken by both {names}" for names in shared]
    stray = [device for device in active if device not in claims]
    if stray:
        places = ", ".join(f"({device.x:.3f}, {device.y:.3f})" for device in stray)
        findings.append(f"{len(stray)} layout units take the place of no schematic device: {places}")
    return findings


def check_file(gds, netlist, cell: str | None = None) -> tuple:
    """The cell's name and the findings; CheckError when the GDS or the netlist cannot be read."""
    layout, top = read_layout(gds, cell)
    parts = read(netlist, top.name)
    devices, findings = extract(layout, top)
    findings += check_mirror(devices, parts)
    findings += check_guard_ring(layout, top, devices)
    return top.name, findings
