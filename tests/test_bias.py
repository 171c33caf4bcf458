import math

import numpy as np
import pytest

from moutra.sizing import bias, models
from moutra.sizing.table import check


# limits of the hand analysis, just inside and just past

@pytest.mark.parametrize("ratio, held", [(0.5, True), (0.5001, False), (math.inf, False)])
def test_triode_limit(ratio, held):
    assert bias.triode_held(ratio) is held


@pytest.mark.parametrize("margin, held", [(0.0, True), (-1e-4, False)])
def test_headroom_limit(margin, held):
    assert bias.headroom_held(margin) is held


@pytest.mark.parametrize("margin, held", [(60.0, True), (59.99, False)])
def test_phase_margin_limit(margin, held):
    assert bias.margin_held(margin) is held


@pytest.mark.parametrize("leak, held", [(1e-12, True), (1.0001e-12, False)])
def test_kick_leak_limit(leak, held):
    assert bias.leak_held(leak, 1e-12) is held


# picks of the worst corner

@pytest.mark.parametrize("first, second", [
    ({"slope_pct_per_c": 0.2, "shape_c": 0.5, "supply_pct": 0.1}, {"slope_pct_per_c": 0.3, "shape_c": 0.9, "supply_pct": 0.4}),
    ({"slope_pct_per_c": 0.3, "shape_c": 0.9, "supply_pct": 0.4}, {"slope_pct_per_c": 0.2, "shape_c": 0.5, "supply_pct": 0.1}),
])
def test_worst_takes_least_slope_and_largest_errors(first, second):
    assert bias.worst({"a": first, "b": second}) == {"slope_pct_per_c": 0.2, "shape_c": 0.9, "supply_pct": 0.4}


def test_worst_of_a_missing_figure_is_not_a_number():
    figures = bias.worst({"a": {"slope_pct_per_c": math.nan, "shape_c": 0.1, "supply_pct": 0.1}})
    assert math.isnan(figures["slope_pct_per_c"])
    assert math.isnan(bias.worst({})["shape_c"])


# root searches

def test_increasing_root_is_found():
    assert bias.solve_increasing(lambda x: x ** 3 - 2, 0.0, 2.0) == pytest.approx(2 ** (1 / 3), abs=1e-8)


@pytest.mark.parametrize("low, high", [(2.0, 3.0), (-3.0, -2.0)])
def test_bracket_without_a_sign_change_fails(low, high):
    with pytest.raises(bias.SizingError, match="no root"):
        bias.solve_increasing(lambda x: x, low, high)


def test_log_root_takes_currents():
    assert bias.solve_log(lambda x: x - math.log(3e-9), 1e-12, 1e-6) == pytest.approx(3e-9, rel=1e-8)


# resistor stack

def test_stack_drops_add_up_to_the_forced_drop():
    current = bias.stack_current("tt", 27.0, 1.0, 0.075)
    assert sum(bias.stack_drops("tt", 27.0, 1.0, current)) == pytest.approx(0.075, rel=1e-6)


def test_lower_devices_drop_more():
    drops = bias.stack_drops("ss", -40.0, 1.0, 4e-9)
    assert len(drops) == bias.RESISTOR_STACK
    assert all(lower > upper for upper, lower in zip(drops, drops[1:]))


def test_stack_current_follows_the_supply():
    low, high = (bias.stack_current("tt", 27.0, vdd, 0.075) for vdd in (0.9, 1.2))
    assert 1.5 < high / low < 3.0


def test_a_current_the_stack_cannot_carry_fails():
    with pytest.raises(bias.SizingError, match="cannot carry"):
        bias.stack_drops("tt", 27.0, 1.0, 1e-3)


def test_halved_length_about_doubles_the_current():
    full = bias.stack_current("tt", 27.0, 1.0, 0.075)
    half = bias.stack_current("tt", 27.0, 1.0, 0.075, length_um=bias.FAULT_LENGTH_UM)
    assert 1.6 < half / full < 2.4


# tail bias

@pytest.mark.parametrize("corner", bias.CORNERS)
def test_tail_bias_has_one_stable_current(corner):
    stable = [gain for _, gain in bias.bias_roots(bias.size(), corner, 27.0) if gain < 1]
    assert len(stable) == 1


