"""Level-shifter sizing: rows, flip margin, failing width and static current."""

import math
from dataclasses import replace

import pytest

from moutra.sizing import level_shifter, models, table
from moutra.sizing.__main__ import collect
from moutra.sizing.level_shifter import SizingError


def devices(**changes) -> dict:
    found = level_shifter.by_device()
    for name, sizes in changes.items():
        found[name] = replace(found[name], **sizes)
    return found


# rows and floors

def test_rows_pass_the_table():
    table.check(level_shifter.rows())


def test_every_high_side_pfet_is_long():
    pfets = [row for row in level_shifter.rows() if row.model == "pfet_01v8_lvt"]
    assert {row.device for row in pfets if row.supply == 1.8} == {"MP1", "MP2", "MS1", "MS2"}
    assert all(row.l >= 4.0 for row in pfets if row.supply == 1.8)
    low_side = [row for row in pfets if row.supply == 1.0]
    assert [row.device for row in low_side] == ["MPI"] and low_side[0].l >= 2.0


@pytest.mark.parametrize("device, length, passes", [
    ("MP1", 4.0, True), ("MP1", 3.99, False), ("MS2", 3.99, False), ("MPI", 2.0, True), ("MPI", 1.99, False),
])
def test_length_floors(device, length, passes):
    found = [replace(row, l=length) if row.device == device else row for row in level_shifter.rows()]
    if passes:
        table.check(found)
    else:
        with pytest.raises(table.TableError, match="below the specification's"):
            table.check(found)


def test_collect_takes_the_module():
    rows, sections = collect(modules=("moutra.sizing.level_shifter",))
    assert {row.cell for row in rows} == {level_shifter.CELL}
    assert sections[0].startswith("Level shifter\n")


# flip margin

def test_margin_at_the_hard_corner():
    worse = level_shifter.flip()["worse"]
    assert level_shifter.margin_held(worse["margin"]), f"margin {worse['margin']:.2f}"
    assert worse["needed_ratio"] <= worse["ratio"]


def test_arms_are_mirror_images():
    first, second = level_shifter.flip()["arms"]
    assert first["margin"] == pytest.approx(second["margin"])


@pytest.mark.parametrize("margin, passes", [(2.0, True), (1.99, False), (2.01, True)])
def test_margin_limit(margin, passes):
    assert level_shifter.margin_held(margin) is passes


def test_margin_refuses_nan():
    with pytest.raises(SizingError):
        level_shifter.margin_held(math.nan)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_arm_in_both_orders(order):
    arms = [{"arm": "x", "margin": 3.0}, {"arm": "out", "margin": 2.5}]
    assert level_shifter.worse_arm([arms[index] for index in order])["arm"] == "out"


def test_worse_arm_refuses_bad_input():
    with pytest.raises(SizingError):
        level_shifter.worse_arm([])
    with pytest.raises(SizingError):
        level_shifter.worse_arm([{"arm": "x", "margin": math.nan}])


def test_worse_arm_follows_a_weaker_pull_down():
    # MN2 at L = 1 um is weaker than MN1 at 0.5 um, in either arm
    found = level_shifter.arm_margin(devices(MN2={"l": 1.0}), "out")
    assert found["margin"] < level_shifter.arm_margin(devices(), "x")["margin"]
    arms = [level_shifter.arm_margin(devices(MN2={"l": 1.0}), arm) for arm in level_shifter.ARMS]
    assert level_shifter.worse_arm(arms)["arm"] == "out"
    arms = [level_shifter.arm_margin(devices(MN1={"l": 1.0}), arm) for arm in level_shifter.ARMS]
    assert level_shifter.worse_arm(arms)["arm"] == "x"


def test_margin_against_hand_figures():
    # ss, -40 C: MN1 0.42/0.5 at V_GS = 0.8 V and V_DS = 0.9 V, against the two pfets at 0.9 V
    pull_down = models.params("nfet_01v8_lvt", 0.42, 0.5, "ss", -40.0)
    sink = models.drain_current(pull_down, 0.8, 0.0, 0.9)
    arm = level_shifter.arm_margin(devices(), "x")
    assert arm["sink_a"] == pytest.approx(sink)
    # the series pfet with its source at VDDH bounds the stack, and MP1 takes only some 20 mV
    series = models.params("pfet_01v8_lvt", 0.42, 4.0, "ss", -40.0)
    alone = models.drain_current(series, 0.8 - 1.8, 0.0, 0.9 - 1.8)
    assert 0.7 * alone < arm["source_a"] < alone


def test_a_long_pull_down_loses():
    # 0.42/20 is a fixture geometry, and with it the margin falls below one
    arm = level_shifter.arm_margin(devices(MN1={"l": 20.0}), "x")
    assert arm["margin"] < 1 and not level_shifter.margin_held(arm["margin"])


def test_stronger_low_side_helps():
    low = level_shifter.arm_margin(devices(), "x", low_v=0.8)["margin"]
    high = level_shifter.arm_margin(devices(), "x", low_v=1.0)["margin"]
    assert high > low


# failing width

def test_failing_width_is_below_the_floor():
    worse = level_shifter.flip()["worse"]
    assert worse["failing_w"] == pytest.approx(worse["pulldown"].w / worse["margin"])
    assert not level_shifter.above_floor(worse["failing_w"])
    assert "below the model floor" in level_shifter.sections()[0]


