import klayout.db as db
import pytest

from moutra.geometry import Cell, snap, snap_up


def test_snap_to_grid():
    assert snap(0.1234) == 0.125
    assert snap(-0.0026) == -0.005
    assert snap_up(0.1201) == 0.125
    assert snap_up(0.125) == 0.125


def test_via_enclosures():
    cell = Cell.create("via_test")
    cell.via("met1", "met2", 0.0, 0.0, horizontal=True)
    cut = cell.region("via").bbox().to_dtype(0.001)
    lower = cell.region("met1").bbox().to_dtype(0.001)
    assert abs(cut.width() - 0.15) < 1e-6
    assert lower.left <= cut.left - 0.085 + 1e-6 and lower.bottom <= cut.bottom - 0.055 + 1e-6
    assert lower.width() * lower.height() >= 0.083 - 1e-6


def test_via_stack_reaches_met4():
    cell = Cell.create("stack_test")
    cell.via_stack("li1", "met4", 1.0, 1.0)
    for layer in ("mcon", "via", "via2", "via3", "met4"):
        assert not cell.region(layer).is_empty()


def test_via_stack_upwards_only():
    with pytest.raises(ValueError):
        Cell.create("bad").via_stack("met2", "met1", 0, 0)


def test_pin_must_sit_on_metal():
    cell = Cell.create("pin_test")
    with pytest.raises(ValueError, match="metal"):
        cell.pin("A", "poly", db.DBox(0, 0, 1, 1))
    cell.pin("A", "met2", db.DBox(0, 0, 1, 1))
    texts = [shape.text_string for shape in cell.cell.shapes(cell.index("met2", 5)).each()]
    assert texts == ["A"]


def test_diagonal_wire_is_refused():
    with pytest.raises(ValueError, match="neither"):
        Cell.create("wire_test").wire("met1", (0, 0), (1, 1), 0.2)
