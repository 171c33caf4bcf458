import math

import pytest

from moutra.sizing import rings, table
from moutra.sizing.__main__ import collect, rst_text

MODULES = ("moutra.sizing.samples", "moutra.sizing.bias", "moutra.sizing.study", "moutra.sizing.rings")


# limits

@pytest.mark.parametrize("margin, held", [(0.05, True), (0.0499, False), (math.nan, False), (-0.2, False)])
def test_lock_margin_limit(margin, held):
    assert rings.lock_held(margin) is held


@pytest.mark.parametrize("step, held", [(0.5, True), (0.5001, False), (math.nan, False), (math.inf, False)])
def test_resolution_limit(step, held):
    assert rings.resolution_held(step) is held


@pytest.mark.parametrize("code, held", [(0, False), (1, True), (14, True), (15, False)])
def test_trim_code_needs_one_to_spare(code, held):
    assert rings.spared(code) is held


# picking

@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_least_and_greatest_in_both_orders(first, second):
    values = {"a": first, "b": second}
    assert rings.least(values)[1] == 0.1
    assert rings.greatest(values)[1] == 0.2
    assert rings.least(values)[0] == ("b" if first > second else "a")


@pytest.mark.parametrize("values", [{}, {"a": 0.1, "b": math.nan}, {"a": "0.1"}, {"a": None}])
def test_picking_from_bad_values_fails(values):
    with pytest.raises(rings.RingError):
        rings.least(values)
    with pytest.raises(rings.RingError):
        rings.greatest(values)


def points(f_t: list, temps=None) -> tuple:
    temps = temps or [float(index * 5) for index in range(len(f_t))]
    return tuple(rings.Point("tt", temp, 1e-9, 2e-9, f, 100e3, 70e3) for temp, f in zip(temps, f_t))


@pytest.mark.parametrize("f_t", [[90e3, 80e3], [80e3, 90e3]])
def test_margins_take_the_least_in_both_orders(f_t):
    room = rings.margins(points(f_t))
    assert room["high"][1] == pytest.approx(100 / 90 - 1)
    assert room["low"][1] == pytest.approx(80 / 70 - 1)
    assert room["high"][0] == (0.0 if f_t[0] == 90e3 else 5.0)


def test_worst_resolution_is_the_coarsest_step():
    found = rings.resolutions(points([80e3, 85e3, 88e3, 89e3]))
    assert max(found.values()) == found[15.0] > found[0.0]


def test_resolution_sweep_must_rise_in_temperature():
    with pytest.raises(rings.RingError):
        rings.resolutions(points([80e3, 85e3], temps=[5.0, 0.0]))
    with pytest.raises(rings.RingError):
        rings.resolutions(points([80e3]))


# arithmetic

def test_density_at_the_design_point():
    # q = 0.70 and mu = 0.5 give r = 0.70 / 0.85
    assert rings.density(0.70 / 0.85, 1.0, 0.70) == pytest.approx(0.5)
    assert rings.density(1.0, 1.0, 0.70) == 0.0
    assert rings.density(0.70, 1.0, 0.70) == pytest.approx(1.0)


@pytest.mark.parametrize("f_t, f_h, f_l", [(0.8, 0.7, 1.0), (0.8, 1.0, 1.0), (0.0, 1.0, 0.7), (math.nan, 1.0, 0.7), (0.8, 1.0, -0.7)])
def test_density_refuses_bad_frequencies(f_t, f_h, f_l):
    with pytest.raises(rings.RingError):
        rings.density(f_t, f_h, f_l)


def test_step_by_hand():
    # 100 kHz for 10 ms is 1000 cycles; 0.004 per C gives 4 counts per C
    assert rings.step(100e3, 0.004) == pytest.approx(0.25)
    assert rings.step(100e3, -0.004) == pytest.approx(0.25)
    assert rings.step(100e3, 0.0) == math.inf


@pytest.mark.parametrize("frequency, slope", [(0.0, 0.004), (-1e5, 0.004), (math.nan, 0.004), (1e5, math.nan)])
def test_step_refuses_bad_input(frequency, slope):
    with pytest.raises(rings.RingError):
        rings.step(frequency, slope)


def test_frequency_by_hand():
    # 9 nA into a mean stage of 40 fF with k = 2 at 1 V
    assert rings.frequency(9e-9, 120e-15, constant=2.0) == pytest.approx(9e-9 / (2.0 * 40e-15))


@pytest.mark.parametrize("current, capacitance", [(0.0, 1e-13), (1e-8, 0.0), (math.nan, 1e-13), (1e-8, math.inf), ("1e-8", 1e-13)])
def test_frequency_refuses_bad_input(current, capacitance):
    with pytest.raises(rings.RingError):
        rings.frequency(current, capacitance)


def test_capacitances_by_hand():
    # toxe 4.23 nm for the pfet: 3.9 x 8.854 aF/um / 4.23 nm is 8.16 fF/um2
    assert rings.gate_capacitance("pfet_01v8_lvt", 0.42, 4.0) == pytest.approx(8.163e-15 * 1.68, rel=1e-3)
    assert rings.unit_capacitance() == pytest.approx(2e-15 * 2.15 ** 2)
    assert rings.unit_capacitance("low") == pytest.approx(7.52e-15, rel=1e-3)
    assert rings.unit_capacitance("high") == pytest.approx(11.24e-15, rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: rings.gate_capacitance("nokit_pfet", 0.42, 4.0),
    lambda: rings.gate_capacitance("pfet_01v8_lvt", 0.0, 4.0),
    lambda: rings.unit_capacitance("typical"),
    lambda: rings.ring_capacitance(16),
    lambda: rings.ring_capacitance(-1),
    lambda: rings.ring_capacitance(2.0),
    lambda: rings.point("tt", 27.0, 2, 6),
    lambda: rings.point("nokit", 30.0, 2, 6),
])
def test_bad_inputs_fail(call):
    with pytest.raises((rings.RingError, ValueError)):
        call()


