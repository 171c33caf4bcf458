import klayout.db as db
import pytest

from moutra.checks import CheckError
from moutra.checks.__main__ import run
from moutra.checks.dummies import rows
from moutra.checks.extract import LAYERS, extract
from moutra.checks.stack import check_file, walk
from moutra.primitives.stack import row_counts, schematic, stack

from layout_edits import without_device

FOLDED = {"device": "pfet_01v8_lvt", "w": 0.42, "l": 2.0, "count": 5, "per_row": 2}
FLAT = {"device": "nfet_01v8_lvt", "w": 0.42, "l": 1.0, "count": 3}


def draw(folder, name, device_cache, **parameters):
    gds, netlist = folder / f"{name}.gds", folder / f"{name}.spice"
    stack(name, cache=device_cache, **parameters).write(str(gds))
    netlist.write_text(schematic(name, **parameters))
    return gds, netlist


@pytest.fixture(scope="module")
def folded(tmp_path_factory, device_cache):
    return draw(tmp_path_factory.mktemp("stack"), "folded", device_cache, **FOLDED)


# clean cells

def test_folded_pfet_stack_passes(folded):
    gds, netlist = folded
    assert check_file(gds, netlist) == ("folded", [])
    assert run("stack", gds, netlist=netlist) == ("folded", [])


def test_folded_stack_has_three_rows_of_dummies_and_devices(folded):
    layout = db.Layout()
    layout.read(str(folded[0]))
    found = rows(extract(layout, layout.top_cell())[0])
    assert [len(row) for row in found] == [4, 4, 3]


@pytest.mark.parametrize("parameters", [FLAT, {**FOLDED, "bulk": "x", "count": 2, "per_row": 1}], ids=["nfet", "own_well"])
def test_other_stacks_pass(parameters, tmp_path, device_cache):
    gds, netlist = draw(tmp_path, "other", device_cache, **parameters)
    assert check_file(gds, netlist) == ("other", [])


def test_schematic_is_one_chain_without_multipliers():
    lines = schematic("chain", **{**FOLDED, "bulk": "x"}).splitlines()
    assert lines[1] == ".subckt chain D G S x"
    devices = [line.split() for line in lines[2:-1]]
    assert [words[1:5] for words in devices] == [
        ["N1", "G", "S", "x"], ["N2", "G", "N1", "x"], ["N3", "G", "N2", "x"], ["N4", "G", "N3", "x"], ["D", "G", "N4", "x"],
    ]
    assert not any(word.lower().startswith("m=") for words in devices for word in words)
    assert lines[-1] == ".ends"


def test_pins_are_on_metal_in_the_top_cell(folded):
    layout = db.Layout()
    layout.read(str(folded[0]))
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(LAYERS["met2"][0], 5)).each() if shape.is_text()}
    assert labels == {"D", "G", "S", "VDD"}


# row folding

@pytest.mark.parametrize(
    "count, per_row, expected",
    [(8, 8, [8]), (9, 8, [5, 4]), (11, 8, [6, 5]), (19, 8, [7, 6, 6]), (5, 2, [2, 2, 1]), (1, 1, [1])],
)
def test_row_counts(count, per_row, expected):
    assert row_counts(count, per_row) == expected


# chain walk

@pytest.mark.parametrize(
    "channels, expected",
    [
        ([("S", "a"), ("a", "b"), ("b", "D")], 3),
        ([("b", "D"), ("b", "a"), ("a", "S")], 3),
        ([("S", "a"), ("b", "D")], None),
        ([("S", "a"), ("a", "D"), ("a", "b")], None),
        ([("S", "D"), ("S", "D")], None),
    ],
    ids=["in_order", "reversed", "broken", "branch", "parallel"],
)
def test_walk(channels, expected):
    assert walk(channels, lambda net: net == "S", lambda net: net == "D") == expected


# dummies

@pytest.mark.parametrize("row", [1, 3])
@pytest.mark.parametrize("side", ["left", "right"])
def test_deleted_dummy_fails(folded, row, side, tmp_path):
    copy = without_device(folded[0], row - 1, 0 if side == "left" else -1, tmp_path / "folded.gds")
    assert check_file(copy, folded[1]) == ("folded", [f"no dummy at the {side} end of row {row}"])


