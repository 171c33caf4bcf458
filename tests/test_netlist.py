import pytest

from moutra.checks import CheckError
from moutra.checks import netlist

GOOD = """* two cells
.subckt other A B
XM1 A A B B sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=9
.ends
.subckt bank TOP B0 EN0 VSS
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMS0 B0 EN0 VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ L=1 W=0.42 nf=1 mult=4 m=4
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_reads_devices_of_the_named_cell(tmp_path):
    parts = netlist.read(write(tmp_path, GOOD), "bank")
    assert [(part.name, part.model, part.units) for part in parts] == [("XC0", "cap_mim_m3_1", 1), ("XMS0", "nfet_01v8_lvt", 4)]
    assert parts[0].nets == {"top": "TOP", "bottom": "B0"}
    assert parts[1].nets == {"D": "B0", "G": "EN0", "S": "VSS", "B": "VSS"}
    assert (parts[1].w, parts[1].l) == (0.42, 1.0)


@pytest.mark.parametrize("text, value", [("2", 2.0), ("0.42u", 0.42e-6), ("1e-6", 1e-6), ("'4'", 4.0), ("3meg", 3e6)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize(
    "change, message",
    [
        (("W=0.42", "W=0.4x2"), "cannot read"),
        (("m=4", "m=0"), "not a whole count"),
        (("m=4", "m=2.5"), "not a whole count"),
        (("XMS0 B0 EN0 VSS VSS", "XMS0 B0 EN0 VSS"), "has 3 nets"),
        (("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"), "not a kit device"),
        (("+ L=1 W=0.42", "+ L=1"), "has no W"),
        (("m=4\n.ends", "m=4"), "no subcircuit bank closed"),
    ],
)
def test_garbled_netlists_fail(tmp_path, change, message):
    with pytest.raises(CheckError, match=message):
        netlist.read(write(tmp_path, GOOD.replace(*change)), "bank")


def test_missing_cell_and_file_fail(tmp_path):
    with pytest.raises(CheckError, match="no subcircuit nokit_cell"):
        netlist.read(write(tmp_path, GOOD), "nokit_cell")
    with pytest.raises(CheckError, match="no such file"):
        netlist.read(tmp_path / "absent.spice", "bank")
    with pytest.raises(CheckError, match="continuation"):
        netlist.read(write(tmp_path, "+ L=1\n" + GOOD), "bank")
