"""The primitive checks of every matched structure inside a sensor block."""

import argparse
import importlib
import sys
import tempfile
from pathlib import Path

from moutra.checks.__main__ import run
from moutra.checks.extract import CheckError

BLOCKS = {"ptat_bias": "moutra.blocks.ptat_bias"}


def check_block(block: str, gds: Path) -> list:
    """(sub-cell, findings) of each structure; a structure missing from the GDS is a finding."""
    if block not in BLOCKS:
        raise CheckError(f"no structure list for {block}; the blocks are {', '.join(BLOCKS)}")
    module = importlib.import_module(BLOCKS[block])
    results = []
    with tempfile.TemporaryDirectory() as folder:
        for kind, cell, netlist in module.structures(block):
            path = Path(folder) / f"{cell}.spice"
            path.write_text(netlist)
            try:
                # a matched pair is checked on its own pins (DA, DB, G) and leaves the netlist unread
                _, findings = run(kind, gds, cell, netlist=path)
            except CheckError as error:
                findings = [str(error)]
            results.append((cell, findings))
    if not results:
        raise CheckError(f"{block} lists no structures to check")
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moutra.checks.block", description="primitive checks inside a block")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    try:
        results = check_block(args.block, args.gds)
    except CheckError as error:
        print(error)
        print(f"FAIL {args.block}")
        return 1
    status = 0
    for cell, findings in results:
        for finding in findings:
            print(f"{cell}: {finding}")
        print(f"{'FAIL' if findings else 'PASS'} {args.block}/{cell}")
        status |= bool(findings)
    return status


if __name__ == "__main__":
    sys.exit(main())
