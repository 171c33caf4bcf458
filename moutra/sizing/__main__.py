"""Write the device table and the sizing notes into a folder."""

import argparse
import importlib
import sys
from pathlib import Path

from moutra.sizing import table

# each module gives rows() and sections()
MODULES = (
    "moutra.sizing.samples",
    "moutra.sizing.bias",
    "moutra.sizing.study",
    "moutra.sizing.rings",
    "moutra.sizing.phase_detector",
    "moutra.sizing.level_shifter",
    # last, because its sums read the rows of every module above
    "moutra.sizing.leakage",
)


def collect(modules=MODULES) -> tuple:
    loaded = [importlib.import_module(name) for name in modules]
    rows = [row for module in loaded for row in module.rows()]
    table.check(rows)
    sections = [section for module in loaded for section in module.sections()]
    return rows, sections


def rst_text(rows: list, sections: list) -> str:
    parts = [f".. {table.GENERATED}", "Sizing\n======"]
    parts += [section.strip("\n") for section in sections]
    parts.append(
        "Device table\n------------\n\n"
        "Every schematic device with the sizes that the netlists and the layouts\n"
        "read. W and L are those of one transistor. A unit is ``stack`` transistors\n"
        "in series, and the device is ``units`` units in parallel."
    )
    parts.append(table.rst_table(rows).rstrip("\n"))
    return "\n\n".join(parts) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the device table and the sizing notes")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    # every text is made and checked before any file is written
    try:
        rows, sections = collect()
        texts = {
            "device_table.csv": table.csv_text(rows),
            "device_table.tcl": table.tcl_text(rows),
            "sizing.rst": rst_text(rows, sections),
        }
    except table.TableError as error:
        print(f"sizing failed:\n{error}", file=sys.stderr)
        return 1

    args.folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.folder / name).write_text(text)
        print(args.folder / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
