#!/usr/bin/env python3
"""Trimmed reading error when the tag inverts with the design q but the chip's q differs."""

import numpy as np

KELVIN = 273.15
EXPONENT = 0.6
Q_DESIGN = 0.70
Q_CHIP = 0.712
TRIM_C = 30.0
CHECK_C = (-30.0, 70.0)


def ratio_nominal(temp_c):
    hot_k = 85.0 + KELVIN
    return ((np.asarray(temp_c) + KELVIN) / hot_k) ** EXPONENT / 1.05


def temp_nominal(ratio):
    hot_k = 85.0 + KELVIN
    return hot_k * (1.05 * ratio) ** (1.0 / EXPONENT) - KELVIN


def density(ratio, q):
    return (1.0 / ratio - 1.0) / (1.0 / q - 1.0)


def inverse(mu, q):
    return q / (q + mu * (1.0 - q))


def reading(temp_c, q_chip, q_tag):
    mu = density(ratio_nominal(temp_c), q_chip)
    mu_trim = density(ratio_nominal(TRIM_C), q_chip)
    gain = inverse(mu_trim, q_tag) / ratio_nominal(TRIM_C)
    return temp_nominal(inverse(mu, q_tag) / gain)


def main():
    # inverse check
    temps = np.arange(-40.0, 86.0, 5.0)
    roundtrip = np.max(np.abs(reading(temps, Q_DESIGN, Q_DESIGN) - temps))
    print(f"roundtrip_error_c = {roundtrip:.2e}")

    # chip q against design q
    for temp_c in CHECK_C:
        error = reading(temp_c, Q_CHIP, Q_DESIGN) - temp_c
        print(f"error_at_{temp_c:+.0f}c_c = {error:+.2f}")

    span = np.arange(-30.0, 70.5, 0.5)
    errors = reading(span, Q_CHIP, Q_DESIGN) - span
    print(f"worst_error_minus30_to_70_c = {errors[np.argmax(np.abs(errors))]:+.2f}")

    # chip q used by the tag
    for temp_c in CHECK_C:
        error = reading(temp_c, Q_CHIP, Q_CHIP) - temp_c
        print(f"error_chip_q_at_{temp_c:+.0f}c_c = {error:+.2f}")

    # capacitor split of the example load
    gate_ff, load_ff = 42.0, 165.0
    cm_ff = load_ff / Q_DESIGN - load_ff
    mim_low = 0.82
    out_low = gate_ff + (load_ff - gate_ff) * mim_low
    q_low = out_low / (out_low + cm_ff * mim_low)
    print(f"cm_for_design_q_ff = {cm_ff:.1f}")
    print(f"q_at_cap_low = {q_low:.4f}")
    for temp_c in CHECK_C:
        error = reading(temp_c, q_low, Q_DESIGN) - temp_c
        print(f"error_cap_low_q_at_{temp_c:+.0f}c_c = {error:+.2f}")


if __name__ == "__main__":
    main()
