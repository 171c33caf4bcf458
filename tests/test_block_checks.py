import klayout.db as db
import pytest

from moutra.blocks.ptat_bias import ptat_bias, structures
from moutra.checks.block import check_block, main
from moutra.checks.extract import CheckError

from layout_edits import without_device


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, device_cache):
    path = tmp_path_factory.mktemp("block") / "ptat_bias.gds"
    ptat_bias(cache=device_cache).write(str(path))
    return path


def sub_cell_copy(gds, cell: str, copy):
    """A copy of the block in which one sub-cell is renamed, so the structure is no longer found."""
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(cell).name = f"{cell}_renamed"
    layout.write(str(copy))
    return copy


def test_every_structure_passes(drawn):
    results = check_block("ptat_bias", drawn)
    assert [cell for cell, _ in results] == [cell for _, cell, _ in structures()]
    assert all(findings == [] for _, findings in results)
    assert {kind for kind, _, _ in structures()} == {"matched_pair", "current_mirror", "stack"}


def test_missing_structure_fails(drawn, tmp_path):
    copy = sub_cell_copy(drawn, "ptat_bias_m5", tmp_path / "ptat_bias.gds")
    found = dict(check_block("ptat_bias", copy))
    assert found["ptat_bias_m5"] and all(not findings for cell, findings in found.items() if cell != "ptat_bias_m5")


def without_sub_cell_device(gds, cell: str, slot: int, folder):
    """A copy of the block in which one sub-cell, written alone, loses the device at one place of its first row."""
    single = folder / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    sub_cell = layout.cell(cell)
    alone = db.Layout()
    alone.dbu = layout.dbu
    alone.create_cell(cell).copy_tree(sub_cell)
    alone.write(str(single))
    edited = without_device(single, 0, slot, folder / f"{cell}_edited.gds")

    patch = db.Layout()
    patch.read(str(edited))
    sub_cell.clear()
    sub_cell.copy_tree(patch.cell(cell))
    copy = folder / "ptat_bias.gds"
    layout.write(str(copy))
    return copy


def test_dummy_deleted_inside_a_stack_fails(drawn, tmp_path):
    copy = without_sub_cell_device(drawn, "ptat_bias_m6", -1, tmp_path)
    found = dict(check_block("ptat_bias", copy))
    assert any("no dummy" in finding for finding in found["ptat_bias_m6"])


@pytest.mark.parametrize("slot, side", [(0, "left"), (-1, "right")])
def test_dummy_deleted_inside_the_ratio_pair_fails(drawn, tmp_path, slot, side):
    copy = without_sub_cell_device(drawn, "ptat_bias_ratio", slot, tmp_path)
    found = dict(check_block("ptat_bias", copy))
    assert found["ptat_bias_ratio"] == [f"no dummy at the {side} end of row 1"]
    assert all(not findings for cell, findings in found.items() if cell != "ptat_bias_ratio")


def test_off_centre_ratio_pair_fails(drawn, tmp_path):
    # the M1 unit next to M2 is deleted, so M1's centroid moves off M2
    copy = without_sub_cell_device(drawn, "ptat_bias_ratio", 4, tmp_path)
    found = dict(check_block("ptat_bias", copy))
    assert any("centroids of A and B differ" in finding for finding in found["ptat_bias_ratio"])


def test_missing_ratio_pair_fails(drawn, tmp_path):
    copy = sub_cell_copy(drawn, "ptat_bias_ratio", tmp_path / "ptat_bias.gds")
    found = dict(check_block("ptat_bias", copy))
    assert found["ptat_bias_ratio"] == [f"{copy}: no cell named ptat_bias_ratio"]


def test_unknown_block_fails(drawn):
    with pytest.raises(CheckError, match="no structure list for nokit"):
        check_block("nokit", drawn)


def test_missing_gds_fails(tmp_path, capsys):
    assert main(["ptat_bias", str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out
