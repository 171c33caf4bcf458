#!/usr/bin/env python3
"""Ring bench probe: benches/ring_frequency.sp on the schematic netlists at each corner, as one table.

Probe only. Each corner runs the deck in its own ngspice process and folder,
pinned with taskset, at 1.0 V and 27 C as signoff runs it. Run from the
project root:

    python3 benches/probes/ring_bench_probe.py [--cores 2,3] [--out build/ring_bench_probe] [corner ...]
"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from queue import Queue
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ring_frequency.sp"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = 1.0
TEMP_C = 27
TABLE_TEMPS = ("_m40", "", "_p85")
RINGS = ("tco_trim2", "tco_trim4", "dco_cm_in", "dco_cm_out")
TIMEOUT_S = 3600


def deck(corner: str) -> str:
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith(".lib "):
            lines += [line.rsplit(" ", 1)[0] + f" {corner}", f".param vdd={VDD:g}", f".temp {TEMP_C}"]
        elif line.startswith(".include ../"):
            lines.append(".include " + str(ROOT / line.split()[1][3:]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(corner: str, folder: Path, core: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_frequency.sp").write_text(deck(corner))
    start = time.monotonic()
    result = subprocess.run(["taskset", "-c", core, "ngspice", "-b", "ring_frequency.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    wall = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "ring_frequency.log").write_text(log)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    missed = [line for line in log.splitlines() if "not taken" in line]
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    return {"corner": corner, "wall_s": wall, "figures": figures, "missed": missed, "errors": errors, "code": result.returncode}


def cell(figures: dict, name: str, index: int = 0) -> str:
    values = figures.get(name, [])
    return f"{values[index]:.4g}" if len(values) > index else "-"


def table(results: list) -> str:
    head = "| corner | T (C) | f_t TRIM 2 (kHz) | f_t TRIM 4 (kHz) | f_H (kHz) | f_L (kHz) | q | TCO TRIM 2 (nA) | TCO TRIM 4 (nA) | DCO Cm in (nA) | DCO Cm out (nA) |"
    lines = [head, "|" + "---|" * head.count(" | ") + "---|"]
    for found in results:
        figures = found["figures"]
        for suffix in TABLE_TEMPS:
            label = {"_m40": "-40", "": f"{TEMP_C}", "_p85": "85"}[suffix]
            lines.append("| " + " | ".join([
                found["corner"], label,
                cell(figures, f"ft_trim2_khz{suffix}"), cell(figures, f"ft_trim4_khz{suffix}"),
                cell(figures, f"fh_khz{suffix}"), cell(figures, f"fl_khz{suffix}"), cell(figures, f"q{suffix}"),
                cell(figures, f"tco_idd_na{suffix}", 0), cell(figures, f"tco_idd_na{suffix}", 1),
                cell(figures, f"dco_idd_na{suffix}", 0), cell(figures, f"dco_idd_na{suffix}", 1),
            ]) + " |")
    return "\n".join(lines)


def openings(results: list) -> str:
    temps = ["", *[f"_m{abs(t)}" if t < 0 else f"_p{t}" for t in range(-40, 86, 5)]]
    lines = []
    for found in results:
        for ring in RINGS:
            cycles = [cell(found["figures"], f"{ring}_open_cycle{suffix}") for suffix in temps]
            lines.append(f"{found['corner']} {ring}: {TEMP_C} C {cycles[0]}; -40..85 C {' '.join(cycles[1:])}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="run the ring frequency bench at each corner")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--cores", default="2,3", help="cores to pin to, one ngspice on each")
    parser.add_argument("--out", default=str(ROOT / "build" / "ring_bench_probe"))
    args = parser.parse_args(argv)
    cores = args.cores.split(",")
    out = Path(args.out)
    free = Queue()
    for core in cores:
        free.put(core)

    # one ngspice a core: each job holds its core until it ends
    def job(corner):
        core = free.get()
        try:
            return run(corner, out / corner, core)
        finally:
            free.put(core)

    with ThreadPoolExecutor(max_workers=len(cores)) as pool:
        results = list(pool.map(job, args.corners))
    print(table(results))
    print()
    print(openings(results))
    print()
    for found in results:
        print(f"{found['corner']}: {found['wall_s']:.0f} s, exit {found['code']}, {len(found['missed'])} not taken, {len(found['errors'])} errors")
        for line in found["missed"] + found["errors"]:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
