"""Kit devices from Magic's generators, cached as GDS by their parameters."""

import hashlib
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from moutra.geometry import DBU, LAYERS

DEVICES = {
    "nfet_01v8_lvt": "mos",
    "pfet_01v8_lvt": "mos",
    "nfet_03v3_nvt": "mos",
    "cap_mim_m3_1": "cap",
}

MOS_DEFAULTS = {"nf": 1, "guard": 0, "topc": 1, "botc": 0}
CACHE = Path(os.environ.get("MOUTRA_DEVICE_CACHE", "build/devices"))
MAGIC_TIMEOUT = 300


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A generated device: its GDS, its cell name and its terminal boxes in um."""

    name: str
    params: tuple
    gds: Path
    cell: str
    terminals: dict

    def param(self, key: str):
        return dict(self.params)[key]


def normalise(name: str, **params) -> tuple:
    if name not in DEVICES:
        raise DeviceError(f"unknown device {name}; known devices are {', '.join(sorted(DEVICES))}")
    if DEVICES[name] == "mos":
        params = {**MOS_DEFAULTS, **params}
    for key in ("w", "l"):
        if key not in params:
            raise DeviceError(f"{name} needs {key}")
    _check_limits(name, params)
    return tuple(sorted((key, _plain(value)) for key, value in params.items()))


def _plain(value):
    if isinstance(value, float) and value.is_integer():
        return int(value)
    return value


# sizes that have a model in the kit's combined library, per transistor in um
MODEL_RANGES = {
    "nfet_01v8_lvt": {"w": (0.42, None), "l": (0.15, 20.0)},
    "pfet_01v8_lvt": {"w": (0.42, None), "l": (0.35, 20.0)},
    "nfet_03v3_nvt": {"w": (0.42, 101.0), "l": (0.5, 0.908)},
    "cap_mim_m3_1": {"w": (2.0, None), "l": (2.0, None)},
}
LIMIT_TOLERANCE = 1e-9


def size_problems(name: str, w: float, l: float) -> list:
    """What keeps a size from having a model, or an empty list."""
    if name not in DEVICES:
        return [f"unknown device {name}; known devices are {', '.join(sorted(DEVICES))}"]
    width, length = float(w), float(l)
    if not (width > 0 and length > 0) or math.isinf(width) or math.isinf(length):
        return [f"{name} needs a positive w and l, not w={width} l={length}"]

    problems = []
    for key, value in (("w", width), ("l", length)):
        low, high = MODEL_RANGES[name][key]
        if value < low - LIMIT_TOLERANCE:
            problems.append(f"{name} {key}={value:.10g} um is below {low:g} um, which has no model")
        if high is not None and value > high + LIMIT_TOLERANCE:
            advice = "; stack devices instead" if key == "l" and DEVICES[name] == "mos" else ""
            problems.append(f"{name} {key}={value:.10g} um is above {high:g} um, which has no model{advice}")
    return problems


def _check_limits(name: str, params: dict) -> None:
    problems = size_problems(name, params["w"], params["l"])
    if problems:
        raise DeviceError("; ".join(problems))


def cache_key(name: str, params: tuple) -> str:
    text = name + ";" + ";".join(f"{key}={value}" for key, value in params)
    return f"{name}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def gencell_line(name: str, params: tuple) -> str:
    arguments = " ".join(f"{key} {value}" for key, value in params)
    return f"magic::gencell sky130::sky130_fd_pr__{name} x1 {arguments}"


def magic_script(jobs: list) -> str:
    """Tcl that generates each device in a scratch cell and writes the device cell alone."""
    lines = []
    for index, (name, params, gds) in enumerate(jobs):
        lines += [
            f"load scratch_{index}",
            "box 0 0 0 0",
            gencell_line(name, params),
            "load [cellname list self]",
            f"gds write {gds}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(requests: list, cache: Path | None = None) -> list:
    """Return a Device for each (name, params) request, running Magic once for those not cached."""
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    keyed = []
    for name, params in requests:
        params = normalise(name, **dict(params))
        keyed.append((name, params, cache_key(name, params)))

    missing = {key: (name, params) for name, params, key in keyed if not (cache / f"{key}.gds").exists()}
    if missing:
        _run_magic(missing, cache)

    return [_load(name, params, cache / f"{key}.gds", key) for name, params, key in keyed]


def device(name: str, cache: Path | None = None, **params) -> Device:
    return generate([(name, params)], cache)[0]


def _run_magic(missing: dict, cache: Path) -> None:
    if shutil.which("magic") is None:
        raise DeviceError("magic is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.exists():
        raise DeviceError(f"the kit's magicrc is missing: {rcfile}")

    run = cache / "run" / hashlib.sha1(" ".join(sorted(missing)).encode()).hexdigest()[:10]
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    jobs = [(name, params, f"{key}.gds") for key, (name, params) in sorted(missing.items())]
    (run / "devices.tcl").write_text(magic_script(jobs))

    # Magic writes into its working folder, so each batch gets its own
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
            cwd=run, capture_output=True, text=True, timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as error:
        raise DeviceError(f"Magic did not finish in {MAGIC_TIMEOUT} s in {run}") from error
    (run / "magic.log").write_text(result.stdout + result.stderr)

    for key, (name, params) in missing.items():
        written = run / f"{key}.gds"
        if not written.exists() or written.stat().st_size == 0:
            raise DeviceError(f"Magic wrote no GDS for {name} {dict(params)}; see {run / 'magic.log'}")
        shutil.move(str(written), cache / f"{key}.gds")


def _load(name: str, params: tuple, gds: Path, key: str) -> Device:
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeviceError(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    finder = _mos_terminals if DEVICES[name] == "mos" else _cap_terminals
    return Device(name, params, gds, top.name, finder(layout, top))


def _shapes(layout: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _boxes(region: db.Region) -> list:
    return sorted((polygon.bbox().to_dtype(DBU) for polygon in region.each()), key=lambda item: (item.left, item.bottom))


def _mos_terminals(layout: db.Layout, cell: db.Cell) -> dict:
    """Source and drain are the metal columns over diffusion, alternating from the left; the gate is the rest."""
    diff = _shapes(layout, cell, "diff")
    poly = _shapes(layout, cell, "poly")
    metal = _shapes(layout, cell, "met1")
    if diff.is_empty() or poly.is_empty() or metal.is_empty():
        raise DeviceError(f"{cell.name} has no diffusion, poly or met1")
    columns = _boxes(metal.interacting(diff - poly))
    gates = _boxes(metal.not_interacting(diff - poly))
    if len(columns) < 2 or not gates:
        raise DeviceError(f"{cell.name}: found {len(columns)} source/drain columns and {len(gates)} gate strips")
    channel = _boxes(diff & poly)
    return {
        "S": columns[0::2],
        "D": columns[1::2],
        "G": gates,
        "diff": _boxes(diff),
        "channel": channel,
        "bbox": cell.dbbox(),
    }


def _cap_terminals(layout: db.Layout, cell: db.Cell) -> dict:
    capm = _shapes(layout, cell, "capm")
    met4 = _shapes(layout, cell, "met4")
    met3 = _shapes(layout, cell, "met3")
    if capm.is_empty() or met4.is_empty() or met3.is_empty():
        raise DeviceError(f"{cell.name} has no capm, met3 or met4")
    return {
        "top": _boxes(met4.interacting(capm)),
        "bottom": _boxes(met4.not_interacting(capm)) or _boxes(met3),
        "plate": _boxes(met3),
        "bbox": cell.dbbox(),
    }


def instantiate(target: db.Layout, dev: Device, name: str | None = None) -> db.Cell:
    """Copy a device cell into a layout once, under a readable name, and return it."""
    name = name or dev_cell_name(dev)
    existing = target.cell(name)
    if existing is not None:
        return existing
    source = db.Layout()
    source.read(str(dev.gds))
    copy = target.create_cell(name)
    copy.copy_tree(source.cell(dev.cell))
    return copy


def dev_cell_name(dev: Device) -> str:
    parts = [dev.name]
    for key, value in dev.params:
        if key in ("w", "l", "nf"):
            parts.append(f"{key}{str(value).replace('.', 'p')}")
    defaults = MOS_DEFAULTS if DEVICES[dev.name] == "mos" else {}
    if any(key not in ("w", "l", "nf") and defaults.get(key) != value for key, value in dev.params):
        parts.append(cache_key(dev.name, dev.params).rsplit("_", 1)[1])
    return "_".join(parts)
