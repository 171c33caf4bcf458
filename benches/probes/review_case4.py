#!/usr/bin/env python3
"""Temperature worth of a mu error in the lock runs."""

import numpy as np

KELVIN = 273.15
EXPONENT = 0.6
Q_DESIGN = 0.70
LOCK_TOLERANCE = 0.02
COUNT_CYCLES = 100
LOCK_C = (-30.0, 27.0, 70.0)


def ratio_nominal(temp_c):
    hot_k = 85.0 + KELVIN
    return ((np.asarray(temp_c) + KELVIN) / hot_k) ** EXPONENT / 1.05


def density(ratio, q=Q_DESIGN):
    return (1.0 / ratio - 1.0) / (1.0 / q - 1.0)


def main():
    step_c = 1e-3
    count_step = 1.0 / COUNT_CYCLES

    for temp_c in LOCK_C:
        rise = density(ratio_nominal(temp_c + step_c)) - density(ratio_nominal(temp_c - step_c))
        slope = rise / (2 * step_c)
        tag = f"{'m' if temp_c < 0 else 'p'}{abs(temp_c):.0f}c"
        print(f"mu_{tag} = {density(ratio_nominal(temp_c)):.4f}")
        print(f"dmu_dt_{tag}_per_c = {slope:.5f}")
        print(f"tolerance_worth_{tag}_c = {LOCK_TOLERANCE / abs(slope):.2f}")
        print(f"count_step_worth_{tag}_c = {count_step / abs(slope):.2f}")


if __name__ == "__main__":
    main()
