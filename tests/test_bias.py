import math
import os
import re
import subprocess

import pytest

from moutra.sizing import bias, models
from moutra.sizing.table import check

NOMINAL = bias.size()


# limits

@pytest.mark.parametrize("ratio, held", [(0.5, True), (0.5001, False), (math.nan, False), (math.inf, False)])
def test_triode_limit(ratio, held):
    assert bias.triode_held(ratio) is held


@pytest.mark.parametrize("margin, held", [(0.0, True), (-0.001, False), (math.nan, False)])
def test_headroom_limit(margin, held):
    assert bias.headroom_held(margin) is held


@pytest.mark.parametrize("leak, held", [(1e-10, True), (1.001e-10, False), (math.nan, False)])
def test_startup_leak_limit(leak, held):
    assert bias.leak_held(leak, 1e-10) is held


# worst over corners

@pytest.mark.parametrize("first, second", [(0.20, 0.10), (0.10, 0.20)])
def test_worst_takes_least_slope_and_largest_errors(first, second):
    per_corner = {
        "tt": {"slope_pct_per_c": first, "shape_c": first, "supply_pct": first},
        "ss": {"slope_pct_per_c": second, "shape_c": second, "supply_pct": second},
    }
    figures = bias.worst(per_corner)
    assert figures["slope_pct_per_c"] == 0.10
    assert figures["shape_c"] == figures["supply_pct"] == 0.20


def test_worst_of_a_missing_figure_is_not_a_number():
    per_corner = {"tt": {"slope_pct_per_c": 0.2, "shape_c": math.nan, "supply_pct": 0.1}}
    assert math.isnan(bias.worst(per_corner)["shape_c"])
    assert math.isnan(bias.worst({})["slope_pct_per_c"])


# the intended root

def test_solution_is_the_stable_root_above_weak_inversion():
    found = bias.roots(NOMINAL, "tt", 27.0)
    point = bias.solve(NOMINAL, "tt", 27.0)
    assert point.loop_gain < 1
    assert point.levels["M6"] > bias.WEAK
    assert any(math.isclose(current, point.bias_a, rel_tol=1e-9) for current, _ in found)


@pytest.mark.parametrize("order", [1, -1])
def test_intended_root_is_picked_in_either_order(order):
    point = bias.solve(NOMINAL, "tt", 27.0)
    weak = (1e-12, 0.5)
    unstable = (point.bias_a * 3, 1.5)
    found = [weak, (point.bias_a, point.loop_gain), unstable][::order]
    bias_a, gain, _ = bias._intended(found, NOMINAL, "tt", 27.0, 1.0, 0.0)
    assert (bias_a, gain) == (point.bias_a, point.loop_gain)


def test_no_or_two_intended_roots_fail():
    point = bias.solve(NOMINAL, "tt", 27.0)
    with pytest.raises(bias.SizingError, match="0 stable solutions"):
        bias._intended([], NOMINAL, "tt", 27.0, 1.0, 0.0)
    twice = [(point.bias_a, point.loop_gain), (point.bias_a * 1.01, point.loop_gain)]
    with pytest.raises(bias.SizingError, match="2 stable solutions"):
        bias._intended(twice, NOMINAL, "tt", 27.0, 1.0, 0.0)


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError, match="nokit"):
        bias.solve(NOMINAL, "nokit", 27.0)


def test_missing_device_parameters_fail(monkeypatch, tmp_path):
    (tmp_path / "empty.csv").write_text("")
    monkeypatch.setattr(models, "default_table", lambda: models.load(tmp_path / "missing.csv"))
    with pytest.raises(models.ModelError):
        bias.device(bias.PFET, bias.PFET_UNIT, "tt", 27.0)


# against hand calculation

def test_drop_is_eta_vt_ln_k_where_the_pair_is_weak():
    point = bias.solve(NOMINAL, "tt", 27.0)
    eta = models.params(bias.PFET, *bias.PFET_UNIT, "tt", 27.0).eta
    hand = eta * models.thermal_voltage(27.0) * math.log(bias.RATIO)
    assert point.levels["M3"] < bias.WEAK
    assert point.vptat_v == pytest.approx(hand, rel=0.15)


def test_is_is_the_share_plus_the_r7_current():
    point = bias.solve(NOMINAL, "tt", 27.0)
    assert point.is_a == pytest.approx(bias.SHARE * point.bias_a + point.r7_a, rel=1e-12)
    assert point.r7_a > 0


def test_startup_leak_against_ngspice(tmp_path):
    deck = tmp_path / "leak.sp"
    length = bias.STARTUP_UNIT[1]
    deck.write_text(
        "* two stacked pull-up pfets off at ff and 85 C\n"
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice ff\n"
        "Vdd vdd 0 1.0\n"
        "Vg g 0 1.0\n"
        f"XA mid g vdd vdd sky130_fd_pr__pfet_01v8_lvt W={bias.STARTUP_UNIT[0]} L={length}\n"
        f"XB d g mid vdd sky130_fd_pr__pfet_01v8_lvt W={bias.STARTUP_UNIT[0]} L={length}\n"
        "Vd d 0 0\n"
        ".option gmin=1e-15\n"
        ".control\nset num_threads=1\noption temp = 85\nop\nprint abs(i(Vd))\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"abs\(i\(vd\)\)\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert found, result.stdout + result.stderr
    simulated = float(found.group(1))
    estimate = bias.startup_leak()["leak_a"]
    assert 0.5 < estimate / simulated < 2.0, (estimate, simulated)


# table rows

def test_rows_pass_the_table_limits():
    check(bias.rows())


def test_active_resistor_length_is_set_in_one_place(monkeypatch):
    row = next(row for row in bias.rows() if row.device == "M5")
    assert row.l == bias.M5_LENGTH_UM
    monkeypatch.setattr(bias, "M5_LENGTH_UM", bias.M5_LENGTH_UM / 2)
    bias.size.cache_clear()
    try:
        halved = next(row for row in bias.rows() if row.device == "M5")
        assert halved.l == row.l / 2
    finally:
        monkeypatch.undo()
        bias.size.cache_clear()
        bias.sweep.cache_clear()