def test_bank_units_add_to_the_third_node():
    assert rings.ring_capacitance(6) - rings.ring_capacitance(0) == pytest.approx(6 * rings.unit_capacitance())


# the design

def test_cm_code_gives_the_q_nearest_the_design_q():
    high = rings.ring_capacitance(0)
    chosen = abs(high / rings.ring_capacitance(rings.cm_code()) - rings.DESIGN_Q)
    for code in (rings.cm_code() - 1, rings.cm_code() + 1):
        assert abs(high / rings.ring_capacitance(code) - rings.DESIGN_Q) >= chosen


def test_q_carries_the_gate_part():
    spread = rings.q_spread()
    assert 0 < spread["nominal"]["gate_share"] < 1
    assert spread["low"]["q"] > spread["nominal"]["q"] > spread["high"]["q"]


RANGE_MISS = ("the rings still use the design q of 0.70, which spans a ratio of 1.43, while I_t/I_s of the two "
              "converters spans about 1.55 from -40 to 85 C, so f_t leaves the lock range at both ends at every corner")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=RANGE_MISS)
def test_every_corner_locks_over_the_range():
    for corner, found in rings.design()["sweeps"].items():
        room = rings.margins(found)
        assert rings.lock_held(room["high"][1]) and rings.lock_held(room["low"][1]), corner


def test_trim_range_covers_the_corners():
    assert rings.coverage()["covered"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=RANGE_MISS)
def test_resolution_meets_the_specification_everywhere():
    for corner, (temp_c, step_c) in rings.worst_resolution().items():
        assert rings.resolution_held(step_c), f"{corner} {temp_c} C: {step_c:.3f} C/LSB"


@pytest.mark.xfail(strict=True, reason="one CM code moves f_L by 5.14% at the sized C_H of 124 fF; stage loads of 4, 2 "
                                       "and 1 units bring it to 4.89% but leave f_H only 4.9% and 4.8% above f_t at "
                                       "ss and ff, 85 C")
def test_one_cm_code_moves_f_l_less_than_the_lock_margin():
    assert rings.cm_step() < rings.LOCK_MARGIN


def test_relation_q_matches_the_probe():
    low, high = sorted(rings.PROBE_BANK_HZ)
    measured = rings.PROBE_BANK_HZ[high] / rings.PROBE_BANK_HZ[low]
    assert abs(measured - rings.ring_capacitance(low) / rings.ring_capacitance(high)) <= rings.Q_TOLERANCE


@pytest.mark.xfail(strict=True, reason="the TCO drew 20.09 nA at tt, 27 C in the calibration probe; 5 starve units "
                                       "take the coarsest resolution step to 0.501 C/LSB at ss, -20 C by the relation")
def test_tco_supply_within_budget():
    assert rings.PROBE_SUPPLY_A <= rings.BUDGETS_A[rings.TCO]


def test_leak_ratios_at_both_temperatures():
    found = {row["temp_c"]: row for row in rings.leak_ratios()}
    assert set(found) == set(rings.LEAK_TEMPS)
    assert found[85]["pfet_tco"] > found[70]["pfet_tco"] > found[70]["nfet_tco"] > 0
    assert found[85]["pfet_tco"] == pytest.approx(found[85]["pfet_a"] / found[85]["tco_a"])
    assert found[85]["tco_a"] == pytest.approx(rings.TCO_UNITS * rings.currents("ff")[85.0][0])
    assert found[85]["dco_a"] == pytest.approx(rings.DCO_UNITS * rings.currents("ff")[85.0][1])


# device table and notes

def test_rows_pass_the_table_limits():
    found = rings.rows()
    table.check(found)
    assert {row.cell for row in found} == set(rings.CELLS)
    for cell in rings.CELLS:
        switches = [row for row in found if row.cell == cell and row.role == "ring_switch" and row.model == "pfet_01v8_lvt"]
        assert len(switches) == 3 and all(row.l >= table.PFET_MIN_L_RING_SWITCH for row in switches)


def test_bank_units_are_binary():
    found = rings.rows()
    for cell in rings.CELLS:
        units = [table.find(found, cell, f"C{bit}").units for bit in range(rings.BITS)]
        assert units == [1, 2, 4, 8]


def test_computed_devices_have_fixture_geometries():
    from moutra.sizing import models
    for model, size in (("pfet_01v8_lvt", rings.SWITCH_P), ("nfet_01v8_lvt", rings.SWITCH_N)):
        models.params(model, *size, "ff", 85)


def test_collect_and_notes():
    rows, sections = collect(modules=MODULES)
    text = rst_text(rows, sections)
    for heading in ("Rings", "Lock range", "Cm and TRIM", "Resolution", "Leakage"):
        assert f"\n{heading}\n" in text
    assert "tco_ring" in text and "dco_ring" in text
