import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from moutra.build import pair_sizes
from moutra.checks import check_centroid, check_dummies, extract, rows
from moutra.checks.__main__ import main
from moutra.checks.extract import Device
from moutra.primitives.matched_pair import matched_pair
from moutra.sizing import samples

REPO = Path(__file__).resolve().parents[1]
SAMPLE_CELLS = ("pair_interdigitated", "pair_ratio")
TAP = (65, 44)
LICON = (66, 44)
SIDES = ("left", "right", "bottom", "top")


@pytest.fixture(scope="session")
def cells(tmp_path_factory, device_cache):
    folder = tmp_path_factory.mktemp("gds")
    variants = {name: pair_sizes(samples.rows(), name) for name in SAMPLE_CELLS}
    variants["pair_pfet"] = {"device": "pfet_01v8_lvt", "units_a": 2, "units_b": 2}
    variants["pair_a_left"] = {"pattern": "DAAAABBBBD"}
    variants["pair_b_left"] = {"pattern": "DBBBBAAAAD"}
    paths = {}
    for name, options in variants.items():
        paths[name] = folder / f"{name}.gds"
        matched_pair(name, cache=device_cache, **options).write(str(paths[name]))
    return paths


def run_check(kind, path, capsys):
    status = main([kind, str(path)])
    return status, capsys.readouterr().out.splitlines()


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def ring_side(layout, top, side):
    """The band of the tap ring along one side, corners included."""
    tap = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    outer = tap.bbox()
    inner = (db.Region(outer) - tap).bbox()
    return {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
    }[side]


def without_shapes(path, layer, side, copy):
    layout, top = load(path)
    top.flatten(-1, True)
    band = ring_side(layout, top, side)
    shapes = top.shapes(layout.layer(*layer))
    kept = db.Region(shapes) - db.Region(band)
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(copy))
    return copy


# clean cells

@pytest.mark.parametrize("name", SAMPLE_CELLS + ("pair_pfet",))
@pytest.mark.parametrize("kind", ["matched_pair", "guard_ring"])
def test_clean_cell_passes(cells, name, kind, capsys):
    status, lines = run_check(kind, cells[name], capsys)
    assert lines == [f"PASS {name}"]
    assert status == 0


def test_devices_found(cells):
    layout, top = load(cells["pair_ratio"])
    devices, findings = extract(layout, top)
    active = [device for device in devices if device.gate == "G"]
    sizes = pair_sizes(samples.rows(), "pair_ratio")
    assert findings == []
    assert len(active) == sizes["units_a"] + sizes["units_b"]
    assert {device.kind for device in devices} == {"n"}


def test_command_line(cells, tmp_path):
    command = [sys.executable, "-m", "moutra.checks", "matched_pair"]
    clean = subprocess.run(command + [str(cells["pair_ratio"])], cwd=REPO, capture_output=True, text=True)
    missing = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=REPO, capture_output=True, text=True)
    assert (clean.returncode, clean.stdout.splitlines()[-1]) == (0, "PASS pair_ratio")
    assert (missing.returncode, missing.stdout.splitlines()[-1]) == (1, "FAIL absent")


# dummies

@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_fails(cells, side, tmp_path, capsys):
    layout, top = load(cells["pair_interdigitated"])
    devices, _ = extract(layout, top)
    end = rows(devices)[0][0 if side == "left" else -1]
    point = db.DPoint(end.x, end.y)
    holders = [instance for instance in top.each_inst() if instance.dbbox().contains(point)]
    min(holders, key=lambda instance: instance.dbbox().area()).delete()
    copy = tmp_path / "pair_interdigitated.gds"
    layout.write(str(copy))

    status, lines = run_check("matched_pair", copy, capsys)
    assert f"no dummy at the {side} end of row 1" in lines
    assert lines[-1] == "FAIL pair_interdigitated"
    assert status == 1


# guard ring

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("kind", ["matched_pair", "guard_ring"])
def test_open_ring_fails(cells, side, kind, tmp_path, capsys):
    copy = without_shapes(cells["pair_ratio"], TAP, side, tmp_path / "pair_ratio.gds")
    status, lines = run_check(kind, copy, capsys)
    assert lines == ["guard ring is not closed", "FAIL pair_ratio"]
    assert status == 1


@pytest.mark.parametrize("side", SIDES)
def test_uncontacted_side_fails(cells, side, tmp_path, capsys):
    copy = without_shapes(cells["pair_interdigitated"], LICON, side, tmp_path / "pair_interdigitated.gds")
    status, lines = run_check("guard_ring", copy, capsys)
    assert lines == [f"guard ring has no contact on the {side} side", "FAIL pair_interdigitated"]
    assert status == 1


def test_wrong_ring_kind_fails(cells, tmp_path, capsys):
    layout, top = load(cells["pair_interdigitated"])
    top.flatten(-1, True)
    tap = db.Region(top.begin_shapes_rec(layout.layer(*TAP))).merged()
    band = db.Region(tap.bbox().enlarged(180, 180)) - db.Region((db.Region(tap.bbox()) - tap).bbox())

    # the nfet pair's only psdm is the ring implant
    top.shapes(layout.layer(94, 20)).clear()
    top.shapes(layout.layer(93, 44)).insert(band)
    top.shapes(layout.layer(64, 20)).insert(band)
    copy = tmp_path / "pair_interdigitated.gds"
    layout.write(str(copy))

    status, lines = run_check("guard_ring", copy, capsys)
    assert lines == ["guard ring around n-type devices is not a p+ tap ring", "FAIL pair_interdigitated"]
    assert status == 1


# centroid

