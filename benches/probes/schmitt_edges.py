#!/usr/bin/env python3
"""Schmitt edge probe: rise and fall times of the TCO and DCO outputs as the phase detector sees them.

Probe only. Both rings run from ideal gate-line currents of the sizing code's
bias point into one unit of the bias's nfet, and drive the phase detector
netlist (TCO out on D, DCO out on CK, or CK held low or high). The DCO's
BCM is held on a fixed level, so the DCO runs at f_H (Cm out, the default) or
f_L (Cm in), and the loop stays open. Run from the project root:

    python3 benches/probes/schmitt_edges.py [--corner tt] [--temp 27] [--cm out|in] [--ck dco|low|high]

A figure that ngspice could not measure (an output that never crosses the
levels) is reported as missing, and the probe then exits with 1.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from moutra.sizing import bias, rings  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
NETLISTS = ("tco_ring", "dco_ring", "phase_detector")
NFET = "sky130_fd_pr__nfet_01v8_lvt"
SETTLE_S = 200e-6
STOP_S = 500e-6
STEP_S = 20e-9
EDGES = 10
TIMEOUT_S = 900


def deck(corner: str, temp_c: float, it_a: float, is_a: float, trim: int, cm: int, bcm: int, ck: str) -> str:
    width, length = bias.NFET_UNIT
    lines = [
        f"* schmitt_edges: rings and phase detector at {corner}, {temp_c:g} C",
        f".lib {LIB} {corner}",
        *[f".include {ROOT / 'build' / 'netlist' / name}.spice" for name in NETLISTS],
        f".temp {temp_c:g}",
        f"Vdd VDD 0 {rings.VDD:g}",
        "Vss VSS 0 0",
        f"Iit VDD gn {it_a:.6g}",
        f"Xit gn gn VSS VSS {NFET} W={width:g} L={length:g} nf=1",
        f"Iis VDD ns {is_a:.6g}",
        f"Vbcm bcm 0 {rings.VDD * bcm:g}",
        f"Xis ns ns VSS VSS {NFET} W={width:g} L={length:g} nf=1",
    ]
    for bit in range(rings.BITS):
        lines.append(f"Vtrim{bit} trim{bit} 0 {rings.VDD * ((trim >> bit) & 1):g}")
        lines.append(f"Vcm{bit} cm{bit} 0 {rings.VDD * ((cm >> bit) & 1):g}")
    lines += [
        "xtco VDD VSS gn trim0 trim1 trim2 trim3 tco tco_ring",
        "xdco VDD VSS ns bcm cm0 cm1 cm2 cm3 dco dco_ring",
        f"xpd VDD VSS tco {'dco' if ck == 'dco' else 'ck'} pd_bcm bo clk phase_detector",
        f"Vck ck 0 {rings.VDD * (ck == 'high'):g}",
        ".ic v(xtco.n1)=1 v(xtco.n2)=0 v(xdco.n1)=1 v(xdco.n2)=0",
        ".control",
        "set num_threads=1",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
    ]
    # each edge timed from 25 to 75 % of the supply, the part of a Schmitt
    # edge that the flip-flop's thresholds can fall in; the last few percent
    # of a current-limited edge creep towards the rail
    for net in ("tco", "dco"):
        lines += [
            f"meas tran {net}_high max v({net}) from={SETTLE_S:g} to={STOP_S:g}",
            f"meas tran {net}_low min v({net}) from={SETTLE_S:g} to={STOP_S:g}",
            f"print {net}_high {net}_low",
        ]
        for sense in ("rise", "fall"):
            early, late = (0.25, 0.75) if sense == "rise" else (0.75, 0.25)
            lines += [
                f"meas tran {net}_{sense}_mid when v({net})={rings.VDD / 2:g} {sense}=2 td={SETTLE_S:g}",
                f"meas tran {net}_{sense}_early when v({net})={early * rings.VDD:g} {sense}=last from={SETTLE_S:g} to={net}_{sense}_mid",
                f"meas tran {net}_{sense}_late when v({net})={late * rings.VDD:g} {sense}=1 td={net}_{sense}_mid",
                f"let {net}_{sense}_ns = 1e9 * ({net}_{sense}_late - {net}_{sense}_early)",
                f"print {net}_{sense}_ns",
            ]
        lines += [
            f"meas tran {net}_first when v({net})={rings.VDD / 2:g} rise=1 td={SETTLE_S:g}",
            f"meas tran {net}_last when v({net})={rings.VDD / 2:g} rise={EDGES + 1} td={SETTLE_S:g}",
            f"let {net}_khz = 1e-3 * {EDGES} / ({net}_last - {net}_first)",
            f"print {net}_khz",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="edge times of the ring outputs into the phase detector")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--cm", choices=("out", "in"), default="out", help="the DCO's Cm bank, out (f_H) or in (f_L)")
    parser.add_argument("--ck", choices=("dco", "low", "high"), default="dco", help="the flip-flop's CK")
    args = parser.parse_args(argv)
    here = bias.attempt(args.corner, args.temp)
    if isinstance(here, str):
        raise SystemExit(here)
    trim = rings.trim_codes(rings.nominal_trim())[args.corner]
    text = deck(args.corner, args.temp, here.it_a, here.is_a, trim, rings.cm_code(), int(args.cm == "in"), args.ck)
    with tempfile.TemporaryDirectory(prefix="schmitt_edges_") as folder:
        Path(folder, "probe.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    print(f"corner = {args.corner}, temp = {args.temp:g} C, TRIM {trim}, CM {rings.cm_code()}, Cm {args.cm}, CK {args.ck}")
    print(f"it_na = {here.it_a * 1e9:.4g}")
    print(f"is_na = {here.is_a * 1e9:.4g}")
    found = dict(re.findall(r"^(\w+_(?:ns|khz|high|low))\s*=\s*(\S+)$", result.stdout, re.M))
    if result.returncode != 0 or "_high" not in "".join(found):
        raise SystemExit(f"ngspice failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    names = [f"{net}_{name}" for net in ("tco", "dco") for name in ("high", "low", "rise_ns", "fall_ns", "khz")]
    for name in names:
        print(f"{name} = {float(found[name]):.4g}" if name in found else f"{name}: missing")
    if len(found) != len(names):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
