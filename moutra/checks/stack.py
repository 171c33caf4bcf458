"""Layout check of a series stack: dummies, guard ring and the chain against the schematic."""

from moutra.checks.dummies import check_dummies, is_dummy
from moutra.checks.extract import extract, net_names, read_layout
from moutra.checks.guard_ring import check_guard_ring
from moutra.checks.netlist import read as read_netlist

PINS = ("D", "G", "S")


def _names(net: str) -> set:
    return {name.upper() for name in net_names(net) if name}


def schematic_chain(parts: list) -> tuple:
    """Series count and findings of a schematic that should hold one chain from S to D with a common gate."""
    findings = [f"schematic device {part.name} ({part.model}) is not a transistor" for part in parts if part.kind != "mos"]
    parts = [part for part in parts if part.kind == "mos"]
    if not parts:
        return 0, findings + ["the schematic holds no transistors"]
    gates = sorted({part.nets["G"] for part in parts})
    if gates != ["G"]:
        findings.append(f"the schematic's gates are on {', '.join(gates)}, not on G alone")
    steps = walk([(part.nets["S"].upper(), part.nets["D"].upper()) for part in parts], lambda net: net == "S", lambda net: net == "D")
    if steps != len(parts):
        findings.append(f"the schematic's {len(parts)} transistors do not form one chain from S to D")
    return len(parts), findings


def walk(channels: list, is_start, is_end) -> int | None:
    """Devices passed on the one path from the start net to the end net, or None when there is no such path."""
    starts = [index for index, nets in enumerate(channels) if any(is_start(net) for net in nets)]
    if len(starts) != 1:
        return None
    used, current = {starts[0]}, starts[0]
    nets = channels[current]
    net = nets[1] if is_start(nets[0]) else nets[0]
    while not is_end(net):
        following = [index for index, other in enumerate(channels) if index not in used and net in other]
        if len(following) != 1:
            return None
        current = following[0]
        used.add(current)
        nets = channels[current]
        net = nets[1] if nets[0] == net else nets[0]
    return len(used) if len(used) == len(channels) else None


def check_chain(devices: list, parts: list) -> list:
    """The active transistors form one chain of the schematic's length from S to D, every gate on G."""
    wanted, findings = schematic_chain(parts)
    if not devices:
        return findings + ["no transistors found in the layout"]
    bulk = {part.nets["B"].upper() for part in parts if part.kind == "mos"}
    signals = set(PINS) | {net for part in parts for net in part.nets.values() if net.upper() not in bulk}
    findings += check_dummies(devices, signals)

    active = [device for device in devices if not is_dummy(device, signals)]
    if len(active) != wanted:
        findings.append(f"{len(active)} series transistors in the layout, {wanted} in the schematic")
    off_gate = [device for device in active if "G" not in _names(device.gate)]
    if off_gate:
        places = ", ".join(f"({device.x:.3f}, {device.y:.3f})" for device in off_gate)
        findings.append(f"{len(off_gate)} transistors have their gate off G: {places}")

    # one chain of the layout's nets; the names of one net may be joined with commas
    channels = [tuple(",".join(sorted(_names(net))) for net in (device.source, device.drain)) for device in active]
    steps = walk(channels, lambda net: "S" in net.split(","), lambda net: "D" in net.split(","))
    if active and steps is None:
        findings.append("the layout's transistors do not form one chain from S to D")
    return findings


def check_file(gds, netlist, cell: str | None = None) -> tuple:
    """The cell's name and the findings; CheckError when the GDS or the netlist cannot be read."""
    layout, top = read_layout(gds, cell)
    parts = read_netlist(netlist, top.name)
    devices, findings = extract(layout, top)
    findings += check_chain(devices, parts)
    findings += check_guard_ring(layout, top, devices)
    return top.name, findings
