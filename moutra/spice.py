"""Batch ngspice runs for the cross-checks, and the reader of their printed figures."""

import math
import re
import subprocess
from pathlib import Path

END_MARK = "crosscheck end"
TIMEOUT_S = 600


class SimulationError(RuntimeError):
    pass


def read_figures(log: str, names) -> dict:
    """Each named figure of an ngspice log, exactly once; a truncated or garbled log raises SimulationError."""
    if not any(line.strip() == END_MARK for line in log.splitlines()):
        raise SimulationError(f"the log stops before '{END_MARK}'")
    names = list(names)
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{name} appears twice in the log")
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name}: cannot read {text!r} as a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {text!r} is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log has no {', '.join(missing)}")
    return found


def run(folder: Path, deck: str, names, files: dict | None = None, label: str = "ngspice", timeout_s: float = TIMEOUT_S) -> dict:
    """Write the deck and its files into folder, run ngspice there in batch, and read the named figures.

    The log is kept as bench.log beside the deck. The deck must set num_threads=1
    and echo END_MARK after its last print.
    """
    folder = Path(folder)
    if "num_threads=1" not in deck:
        raise SimulationError(f"{label}: the deck does not set num_threads=1")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "bench.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{label} ran past {timeout_s:g} s") from None
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{label} exited with {result.returncode}:\n{log[-2000:]}")
    return read_figures(result.stdout, names)


def within(measured: float, expected: float, tolerance: float) -> bool:
    """True when measured lies within tolerance of expected, relative to expected."""
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        return False
    return abs(measured / expected - 1) <= tolerance