@pytest.mark.parametrize("name", ["pair_a_left", "pair_b_left"])
def test_unequal_centroids_fail(cells, name, capsys):
    status, lines = run_check("matched_pair", cells[name], capsys)
    shift = re.fullmatch(r"centroids of A and B differ by (\d+\.\d{3}) um in x", lines[0])
    assert shift and float(shift.group(1)) > 1.0
    assert lines[1:] == [f"FAIL {name}"]
    assert status == 1


# unusable input

def test_missing_file_fails(tmp_path, capsys):
    status, lines = run_check("matched_pair", tmp_path / "absent.gds", capsys)
    assert lines == [f"{tmp_path / 'absent.gds'}: no such file", "FAIL absent"]
    assert status == 1


@pytest.mark.parametrize("kind", ["matched_pair", "guard_ring"])
def test_garbled_file_fails(tmp_path, kind, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    status, lines = run_check(kind, garbled, capsys)
    assert lines == [f"{garbled}: not a GDS stream", "FAIL garbled"]
    assert status == 1


def test_empty_file_fails(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.touch()
    status, lines = run_check("guard_ring", empty, capsys)
    assert lines == [f"{empty}: empty file", "FAIL empty"]
    assert status == 1


def test_truncated_gds_fails(cells, tmp_path, capsys):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cells["pair_ratio"].read_bytes()[:3000])
    status, lines = run_check("matched_pair", truncated, capsys)
    assert lines[0].startswith(f"{truncated}: unreadable GDS")
    assert lines[-1] == "FAIL truncated"
    assert status == 1


def test_no_top_cell_fails(tmp_path, capsys):
    blank = tmp_path / "blank.gds"
    db.Layout().write(str(blank))
    status, lines = run_check("matched_pair", blank, capsys)
    assert lines == [f"{blank}: no top cell", "FAIL blank"]
    assert status == 1


def test_no_devices_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("wires")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 230))
    path = tmp_path / "wires.gds"
    layout.write(str(path))

    status, lines = run_check("matched_pair", path, capsys)
    assert "no transistors found in wires" in lines
    assert lines[-1] == "FAIL wires"
    assert status == 1


def _unit(x: float, y: float, drain: str):
    return Device("n", x, y, "G", "VSS", drain)


@pytest.mark.parametrize("offset, passes", [(0.005, True), (0.0056, False), (-0.005, True), (-0.0056, False)])
def test_centroid_limit_is_one_grid_step(offset, passes):
    devices = [_unit(0.0, 0.0, "DA"), _unit(2.0, 0.0, "DA"), _unit(1.0 + offset, 0.0, "DB")]
    assert (check_centroid(devices) == []) is passes


def test_row_ends_need_dummies_in_both_orders():
    dummy = Device("n", 0.0, 0.0, "VSS", "VSS", "VSS")
    active = _unit(1.0, 0.0, "DA")
    assert check_dummies([dummy, active, Device("n", 2.0, 0.0, "VSS", "VSS", "VSS")], {"DA", "DB", "G"}) == []
    assert check_dummies([active, Device("n", 2.0, 0.0, "VSS", "VSS", "VSS")], {"DA", "DB", "G"}) == ["no dummy at the left end of row 1"]
    assert check_dummies([dummy, _unit(1.0, 0.0, "DB")], {"DA", "DB", "G"}) == ["no dummy at the right end of row 1"]


# two rings in one cell

@pytest.fixture(scope="module")
def two_rings(cells, tmp_path_factory):
    """The nfet pair beside the pfet pair, each in its own ring."""
    layout = db.Layout()
    top = layout.create_cell("two_rings")
    offset = 0
    for name in ("pair_interdigitated", "pair_pfet"):
        source = db.Layout()
        source.read(str(cells[name]))
        child = layout.create_cell(name)
        child.copy_tree(source.top_cell())
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(offset, 0)))
        offset += child.bbox().width() + 2000
    path = tmp_path_factory.mktemp("two_rings") / "two_rings.gds"
    layout.write(str(path))
    return path


def test_two_rings_pass(two_rings, capsys):
    assert run_check("guard_ring", two_rings, capsys) == (0, ["PASS two_rings"])


@pytest.mark.parametrize("ring", ["nfet", "pfet"])
def test_one_of_two_rings_open_fails(two_rings, ring, tmp_path, capsys):
    layout, top = load(two_rings)
    top.flatten(-1, True)
    tap = db.Region(top.shapes(layout.layer(*TAP))).merged()
    centre = tap.bbox().center().x
    holes = [polygon for polygon in tap.each() if (polygon.bbox().center().x < centre) == (ring == "nfet")]
    cut = db.Region(holes[0].bbox()) & db.Region(db.Box(holes[0].bbox().left, holes[0].bbox().bottom, holes[0].bbox().right, holes[0].bbox().bottom + 170))
    kept = tap - cut
    top.shapes(layout.layer(*TAP)).clear()
    top.shapes(layout.layer(*TAP)).insert(kept)
    copy = tmp_path / "two_rings.gds"
    layout.write(str(copy))

    status, lines = run_check("guard_ring", copy, capsys)
    assert status == 1
    assert lines[-1] == "FAIL two_rings"
    assert len(lines) == 2 and lines[-1] == "FAIL two_rings"
    found = re.fullmatch(r"guard ring is not closed around (\d+) gates, the first at \(([-\d.]+), ([-\d.]+)\)", lines[0])
    devices = extract(layout, top)[0]
    assert found, lines
    assert int(found.group(1)) == sum(device.kind == ("n" if ring == "nfet" else "p") for device in devices)
    first = min((device for device in devices if device.kind == ("n" if ring == "nfet" else "p")), key=lambda device: (device.x, device.y))
    assert (float(found.group(2)), float(found.group(3))) == pytest.approx((first.x, first.y), abs=0.01)