# series count

def test_missing_series_device_fails(folded, tmp_path):
    copy = without_device(folded[0], 1, 1, tmp_path / "folded.gds")
    assert check_file(copy, folded[1])[1] == [
        "4 series transistors in the layout, 5 in the schematic",
        "the layout's transistors do not form one chain from S to D",
    ]


def test_extra_schematic_device_fails(folded, tmp_path):
    longer = tmp_path / "folded.spice"
    longer.write_text(schematic("folded", **{**FOLDED, "count": 6}))
    assert check_file(folded[0], longer)[1] == ["5 series transistors in the layout, 6 in the schematic"]


def test_schematic_that_is_no_chain_fails(folded, tmp_path):
    branched = tmp_path / "folded.spice"
    branched.write_text(folded[1].read_text().replace("XM5 D G N4", "XM5 D G N3"))
    assert check_file(folded[0], branched)[1] == ["the schematic's 5 transistors do not form one chain from S to D"]


# guard ring

def test_open_ring_fails(folded, tmp_path):
    layout = db.Layout()
    layout.read(str(folded[0]))
    ring = layout.cell("folded_ring")
    tap = layout.layer(*LAYERS["tap"])
    shapes = db.Region(ring.shapes(tap))
    cut = shapes.bbox()
    shapes -= db.Region(db.Box(cut.left, cut.bottom, cut.left + cut.width() // 2, cut.bottom + cut.height() // 2))
    ring.shapes(tap).clear()
    ring.shapes(tap).insert(shapes)
    copy = tmp_path / "folded.gds"
    layout.write(str(copy))
    assert "guard ring is not closed" in check_file(copy, folded[1])[1]


# unreadable inputs

def test_missing_gds_fails(folded, tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_file(tmp_path / "absent.gds", folded[1])


def test_garbled_gds_fails(folded, tmp_path):
    garbled = tmp_path / "folded.gds"
    garbled.write_bytes(b"not a stream at all")
    with pytest.raises(CheckError, match="not a GDS stream"):
        check_file(garbled, folded[1])


def test_missing_netlist_fails(folded, tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_file(folded[0], tmp_path / "absent.spice")


def test_command_line_needs_a_netlist(folded):
    with pytest.raises(CheckError, match="needs the cell's netlist"):
        run("stack", folded[0])


# limits

@pytest.mark.parametrize(
    "key, refused, taken, reason",
    [
        ("count", 0, 1, "count must be a whole number"),
        ("per_row", 0, 1, "per_row must be a whole number"),
        ("l", 1.995, 2.0, "at least 2 um"),
        ("w", 0.415, 0.42, "below 0.42 um"),
        ("w", 0.4225, 0.425, "off the 5 nm grid"),
        ("l", 20.005, 20.0, "above 20 um"),
        ("bulk", "G", "VDD", "own pins"),
    ],
)
def test_limits_just_past_and_at(key, refused, taken, reason, device_cache):
    parameters = {**FOLDED, "count": 2}
    with pytest.raises(ValueError, match=reason):
        stack("refused", cache=device_cache, **{**parameters, key: refused})
    assert stack("taken", cache=device_cache, **{**parameters, key: taken}).top_cell().name == "taken"


def test_nfet_bulk_must_be_vss(device_cache):
    with pytest.raises(ValueError, match="substrate on VSS"):
        stack("refused", cache=device_cache, **FLAT, bulk="x")
    with pytest.raises(ValueError, match="a stack is drawn from"):
        stack("refused", cache=device_cache, **{**FLAT, "device": "nokit_fet"})


def test_folded_short_stack_needs_room_for_its_gate_column(device_cache):
    parameters = {**FLAT, "w": 1.0, "per_row": 1}
    with pytest.raises(ValueError, match="no room for its gate column"):
        stack("refused", cache=device_cache, **{**parameters, "l": 0.6})
    assert stack("taken", cache=device_cache, **{**parameters, "l": 0.65}).top_cell().name == "taken"
    assert stack("one_row", cache=device_cache, **{**parameters, "l": 0.15, "per_row": 4}).top_cell().name == "one_row"
