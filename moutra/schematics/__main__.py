"""Write the schematics that are drawn from the device table."""

import argparse
from pathlib import Path

from moutra.schematics import phase_detector, ptat_bias, rings
from moutra.sizing import table

SCHEMATICS = {
    ptat_bias.CELL: ptat_bias.schematic,
    rings.TCO: rings.tco_schematic,
    rings.DCO: rings.dco_schematic,
    phase_detector.CELL: phase_detector.schematic,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moutra.schematics", description=__doc__)
    parser.add_argument("folder", nargs="?", default="xschem", type=Path, help="where the .sch files go (default xschem)")
    parser.add_argument("--table", default="design/device_table.csv", type=Path, help="device table to read")
    arguments = parser.parse_args(argv)

    rows = table.read(arguments.table)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for cell, draw in SCHEMATICS.items():
        path = arguments.folder / f"{cell}.sch"
        path.write_text(draw(rows))
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
