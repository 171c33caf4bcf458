"""Draw every sample cell from the device table into a folder of GDS files."""

import argparse
import sys
from pathlib import Path

from moutra.primitives.matched_pair import matched_pair
from moutra.sizing import table

TABLE = Path("build/sizing/device_table.csv")

# the unit arrangement is a layout choice and stays out of the table
PAIR_STYLES = {
    "pair_interdigitated": "interdigitated",
    "pair_ratio": "centroid",
}


def pair_sizes(rows: list, cell: str) -> dict:
    """The matched_pair arguments of a pair cell, whose devices MA and MB share one unit."""
    first, second = table.find(rows, cell, "MA"), table.find(rows, cell, "MB")
    if (first.model, first.w, first.l, first.stack) != (second.model, second.w, second.l, second.stack):
        raise table.TableError(f"{cell}: MA and MB must share model, w, l and stack to be drawn as a matched pair")
    if first.stack != 1:
        raise table.TableError(f"{cell}: the matched pair draws unstacked units, not a stack of {first.stack}")
    return {
        "device": first.model,
        "w": first.w,
        "l": first.l,
        "units_a": first.units,
        "units_b": second.units,
        "style": PAIR_STYLES[cell],
    }


def build(folder: Path, cells: list | None = None, table_path: Path = TABLE) -> list:
    rows = table.read(table_path)
    unknown = sorted(set(cells or ()) - set(PAIR_STYLES))
    if unknown:
        raise table.TableError(f"no layout builder for {', '.join(unknown)}")

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in sorted(PAIR_STYLES):
        if cells and name not in cells:
            continue
        layout = matched_pair(name, **pair_sizes(rows, name))
        path = folder / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="draw the sample cells")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        paths = build(args.folder, args.cells, args.table)
    except table.TableError as error:
        print(error, file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
