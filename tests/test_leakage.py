"""Worst-state off currents per cell, and the phase detector rows they sum."""

import math
from dataclasses import replace

import pytest

from moutra.sizing import bias, leakage, level_shifter, models, phase_detector, table
from moutra.sizing.__main__ import collect
from moutra.sizing.leakage import LeakageError, OffState
from moutra.sizing.table import Row

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def ioff(model, w, l, name="ioff_1v0_a"):
    return getattr(models.params(model, w, l, leakage.CORNER, leakage.TEMP_C), name)


def row(cell, device, model=PFET, w=0.42, l=2.0, role="logic", units=1, stack=1, supply=1.0):
    return Row(cell, device, model, w, l, units, stack, supply, role)


def inverter(cell="cell", number="1", p_units=1, n_units=1):
    return [row(cell, f"MP{number}", PFET, 0.42, 2.0, units=p_units), row(cell, f"MN{number}", NFET, 0.42, 1.0, units=n_units)]


# device parameters

def test_fixture_geometry_is_taken_as_is():
    p, source = leakage.device_params(NFET, 1.0, 0.5)
    assert source == "1/0.5" and p.ioff_1v0_a == ioff(NFET, 1.0, 0.5)


def test_other_width_is_scaled_from_the_nearest():
    p, source = leakage.device_params(NFET, 0.84, 0.5)
    assert source == "scaled from 1/0.5"
    assert p.ioff_1v8_a == pytest.approx(0.84 * ioff(NFET, 1.0, 0.5, "ioff_1v8_a"))
    assert p.is_a == pytest.approx(0.84 * models.params(NFET, 1.0, 0.5, "ff", 85.0).is_a)


@pytest.mark.parametrize("model, w, l, message", [
    (NFET, 0.42, 0.7, "L = 0.7"), ("nokit_fet", 0.42, 1.0, "no device parameters"), (NFET, 0.0, 1.0, "positive"),
    (NFET, math.nan, 1.0, "positive"),
])
def test_device_params_refuse_bad_input(model, w, l, message):
    with pytest.raises(LeakageError, match=message):
        leakage.device_params(model, w, l)


def test_off_current_at_the_tabulated_drains():
    p = models.params(PFET, 0.42, 4.0, "ff", 85.0)
    assert leakage.off_current(p, 1.0) == (p.ioff_1v0_a, False)
    assert leakage.off_current(p, 1.2) == (pytest.approx(p.ioff_1v2_a), False)
    assert leakage.off_current(p, 1.8) == (pytest.approx(p.ioff_1v8_a), False)
    between, bound = leakage.off_current(p, 1.5)
    assert p.ioff_1v2_a < between < p.ioff_1v8_a and not bound


def test_off_current_below_1v0_is_a_bound():
    p = models.params(PFET, 0.42, 4.0, "ff", 85.0)
    assert leakage.off_current(p, 0.8) == (p.ioff_1v0_a, True)


@pytest.mark.parametrize("drain_v", [1.81, 0.0, -1.0, math.nan])
def test_off_current_refuses_a_drain_outside_the_table(drain_v):
    with pytest.raises(LeakageError):
        leakage.off_current(models.params(PFET, 0.42, 4.0, "ff", 85.0), drain_v)


# rule

@pytest.mark.parametrize("role, kind", [
    ("mirror", leakage.QUIET), ("limiter", leakage.QUIET), ("capacitor", leakage.QUIET), ("startup", leakage.ALWAYS),
    ("logic", leakage.EITHER), ("ring_switch", leakage.EITHER), ("pullup", leakage.EITHER), ("switch", leakage.OPEN),
])
def test_role_rule(role, kind):
    assert leakage.role_rule(row("cell", "MX", role=role)).kind == kind


def test_every_table_role_has_a_rule():
    for role in table.ROLES:
        leakage.role_rule(row("cell", "MX", role=role))


def test_unknown_role_fails():
    with pytest.raises(LeakageError, match="no off-state rule"):
        leakage.role_rule(row("cell", "MX", role="nokit"))


@pytest.mark.parametrize("first, second, same", [
    ("MP3", "MN3", True), ("MSP1", "MSN1", True), ("MDP0A", "MDN0A", True), ("MP1", "MN2", False),
    ("MP1", "MP1B", False), ("MPC1", "MNC1", True),
])
def test_pair_names(first, second, same):
    assert (leakage.pair_name(first) == leakage.pair_name(second)) is same


# one cell

