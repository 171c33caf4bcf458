import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from moutra import devices
from moutra.build import pair_sizes
from moutra.sizing import __main__ as sizing, samples, table
from moutra.sizing.table import COLUMNS, Row, TableError

REPO = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"

BASE = Row("cell_a", "M1", "nfet_01v8_lvt", 1.0, 1.0, 1, 1, 1.0, "mirror")


def row(**changes) -> Row:
    return replace(BASE, **changes)


def problems(candidate: Row) -> list:
    return table.row_problems(candidate)


# limits, just past and at

@pytest.mark.parametrize(
    "refused, taken, limit",
    [
        ({"w": 0.41}, {"w": 0.42}, "w=0.41 um is below 0.42 um"),
        ({"l": 20.01}, {"l": 20.0}, "l=20.01 um is above 20 um"),
        ({"l": 0.14}, {"l": 0.15}, "l=0.14 um is below 0.15 um"),
        ({"model": "pfet_01v8_lvt", "l": 20.01, "supply": 1.8}, {"model": "pfet_01v8_lvt", "l": 20.0, "supply": 1.8}, "l=20.01 um is above 20 um"),
        ({"model": "pfet_01v8_lvt", "w": 0.41, "l": 4.0}, {"model": "pfet_01v8_lvt", "w": 0.42, "l": 4.0}, "w=0.41 um is below 0.42 um"),
        ({"model": "pfet_01v8_lvt", "l": 1.99, "role": "load"}, {"model": "pfet_01v8_lvt", "l": 2.0, "role": "load"}, "on the 1.0 V supply is below the specification's 2 um"),
        ({"model": "pfet_01v8_lvt", "l": 3.99, "role": "ring_switch"}, {"model": "pfet_01v8_lvt", "l": 4.0, "role": "ring_switch"}, "as a ring_switch is below the specification's 4 um"),
        ({"model": "pfet_01v8_lvt", "l": 3.99, "supply": 1.8}, {"model": "pfet_01v8_lvt", "l": 4.0, "supply": 1.8}, "on the 1.8 V supply is below the specification's 4 um"),
        ({"model": "nfet_03v3_nvt", "l": 0.49}, {"model": "nfet_03v3_nvt", "l": 0.5}, "l=0.49 um is below 0.5 um"),
        ({"model": "nfet_03v3_nvt", "l": 0.909, "supply": 1.8}, {"model": "nfet_03v3_nvt", "l": 0.908, "supply": 1.8}, "l=0.909 um is above 0.908 um"),
        ({"model": "nfet_03v3_nvt", "w": 0.41, "l": 0.5}, {"model": "nfet_03v3_nvt", "w": 0.42, "l": 0.5}, "w=0.41 um is below 0.42 um"),
        ({"model": "nfet_03v3_nvt", "w": 101.01, "l": 0.5}, {"model": "nfet_03v3_nvt", "w": 101.0, "l": 0.5}, "w=101.01 um is above 101 um"),
        ({"model": "cap_mim_m3_1", "w": 1.99, "l": 2.0, "role": "capacitor"}, {"model": "cap_mim_m3_1", "w": 2.0, "l": 2.0, "role": "capacitor"}, "w=1.99 um is below 2 um"),
        ({"model": "cap_mim_m3_1", "w": 2.0, "l": 1.99, "role": "capacitor"}, {"model": "cap_mim_m3_1", "w": 2.0, "l": 2.0, "role": "capacitor"}, "l=1.99 um is below 2 um"),
        ({"units": 0}, {"units": 1}, "units 0 must be a whole number of at least 1"),
        ({"stack": 0}, {"stack": 1}, "stack 0 must be a whole number of at least 1"),
        ({"units": 2.0}, {"units": 2}, "units 2.0 must be a whole number"),
        ({"supply": 1.2}, {"supply": 1.8}, "supply 1.2 V must be one of 1.0, 1.8 V"),
        ({"role": "amplifier"}, {"role": "sink"}, "role 'amplifier' is not one of"),
        ({"model": "nokit"}, {"model": "nfet_01v8_lvt"}, "unknown model nokit"),
    ],
)
def test_limit_just_past_and_at(refused, taken, limit):
    with pytest.raises(TableError) as error:
        table.csv_text([row(**refused)])
    assert "cell_a M1: " in str(error.value) and limit in str(error.value)
    assert problems(row(**taken)) == []


