import math

import pytest

from moutra.loop.arithmetic import DESIGN_Q, LoopError, density, ratio


def test_design_point():
    assert ratio(0.5, 0.70) == pytest.approx(0.8235, abs=5e-5)
    assert density(0.8235 * 100e3, 100e3, 70e3) == pytest.approx(0.5, abs=2e-4)


def test_hand_count():
    # 100 DCO cycles: 40 at f_L (10 us) and 60 at f_H (5 us) take 700 us, so f_t is 100/700 us
    f_high, f_low = 200e3, 100e3
    f_t = 100 / (40 * 10e-6 + 60 * 5e-6)
    assert density(f_t, f_high, f_low) == pytest.approx(0.40)
    assert ratio(0.40, f_low / f_high) == pytest.approx(f_t / f_high)


@pytest.mark.parametrize("mu", [0.0, 0.13, 0.5, 0.87, 1.0])
@pytest.mark.parametrize("q", [0.55, DESIGN_Q, 0.9])
def test_round_trip(mu, q):
    f_high = 50e3
    assert density(ratio(mu, q) * f_high, f_high, q * f_high) == pytest.approx(mu, abs=1e-12)


def test_ends_of_the_range():
    assert density(30e3, 40e3, 30e3) == pytest.approx(1.0)
    assert density(40e3, 40e3, 30e3) == pytest.approx(0.0)
    assert ratio(1.0, 0.7) == pytest.approx(0.7)
    assert ratio(0.0, 0.7) == pytest.approx(1.0)


@pytest.mark.parametrize("f_t", [29.99e3, 40.01e3])
def test_outside_lock_range_fails(f_t):
    with pytest.raises(LoopError, match="outside the lock range"):
        density(f_t, 40e3, 30e3)


@pytest.mark.parametrize("f_high, f_low", [(30e3, 40e3), (40e3, 40e3)])
def test_swapped_or_equal_states_fail(f_high, f_low):
    with pytest.raises(LoopError, match="must lie below"):
        density(35e3, f_high, f_low)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "fast"])
def test_garbled_frequency_fails(value):
    with pytest.raises((LoopError, ValueError)):
        density(value, 40e3, 30e3)


@pytest.mark.parametrize("mu, q", [(-0.001, 0.7), (1.001, 0.7), (0.5, 0.0), (0.5, 1.0), (math.nan, 0.7)])
def test_out_of_range_inputs_fail(mu, q):
    with pytest.raises(LoopError):
        ratio(mu, q)
