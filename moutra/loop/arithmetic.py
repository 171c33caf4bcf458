"""Density of ones per DCO cycle and its inverse, the frequency ratio."""

import math

DESIGN_Q = 0.70


class LoopError(ValueError):
    pass


def _frequency(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a positive frequency, not {value!r}")
    return value


def density(f_t: float, f_high: float, f_low: float) -> float:
    """Ones per DCO cycle in lock: (1/f_t - 1/f_H) / (1/f_L - 1/f_H)."""
    f_t, f_high, f_low = (_frequency(name, value) for name, value in (("f_t", f_t), ("f_H", f_high), ("f_L", f_low)))
    if not f_low < f_high:
        raise LoopError(f"f_L {f_low:g} Hz must lie below f_H {f_high:g} Hz")
    if not f_low <= f_t <= f_high:
        raise LoopError(f"f_t {f_t:g} Hz is outside the lock range {f_low:g} to {f_high:g} Hz")
    return (1 / f_t - 1 / f_high) / (1 / f_low - 1 / f_high)


def ratio(mu: float, q: float = DESIGN_Q) -> float:
    """f_t/f_H from the density of ones and q = f_L/f_H."""
    mu, q = float(mu), float(q)
    if not 0 <= mu <= 1:
        raise LoopError(f"a density of ones lies in 0 to 1, not {mu!r}")
    if not 0 < q < 1:
        raise LoopError(f"q = f_L/f_H lies between 0 and 1, not {q!r}")
    return q / (q + mu * (1 - q))
