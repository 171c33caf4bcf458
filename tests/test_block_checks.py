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
    assert {kind for kind, _, _ in structures()} == {"current_mirror", "stack"}


def test_missing_structure_fails(drawn, tmp_path):
    copy = sub_cell_copy(drawn, "ptat_bias_m5", tmp_path / "ptat_bias.gds")
    found = dict(check_block("ptat_bias", copy))
    assert found["ptat_bias_m5"] and all(not findings for cell, findings in found.items() if cell != "ptat_bias_m5")


def test_dummy_deleted_inside_a_stack_fails(drawn, tmp_path):
    # the stack cell is written alone, its right-end dummy of row 1 deleted, and read back into the block
    single = tmp_path / "m6.gds"
    layout = db.Layout()
    layout.read(str(drawn))
    m6 = layout.cell("ptat_bias_m6")
    alone = db.Layout()
    alone.dbu = layout.dbu
    target = alone.create_cell("ptat_bias_m6")
    target.copy_tree(m6)
    alone.write(str(single))
    edited = without_device(single, 0, -1, tmp_path / "m6_edited.gds")

    patch = db.Layout()
    patch.read(str(edited))
    m6.clear()
    m6.copy_tree(patch.cell("ptat_bias_m6"))
    copy = tmp_path / "ptat_bias.gds"
    layout.write(str(copy))
    found = dict(check_block("ptat_bias", copy))
    assert any("no dummy" in finding for finding in found["ptat_bias_m6"])


def test_unknown_block_fails(drawn):
    with pytest.raises(CheckError, match="no structure list for nokit"):
        check_block("nokit", drawn)


def test_missing_gds_fails(tmp_path, capsys):
    assert main(["ptat_bias", str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out