def test_width_scaling_against_the_fixture():
    # 0.42/0.5 scaled from 1/0.5 must land near the fixture's own 0.42/0.5
    scaled = replace(devices()["MN1"], w=0.42)
    fixture = level_shifter.pulldown_current(scaled, "ss", -40.0, 0.8, 0.9)
    from_wide = level_shifter.pulldown_current(replace(scaled, w=1.0), "ss", -40.0, 0.8, 0.9) * 0.42
    assert from_wide == pytest.approx(fixture, rel=0.05)


def test_margin_scales_with_a_width_off_the_fixture():
    base = level_shifter.arm_margin(devices(MN1={"w": 1.0}), "x")["margin"]
    # 1.2 um is scaled from the nearest fixture width, 1 um
    scaled = level_shifter.arm_margin(devices(MN1={"w": 1.2}), "x")["margin"]
    assert scaled == pytest.approx(1.2 * base, rel=1e-9)


@pytest.mark.parametrize("width, above", [(0.42, True), (0.4199, False), (1.0, True)])
def test_floor_limit(width, above):
    assert level_shifter.above_floor(width) is above


@pytest.mark.parametrize("width", [0.0, -1.0, math.nan, math.inf])
def test_floor_refuses_bad_width(width):
    with pytest.raises(SizingError):
        level_shifter.above_floor(width)


# static current

def test_static_current_under_the_limit():
    lines = level_shifter.static()
    assert [line["low_v"] for line in lines] == list(level_shifter.LOW_SUPPLIES_V)
    for line in lines:
        assert level_shifter.static_held(line["current_a"]), f"{line['current_a'] * 1e9:.2f} nA at {line['low_v']} V"
        assert line["current_a"] == max(line["totals"].values())


def test_static_current_against_hand_sum():
    # IN high at VDDL 1.2 V: MP1 and MN2 off with 1.8 V across, MPI with 1.2 V
    found = {line["low_v"]: line for line in level_shifter.static()}[1.2]
    hand = (models.params("pfet_01v8_lvt", 0.42, 4.0, "ff", 85.0).ioff_1v8_a
            + models.params("nfet_01v8_lvt", 0.42, 0.5, "ff", 85.0).ioff_1v8_a
            + models.params("pfet_01v8_lvt", 0.42, 2.0, "ff", 85.0).ioff_1v2_a)
    assert found["totals"]["high"] == pytest.approx(hand)
    assert found["worse"] == "high"


def test_low_side_of_0v8_is_bounded_by_1v0():
    lines = {line["low_v"]: line for line in level_shifter.static()}
    assert lines[0.8]["bound"]
    assert lines[0.8]["states"]["high"]["MPI"]["current_a"] == pytest.approx(lines[1.0]["states"]["high"]["MPI"]["current_a"])
    assert lines[1.0]["states"]["high"]["MPI"]["bound"] is False


@pytest.mark.parametrize("current, passes", [(20e-9, True), (20.01e-9, False), (0.0, True)])
def test_static_limit(current, passes):
    assert level_shifter.static_held(current) is passes


@pytest.mark.parametrize("current", [math.nan, -1e-9])
def test_static_refuses_bad_current(current):
    with pytest.raises(SizingError):
        level_shifter.static_held(current)


@pytest.mark.parametrize("totals, worse", [({"high": 2e-9, "low": 1e-9}, "high"), ({"high": 1e-9, "low": 2e-9}, "low"),
                                           ({"low": 1e-9, "high": 2e-9}, "high"), ({"low": 2e-9, "high": 1e-9}, "low")])
def test_worse_state_in_both_orders(totals, worse):
    assert level_shifter.worse_state(totals) == worse


@pytest.mark.parametrize("totals", [{"high": 1e-9}, {"high": 1e-9, "low": math.nan}, {"high": 1e-9, "low": 1e-9, "mid": 0.0}])
def test_worse_state_refuses_bad_input(totals):
    with pytest.raises(SizingError):
        level_shifter.worse_state(totals)


def test_worse_state_follows_a_leakier_device():
    # with 40 units MN1 leaks more with IN low than MPI with IN high
    found = devices(MN1={"units": 40})
    totals = {state: sum(item["current_a"] for item in level_shifter.state_currents(found, state, 1.0).values())
              for state in level_shifter.STATES}
    assert level_shifter.worse_state(totals) == "low"


def test_a_leaky_pull_up_fails_the_limit():
    found = [replace(row, units=100) if row.device == "MP1" else row for row in level_shifter.rows()]
    missed = level_shifter.problems(found)
    assert missed and all("static current" in line for line in missed)


# bad inputs

def test_missing_row_fails():
    found = [row for row in level_shifter.rows() if row.device != "MS2"]
    with pytest.raises(SizingError, match="no row for MS2"):
        level_shifter.flip(found)


def test_geometry_without_parameters_fails():
    with pytest.raises(SizingError, match="L = 0.7"):
        level_shifter.flip([replace(row, l=0.7) if row.device == "MN1" else row for row in level_shifter.rows()])


@pytest.mark.parametrize("state, low_v", [("middle", 1.0), ("high", 0.0), ("high", 2.0), ("low", math.nan)])
def test_state_currents_refuse_bad_input(state, low_v):
    with pytest.raises(SizingError):
        level_shifter.state_currents(devices(), state, low_v)


def test_node_outside_the_rails_fails():
    found = devices()
    with pytest.raises(SizingError):
        level_shifter.pullup_current(found["MP1"], found["MS1"], "ss", -40.0, 0.8, 1.8)


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError):
        level_shifter.arm_margin(devices(), "x", corner="nokit")