def test_pfet_model_length_is_the_shared_limit():
    # the supply limits always cover 0.35 um, so the model's own floor is checked where it lives
    assert devices.size_problems("pfet_01v8_lvt", 1.0, 0.34) == ["pfet_01v8_lvt l=0.34 um is below 0.35 um, which has no model"]
    assert devices.size_problems("pfet_01v8_lvt", 1.0, 0.35) == []
    assert any("below 0.35 um" in problem for problem in problems(row(model="pfet_01v8_lvt", l=0.34)))


@pytest.mark.parametrize("w", [0.42, 0.7, 1.0, 4.0, 101.0])
@pytest.mark.parametrize("l", [0.5, 0.6, 0.908])
def test_nvt_bin_edges_are_taken(w, l):
    assert problems(row(model="nfet_03v3_nvt", w=w, l=l)) == []


def test_nvt_limits_match_the_kit_bins():
    text = MODELS.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_03v3_nvt ")
    block = text[start:text.index(".ends", start)]
    bins = set()
    for model in re.split(r"\n\.model ", block)[1:]:
        numbers = {key: float(value) * 1e6 for key, value in re.findall(r"\b([lw]m(?:in|ax)) = ([0-9.Ee+-]+)", model)}
        bins.add((round(numbers["lmin"], 3), round(numbers["lmax"], 3), round(numbers["wmin"], 3), round(numbers["wmax"], 3)))
    lengths = sorted({(low, high) for low, high, _, _ in bins})
    widths = sorted({(low, high) for _, _, low, high in bins})

    # the bins tile one rectangle
    assert len(bins) == 8 and bins == {length + width for length in lengths for width in widths}
    assert all(first[1] == second[0] for first, second in zip(lengths, lengths[1:]))
    assert all(first[1] == second[0] for first, second in zip(widths, widths[1:]))
    assert devices.MODEL_RANGES["nfet_03v3_nvt"] == {"w": (widths[0][0], widths[-1][1]), "l": (lengths[0][0], lengths[-1][1])}


def test_duplicate_device_is_refused():
    with pytest.raises(TableError, match="cell_a M1: appears twice"):
        table.tcl_text([BASE, row(units=2)])
    assert problems(row(device="M2")) == []


def test_every_broken_limit_is_named():
    with pytest.raises(TableError) as error:
        table.csv_text([row(w=0.41), row(device="M2", l=20.01)])
    assert str(error.value).splitlines() == [
        "cell_a M1: nfet_01v8_lvt w=0.41 um is below 0.42 um, which has no model",
        "cell_a M2: nfet_01v8_lvt l=20.01 um is above 20 um, which has no model; stack devices instead",
    ]


def test_empty_table_is_refused():
    with pytest.raises(TableError, match="no rows"):
        table.csv_text([])


def test_generator_refuses_the_same_sizes():
    with pytest.raises(devices.DeviceError, match="above 0.908 um"):
        devices.normalise("nfet_03v3_nvt", w=1, l=0.909)


# reader

def sample_csv() -> str:
    return table.csv_text(samples.rows())


def test_round_trip_is_identical(tmp_path):
    path = tmp_path / "device_table.csv"
    path.write_text(sample_csv())
    assert table.read(path) == samples.rows()
    assert table.csv_text(table.read(path)) == path.read_text()


def test_committed_table_reads_back():
    path = REPO / "design" / "device_table.csv"
    assert table.csv_text(table.read(path)) == path.read_text()


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        table.read(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [("", "no header line"), ("# only a comment\n", "no header line"), ("cell,device,model,w,l,units,stack,supply,role\n", "no rows")])
def test_empty_input_fails(text, message):
    with pytest.raises(TableError, match=message):
        table.parse(text)


def test_missing_column_fails():
    lines = [",".join(line.split(",")[:-1]) for line in sample_csv().splitlines()[1:]]
    with pytest.raises(TableError, match="missing column role"):
        table.parse("\n".join(lines))


def test_extra_column_fails():
    lines = sample_csv().splitlines()[1:]
    lines = [lines[0] + ",note"] + [line + ",x" for line in lines[1:]]
    with pytest.raises(TableError, match="extra column 'note'"):
        table.parse("\n".join(lines))


@pytest.mark.parametrize("column, value", [("w", "1.O"), ("l", ""), ("units", "8.0"), ("stack", "one"), ("supply", "1.0V"), ("w", "nan")])
def test_garbled_number_fails(column, value):
    header, first, *rest = sample_csv().splitlines()[1:]
    fields = dict(zip(COLUMNS, first.split(",")))
    fields[column] = value
    text = "\n".join([header, ",".join(fields.values()), *rest])
    with pytest.raises(TableError, match=f"line 2 {column}: "):
        table.parse(text)


