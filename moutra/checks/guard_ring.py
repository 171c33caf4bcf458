"""A closed, contacted tap ring of the right kind around every device."""

import klayout.db as db

from moutra.checks.extract import region


def holes(tap: db.Region) -> list:
    """Every closed tap ring as (hull, hole), smallest hole first."""
    found = []
    for polygon in tap.merged().each():
        hull = db.Polygon(list(polygon.each_point_hull()))
        for index in range(polygon.holes()):
            found.append((hull, db.Polygon(list(polygon.each_point_hole(index)))))
    return sorted(found, key=lambda ring: ring[1].area())


def find_ring(tap: db.Region, gates: db.Region) -> tuple:
    """The innermost tap ring whose hole holds every gate, or (None, None)."""
    for hull, hole in holes(tap):
        if (gates - db.Region(hole)).is_empty():
            return hull, hole
    return None, None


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

    gates = (shapes("poly") & shapes("diff")).merged()
    rings = holes(shapes("tap"))
    if not rings:
        return ["guard ring is not closed"]

    # innermost ring around each gate
    used, open_gates = [], []
    for gate in gates.each():
        inside = [ring for ring in rings if db.Region(gate).inside(db.Region(ring[1])).count()]
        if not inside:
            open_gates.append(gate.bbox().center())
        elif inside[0] not in used:
            used.append(inside[0])
    if gates.is_empty():
        used = rings[:1]

    findings = []
    if open_gates and not used:
        findings.append("guard ring is not closed")
    elif open_gates:
        first = min(open_gates, key=lambda point: (point.x, point.y))
        count = f"{len(open_gates)} gates" if len(open_gates) > 1 else "1 gate"
        findings.append(f"guard ring is not closed around {count}, the first at ({first.x * layout.dbu:.3f}, {first.y * layout.dbu:.3f})")

    for hull, hole in used:
        where = ""
        if len(used) > 1:
            centre = hole.bbox().center()
            where = f" at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"
        findings += [finding + where for finding in _ring_findings(layout, shapes, hull, hole, devices)]
    return findings


def _ring_findings(layout: db.Layout, shapes, hull: db.Polygon, hole: db.Polygon, devices: list) -> list:
    ring = db.Region(hull) - db.Region(hole)
    findings = []

    # ring kind
    ptap = (ring - shapes("psdm")).is_empty()
    ntap = (ring - shapes("nsdm")).is_empty() and (ring - shapes("nwell")).is_empty()
    kinds = {device.kind for device in devices if hole.inside(db.Point(round(device.x / layout.dbu), round(device.y / layout.dbu)))}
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
