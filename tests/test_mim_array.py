
import klayout.db as db
import pytest

from moutra.checks.mim import check_file, extract_caps, group_counts
from moutra.primitives.mim_array import mim_array, schematic, validate

SAMPLE = {"bits": 4, "unit": (2.0, 2.0), "switch_n": (0.42, 1.0), "gate_n": (0.42, 1.0), "gate_p": (0.42, 2.0)}
CAPM = (89, 44)
MET2 = (69, 20)
MET3 = (70, 20)
VIA2 = (69, 44)


@pytest.fixture(scope="module")
def sample(tmp_path_factory, device_cache):
    folder = tmp_path_factory.mktemp("mim_bank")
    gds, netlist = folder / "mim_bank.gds", folder / "mim_bank.spice"
    mim_array("mim_bank", cache=device_cache, **SAMPLE).write(str(gds))
    netlist.write_text(schematic("mim_bank", **SAMPLE))
    return gds, netlist


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def units(path):
    layout, top = load(path)
    return extract_caps(layout, top)


def delete_unit(path, unit, copy):
    """Drop the unit cell placed at the unit's centre, plate and all."""
    layout, top = load(path)
    point = db.DPoint(unit.x, unit.y)
    holders = [instance for instance in top.each_inst() if instance.dbbox().contains(point)]
    min(holders, key=lambda instance: instance.dbbox().area()).delete()
    layout.write(str(copy))
    return copy


def by_group(caps):
    groups = {}
    for unit in caps:
        if not unit.dummy:
            groups.setdefault(unit.bottom, []).append(unit)
    return sorted(groups.values(), key=len)


# clean sample

def test_sample_passes(sample):
    gds, netlist = sample
    assert check_file(gds, netlist) == ("mim_bank", [])


def test_plates_stay_apart(sample):
    caps = units(sample[0])
    active = [unit for unit in caps if not unit.dummy]
    assert group_counts(caps) == [1, 2, 4, 8]
    assert {unit.top for unit in active} == {"TOP"}
    assert all(unit.bottom not in ("", "TOP") for unit in active)
    assert {(unit.top, unit.bottom) for unit in caps if unit.dummy} == {("VSS", "VSS")}


# planted faults

def test_missing_ring_dummy_fails(sample, tmp_path):
    caps = units(sample[0])
    top_row = max(unit.y for unit in caps)
    third = sorted((unit for unit in caps if unit.y == top_row), key=lambda unit: unit.x)[2]
    copy = delete_unit(sample[0], third, tmp_path / "mim_bank.gds")
    assert "no dummy unit at column 3 of the top row" in check_file(copy)[1]


def test_missing_unit_of_largest_bit_fails(sample, tmp_path):
    largest = by_group(units(sample[0]))[-1]
    copy = delete_unit(sample[0], largest[0], tmp_path / "mim_bank.gds")
    assert "bottom-plate groups hold 1, 2, 4, 7 units, not 1, 2, 4, 8" in check_file(copy)[1]


def test_unit_moved_to_next_bit_fails(sample, tmp_path):
    caps = units(sample[0])
    moved, target = by_group(caps)[1][0], by_group(caps)[2][0]

    # land the moved unit's track on bit 2's bus instead of its own
    layout, top = load(sample[0])
    top.flatten(-1, True)
    dbu = layout.dbu
    moved_end, x = track_end(layout, top, caps, moved)
    target_end, _ = track_end(layout, top, caps, target)
    bus_y = target_end.center().y
    vias = top.shapes(layout.layer(*VIA2))
    kept = db.Region(vias) - db.Region(moved_end.to_itype(dbu))
    vias.clear()
    vias.insert(kept)
    vias.insert(db.DBox(x - 0.1, bus_y - 0.1, x + 0.1, bus_y + 0.1).to_itype(dbu))
    top.shapes(layout.layer(*MET2)).insert(db.DBox(x - 0.15, bus_y - 0.2, x + 0.15, moved_end.top).to_itype(dbu))
    top.shapes(layout.layer(*MET3)).insert(db.DBox(min(x, target_end.left), bus_y - 0.2, max(x, target_end.right), bus_y + 0.2).to_itype(dbu))
    copy = tmp_path / "mim_bank.gds"
    layout.write(str(copy))

    bottoms = {(unit.x, unit.y): unit.bottom for unit in units(copy)}
    assert bottoms[moved.x, moved.y] == bottoms[target.x, target.y]
    assert "bottom-plate groups hold 1, 1, 5, 8 units, not 1, 2, 4, 8" in check_file(copy)[1]


def track_end(layout, top, caps, unit):
    """The via2 where the unit's met2 track meets its bus, and the track's x."""
    following = min(other.x for other in caps if other.y == unit.y and other.x > unit.x)
    tab = db.DBox(unit.x + unit.w / 2, unit.y - unit.l / 2, following - unit.w / 2, unit.y + unit.l / 2)
    vias = db.Region(top.shapes(layout.layer(*VIA2)))
    track = db.Region(top.shapes(layout.layer(*MET2))).merged().interacting(vias.interacting(db.Region(tab.to_itype(layout.dbu))))
    lowest = min((via.bbox() for via in vias.interacting(track).each()), key=lambda via: via.bottom)
    return lowest.to_dtype(layout.dbu), track.bbox().center().x * layout.dbu


@pytest.mark.parametrize("units_in_schematic", [9, 7])
def test_schematic_count_differs(sample, units_in_schematic, tmp_path):
    gds, netlist = sample
    edited = tmp_path / "mim_bank.spice"
    edited.write_text(netlist.read_text().replace("m=8", f"m={units_in_schematic}"))
    expected = f"the schematic's bottom-plate groups hold 1, 2, 4, {units_in_schematic} units, the layout's 1, 2, 4, 8"
    assert check_file(gds, edited) == ("mim_bank", [expected])


# generator limits

@pytest.mark.parametrize(
    "options",
    [
        {"gate_p": (0.42, 1.995)},
        {"unit": (1.995, 2.0)},
        {"unit": (2.0, 1.995)},
        {"bits": 0},
        {"switch_n": (0.422, 1.0)},
    ],
)
def test_generator_refuses(options):
    with pytest.raises(ValueError):
        validate(**{**SAMPLE, **options})


def test_generator_accepts_pfet_at_the_floor():
    assert validate(**{**SAMPLE, "gate_p": (0.42, 2.0)}).gate_p == (0.42, 2.0)
