"""Kit netlists read and compared up to net names, for the schematic tests."""

import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from moutra.sizing import table

ROOT = Path(__file__).resolve().parents[1]
RCFILE = ROOT / "xschem" / "xschemrc"
KIT = "sky130_fd_pr__"
TIMEOUT_S = 120


class NetlistMismatch(AssertionError):
    pass


# netlist reading

def read_cell(text: str, cell: str, ports: tuple) -> list:
    """(name, model, w, l, m, nodes) of every kit instance between .subckt cell and .ends."""
    devices, inside, seen = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            if tuple(words[2:]) != tuple(ports):
                raise NetlistMismatch(f"ports {' '.join(words[2:])}, not {' '.join(ports)}")
            inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        models = [index for index, word in enumerate(words) if word.startswith(KIT)]
        if not words[0].upper().startswith("X") or len(models) != 1:
            raise NetlistMismatch(f"not a kit instance: {line}")
        index = models[0]
        values = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        try:
            sizes = float(values["W"]), float(values["L"]), int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise NetlistMismatch(f"no readable W, L and m: {line}") from None
        devices.append((words[0], words[index][len(KIT):], *sizes, tuple(words[1:index])))
    if not seen:
        raise NetlistMismatch(f"no .subckt {cell}")
    if inside:
        raise NetlistMismatch(f"{cell} has no .ends")
    return devices


# comparison up to net names

def merged(devices: list) -> Counter:
    """Units in parallel, whether written as m or as separate instances, counted as one."""
    found = Counter()
    for _, model, w, l, m, nodes in devices:
        found[(model, w, l, nodes)] += m
    return found


def refine(graphs: list, ports: tuple) -> list:
    """Colour the nets of every graph alike by their neighbourhoods, ports fixed by name."""
    colours = [{net: ("port", net) if net in ports else ("net",) for kind in graph for net in kind[3]} for graph in graphs]
    rounds = max(len(colour) for colour in colours) + 1
    for _ in range(rounds):
        names, updated = {}, []
        for graph, colour in zip(graphs, colours):
            touches = {net: [] for net in colour}
            for (model, w, l, nodes), count in graph.items():
                for position, net in enumerate(nodes):
                    others = tuple(colour[node] for node in nodes)
                    touches[net].append((model, w, l, count, position, others))
            signatures = {net: (colour[net], tuple(sorted(touches[net], key=repr))) for net in colour}
            updated.append({net: names.setdefault(repr(signature), len(names)) for net, signature in signatures.items()})
        if all(len(set(new.values())) == len(set(old.values())) for new, old in zip(updated, colours)):
            return updated
        colours = updated
    return colours


def compare(found: list, expected: list, ports: tuple) -> None:
    """Raise NetlistMismatch naming every device that one netlist has and the other lacks."""
    graphs = [merged(found), merged(expected)]
    colours = refine(graphs, ports)
    forms = [Counter((model, w, l, count, tuple(colour[net] for net in nodes)) for (model, w, l, nodes), count in graph.items())
             for graph, colour in zip(graphs, colours)]

    def described(form, graph, colour):
        names = {}
        for (model, w, l, nodes), count in graph.items():
            names[(model, w, l, count, tuple(colour[net] for net in nodes))] = f"{model} W={w:g} L={l:g} m={count} {' '.join(nodes)}"
        return [names[key] for key in form]

    extra = described(forms[0] - forms[1], graphs[0], colours[0])
    missing = described(forms[1] - forms[0], graphs[1], colours[1])
    if extra or missing:
        raise NetlistMismatch("\n".join([f"only in the schematic: {line}" for line in extra] +
                                        [f"only in the template: {line}" for line in missing]))


def xschem_netlist(schematic: Path, rows, folder: Path) -> str:
    """The schematic netlisted by xschem for LVS with the given rows as its device table."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (folder / "device_table.tcl").write_text(table.tcl_text(rows))
    name = schematic.with_suffix(".spice").name
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", f"source {folder / 'device_table.tcl'}; set lvs_netlist 1; set undo_type memory",
               "-o", str(folder), "-N", name, str(schematic)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / name).read_text()
