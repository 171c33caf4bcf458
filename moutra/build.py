"""Draw the sample cells from the device table, and the swept cells, into GDS and netlists."""

import argparse
import importlib
import sys
from pathlib import Path

from moutra import sweep
from moutra.sizing import table

TABLE = Path("build/sizing/device_table.csv")

# module and layout function of each primitive
PRIMITIVES = {
    "matched_pair": ("moutra.primitives.matched_pair", "matched_pair"),
    "guard_ring": ("moutra.primitives.guard_ring", "ring_cell"),
    "current_mirror": ("moutra.primitives.current_mirror", "current_mirror"),
    "starved_inverter": ("moutra.primitives.starved_inverter", "starved_inverter"),
    "mim_array": ("moutra.primitives.mim_array", "mim_array"),
    "stack": ("moutra.primitives.stack", "stack"),
}

# the unit arrangement is a layout choice and stays out of the table
PAIR_STYLES = {
    "pair_interdigitated": "interdigitated",
    "pair_ratio": "centroid",
}


def _same_unit(rows: list, cell: str, devices: tuple) -> table.Row:
    found = [table.find(rows, cell, device) for device in devices]
    first = found[0]
    for row in found[1:]:
        if (row.model, row.w, row.l, row.stack) != (first.model, first.w, first.l, first.stack):
            raise table.TableError(f"{cell}: {', '.join(devices)} must share model, w, l and stack to be drawn from one unit")
    if first.stack != 1:
        raise table.TableError(f"{cell}: the primitive draws unstacked units, not a stack of {first.stack}")
    return first


def pair_sizes(rows: list, cell: str) -> dict:
    """The matched_pair arguments of a pair cell, whose devices MA and MB share one unit."""
    unit = _same_unit(rows, cell, ("MA", "MB"))
    return {
        "device": unit.model,
        "w": unit.w,
        "l": unit.l,
        "units_a": unit.units,
        "units_b": table.find(rows, cell, "MB").units,
        "style": PAIR_STYLES[cell],
    }


def mirror_sizes(rows: list, cell: str) -> dict:
    cascode = any(row.cell == cell and row.device == "MCREF" for row in rows)
    unit = _same_unit(rows, cell, ("MREF", "MOUT", "MCREF", "MCOUT") if cascode else ("MREF", "MOUT"))
    return {
        "device": unit.model,
        "w": unit.w,
        "l": unit.l,
        "units": (unit.units, table.find(rows, cell, "MOUT").units),
        "cascode": cascode,
    }


def stage_sizes(rows: list, cell: str) -> dict:
    def size(device):
        row = table.find(rows, cell, device)
        if row.units != 1 or row.stack != 1:
            raise table.TableError(f"{cell} {device}: a stage draws one device, not {row.units} units of a stack of {row.stack}")
        return (row.w, row.l)

    limiting = any(row.cell == cell and row.device in ("MH", "ML") for row in rows)
    sizes = {"starve_p": size("MPS"), "switch_p": size("MP"), "switch_n": size("MN"), "starve_n": size("MNS"), "limit_swing": limiting}
    if limiting:
        sizes.update(limiter_p=size("ML"), limiter_n=size("MH"))
    return sizes


def bank_sizes(rows: list, cell: str) -> dict:
    bits = sum(1 for row in rows if row.cell == cell and row.device.startswith("C"))
    if bits < 1:
        raise table.TableError(f"{cell}: no capacitor rows C0, C1 and so on")
    unit = _same_unit(rows, cell, tuple(f"C{bit}" for bit in range(bits)))
    for bit in range(bits):
        found = table.find(rows, cell, f"C{bit}").units
        if found != 2**bit:
            raise table.TableError(f"{cell} C{bit}: {found} units, a binary array needs {2**bit}")
    switches = {}
    for key, prefix in (("switch_n", "MS"), ("gate_n", "MTN"), ("gate_p", "MTP")):
        switch = _same_unit(rows, cell, tuple(f"{prefix}{bit}" for bit in range(bits)))
        switches[key] = (switch.w, switch.l)
    return {"bits": bits, "unit": (unit.w, unit.l), **switches}


# sample cells of the table, each with its primitive and its sizes
SAMPLES = {
    "pair_interdigitated": ("matched_pair", pair_sizes),
    "pair_ratio": ("matched_pair", pair_sizes),
    "mirror_ratio": ("current_mirror", mirror_sizes),
    "starved_stage": ("starved_inverter", stage_sizes),
    "mim_bank": ("mim_array", bank_sizes),
}


def primitive(name: str):
    module, function = PRIMITIVES[name]
    module = importlib.import_module(module)
    return getattr(module, function), module.schematic


def plan(rows: list, seeds=sweep.CI_SEEDS) -> dict:
    """Every cell to draw, as (primitive, parameters, whether its netlist is written here)."""
    cells = {name: (kind, sizes(rows, name), False) for name, (kind, sizes) in SAMPLES.items()}
    for name, (kind, parameters) in sweep.cells(seeds).items():
        cells[name] = (kind, parameters, True)
    return cells


def build(folder: Path, netlists: Path, cells: list | None = None, table_path: Path = TABLE, seeds=sweep.CI_SEEDS) -> list:
    everything = plan(table.read(table_path), seeds)
    unknown = sorted(set(cells or ()) - set(everything))
    if unknown:
        raise table.TableError(f"no layout builder for {', '.join(unknown)}")

    folder.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (kind, parameters, own_netlist) in sorted(everything.items()):
        if cells and name not in cells:
            continue
        draw, schematic = primitive(kind)
        path = folder / f"{name}.gds"
        draw(name, **parameters).write(str(path))
        written.append(path)
        if own_netlist:
            netlist = netlists / f"{name}.spice"
            netlist.write_text(f"* {name}: written by python3 -m moutra.build from {kind} {parameters}\n" + schematic(name, **parameters))
            written.append(netlist)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="draw the sample cells and the swept cells")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"), help="folder for the swept cells' netlists")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(sweep.CI_SEEDS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        paths = build(args.folder, args.netlists, args.cells, args.table, tuple(args.seeds))
    except (table.TableError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
