"""Copies of a layout with one device taken out, for the planted cases of the layout checks."""

import klayout.db as db

from moutra.checks.dummies import rows
from moutra.checks.extract import extract


def without_device(gds, row: int, slot: int, copy):
    """A copy of the layout with the device instance at one place of one row deleted."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    device = rows(extract(layout, top)[0])[row][slot]
    point = db.DPoint(device.x, device.y)
    holders = [instance for instance in top.each_inst() if instance.dbbox().contains(point)]
    min(holders, key=lambda instance: instance.dbbox().area()).delete()
    layout.write(str(copy))
    return copy
