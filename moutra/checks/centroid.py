"""Common centroid of the two devices of a matched pair."""

GRID = 0.005


def check_centroid(devices: list, net_a: str = "DA", net_b: str = "DB", grid: float = GRID) -> list:
    group_a = [device for device in devices if net_a in device.channel_nets()]
    group_b = [device for device in devices if net_b in device.channel_nets()]
    findings = [f"no device has a source or drain on {net}" for net, group in ((net_a, group_a), (net_b, group_b)) if not group]
    if findings:
        return findings

    for axis in ("x", "y"):
        mean_a = sum(getattr(device, axis) for device in group_a) / len(group_a)
        mean_b = sum(getattr(device, axis) for device in group_b) / len(group_b)
        difference = abs(mean_a - mean_b)
        # half a database unit of slack, so an exact grid step still passes after float division
        if difference > grid + 0.0005:
            findings.append(f"centroids of A and B differ by {difference:.3f} um in {axis}")
    return findings
