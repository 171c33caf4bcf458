from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from moutra.blocks.ptat_bias import (
    CAPACITORS,
    CONNECTIONS,
    PORTS,
    RATIO_ROW,
    SEPARATION,
    Access,
    Block,
    _choose_columns,
    cell_rows,
    diode_string,
    ptat_bias,
)
from moutra.checks.centroid import check_centroid
from moutra.checks.dummies import check_dummies
from moutra.checks.extract import LABEL_DATATYPE, LAYERS, extract
from moutra.checks.guard_ring import check_guard_ring
from moutra.sizing import bias, table

TEMPLATE = Path(__file__).resolve().parent / "cases" / "ptat_bias.spice"
SIGNALS = {"D", "G", "S", "IREF", "OUT", "VC", "DA", "DB"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, device_cache):
    path = tmp_path_factory.mktemp("ptat_bias") / "ptat_bias.gds"
    ptat_bias(cache=device_cache).write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def template_lines() -> list:
    lines = [line.split() for line in TEMPLATE.read_text().splitlines()[1:] if line.strip() and not line.lstrip().startswith("*")]
    return [words for words in lines if words[0].upper().startswith("X")]


# connections

def test_connections_follow_the_template():
    drawn = {**CONNECTIONS, **CAPACITORS}
    written = {words[0][1:]: tuple(words[1:]) for words in template_lines() if not words[0].endswith("*")}
    assert drawn == written


def test_diode_string_follows_the_template():
    from test_bias_crosscheck import diode_string as template_string

    rows = cell_rows()
    words = next(words for words in template_lines() if words[0].endswith("*"))
    expected = {line[0][1:]: tuple(line[1:]) for line in template_string(words, rows)}
    assert diode_string(rows) == expected


# drawn cell

def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    top = drawn.top_cell()
    labels = set()
    for metal in ("met1", "met2", "met3", "met4"):
        shapes = top.shapes(drawn.layer(LAYERS[metal][0], LABEL_DATATYPE))
        labels |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert labels == set(PORTS)


def test_every_transistor_is_drawn(drawn):
    devices, findings = extract(drawn, drawn.top_cell())
    assert findings == []
    active = [device for device in devices if len({device.gate, device.source, device.drain}) > 1]
    rows = cell_rows()
    assert len(active) == sum(row.units * row.stack for row in rows.values() if not row.model.startswith("cap_"))


def test_no_two_ports_are_shorted(drawn):
    devices, _ = extract(drawn, drawn.top_cell())
    names = {net for device in devices for net in (device.gate, device.source, device.drain)}
    assert [net for net in names if len(set(net.split(",")) & set(PORTS)) > 1] == []


def test_every_gate_is_inside_a_closed_ring(drawn):
    devices, _ = extract(drawn, drawn.top_cell())
    assert check_guard_ring(drawn, drawn.top_cell(), devices) == []


def test_every_block_row_ends_in_dummies(drawn):
    checked = 0
    for instance in drawn.top_cell().each_inst():
        devices, _ = extract(drawn, instance.cell)
        if devices:
            assert (instance.cell.name, check_dummies(devices, SIGNALS)) == (instance.cell.name, [])
            checked += 1
    assert checked == 25


def test_ratio_pair_shares_one_centroid(drawn):
    pair = drawn.cell("ptat_bias_ratio")
    devices, findings = extract(drawn, pair)
    assert findings == []
    active = [device for device in devices if len({device.gate, device.source, device.drain}) > 1]
    assert sorted(device.drain for device in active) == ["DA"] * 8 + ["DB"]
    assert check_centroid(devices, "DA", "DB") == []


def test_ratio_row_holds_the_cascodes_and_m7(drawn):
    devices, _ = extract(drawn, drawn.cell("ptat_bias_ratio_row"))
    active = [device for device in devices if len({device.gate, device.source, device.drain}) > 1]
    assert len(active) == sum(cell_rows()[device].units for device in RATIO_ROW)


# columns

def block(name: str, *choices) -> Block:
    return Block(name, None, [Access(f"n{index}", "met2", 0.0, list(xs)) for index, xs in enumerate(choices)])


@pytest.mark.parametrize("order", [0, 1])
def test_fewest_choices_are_served_first(order):
    narrow, wide = (0.0,), (0.0, SEPARATION)
    blocks = [block("narrow", narrow), block("wide", wide)]
    if order:
        blocks.reverse()
    _choose_columns(blocks, ["n0"])
    picked = {item.name: item.accesses[0].x for item in blocks}
    assert picked == {"narrow": 0.0, "wide": SEPARATION}


def test_columns_just_inside_and_past_the_separation():
    _choose_columns([block("a", (0.0,)), block("b", (SEPARATION,))], ["n0"])
    with pytest.raises(ValueError, match="no room for a column of n0"):
        _choose_columns([block("a", (0.0,)), block("b", (SEPARATION - 0.005,))], ["n0"])


# table rows

def rows_with(change) -> list:
    return change([row for row in bias.rows() if row.cell == bias.CELL])


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda rows: [row for row in rows if row.device != "MD3"], "MD1 to MDN"),
        (lambda rows: [row for row in rows if row.device != "MUC"], "lacks MUC"),
        (lambda rows: [row for row in rows if row.device != "CU"], "lacks CU"),
        (lambda rows: rows + [replace(rows[0], device="MX")], "unknown rows MX"),
        (lambda rows: [replace(row, l=2.0) if row.device == "M2" else row for row in rows], "share one unstacked unit to form the ratio pair"),
        (lambda rows: [replace(row, stack=2) if row.device == "M1" else row for row in rows], "share one unstacked unit to form the ratio pair"),
        (lambda rows: [replace(row, stack=2) if row.device == "MC7" else row for row in rows], "unstacked devices only"),
        (lambda rows: [replace(row, l=2.0) if row.device == "M3" else row for row in rows], "share one unstacked unit to form pmirror"),
        (lambda rows: [replace(row, units=2) if row.device == "M5" else row for row in rows], "drawn as one unit"),
        (lambda rows: [], "no ptat_bias rows"),
    ],
    ids=["diode_gap", "missing_row", "missing_capacitor", "unknown_row", "pair_unit", "pair_stack", "ratio_row_stack", "mirror_unit", "stack_units", "empty"],
)
def test_table_errors(change, reason, device_cache):
    with pytest.raises(table.TableError, match=reason):
        ptat_bias(rows=rows_with(change), cache=device_cache)


def test_mirror_with_a_stray_source_is_refused(monkeypatch, device_cache):
    monkeypatch.setitem(CONNECTIONS, "MSH", ("ns", "pg", "x", "VDD"))
    with pytest.raises(ValueError, match="do not form a current mirror"):
        ptat_bias(cache=device_cache)


@pytest.mark.parametrize(
    "device, nets",
    [("M2", ("a2", "gn", "x", "VSS")), ("M1", ("a1", "pg", "VSS", "VSS"))],
    ids=["stray_source", "other_gate"],
)
def test_pair_with_stray_wiring_is_refused(monkeypatch, device_cache, device, nets):
    monkeypatch.setitem(CONNECTIONS, device, nets)
    with pytest.raises(ValueError, match="to form the ratio pair"):
        ptat_bias(cache=device_cache)


def test_ratio_row_with_two_bulks_is_refused(monkeypatch, device_cache):
    monkeypatch.setitem(CONNECTIONS, "MC7", ("gc", "vcn", "c7", "x"))
    with pytest.raises(ValueError, match="must share one bulk"):
        ptat_bias(cache=device_cache)
