
import pytest

from moutra.checks.extract import CheckError
from moutra.checks.stage import check_file
from moutra.primitives.starved_inverter import schematic, starved_inverter
from moutra.sizing import samples, table

from layout_edits import without_device

DEVICES = {"starve_p": "MPS", "switch_p": "MP", "switch_n": "MN", "starve_n": "MNS", "limiter_p": "ML", "limiter_n": "MH"}


def sample_sizes() -> dict:
    found = {key: table.find(samples.rows(), "starved_stage", device) for key, device in DEVICES.items()}
    return {"limit_swing": True, **{key: (row.w, row.l) for key, row in found.items()}}


@pytest.fixture(scope="module")
def sample(tmp_path_factory, device_cache):
    folder = tmp_path_factory.mktemp("stage")
    gds, netlist = folder / "starved_stage.gds", folder / "starved_stage.spice"
    starved_inverter("starved_stage", cache=device_cache, **sample_sizes()).write(str(gds))
    netlist.write_text(schematic("starved_stage", **sample_sizes()))
    return gds, netlist


# clean cells

def test_sample_passes(sample):
    gds, netlist = sample
    assert check_file(gds, netlist) == ("starved_stage", [])


def test_plain_stage_passes(tmp_path, device_cache):
    sizes = {**sample_sizes(), "limit_swing": False}
    gds, netlist = tmp_path / "plain.gds", tmp_path / "plain.spice"
    starved_inverter("plain", cache=device_cache, **sizes).write(str(gds))
    netlist.write_text(schematic("plain", **sizes))
    assert check_file(gds, netlist) == ("plain", [])


def test_schematic_ports_and_devices():
    lines = schematic("stage", **sample_sizes()).splitlines()
    assert lines[0] == ".subckt stage VDD VSS IN OUT VBP VBN"
    assert [line.split()[0] for line in lines[1:-1]] == ["XMPS", "XMP", "XML", "XMH", "XMN", "XMNS"]
    assert lines[-1] == ".ends"


# dummies

@pytest.mark.parametrize("row", [1, 2])
@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_fails(sample, row, side, tmp_path):
    copy = without_device(sample[0], row - 1, 0 if side == "left" else -1, tmp_path / "starved_stage.gds")
    assert check_file(copy, sample[1]) == ("starved_stage", [f"no dummy at the {side} end of row {row}"])


# transistor counts

def test_missing_transistor_fails(sample, tmp_path):
    gds, netlist = sample
    copy = without_device(gds, 0, 2, tmp_path / "starved_stage.gds")
    assert check_file(copy, netlist)[1] == ["layout holds 2 active nfets, the schematic 3"]


def test_extra_schematic_transistor_fails(sample, tmp_path):
    gds, netlist = sample
    extra = tmp_path / "starved_stage.spice"
    text = netlist.read_text().replace(".ends", "XMX OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 m=1\n.ends")
    extra.write_text(text)
    assert check_file(gds, extra)[1] == ["layout holds 3 active pfets, the schematic 4"]


def test_missing_netlist_fails(sample, tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_file(sample[0], tmp_path / "absent.spice")


# size limits

@pytest.mark.parametrize(
    "key, refused, taken, reason",
    [
        ("switch_p", (0.42, 3.995), (0.42, 4.0), "below the specification's 4 um"),
        ("starve_p", (1.0, 1.995), (1.0, 2.0), "below the specification's 2 um"),
        ("limiter_p", (0.42, 1.995), (0.42, 2.0), "below the specification's 2 um"),
        ("switch_n", (0.4225, 1.0), (0.425, 1.0), "off the 5 nm grid"),
    ],
)
def test_size_limits_just_past_and_at(key, refused, taken, reason, device_cache):
    sizes = {**sample_sizes(), key: refused}
    with pytest.raises(ValueError, match=reason):
        starved_inverter("refused", cache=device_cache, **sizes)
    sizes[key] = taken
    assert starved_inverter("taken", cache=device_cache, **sizes).top_cell().name == "taken"
