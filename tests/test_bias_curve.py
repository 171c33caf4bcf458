import os
import re
import shutil
import struct
import time
from pathlib import Path

import pytest

from moutra import bias_curve, spice
from moutra.bias_curve import BiasCurveError, Point

TEMPS = list(range(-40, 26, 5)) + [27] + list(range(30, 86, 5))


def good_log(it_a=1.6e-9, is_a=3.2e-9, skip=(), plots=None) -> str:
    """A log with every point, in the walk's order, each read from its own op."""
    up, down = bias_curve.walks()
    lines = ["it_ramp = 1.0000000000e-09", "is_ramp = 2.0000000000e-09"]
    for index, temp_c in enumerate(up + down, start=1):
        name = bias_curve.label(temp_c)
        if name in skip:
            continue
        lines += [f"it_{name} = {it_a + temp_c * 1e-12:.10e}", f"is_{name} = {is_a:.10e}",
                  f"point {name} {(plots or {}).get(name, f'op{index}')}"]
    return "\n".join(lines + [spice.END_MARK, ""])


# walk

def test_walks_cover_the_range_in_five_degree_steps():
    up, down = bias_curve.walks()
    assert up == (27, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85)
    assert down[0] == 25 and down[-1] == -40
    assert all(first - second == 5 for first, second in zip(down, down[1:]))
    assert bias_curve.temperatures() == TEMPS


@pytest.mark.parametrize("temp_c, name", [(-40, "m40"), (-5, "m5"), (0, "p0"), (27, "p27"), (85, "p85")])
def test_labels(temp_c, name):
    assert bias_curve.label(temp_c) == name


# deck

def test_deck_follows_the_bench_conventions():
    text = bias_curve.deck("ss", Path("/kit/sky130.lib.spice"))
    assert text.splitlines()[0].startswith("ptat_bias_curve: ")
    assert ".lib /kit/sky130.lib.spice ss" in text
    assert "set num_threads=1" in text and "option method=gear" in text
    assert re.search(r"^Vdd VDD 0 dc 0 pwl\(0 0 \{ramp\} \{vdd\}\)$", text, re.M)
    assert re.search(r"^xdut VDD VSS gn ns ptat_bias$", text, re.M)
    assert not re.search(r"^\.ic\b|\buic\b", text, re.M | re.I)
    assert text.count(f"echo {spice.END_MARK}") == 1


def test_deck_seeds_and_prints_every_point_once():
    text = bias_curve.deck("tt", Path("lib"))
    temps = [int(value) for value in re.findall(r"^option temp=(-?\d+)$", text, re.M)]
    assert temps == list(bias_curve.walks()[0] + bias_curve.walks()[1])
    for temp_c in TEMPS:
        name = bias_curve.label(temp_c)
        assert len(re.findall(rf"^print it_{name}$", text, re.M)) == 1
        assert len(re.findall(rf"^echo point {name} \$curplot$", text, re.M)) == 1
    ops = text.split("\nop\n")
    assert len(ops) == len(TEMPS) + 1
    assert all(chunk.count("alterparam") == 13 for chunk in ops[:-1])
    assert text.count("setplot tran1") == 2


# log

def test_points_and_ratios_are_read():
    points = bias_curve.read_points(good_log(), "tt")
    assert [point.temp_c for point in points] == TEMPS
    cold = points[0]
    assert cold == Point("tt", -40.0, 1.6e-9 - 40e-12, 3.2e-9)
    assert cold.ratio == pytest.approx((1.6e-9 - 40e-12) / 3.2e-9, rel=1e-12)
    assert points[-1].ratio == pytest.approx((1.6e-9 + 85e-12) / 3.2e-9, rel=1e-12)
    assert bias_curve.read_ramp(good_log(), "tt") == (1e-9, 2e-9)


@pytest.mark.parametrize("log, message", [
    (good_log().replace(spice.END_MARK, ""), "stops before"),
    (good_log().replace("it_m15 = ", "it_m15 = x"), "cannot read"),
    (good_log().replace("is_p40 = 3.2000000000e-09", "is_p40 = nan"), "not a finite"),
    (re.sub(r"^it_p85 = .*\n", "", good_log(), flags=re.M), "has no it_p85"),
    (re.sub(r"^point p0 .*\n", "", good_log(), flags=re.M), "no plot name for p0"),
    (good_log() + "point p0 op99\n", "appears twice"),
    (good_log(plots={"p30": "op1"}), "share op1, so an op failed"),
    (good_log(plots={"p27": "tran1"}), "not from an op"),
    (good_log(skip=("m40",)), "has no it_m40"),
    (good_log(is_a=0.0), "no ratio"),
    (good_log(it_a=-1e-9), "no ratio"),
])
def test_bad_log_raises(log, message):
    with pytest.raises(BiasCurveError, match=message):
        bias_curve.read_points(log, "ff")


def test_missing_ramp_raises():
    log = re.sub(r"^is_ramp = .*\n", "", good_log(), flags=re.M)
    with pytest.raises(BiasCurveError, match="has no is_ramp"):
        bias_curve.read_ramp(log, "fs")


# axis

