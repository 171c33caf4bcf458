#!/usr/bin/env python3
"""Ring constant probe: the sized TCO at tt and 27 C, its frequency against f = I / (k V C).

Probe only. I_t comes from an ideal source into a diode of the bias's nfet
unit, which stands for the bias gate line, and the bank gates sit on ideal
levels for the nominal TRIM code. Everything else is the TCO's rows of the
device table. Run from the project root:

    python3 benches/probes/ring_calibration.py [--trim CODE]

The printed ring_constant goes into RING_CONSTANT in moutra/sizing/rings.py.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from moutra.sizing import bias, rings, table  # noqa: E402

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
KIT = "sky130_fd_pr__"
TEMP_C = 27.0
SETTLE_CYCLES = 5
COUNT_CYCLES = 10
POINTS_PER_CYCLE = 150
RUN_SPARE = 1.5
TIMEOUT_S = 300


def connections() -> dict:
    """Drain, gate, source and bulk of every ring transistor, plate nodes of every capacitor."""
    found = {"MNR": ("vbp", "gn", "VSS", "VSS"), "MPR": ("vbp", "vbp", "VDD", "VDD"),
             "MPN": ("vbn", "vbp", "VDD", "VDD"), "MND": ("vbn", "vbn", "VSS", "VSS")}
    for stage in (1, 2, 3):
        node, previous = f"n{stage}", f"n{(stage - 2) % 3 + 1}"
        found.update({
            f"MPS{stage}": (f"p{stage}", "vbp", "VDD", "VDD"),
            f"MP{stage}": (node, previous, f"p{stage}", "VDD"),
            f"MN{stage}": (node, previous, f"s{stage}", "VSS"),
            f"MNS{stage}": (f"s{stage}", "vbn", "VSS", "VSS"),
            f"CL{stage}": (node, "VSS"),
        })
    for bit in range(rings.BITS):
        found.update({
            f"C{bit}": ("n3", f"b{bit}"),
            f"MS{bit}": (f"b{bit}", f"en{bit}", "VSS", "VSS"),
            f"MTN{bit}": (f"b{bit}", f"enb{bit}", "n3", "VSS"),
            f"MTP{bit}": (f"b{bit}", f"en{bit}", "n3", "VDD"),
        })
    trigger = f"n{rings.TRIGGER_NODE}"
    found.update({
        "MSPL": ("tp", "vbp", "VDD", "VDD"),
        "MSP1": ("sp", trigger, "tp", "VDD"),
        "MSP2": ("out", trigger, "sp", "VDD"),
        "MSP3": ("VSS", "out", "sp", "VDD"),
        "MSN2": ("out", trigger, "sn", "VSS"),
        "MSN1": ("sn", trigger, "tn", "VSS"),
        "MSN3": ("VDD", "out", "sn", "VSS"),
        "MSNL": ("tn", "vbn", "VSS", "VSS"),
    })
    return found


def instances(rows: dict) -> list:
    lines = []
    for device, nodes in connections().items():
        row = rows[device]
        for unit in range(1, row.units + 1):
            name = f"X{device}" + (f"_{unit}" if row.units > 1 else "")
            size = f"W={row.w:g} L={row.l:g}" + ("" if row.role == "capacitor" else " nf=1")
            lines.append(f"{name} {' '.join(nodes)} {KIT}{row.model} {size}")
    return lines


def deck(trim: int, reference_a: float, expected_hz: float) -> str:
    rows = {row.device: row for row in rings.rows() if row.cell == rings.TCO}
    period = 1 / expected_hz
    stop = RUN_SPARE * (SETTLE_CYCLES + COUNT_CYCLES + 1) * period
    unit = rows["MNR"]
    lines = [
        f"* ring_calibration: {rings.TCO} at tt, {TEMP_C:g} C, TRIM {trim}",
        f".lib {LIB} tt",
        f".temp {TEMP_C:g}",
        f"Vdd VDD 0 {rings.VDD:g}",
        "Vss VSS 0 0",
        f"Iref VDD gn {reference_a:.6g}",
        f"Xref gn gn VSS VSS {KIT}{unit.model} W={unit.w:g} L={unit.l:g} nf=1",
    ]
    for bit in range(rings.BITS):
        selected = (trim >> bit) & 1
        lines += [f"Ven{bit} en{bit} 0 {rings.VDD * selected:g}", f"Venb{bit} enb{bit} 0 {rings.VDD * (1 - selected):g}"]
    lines += instances(rows)
    lines += [
        ".ic v(n1)=1 v(n2)=0",
        ".control",
        "set num_threads=1",
        f"tran {period / POINTS_PER_CYCLE:.4g} {stop:.4g} 0 {period / POINTS_PER_CYCLE:.4g}",
        f"meas tran early when v(n1)={rings.VDD / 2:g} rise={SETTLE_CYCLES}",
        f"meas tran late when v(n1)={rings.VDD / 2:g} rise={SETTLE_CYCLES + COUNT_CYCLES}",
        "meas tran supply avg i(vdd) from=early to=late",
        f"let measured = {COUNT_CYCLES} / (late - early)",
        "print measured",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text: str) -> dict:
    with tempfile.TemporaryDirectory(prefix="ring_calibration_") as folder:
        Path(folder, "probe.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    found = {}
    for name in ("measured", "supply"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match:
            raise RuntimeError(f"ngspice gave no {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        found[name] = float(match.group(1))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="calibrate the ring constant against the sized TCO")
    parser.add_argument("--trim", type=int, default=None, help="TRIM code, the nominal one when not given")
    args = parser.parse_args(argv)
    trim = rings.nominal_trim() if args.trim is None else args.trim
    table.check(rings.rows())

    here = bias.attempt("tt", TEMP_C)
    if isinstance(here, str):
        raise SystemExit(here)
    current = rings.TCO_UNITS * here.it_a
    capacitance = rings.ring_capacitance(trim)
    expected = rings.frequency(current, capacitance)
    found = simulate(deck(trim, here.it_a, expected))

    constant = current / (found["measured"] * rings.VDD * capacitance / 3)
    print(f"trim = {trim}")
    print(f"reference_na = {here.it_a * 1e9:.4g}")
    print(f"starve_na = {current * 1e9:.4g}")
    print(f"ring_capacitance_ff = {capacitance * 1e15:.4g}")
    print(f"frequency_khz = {found['measured'] * 1e-3:.4g}")
    # the reference source draws from VDD too, but its current is the bias's
    print(f"cell_supply_na = {(-found['supply'] - here.it_a) * 1e9:.4g}")
    print(f"ring_constant = {constant:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
