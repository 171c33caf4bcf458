"""Kit devices of one subcircuit in a schematic's SPICE netlist."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from moutra.checks.extract import CheckError

KIT_PREFIX = "sky130_fd_pr__"
TERMINALS = {"mos": ("D", "G", "S", "B"), "cap": ("top", "bottom")}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Part:
    """One kit device of the schematic, with its nets by terminal and its unit count."""

    name: str
    model: str
    nets: dict = field(hash=False)
    w: float
    l: float
    units: int

    @property
    def kind(self) -> str:
        return "cap" if self.model.startswith("cap_") else "mos"


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().strip("'\"").lower())
    if match is None:
        raise CheckError(f"cannot read {text!r} as a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def logical_lines(text: str) -> list:
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+"):
            if not lines:
                raise CheckError("netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def read(path, cell: str) -> list:
    """The kit devices of subcircuit cell, or CheckError when the netlist is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    body, inside = [], False
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            body.append(line)
    else:
        raise CheckError(f"{path}: no subcircuit {cell} closed by .ends")
    return [_part(line, path) for line in body if not line.startswith(".")]


def _part(line: str, path: Path) -> Part:
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    models = [index for index, word in enumerate(positional) if word.startswith(KIT_PREFIX)]
    if not words[0][0] in "xX" or len(models) != 1:
        raise CheckError(f"{path}: {words[0]} is not a kit device: {line}")
    model = positional[models[0]][len(KIT_PREFIX):]
    kind = "cap" if model.startswith("cap_") else "mos"
    nets = positional[1:models[0]]
    if len(nets) != len(TERMINALS[kind]):
        raise CheckError(f"{path}: {words[0]} has {len(nets)} nets, a {model} has {len(TERMINALS[kind])}")
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"{path}: {words[0]} has no {key.upper()}")
    units = number(params.get("m", "1"))
    if units < 1 or units != int(units):
        raise CheckError(f"{path}: {words[0]} has m={params['m']}, not a whole count")
    return Part(words[0], model, dict(zip(TERMINALS[kind], nets)), number(params["w"]), number(params["l"]), int(units))
