"""Command line for the layout checks."""

import argparse
import sys
import traceback
from pathlib import Path

from moutra.checks import CheckError, check_centroid, check_dummies, check_guard_ring, extract, read_layout

KINDS = ("matched_pair", "guard_ring")


def run(kind: str, path, cell: str | None = None, net_a: str = "DA", net_b: str = "DB", gate: str = "G") -> tuple:
    """The checked cell's name and the findings; CheckError when the GDS cannot be read."""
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
    args = parser.parse_args(argv)

    name = args.cell or args.gds.stem
    try:
        name, findings = run(args.kind, args.gds, args.cell, args.net_a, args.net_b, args.gate)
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
