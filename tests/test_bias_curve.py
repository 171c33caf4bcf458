import csv
import re
from pathlib import Path

import pytest

from moutra import bias_curve, spice
from moutra.bias_curve import BiasCurveError, Point

TEMPS = list(range(-40, 26, 5)) + [27] + list(range(30, 86, 5))
LABELLED = ("nb bp vcp bg br bc bpd bpa bpg ks bt ot et fvt fbt tlt bs os es fvs fbs tls").split()


def good_log(it_a=1.6e-9, is_a=3.2e-9, skip=(), plots=None) -> str:
    """A log with every point in the order of the walk, each read from its own op."""
    up, down = bias_curve.walks()
    lines = []
    for index, temp_c in enumerate(up + down, start=1):
        name = bias_curve.label(temp_c)
        if name in skip:
            continue
        lines += [f"it_{name} = {it_a + temp_c * 1e-12:.10e}", f"is_{name} = {is_a:.10e}",
                  f"point {name} {(plots or {}).get(name, f'op{index}')}"]
    return "\n".join(lines + [spice.END_MARK, ""])


def stand_in(folder: Path) -> Path:
    # Ideal sources hold every labelled node, so the deck seeds real nodes and
    # every op converges at once.
    nodes = "\n".join(f"V{node} {node} VSS 0.5" for node in LABELLED)
    path = folder / "stand_in.spice"
    path.write_text(f".subckt ptat_bias VDD VSS gn ns\nEgn gn VSS VDD VSS 0.30\nEns ns VSS VDD VSS 0.32\n{nodes}\n.ends ptat_bias\n")
    return path


# walk

def test_walk_covers_the_range_in_five_degree_steps():
    up, down = bias_curve.walks()
    assert up[0] == 27 and down[0] == 25
    assert up[-1] == 85 and down[-1] == -40
    assert all(second - first == 5 for first, second in zip(up[1:], up[2:]))
    assert all(first - second == 5 for first, second in zip(down, down[1:]))
    assert bias_curve.temperatures() == TEMPS


@pytest.mark.parametrize("temp_c, name", [(-40, "m40"), (-5, "m5"), (0, "p0"), (27, "p27"), (85, "p85")])
def test_labels(temp_c, name):
    assert bias_curve.label(temp_c) == name


# deck

def test_deck_ramps_vdd_from_zero_on_one_thread():
    text = bias_curve.deck("ss", Path("/kit/sky130.lib.spice"))
    assert text.splitlines()[0].startswith("ptat_bias_curve: ")
    assert ".lib /kit/sky130.lib.spice ss" in text
    assert re.search(r"^\.temp 27$", text, re.M)
    assert re.search(r"^Vdd VDD 0 dc 0 pwl\(0 0 0\.001 \{vdd\}\)$", text, re.M)
    assert re.search(r"^\.param vdd=1$", text, re.M)
    assert re.search(r"^\.tran 2e-05 0\.01 0 2e-05$", text, re.M)
    assert re.search(r"^xdut VDD VSS gn ns ptat_bias$", text, re.M)
    assert "set num_threads=1" in text
    assert not re.search(r"^\.ic\b|\buic\b", text, re.M | re.I)
    assert text.count(f"echo {spice.END_MARK}") == 1


def test_deck_seeds_every_labelled_node_before_every_op():
    text = bias_curve.deck("tt", Path("lib"))
    nets = ["gn", "ns"] + [f"xdut.{node}" for node in LABELLED]
    assert sorted(bias_curve.nets()) == sorted(nets)
    for net in nets:
        seed = "s_" + net.split(".")[-1]
        assert re.search(rf"^\.nodeset v\({re.escape(net)}\)=\{{{seed}\}}$", text, re.M)

    temps = [int(value) for value in re.findall(r"^option temp=(-?\d+)$", text, re.M)]
    assert temps == list(bias_curve.walks()[0] + bias_curve.walks()[1])
    chunks = text.split("\nop\n")
    assert len(chunks) == len(TEMPS) + 1
    for chunk in chunks[:-1]:
        before = chunk.split("\nreset\n")[-2]
        assert sorted(re.findall(r"^alterparam (s_\w+) = \$&seed$", before, re.M)) == sorted(
            "s_" + net.split(".")[-1] for net in nets)
    assert text.count("setplot tran1") == 2


# log

def test_every_point_is_read():
    points = bias_curve.read_points(good_log(), "tt")
    assert [point.temp_c for point in points] == TEMPS
    assert points[0] == Point("tt", -40.0, 1.6e-9 - 40e-12, 3.2e-9)
    assert points[-1].ratio == pytest.approx((1.6e-9 + 85e-12) / 3.2e-9, rel=1e-12)