def test_tail_bias_runs_at_a_constant_inversion_coefficient():
    # the loop current scales with the specific current of its units
    levels = []
    for temp_c in (-40.0, 27.0, 85.0):
        unit = bias.device(bias.NFET, bias.SINK_UNIT, "tt", temp_c, stack=bias.BIAS_STACK)
        levels.append(bias.tail_current(bias.size(), "tt", temp_c) / unit.is_a)
    assert max(levels) / min(levels) < 1.05


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError):
        bias.tail_current(bias.size(), "nokit", 27.0)


# converters

def test_ptat_drop_is_eta_vt_ln_k_where_the_pair_is_weak():
    tail = bias.tail_current(bias.size(), "tt", 27.0)
    pair = models.params(bias.NFET, *bias.PAIR_UNIT, "tt", 27.0)
    drop = bias.ptat_converter("tt", 27.0, 1.0, tail).drop_v
    assert drop == pytest.approx(pair.n * pair.ut * math.log(bias.RATIO), rel=0.08)


def test_reference_drop_is_the_follower_body_shift():
    sizes = bias.size()
    tail = bias.tail_current(sizes, "tt", 27.0)
    converter = bias.reference_converter(sizes, "tt", 27.0, 1.0, tail)
    pair = bias.device(bias.NFET, bias.PAIR_UNIT, "tt", 27.0, stack=sizes.reference_stack)
    follower = models.params(bias.NFET, *bias.REFERENCE_FOLLOWER, "tt", 27.0)
    shift = models.body_shift(follower, bias.gate_source(pair, tail / 2))
    assert converter.drop_v == pytest.approx(shift, abs=1e-3)


def test_reference_drop_lies_nearest_the_ptat_drop_at_the_trim_temperature():
    sizes = bias.size()
    point = bias.solve(sizes, "tt", bias.TRIM_C)
    for stack in bias.REFERENCE_STACKS:
        other = bias.reference_converter(bias.Sizes(stack, sizes.bias_resistor_stack, sizes.bias_gate_stack, sizes.compensation_um),
                                         "tt", bias.TRIM_C, 1.0, point.tail_a).drop_v
        assert abs(math.log(point.vref_v / point.vptat_v)) <= abs(math.log(other / point.vptat_v)) + 1e-12


def test_x_rises_with_temperature_at_tt():
    ratios = [point.ratio for point in bias.sweep("tt")]
    assert all(later > earlier for earlier, later in zip(ratios, ratios[1:]))


def test_gate_line_unit_carries_a_quarter():
    point = bias.solve(bias.size(), *bias.NOMINAL)
    assert point.it_a == pytest.approx(point.it_total_a / bias.GATE_LINE_UNITS)


def test_supply_counts_every_branch():
    point = bias.solve(bias.size(), *bias.NOMINAL)
    assert point.supply_a == pytest.approx(point.it_total_a + point.is_total_a + 8 * point.tail_a)


# process shape

def test_shape_of_tt_against_itself_is_zero():
    typical = np.log([point.ratio for point in bias.sweep("tt")])
    assert np.allclose(bias.shape_errors(typical, typical), 0.0)


@pytest.mark.parametrize("tilt", [1e-4, -1e-4])
def test_shape_of_a_tilted_curve_in_both_senses(tilt):
    temps = np.array(bias.TEMPS, float)
    typical = np.log(temps + 273.15)
    tilted = typical + tilt * (temps - bias.TRIM_C)
    errors = bias.shape_errors(tilted, typical)
    slope = np.gradient(typical, temps)
    assert errors[-1] == pytest.approx(tilt * (temps[-1] - bias.TRIM_C) / slope[-1])
    assert errors[bias.TEMPS.index(bias.TRIM_C)] == 0


def test_scale_alone_is_no_shape():
    typical = np.log(np.array(bias.TEMPS, float) + 273.15)
    assert np.allclose(bias.shape_errors(typical + 0.05, typical), 0.0)


# device table and fault

def test_rows_pass_the_table_limits():
    check(bias.rows())


def test_resistor_length_is_set_in_one_place(monkeypatch):
    monkeypatch.setattr(bias, "RESISTOR_LENGTH_UM", 10.0)
    lengths = {row.l for row in bias.rows() if row.device in ("MRT", "MRS")}
    assert lengths == {10.0}


def test_fault_bound_stays_under_the_supply_limit():
    bound = bias.fault_bound()
    typical, _ = bound["tt, 27 C"]
    worst, _ = bound["worst"]
    assert 60e-9 < typical <= worst < 400e-9
