"""A closed, contacted tap ring of the right kind around every device."""

import klayout.db as db

from moutra.checks.extract import region


def find_ring(tap: db.Region, gates: db.Region) -> tuple:
    """The tap polygon and hole that hold every gate, innermost first, or (None, None)."""
    found = []
    for polygon in tap.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (gates - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, hole))
    if not found:
        return None, None
    _, polygon, hole = min(found, key=lambda item: item[0])
    return db.Polygon(list(polygon.each_point_hull())), hole


def sides(outer: db.Box, inner: db.Box) -> dict:
    return {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def check_guard_ring(layout: db.Layout, top: db.Cell, devices: list) -> list:
    def shapes(name):
        return region(layout, top, name)

    gates = shapes("poly") & shapes("diff")
    hull, hole = find_ring(shapes("tap"), gates)
    if hull is None:
        return ["guard ring is not closed"]
    ring = db.Region(hull) - db.Region(hole)
    findings = []

    # ring kind
    ptap = (ring - shapes("psdm")).is_empty()
    ntap = (ring - shapes("nsdm")).is_empty() and (ring - shapes("nwell")).is_empty()
    kinds = {device.kind for device in devices}
    if "n" in kinds and not ptap:
        findings.append("guard ring around n-type devices is not a p+ tap ring")
    if "p" in kinds and not ntap:
        findings.append("guard ring around p-type devices is not an n-well tap ring")
    if not kinds and not (ptap or ntap):
        findings.append("guard ring is neither a p+ tap ring nor an n-well tap ring")

    # contacts on every side
    contacts = shapes("licon").inside(ring).inside(shapes("li1"))
    for side, strip in sides(hull.bbox(), hole.bbox()).items():
        if contacts.overlapping(db.Region(strip)).is_empty():
            findings.append(f"guard ring has no contact on the {side} side")
    return findings