@pytest.mark.parametrize("log, message", [
    (good_log().replace(spice.END_MARK, ""), "stops before"),
    (good_log().replace("it_m15 = ", "it_m15 = x"), "cannot read"),
    (good_log().replace("is_p40 = 3.2000000000e-09", "is_p40 = nan"), "not a finite"),
    (re.sub(r"^it_p85 = .*\n", "", good_log(), flags=re.M), "has no it_p85"),
    (good_log(skip=("m40",)), "has no it_m40"),
    (re.sub(r"^point p0 .*\n", "", good_log(), flags=re.M), "no plot name for p0"),
    (good_log() + "point p0 op99\n", "appears twice"),
    (good_log(plots={"p30": "op1"}), "share op1, so an op failed"),
    (good_log(plots={"p27": "tran1"}), "not from an op"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(BiasCurveError, match=message):
        bias_curve.read_points(log, "ff")


@pytest.mark.parametrize("it_a, is_a", [(0.0999e-9, 3e-9), (3e-9, 0.0999e-9), (-1e-9, 3e-9), (3e-9, 0.0)])
def test_zero_current_state_fails(it_a, is_a):
    log = good_log().replace("is_m20 = 3.2000000000e-09", f"is_m20 = {is_a:.10e}")
    log = re.sub(r"^it_m20 = .*$", f"it_m20 = {it_a:.10e}", log, flags=re.M)
    with pytest.raises(BiasCurveError, match="-20 C: .*zero-current state"):
        bias_curve.read_points(log, "sf")


def test_least_current_passes():
    log = good_log(it_a=0.1e-9 + 40e-12, is_a=0.1e-9)
    assert min(point.it_a for point in bias_curve.read_points(log, "sf")) == pytest.approx(0.1e-9)


# outputs

def points_of(*ratios) -> list:
    return [Point(corner, float(temp_c), ratio * 1e-9, 1e-9) for corner in bias_curve.CORNERS
            for temp_c, ratio in zip((-40, 85), ratios)]


def test_csv_names_its_command(tmp_path):
    path = tmp_path / "ratio.csv"
    bias_curve.write_csv(path, points_of(0.5, 1.25), "generated by python3 -m moutra.bias_curve a.png b.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by python3 -m moutra.bias_curve a.png b.csv"
    assert lines[1] == "corner,temp_c,it_na,is_na,ratio"
    assert lines[2] == "tt,-40,0.5,1,0.500000"
    assert lines[3] == "tt,85,1.25,1,1.250000"
    assert len(lines) == 2 + 2 * len(bias_curve.CORNERS)


def test_plot_is_a_png_with_labelled_axes(tmp_path):
    path = tmp_path / "ratio.png"
    figure = bias_curve.write_plot(path, points_of(0.8, 1.2))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    [axes] = figure.axes
    assert axes.get_xlabel() == "temperature (C)"
    assert axes.get_ylabel() == "I_t / I_s"
    assert axes.get_title()
    assert [text.get_text() for text in axes.get_legend().get_texts()] == list(bias_curve.CORNERS)
    assert any("make bias-plot" in text.get_text() and "python3 -m moutra.bias_curve" in text.get_text()
               for text in figure.texts)


def test_plot_without_points_fails(tmp_path):
    with pytest.raises(BiasCurveError, match="no points"):
        bias_curve.write_plot(tmp_path / "ratio.png", [])


# inputs and tools

def test_missing_netlist_fails(tmp_path, capsys):
    png, table = tmp_path / "ratio.png", tmp_path / "ratio.csv"
    assert bias_curve.main([str(png), str(table), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice is missing" in capsys.readouterr().err
    assert not png.exists() and not table.exists()


def test_default_netlist_names_its_target(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(BiasCurveError, match="build/netlist/ptat_bias.spice is missing; make netlists"):
        bias_curve.read_netlist(bias_curve.NETLIST)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt ptat_bias VDD VSS gn\n.ends\n")
    with pytest.raises(BiasCurveError, match="no .subckt ptat_bias VDD VSS gn ns"):
        bias_curve.read_netlist(path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BiasCurveError, match="ngspice is not on PATH"):
        bias_curve.ngspice_version()
    with pytest.raises(BiasCurveError, match="tt: ngspice is not on PATH"):
        bias_curve.simulate("tt", stand_in(tmp_path).read_text(), Path("lib"))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BiasCurveError, match="model library .*nokit.* is missing"):
        bias_curve.library_path()


# real run

def test_run_on_a_stand_in_cell(tmp_path):
    png, table = tmp_path / "ratio.png", tmp_path / "ratio.csv"
    netlist = stand_in(tmp_path)
    assert bias_curve.main([str(png), str(table), "--netlist", str(netlist), "--corners", "tt"]) == 0

    lines = table.read_text().splitlines()
    assert lines[0].startswith(f"# generated by python3 -m moutra.bias_curve {png} {table} --netlist {netlist} --corners tt")
    rows = list(csv.DictReader(lines[1:]))
    assert [float(row["temp_c"]) for row in rows] == TEMPS
    assert all(0 < float(row["ratio"]) < 1 for row in rows)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
