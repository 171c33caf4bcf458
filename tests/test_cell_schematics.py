"""The ring and phase-detector schematics against their generators and their connection templates."""

import re
from dataclasses import replace

import pytest

import netlist_compare
from moutra.schematics import phase_detector, rings as ring_schematics, sheet
from moutra.sizing import phase_detector as detector_sizing, rings
from moutra.templates import fill
from netlist_compare import ROOT, NetlistMismatch

CELLS = {
    rings.TCO: (ring_schematics.TCO_PORTS, ring_schematics.tco_schematic, rings.rows),
    rings.DCO: (ring_schematics.DCO_PORTS, ring_schematics.dco_schematic, rings.rows),
    phase_detector.CELL: (phase_detector.PORTS, phase_detector.schematic, detector_sizing.rows),
}


def cell_rows(cell: str) -> list:
    return [row for row in CELLS[cell][2]() if row.cell == cell]


def template_devices(cell: str) -> list:
    ports = CELLS[cell][0]
    text = (ROOT / "tests" / "cases" / f"{cell}.spice").read_text()
    filled, _ = fill(text, {row.device: row for row in cell_rows(cell)}, cell, ports)
    return netlist_compare.read_cell(filled, cell, ports)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory) -> dict:
    found = {}
    for cell in CELLS:
        folder = tmp_path_factory.mktemp(cell)
        found[cell] = netlist_compare.xschem_netlist(ROOT / "xschem" / f"{cell}.sch", cell_rows(cell), folder)
    return found


def devices_of(netlists: dict, cell: str) -> list:
    return netlist_compare.read_cell(netlists[cell], cell, CELLS[cell][0])


# schematic against its generator and the template

@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_generated(cell):
    draw = CELLS[cell][1]
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == draw(cell_rows(cell)), \
        f"xschem/{cell}.sch differs from the generator; refresh it with python3 -m moutra.schematics"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_every_size(netlists, cell):
    assert not re.search(r"=\?|__\?(\s|$)", netlists[cell]), "a model or size has no value"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_template(netlists, cell):
    netlist_compare.compare(devices_of(netlists, cell), template_devices(cell), CELLS[cell][0])


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_holds_kit_devices_only(netlists, cell):
    for name, model, *_ in devices_of(netlists, cell):
        assert model in ("nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"), name


def test_bank_units_double_bit_by_bit(netlists):
    for cell in (rings.TCO, rings.DCO):
        units = {name: m for name, model, w, l, m, _ in devices_of(netlists, cell) if re.fullmatch(r"XC\d", name)}
        assert units == {f"XC{bit}": 2 ** bit for bit in range(rings.BITS)}, cell


def test_unselected_unit_follows_the_stage_node(netlists):
    # review D7: the bottom plate of a unit that is out ties to n3, not to VSS
    for cell in (rings.TCO, rings.DCO):
        gates = {name: nodes for name, model, *_, nodes in devices_of(netlists, cell) if re.fullmatch(r"XMT[NP]\d", name)}
        for bit in range(rings.BITS):
            for kind in "NP":
                drain, _, source, _ = gates[f"XMT{kind}{bit}"]
                assert {drain, source} == {f"b{bit}", "n3"}, f"{cell} XMT{kind}{bit}"


# planted differences

def swapped_gate(text: str, name: str, net: str) -> str:
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            words[2] = net
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell, name, net", [
    (rings.DCO, "XMDN2A", "CM2"),
    (rings.TCO, "XMS1", "enb1"),
    (phase_detector.CELL, "XMTN3", "ckb"),
    (phase_detector.CELL, "XMTP1", "ckb"),
])
def test_planted_gate_fails(netlists, cell, name, net):
    changed = swapped_gate(netlists[cell], name, net)
    assert changed != netlists[cell]
    with pytest.raises(NetlistMismatch, match="only in"):
        netlist_compare.compare(netlist_compare.read_cell(changed, cell, CELLS[cell][0]), template_devices(cell),
                                CELLS[cell][0])


def test_swapped_ports_fail(netlists):
    text = netlists[phase_detector.CELL].replace(".subckt phase_detector VDD VSS D CK", ".subckt phase_detector VDD VSS CK D")
    with pytest.raises(NetlistMismatch, match="ports"):
        netlist_compare.read_cell(text, phase_detector.CELL, phase_detector.PORTS)


# generator errors

@pytest.mark.parametrize("cell, edit, message", [
    (rings.DCO, lambda rows: [row for row in rows if row.device != "MEN3"], "MEN3: no dco_ring row"),
    (rings.TCO, lambda rows: rows + [replace(rows[0], device="MX")], "no place for MX"),
    (phase_detector.CELL, lambda rows: [replace(row, model="nokit") if row.device == "MN4" else row for row in rows],
     "no kit symbol for nokit"),
])
def test_generator_refuses_rows_it_cannot_draw(cell, edit, message):
    with pytest.raises(sheet.SchematicError, match=message):
        CELLS[cell][1](edit(cell_rows(cell)))


def test_a_device_drawn_twice_is_refused():
    groups = ring_schematics.DCO_GROUPS + (("again", (("MNR", "vbp", "ns", "VSS", "VSS"),)),)
    with pytest.raises(sheet.SchematicError, match="MNR: drawn twice"):
        sheet.schematic(rings.DCO, ring_schematics.DCO_PORTS, groups, cell_rows(rings.DCO))


def test_generator_ignores_the_other_ring():
    assert ring_schematics.tco_schematic(rings.rows()) == ring_schematics.tco_schematic(cell_rows(rings.TCO))