def test_pair_counts_its_worse_half():
    found = leakage.cell_leak(inverter(), "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 2.0))
    assert [device.counted for device in found.devices] == [True, False]
    assert found.bound


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_worse_half_in_both_orders(reverse):
    # 100 nfet units leak more than one pfet
    rows = inverter(n_units=100)
    found = leakage.cell_leak(rows[::-1] if reverse else rows, "cell")
    assert found.total_a == pytest.approx(100 * ioff(NFET, 0.42, 1.0))
    assert {device.row.device for device in found.devices if device.counted} == {"MN1"}


def test_pairs_add():
    found = leakage.cell_leak(inverter(number="1") + inverter(number="2", n_units=100), "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 2.0) + 100 * ioff(NFET, 0.42, 1.0))


def test_lone_half_counts_alone():
    found = leakage.cell_leak([row("cell", "MP7")], "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 2.0))


def test_switch_counts_both_halves():
    found = leakage.cell_leak([row("cell", "MTP1", role="switch"), row("cell", "MTN1", NFET, 0.42, 1.0, role="switch")], "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 2.0) + ioff(NFET, 0.42, 1.0))
    assert found.bound


def test_quiet_roles_leak_nothing():
    rows = [row("cell", "M1", NFET, 2.0, 4.0, role="ratio", units=8), row("cell", "M3", PFET, 4.0, 4.0, role="pair"),
            row("cell", "C1", "cap_mim_m3_1", 2.0, 2.0, role="capacitor")]
    found = leakage.cell_leak(rows, "cell")
    assert found.total_a == 0 and not found.bound


def test_startup_stack_is_one_long_device():
    found = leakage.cell_leak([row("cell", "MU", PFET, 0.42, 10.0, role="startup", stack=2)], "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 20.0))
    assert not found.bound


def test_stack_without_its_length_is_bounded_by_one_device():
    found = leakage.cell_leak([row("cell", "MU", PFET, 0.42, 10.0, role="startup", stack=3)], "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 10.0))
    assert found.bound


def test_supply_sets_the_drain():
    found = leakage.cell_leak([row("cell", "MU", PFET, 0.42, 4.0, role="startup", supply=1.8)], "cell")
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 4.0, "ioff_1v8_a"))


def test_units_multiply():
    found = leakage.cell_leak([row("cell", "MU", PFET, 0.42, 4.0, role="startup", units=3)], "cell")
    assert found.total_a == pytest.approx(3 * ioff(PFET, 0.42, 4.0))


def test_own_rule_is_used():
    def everything_off(found_row):
        return OffState(leakage.ALWAYS)

    found = leakage.cell_leak(inverter(), "cell", rule=everything_off)
    assert found.total_a == pytest.approx(ioff(PFET, 0.42, 2.0) + ioff(NFET, 0.42, 1.0))


@pytest.mark.parametrize("rule", [lambda found_row: "off", lambda found_row: OffState("sometimes")])
def test_garbled_rule_fails(rule):
    with pytest.raises(LeakageError, match="not an off state"):
        leakage.cell_leak(inverter(), "cell", rule=rule)


@pytest.mark.parametrize("rows, cell", [([], "cell"), (inverter(), "other"), (inverter() + ["MP9"], "cell")])
def test_bad_rows_fail(rows, cell):
    with pytest.raises(LeakageError):
        leakage.cell_leak(rows, cell)


def test_geometry_without_parameters_fails():
    with pytest.raises(LeakageError, match="L = 3"):
        leakage.cell_leak([row("cell", "MU", PFET, 0.42, 3.0, role="startup")], "cell")


# budgets and the sensor total

@pytest.mark.parametrize("current, limit, passes", [(25e-9, 25e-9, True), (25.01e-9, 25e-9, False), (30.01e-9, 30e-9, False),
                                                    (30e-9, 30e-9, True)])
def test_held_at_its_limit(current, limit, passes):
    assert leakage.held(current, limit) is passes


@pytest.mark.parametrize("current, limit", [(math.nan, 1e-9), (-1e-12, 1e-9), (1e-9, 0.0)])
def test_held_refuses_bad_input(current, limit):
    with pytest.raises(LeakageError):
        leakage.held(current, limit)


def synthetic(cell, current_a):
    return leakage.CellLeak(cell, (), current_a, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_tightest_in_both_orders(reverse):
    # 4 nA of 5 is a larger share than 15 nA of 20
    leaks = [synthetic("phase_detector", 4e-9), synthetic("tco_ring", 15e-9), synthetic("pair_ratio", 1e-6)]
    assert leakage.tightest(leaks[::-1] if reverse else leaks).cell == "phase_detector"


def test_tightest_needs_a_budget():
    with pytest.raises(LeakageError):
        leakage.tightest([synthetic("pair_ratio", 1e-9)])


def sensor(**currents):
    values = {"ptat_bias": 1e-9, "tco_ring": 1e-9, "dco_ring": 1e-9, "phase_detector": 1e-9}
    values.update(currents)
    return [synthetic(cell, current) for cell, current in values.items()]


def test_sensor_total_sums_the_sensor_cells():
    leaks = sensor() + [synthetic("level_shifter", 5e-9), synthetic("pair_ratio", 5e-9)]
    assert leakage.sensor_total(leaks) == pytest.approx(4e-9)


def test_sensor_total_needs_every_cell():
    with pytest.raises(LeakageError, match="dco_ring"):
        leakage.sensor_total([leak for leak in sensor() if leak.cell != "dco_ring"])


def test_sensor_line_just_past():
    assert not leakage.problems(sensor(dco_ring=19e-9, tco_ring=8.99e-9))
    missed = leakage.problems(sensor(dco_ring=19e-9, tco_ring=9.02e-9))
    assert missed == ["sensor: off current 30.02 nA over the leakage line of 30 nA"]


def test_cell_over_budget_is_listed():
    missed = leakage.problems(sensor(phase_detector=5.01e-9))
    assert missed == ["phase_detector: off current 5.01 nA over its budget of 5 nA"]
    assert not leakage.problems(sensor(phase_detector=5e-9))


def test_sections_from_synthetic_rows():
    text = leakage.sections(inverter("phase_detector") + [row("ptat_bias", "MU", PFET, 0.42, 10.0, role="startup", stack=2)])[0]
    assert "phase_detector\n~~~~~~~~~~~~~~" in text and "ptat_bias\n~~~~~~~~~" in text
    assert "upper bound" in text
    assert "is not formed, because the table lacks the rows of tco_ring and dco_ring." in " ".join(text.split())


def test_sections_list_quiet_cells_once():
    text = leakage.sections(inverter("phase_detector") + [row("pair_ratio", "MA", NFET, 1.0, 4.0, role="ratio")])[0]
    assert "No device of pair_ratio is off by design." in text and "pair_ratio\n~~~" not in text


def test_sections_with_every_sensor_cell():
    rows = [row(cell, "MU", PFET, 0.42, 4.0, role="startup") for cell in leakage.SENSOR_CELLS]
    text = leakage.sections(rows)[0]
    assert "sensor (ptat_bias, tco_ring, dco_ring, phase_detector)" in text and "not formed" not in text


# the sized cells

def test_bias_leak_is_the_two_kick_devices():
    # MUK and MUV are equal devices, counted with the supply across each
    found = leakage.cell_leak(bias.rows(), bias.CELL)
    assert [device.row.device for device in found.devices if device.counted] == ["MUK", "MUV"]
    assert found.total_a == pytest.approx(bias.kick_leak()["leak_a"])


def test_level_shifter_bound_covers_both_states():
    found = leakage.cell_leak(level_shifter.rows(), level_shifter.CELL)
    exact = {line["low_v"]: line for line in level_shifter.static()}[1.0]
    assert found.bound and found.total_a >= exact["current_a"]
    assert leakage.held(found.total_a, leakage.BUDGETS_A[level_shifter.CELL])


def test_phase_detector_within_budget():
    found = leakage.cell_leak(phase_detector.rows(), phase_detector.CELL)
    assert leakage.held(found.total_a, leakage.BUDGETS_A[phase_detector.CELL]), f"{found.total_a * 1e9:.2f} nA"


def test_phase_detector_sum_by_hand():
    # 12 inverters with the pfet the worse half, 4 open transmission gates
    pfet, nfet = ioff(PFET, 0.42, 4.0), ioff(NFET, 0.42, 1.0)
    found = leakage.cell_leak(phase_detector.rows(), phase_detector.CELL)
    assert found.total_a == pytest.approx(12 * pfet + 4 * (pfet + nfet))


def test_phase_detector_at_the_floor_would_miss():
    rows = [replace(found, l=2.0) if found.model == PFET else found for found in phase_detector.rows()]
    table.check(rows)
    assert not leakage.held(leakage.cell_leak(rows, phase_detector.CELL).total_a, leakage.BUDGETS_A[phase_detector.CELL])


def test_phase_detector_rows():
    rows = phase_detector.rows()
    table.check(rows)
    assert all(found.supply == 1.0 for found in rows)
    assert all(found.l >= 2.0 for found in rows if found.model == PFET)
    devices = {found.device for found in rows}
    assert len(devices) == len(rows) == 2 * (len(phase_detector.INVERTERS) + len(phase_detector.GATES))


def test_phase_detector_below_the_floor_fails():
    rows = [replace(found, l=1.99) if found.device == "MP1" else found for found in phase_detector.rows()]
    with pytest.raises(table.TableError, match="below the specification's 2 um"):
        table.check(rows)


def test_collect_takes_the_new_modules():
    modules = ("moutra.sizing.phase_detector", "moutra.sizing.level_shifter", "moutra.sizing.leakage")
    rows, sections = collect(modules=modules)
    assert {found.cell for found in rows} == {phase_detector.CELL, level_shifter.CELL}
    assert [section.split("\n")[0] for section in sections][-3:] == ["Phase detector", "Level shifter", "Leakage"]
