"""Layout checks that read a GDS: dummies, centroid and guard ring."""

from moutra.checks.centroid import check_centroid
from moutra.checks.dummies import check_dummies, rows
from moutra.checks.extract import CheckError, Device, extract, read_layout
from moutra.checks.guard_ring import check_guard_ring
