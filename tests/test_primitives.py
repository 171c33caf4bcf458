import klayout.db as db
import pytest

from moutra.primitives.guard_ring import guard_ring, ring_sides
from moutra.primitives.matched_pair import matched_pair, pattern_for


@pytest.mark.parametrize(
    "units_a, units_b, style, expected",
    [
        (4, 4, "interdigitated", "DABABBABAD"),
        (4, 4, "centroid", "DABBAD/DBAABD"),
        (8, 1, "centroid", "DAAAABAAAAD"),
        (2, 6, "centroid", "DBBABBABBD"),
    ],
)
def test_patterns(units_a, units_b, style, expected):
    assert pattern_for(units_a, units_b, style) == expected


def test_pattern_centroids_agree():
    for units_a, units_b, style in [(4, 4, "interdigitated"), (4, 4, "centroid"), (8, 1, "centroid"), (6, 2, "centroid")]:
        rows = pattern_for(units_a, units_b, style).split("/")
        centres = {}
        for letter in "AB":
            places = [(x, y) for y, row in enumerate(rows) for x, item in enumerate(row) if item == letter]
            centres[letter] = tuple(sum(axis) / len(places) for axis in zip(*places))
        assert centres["A"] == centres["B"]


@pytest.mark.parametrize("units_a, units_b, style", [(3, 3, "centroid"), (0, 4, "centroid"), (4, 4, "nokit")])
def test_impossible_pairs_are_refused(units_a, units_b, style):
    with pytest.raises(ValueError):
        pattern_for(units_a, units_b, style)


def test_bad_pattern_letters(device_cache):
    with pytest.raises(ValueError, match="only A, B and D"):
        matched_pair("bad", pattern="DAXBD", cache=device_cache)


def test_ring_is_closed_and_contacted():
    layout = db.Layout()
    layout.dbu = 0.001
    inner = db.DBox(0, 0, 5, 3)
    ring = guard_ring(layout, inner, "ptap")
    tap = ring.region("tap").merged()
    assert tap.count() == 1 and tap[0].holes() == 1
    licon = ring.region("licon")
    for side in ring_sides(inner, 0.17).values():
        assert not (licon & db.Region(side.to_itype(0.001))).is_empty()
    assert [pin.name for pin in ring.pins] == ["VSS"]


def test_ntap_ring_sits_in_nwell():
    layout = db.Layout()
    layout.dbu = 0.001
    ring = guard_ring(layout, db.DBox(0, 0, 5, 3), "ntap")
    assert ring.region("tap").bbox().to_dtype(0.001).inside(ring.region("nwell").bbox().to_dtype(0.001))
    assert [pin.name for pin in ring.pins] == ["VDD"]


def test_pair_pins(device_cache):
    layout = matched_pair("pins_test", units_a=2, units_b=2, cache=device_cache)
    top = layout.top_cell()
    names = set()
    for layer in (68, 69):
        index = layout.find_layer(layer, 5)
        if index is not None:
            names |= {shape.text_string for shape in top.shapes(index).each()}
    assert names == {"DA", "DB", "G", "VSS"}
