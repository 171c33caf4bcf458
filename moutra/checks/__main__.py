"""Command line for the layout checks."""

import argparse
import importlib
import sys
import traceback
from pathlib import Path

from moutra.checks import CheckError, check_centroid, check_dummies, check_guard_ring, extract, read_layout

# checks of the later primitives, each a check_file(gds, netlist, cell) in its own module
FILE_CHECKS = {
    "current_mirror": "moutra.checks.mirror",
    "starved_inverter": "moutra.checks.stage",
    "mim_array": "moutra.checks.mim",
    "stack": "moutra.checks.stack",
}
KINDS = ("matched_pair", "guard_ring") + tuple(FILE_CHECKS)


def run(kind: str, path, cell: str | None = None, net_a: str = "DA", net_b: str = "DB", gate: str = "G", netlist=None) -> tuple:
    """The checked cell's name and the findings; CheckError when the GDS cannot be read."""
    if kind in FILE_CHECKS:
        if kind != "starved_inverter" and netlist is None:
            raise CheckError(f"the {kind} check needs the cell's netlist (--netlist)")
        return importlib.import_module(FILE_CHECKS[kind]).check_file(path, netlist, cell)
    layout, top = read_layout(path, cell)
    devices, findings = extract(layout, top)
    if kind == "matched_pair":
        if not devices:
            return top.name, findings + [f"no transistors found in {top.name}"]
        findings += check_dummies(devices, {net_a, net_b, gate})
        findings += check_centroid(devices, net_a, net_b)
    findings += check_guard_ring(layout, top, devices)
    return top.name, findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moutra.checks", description="layout checks on a GDS")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check, when the GDS has more than one top cell")
    parser.add_argument("--net-a", default="DA", help="drain net of device A")
    parser.add_argument("--net-b", default="DB", help="drain net of device B")
    parser.add_argument("--gate", default="G", help="shared gate net")
    parser.add_argument("--netlist", type=Path, help="the cell's schematic netlist, whose unit counts the layout must hold")
    args = parser.parse_args(argv)

    name = args.cell or args.gds.stem
    try:
        name, findings = run(args.kind, args.gds, args.cell, args.net_a, args.net_b, args.gate, args.netlist)
    except CheckError as error:
        findings = [str(error)]
    except Exception as error:
        traceback.print_exc()
        findings = [f"check stopped: {error}"]
    for finding in findings:
        print(finding)
    print(f"{'FAIL' if findings else 'PASS'} {name}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
