import pytest

from moutra.checks import CheckError
from moutra.checks.mirror import check_file
from moutra.primitives.current_mirror import current_mirror, schematic, unit_order
from moutra.sizing import samples

from layout_edits import without_device

SAMPLE = "mirror_ratio"
PFET = {"device": "pfet_01v8_lvt", "w": 0.42, "l": 2.0, "units": (2, 3, 1)}


def sample_options() -> dict:
    found = {row.device: row for row in samples.rows() if row.cell == SAMPLE}
    reference, output = found["MREF"], found["MOUT"]
    return {
        "device": reference.model,
        "w": reference.w,
        "l": reference.l,
        "units": (reference.units, output.units),
        "cascode": "MCREF" in found,
    }


@pytest.fixture(scope="session")
def cells(tmp_path_factory, device_cache):
    folder = tmp_path_factory.mktemp("mirror")
    paths = {}
    for name, options in ((SAMPLE, sample_options()), ("mirror_pfet", PFET)):
        gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
        current_mirror(name, cache=device_cache, **options).write(str(gds))
        spice.write_text(schematic(name, **options))
        paths[name] = gds, spice
    return paths


# clean cells

@pytest.mark.parametrize("name", [SAMPLE, "mirror_pfet"])
def test_clean_cell_passes(cells, name):
    assert check_file(*cells[name]) == (name, [])


# dummies and unit counts

@pytest.mark.parametrize("side, slot", [("left", 0), ("right", -1)])
def test_missing_dummy_fails(cells, side, slot, tmp_path):
    gds, spice = cells[SAMPLE]
    copy = without_device(gds, 0, slot, tmp_path / gds.name)
    assert check_file(copy, spice) == (SAMPLE, [f"no dummy at the {side} end of row 1"])


def test_missing_output_unit_fails(cells, tmp_path):
    gds, spice = cells[SAMPLE]
    slot = 1 + unit_order(sample_options()["units"]).index(1)
    copy = without_device(gds, 0, slot, tmp_path / gds.name)
    assert check_file(copy, spice) == (SAMPLE, ["MOUT: 3 units in the layout, 4 in the schematic"])


def test_extra_schematic_unit_fails(cells, tmp_path):
    gds, spice = cells[SAMPLE]
    lines = [line.replace("m=4", "m=5") if line.startswith("XMOUT ") else line for line in spice.read_text().splitlines()]
    copy = tmp_path / spice.name
    copy.write_text("\n".join(lines) + "\n")
    assert check_file(gds, copy) == (SAMPLE, ["MOUT: 4 units in the layout, 5 in the schematic"])


# unusable input

def test_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_file(cells[SAMPLE][0], tmp_path / "absent.spice")


def test_netlist_without_the_cell_fails(cells, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(schematic("other", **sample_options()))
    with pytest.raises(CheckError, match=f"no subcircuit {SAMPLE}"):
        check_file(cells[SAMPLE][0], other)


# generator limits

@pytest.mark.parametrize(
    "options, message",
    [
        ({"device": "pfet_01v8_lvt", "l": 1.0}, "at least 2 um"),
        ({"units": (1, 0)}, "at least 1"),
        ({"units": (0, 4)}, "at least 1"),
        ({"units": (4,)}, "at least one output"),
        ({"w": 1.002}, "off the 5 nm grid"),
    ],
)
def test_generator_refuses(options, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        current_mirror("refused", cache=tmp_path, **options)
    with pytest.raises(ValueError, match=message):
        schematic("refused", **options)


# known miss: the check does not look at the centroid of each device

@pytest.mark.xfail(strict=True, reason="the mirror check does not test that each device is centred on its row")
def test_off_centre_device_fails(tmp_path, device_cache, monkeypatch):
    from moutra.primitives import current_mirror as generator

    # every reference unit at the left end of the row, the outputs to the right of it
    monkeypatch.setattr(generator, "unit_order", lambda units: sorted(index for index, count in enumerate(units) for _ in range(count)))
    options = {**sample_options(), "units": (2, 4)}
    gds, spice = tmp_path / "lopsided.gds", tmp_path / "lopsided.spice"
    generator.current_mirror("lopsided", cache=device_cache, **options).write(str(gds))
    spice.write_text(schematic("lopsided", **options))
    name, findings = check_file(gds, spice)
    assert any("centre" in finding for finding in findings)