def test_short_line_fails():
    header, first, *rest = sample_csv().splitlines()[1:]
    with pytest.raises(TableError, match="line 2: 8 fields where the header has 9"):
        table.parse("\n".join([header, first.rsplit(",", 1)[0], *rest]))


def test_duplicate_row_fails_the_reader():
    lines = sample_csv().splitlines()
    duplicate = [line for line in lines if line.startswith("pair_ratio,MB,")]
    with pytest.raises(TableError, match="pair_ratio MB: appears twice"):
        table.parse("\n".join(lines + duplicate))


def test_row_past_a_limit_fails_the_reader():
    text = sample_csv().replace("pair_ratio,MB,nfet_01v8_lvt,1.0,", "pair_ratio,MB,nfet_01v8_lvt,0.41,")
    with pytest.raises(TableError, match="pair_ratio MB: nfet_01v8_lvt w=0.41 um is below 0.42 um"):
        table.parse(text)


# other forms

def test_tcl_holds_every_field():
    lines = table.tcl_text(samples.rows()).splitlines()
    assert lines[0].startswith("# Generated by python3 -m moutra.sizing")
    expected = {f"set ::dev({item.cell},{item.device},{column}) {table._text(getattr(item, column))}" for item in samples.rows() for column in COLUMNS}
    assert set(lines[1:]) == expected and len(lines) == 1 + len(expected)
    assert "set ::dev(pair_ratio,MA,units) 8" in lines and "set ::dev(pair_ratio,MB,model) nfet_01v8_lvt" in lines


def test_command_writes_three_files(tmp_path):
    assert sizing.main([str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["device_table.csv", "device_table.tcl", "sizing.rst"]
    rows, _ = sizing.collect()
    assert table.read(tmp_path / "device_table.csv") == rows
    assert all(row in rows for row in samples.rows())
    rst = (tmp_path / "sizing.rst").read_text()
    assert rst.startswith(".. Generated by python3 -m moutra.sizing")
    assert "Sample cells\n------------" in rst and ".. list-table::" in rst and "     - ratio" in rst


def test_command_writes_nothing_past_a_limit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(samples, "rows", lambda: [row(w=0.41)])
    assert sizing.main([str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
    assert "cell_a M1: nfet_01v8_lvt w=0.41 um" in capsys.readouterr().err


# pairs drawn from the table

def test_pair_sizes_come_from_the_table():
    assert pair_sizes(samples.rows(), "pair_ratio") == {"device": "nfet_01v8_lvt", "w": 1.0, "l": 4.0, "units_a": 8, "units_b": 1, "style": "centroid"}
    assert pair_sizes(samples.rows(), "pair_interdigitated")["style"] == "interdigitated"


@pytest.mark.parametrize("changes, message", [({"l": 5.0}, "must share model, w, l and stack"), ({"stack": 2}, "must share")])
def test_pair_of_unequal_units_is_refused(changes, message):
    rows = [item if (item.cell, item.device) != ("pair_ratio", "MB") else replace(item, **changes) for item in samples.rows()]
    with pytest.raises(TableError, match=message):
        pair_sizes(rows, "pair_ratio")


def test_stacked_pair_is_refused():
    rows = [replace(item, stack=2) if item.cell == "pair_ratio" else item for item in samples.rows()]
    with pytest.raises(TableError, match="unstacked units, not a stack of 2"):
        pair_sizes(rows, "pair_ratio")


def test_pair_missing_from_the_table_is_refused():
    with pytest.raises(TableError, match="pair_ratio MB: not in the device table"):
        pair_sizes([item for item in samples.rows() if item.device != "MB"], "pair_ratio")


# committed copies

def run_check_generated(committed: Path, built: Path):
    command = ["make", "-s", "--no-print-directory", "check-generated", "SIZING=", f"GENERATED={committed}:{built}"]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)


def test_check_generated(tmp_path):
    committed, built = tmp_path / "committed.csv", tmp_path / "built.csv"
    built.write_text(sample_csv())
    committed.write_text(sample_csv())
    assert run_check_generated(committed, built).returncode == 0

    committed.write_text(sample_csv().replace(",8,", ",7,"))
    stale = run_check_generated(committed, built)
    assert stale.returncode != 0
    assert "+pair_ratio,MA,nfet_01v8_lvt,1.0,4.0,8," in stale.stdout and "make update-generated" in stale.stdout

    committed.unlink()
    assert run_check_generated(committed, built).returncode != 0
