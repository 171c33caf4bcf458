import dataclasses

import pytest

from moutra import build, characterise, sweep
from moutra.sizing import samples, table


def _replace(rows, cell, device, **changes):
    return [dataclasses.replace(row, **changes) if (row.cell, row.device) == (cell, device) else row for row in rows]


def test_sample_sizes_follow_the_table():
    rows = samples.rows()
    assert build.mirror_sizes(rows, "mirror_ratio") == {"device": "nfet_01v8_lvt", "w": 2.0, "l": 4.0, "units": (1, 4), "cascode": True}
    assert build.stage_sizes(rows, "starved_stage")["switch_p"] == (0.42, 4.0)
    assert build.stage_sizes(rows, "starved_stage")["limit_swing"] is True
    assert build.bank_sizes(rows, "mim_bank") == {
        "bits": 4, "unit": (2.0, 2.0), "switch_n": (0.42, 1.0), "gate_n": (0.42, 1.0), "gate_p": (0.42, 2.0),
    }


@pytest.mark.parametrize("bit, units", [(3, 7), (3, 9), (0, 2)])
def test_bank_counts_must_be_binary(bit, units):
    rows = _replace(samples.rows(), "mim_bank", f"C{bit}", units=units)
    with pytest.raises(table.TableError, match=f"C{bit}: {units} units"):
        build.bank_sizes(rows, "mim_bank")


@pytest.mark.parametrize("device", ["MOUT", "MCREF"])
def test_mirror_units_must_match(device):
    rows = _replace(samples.rows(), "mirror_ratio", device, w=2.05)
    with pytest.raises(table.TableError, match="share model, w, l and stack"):
        build.mirror_sizes(rows, "mirror_ratio")


def test_stage_draws_single_devices():
    rows = _replace(samples.rows(), "starved_stage", "MNS", units=2)
    with pytest.raises(table.TableError, match="MNS"):
        build.stage_sizes(rows, "starved_stage")


def test_unknown_cell_is_refused(tmp_path):
    table_path = tmp_path / "table.csv"
    table_path.write_text(table.csv_text(samples.rows()))
    with pytest.raises(table.TableError, match="nokit_cell"):
        build.build(tmp_path / "gds", tmp_path / "netlist", ["nokit_cell"], table_path)


# the sweep's summary

CELLS = {"mim_array_s1": ("mim_array", {}), "mim_array_s2": ("mim_array", {})}


def _report(status_1="pass", status_2="pass"):
    def items():
        return [{"name": "mim_array_s1", "status": status_1, "text": "a"}, {"name": "mim_array_s2", "status": status_2, "text": "b"}]

    return {"checks": {"drc": {"items": items()}, "lvs": {"items": items()}}}


@pytest.mark.parametrize("areas", [(100.0, 250.0), (250.0, 100.0)])
def test_summary_takes_least_and_greatest_area(areas):
    figures = {"mim_array_s1.area_um2": areas[0], "mim_array_s2.area_um2": areas[1]}
    items = characterise.signoff_items(_report(), list(CELLS))
    [row] = characterise.summary(CELLS, {name: [] for name in CELLS}, items, figures)
    assert (row["least"], row["greatest"], row["missing_area"]) == (100.0, 250.0, 0)


@pytest.mark.parametrize("statuses", [("pass", "fail"), ("fail", "pass")])
def test_summary_counts_failures(statuses):
    items = characterise.signoff_items(_report(*statuses), list(CELLS))
    [row] = characterise.summary(CELLS, {"mim_array_s1": [], "mim_array_s2": ["no dummy"]}, items, {})
    assert (row["drc"], row["lvs"], row["layout"]) == (1, 1, 1)
    assert row["least"] is None and row["missing_area"] == 2


def test_cell_left_out_of_the_report_fails():
    report = _report()
    report["checks"]["lvs"]["items"].pop()
    items = characterise.signoff_items(report, list(CELLS))
    assert items["lvs"]["mim_array_s2"] == ("fail", "not in the report")
    assert characterise.failures({name: [] for name in CELLS}, items) == ["mim_array_s2: lvs: not in the report"]


@pytest.mark.parametrize("report", [{}, {"checks": {"drc": {"items": []}}}, {"checks": {"drc": {"items": [{"name": "x"}]}, "lvs": {"items": []}}}])
def test_unreadable_report_fails(report):
    with pytest.raises(characterise.ReportError):
        characterise.signoff_items(report, list(CELLS))


def test_configuration_names_the_sweep():
    text = characterise.configuration(["mim_array_s1"], "build/characterise")
    assert 'name = "primitives-sweep"' in text and 'cells = ["mim_array_s1"]' in text
    assert sweep.CHARACTERISE_SEEDS[:2] == sweep.CI_SEEDS
