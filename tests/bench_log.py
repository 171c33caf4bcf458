"""Reading the figures that a bench deck prints, and running a deck with ngspice, for the bench tests."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

TIMEOUT_S = 120


class FigureError(ValueError):
    pass


def values(log: str, name: str) -> list:
    """Every value printed as 'name = number', in order."""
    found = []
    for text in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M):
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{name}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name}: {text!r} is not finite")
        found.append(value)
    return found


def figure(log: str, name: str) -> float:
    """The one value printed as 'name = number'."""
    found = values(log, name)
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times")
    return found[0]


def simulate(deck: str, folder: Path) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.stdout + result.stderr
