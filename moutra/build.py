"""Draw every sample cell into a folder of GDS files."""

import argparse
import sys
from pathlib import Path

from moutra.primitives.matched_pair import matched_pair
from moutra.samples import SAMPLES


def build(folder: Path, cells: list | None = None) -> list:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, row in sorted(SAMPLES.items()):
        if cells and name not in cells:
            continue
        sizes = {key: value for key, value in row.items() if key in ("device", "w", "l", "units_a", "units_b", "style")}
        layout = matched_pair(name, **sizes)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="draw the sample cells")
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for path in build(args.folder, args.cells):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
