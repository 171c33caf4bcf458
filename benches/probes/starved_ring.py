#!/usr/bin/env python3
"""Starved ring probe: three starved_inverter stages with and without swing limiting.

Probe only. The starve bias comes from ideal 10 nA sources into diode-connected
devices on their own supply, and the node loads are ideal capacitors. Run from
the project root:

    python3 benches/probes/starved_ring.py [variant ...]
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from moutra.primitives.starved_inverter import schematic  # noqa: E402
from moutra.sizing import samples, table  # noqa: E402

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
VDD = 1.0
STARVE_A = 10e-9
LOAD_F = 5e-15
STOP_S = 400e-6
STEP_S = 50e-9
SETTLE_S = 150e-6
LEAST_SWING_V = 0.05

# stage of each node n1, n2, n3 and any sizes changed from the sample; "paper"
# keeps the last stage plain, as the reference paper's proposed ring (Section 3,
# Figure 5b) leaves its output node untouched
WIDE_LIMITERS = {"limiter_p": (4.0, 2.0), "limiter_n": (4.0, 0.5)}
VARIANTS = {
    "plain": (("plain", "plain", "plain"), {}),
    "paper": (("limited", "limited", "plain"), {}),
    "limited": (("limited", "limited", "limited"), {}),
    "paper_wide_limiters": (("limited", "limited", "plain"), WIDE_LIMITERS),
}
DEVICES = {"starve_p": "MPS", "switch_p": "MP", "switch_n": "MN", "starve_n": "MNS", "limiter_p": "ML", "limiter_n": "MH"}


def sample_sizes() -> dict:
    rows = {key: table.find(samples.rows(), "starved_stage", device) for key, device in DEVICES.items()}
    return {key: (row.w, row.l) for key, row in rows.items()}


def header(title: str, changes: dict) -> list:
    sizes = {**sample_sizes(), **changes}
    starve_p, starve_n = sizes["starve_p"], sizes["starve_n"]
    return [
        f"* starved_ring: {title}, tt, 27 C",
        f".lib {LIB} tt",
        schematic("stage_plain", **sizes),
        schematic("stage_limited", limit_swing=True, **sizes),
        f"Vring vdd 0 {VDD}",
        f"Vbias vb 0 {VDD}",
        "",
        "* bias",
        f"Ibn vb vbn {STARVE_A}",
        f"XBN vbn vbn 0 0 {NFET} W={starve_n[0]} L={starve_n[1]}",
        f"Ibp vbp 0 {STARVE_A}",
        f"XBP vbp vbp vb vb {PFET} W={starve_p[0]} L={starve_p[1]}",
        "",
    ]


def ring_deck(stages: tuple, changes: dict) -> str:
    lines = header(f"three starved stages ({', '.join(stages)})", changes) + ["* ring"]
    for index, stage in enumerate(stages):
        node, previous = f"n{index + 1}", f"n{(index - 1) % 3 + 1}"
        lines.append(f"X{index + 1} vdd 0 {previous} {node} vbp vbn stage_{stage}")
        lines.append(f"C{index + 1} {node} 0 {LOAD_F}")

    # a start away from the balanced point, released after the operating point
    lines += [
        ".ic v(n1)=1 v(n2)=0",
        ".temp 27",
        ".control",
        "set num_threads=1",
        f"tran {STEP_S / 2} {STOP_S} 0 {STEP_S}",
        "wrdata result.txt v(n1) v(n2) v(n3) i(Vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer_deck() -> str:
    lines = header("DC transfer of a plain stage, a limited stage and two limited stages in series", {})
    lines += [
        "Vin in 0 0",
        "Xplain vdd 0 in plain vbp vbn stage_plain",
        "Xlimited vdd 0 in limited vbp vbn stage_limited",
        "Xsecond vdd 0 limited second vbp vbn stage_limited",
        ".temp 27",
        ".control",
        "set num_threads=1",
        "dc Vin 0 1 5m",
        "wrdata result.txt v(plain) v(limited) v(second)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text: str, columns: int) -> np.ndarray:
    with tempfile.TemporaryDirectory(prefix="starved_ring_") as folder:
        Path(folder, "probe.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        output = Path(folder, "result.txt")
        if result.returncode != 0 or not output.exists():
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(output)
    # wrdata writes a sweep column before every vector
    return np.column_stack([data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)])


def transfer_figures(data: np.ndarray) -> dict:
    found = {}
    sweep = data[:, 0]
    for index, name in enumerate(("plain", "limited", "second")):
        output = data[:, index + 1]
        found[f"{name}_out_at_0v_v"] = output[0]
        found[f"{name}_out_at_1v_v"] = output[-1]
        found[f"{name}_peak_gain"] = np.abs(np.gradient(output, sweep)).max()
    return found


def figures(data: np.ndarray) -> dict:
    time = data[:, 0]
    late = time >= SETTLE_S
    found = {}
    for index in range(3):
        voltage = data[late, index + 1]
        found[f"n{index + 1}_low_v"] = voltage.min()
        found[f"n{index + 1}_high_v"] = voltage.max()

    # whole periods of n1 at its own mid level, so the mean current covers whole cycles
    voltage = data[late, 1]
    swing = voltage.max() - voltage.min()
    middle = (voltage.max() + voltage.min()) / 2
    rising = np.where((voltage[:-1] < middle) & (voltage[1:] >= middle))[0]
    current = -data[:, 4]

    # a ring that settles reports the levels where it stopped and its static current
    if swing < LEAST_SWING_V or len(rising) < 3:
        found["oscillates"] = 0
        found["supply_current_na"] = 1e9 * np.mean(current[late])
        return found

    crossings = []
    for index in rising:
        t0, t1, v0, v1 = time[late][index], time[late][index + 1], voltage[index], voltage[index + 1]
        crossings.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    start, stop = crossings[0], crossings[-1]
    period = (stop - start) / (len(crossings) - 1)
    window = (time >= start) & (time <= stop)
    mean_current = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    found["oscillates"] = 1
    found["frequency_khz"] = 1e-3 / period
    found["periods"] = len(crossings) - 1
    found["supply_current_na"] = 1e9 * mean_current
    found["charge_per_cycle_fc"] = 1e15 * mean_current * period
    return found


def report(name: str, found: dict) -> None:
    for key, value in found.items():
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{name}.{key} = {text}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="three-stage starved ring with and without swing limiting")
    parser.add_argument("variants", nargs="*", help=f"any of {', '.join(VARIANTS)}; all when none is given")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.variants) - set(VARIANTS))
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")
    for name in args.variants or list(VARIANTS):
        stages, changes = VARIANTS[name]
        report(name, figures(simulate(ring_deck(stages, changes), 4)))
    report("transfer", transfer_figures(simulate(transfer_deck(), 3)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