def points_of(*ratios) -> list:
    return [Point("tt", float(index), ratio * 1e-9, 1e-9) for index, ratio in enumerate(ratios)]


@pytest.mark.parametrize("ratios, axis", [
    ((0.0, 1.0), (0.0, 1.0, 0.1)),
    ((0.0, 1.01), (0.0, 1.2, 0.2)),
    ((0.36, 1.05), (0.3, 1.1, 0.1)),
    ((0.4, 0.45), (0.4, 0.45, 0.005)),
    ((0.5, 0.5), (0.5, 0.51, 0.01)),
])
def test_ratio_axis_in_both_orders(ratios, axis):
    for ordered in (ratios, tuple(reversed(ratios))):
        low, high, step = bias_curve.ratio_axis(points_of(*ordered))
        assert (low, high, step) == pytest.approx(axis)
        assert low <= min(ratios) and high >= max(ratios)
        marks = bias_curve.ticks(low, high, step)
        assert marks[0] == low and marks[-1] == high
        assert 2 <= len(marks) <= 11


# outputs

def test_csv_begins_with_the_command(tmp_path):
    path = tmp_path / "ratio.csv"
    bias_curve.write_csv(path, points_of(0.5, 0.25), ["generated by python3 -m moutra.bias_curve a.png b.csv"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by python3 -m moutra.bias_curve a.png b.csv"
    assert lines[1] == "corner,temp_c,it_a,is_a,ratio"
    assert lines[2] == "tt,0,5.000000e-10,1.000000e-09,0.500000"
    assert lines[3] == "tt,1,2.500000e-10,1.000000e-09,0.250000"


def test_plot_is_written(tmp_path):
    points = [Point(corner, temp_c, 1e-9 + temp_c * 1e-12, 2e-9) for corner in bias_curve.CORNERS for temp_c in TEMPS]
    path = tmp_path / "ratio.png"
    low, high, step = bias_curve.write_plot(path, points)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (640, 400)
    assert low <= 0.48 and high >= 0.5425


# extraction

@pytest.fixture
def project(tmp_path):
    (tmp_path / "build/gds").mkdir(parents=True)
    (tmp_path / "build/extracted").mkdir(parents=True)
    return tmp_path


def fake_signoff(folder: Path, body: str) -> str:
    script = folder / "fake_signoff"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(script)


def test_missing_layout_raises(project):
    with pytest.raises(BiasCurveError, match="ptat_bias.gds is missing; make layouts"):
        bias_curve.ensure_extracted(project)


def test_fresh_netlist_is_kept(project, monkeypatch):
    (project / bias_curve.LAYOUT).write_text("layout")
    extracted = project / bias_curve.EXTRACTED
    extracted.write_text("netlist")
    monkeypatch.setenv("SIGNOFF", str(project / "absent"))
    assert bias_curve.ensure_extracted(project) == extracted


def test_stale_netlist_is_extracted_again(project, monkeypatch):
    layout, extracted = project / bias_curve.LAYOUT, project / bias_curve.EXTRACTED
    extracted.write_text("old")
    layout.write_text("layout")
    os.utime(extracted, (time.time() - 10, time.time() - 10))
    monkeypatch.setenv("SIGNOFF", fake_signoff(project, f"echo \"$@\" > {extracted}"))
    bias_curve.ensure_extracted(project)
    assert re.match(r"extract -j 1 --out \S+ signoff/temp_sensor.toml ptat_bias$", extracted.read_text())


def test_failed_extraction_raises(project, monkeypatch):
    (project / bias_curve.LAYOUT).write_text("layout")
    monkeypatch.setenv("SIGNOFF", fake_signoff(project, "echo no such cell; exit 3"))
    with pytest.raises(BiasCurveError, match="exited with 3:\nno such cell"):
        bias_curve.ensure_extracted(project)


def test_extraction_that_writes_nothing_raises(project, monkeypatch):
    layout, extracted = project / bias_curve.LAYOUT, project / bias_curve.EXTRACTED
    extracted.write_text("old")
    layout.write_text("layout")
    os.utime(extracted, (time.time() - 10, time.time() - 10))
    monkeypatch.setenv("SIGNOFF", fake_signoff(project, "exit 0"))
    with pytest.raises(BiasCurveError, match="left no fresh build/extracted/ptat_bias.spice"):
        bias_curve.ensure_extracted(project)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BiasCurveError, match="model library .*nokit.* is missing"):
        bias_curve.library_path()


# deck on a stand-in cell

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"), reason="needs ngspice and the kit")
def test_deck_runs_on_a_stand_in_cell():
    # Fixed gate voltages in place of the loop, so every op converges and the
    # readout alone sets the ratio.
    nets = "\n".join(f"R{net} {net} VSS 1meg" for net in bias_curve.INNER_NETS)
    cell = f".subckt ptat_bias VDD VSS gn ns\nEgn gn VSS VDD VSS 0.30\nEns ns VSS VDD VSS 0.32\n{nets}\n.ends ptat_bias\n"
    points, ramp = bias_curve.simulate("tt", cell, bias_curve.library_path())
    assert [point.temp_c for point in points] == TEMPS
    assert all(0 < point.ratio < 1 for point in points)
    assert ramp[0] > 0 and ramp[1] > ramp[0]
