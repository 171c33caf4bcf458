"""A dummy device at both ends of every row."""

from moutra.checks.extract import Device, net_names

ROW_TOLERANCE = 0.1


def rows(devices: list, tolerance: float = ROW_TOLERANCE) -> list:
    """Devices grouped by gate-centre y, bottom row first, each row sorted along x."""
    grouped = []
    for device in sorted(devices, key=lambda device: device.y):
        if grouped and device.y - grouped[-1][0].y <= tolerance:
            grouped[-1].append(device)
        else:
            grouped.append([device])
    return [sorted(row, key=lambda device: device.x) for row in grouped]


def is_dummy(device: Device, signals: set) -> bool:
    tied = len({device.gate, device.source, device.drain}) == 1
    return tied and not net_names(device.gate) & signals


def check_dummies(devices: list, signals: set) -> list:
    findings = []
    for number, row in enumerate(rows(devices), start=1):
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not is_dummy(device, signals):
                findings.append(f"no dummy at the {side} end of row {number}")
    return findings
