"""The ptat_bias schematic against its generator and against the cross-check's netlist of the cell."""

import re
import shutil
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from moutra.schematics import ptat_bias
from moutra.sizing import bias, table
from test_bias_crosscheck import TEMPLATE, cell_netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "ptat_bias.sch"
RCFILE = ROOT / "xschem" / "xschemrc"
PORTS = ("VDD", "VSS", "gn", "ns")
KIT = "sky130_fd_pr__"
TIMEOUT_S = 120


class NetlistMismatch(AssertionError):
    pass


# netlist reading

def read_cell(text: str, cell: str = bias.CELL) -> list:
    """(name, model, w, l, m, nodes) of every kit instance between .subckt cell and .ends."""
    devices, inside, seen = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            if tuple(words[2:]) != PORTS:
                raise NetlistMismatch(f"ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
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


def refine(graphs: list) -> list:
    """Colour the nets of every graph alike by their neighbourhoods, ports fixed by name."""
    colours = [{net: ("port", net) if net in PORTS else ("net",) for kind in graph for net in kind[3]} for graph in graphs]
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


def compare(found: list, expected: list) -> None:
    """Raise NetlistMismatch naming every device that one netlist has and the other lacks."""
    graphs = [merged(found), merged(expected)]
    colours = refine(graphs)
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


# fixtures

@pytest.fixture(scope="module")
def rows() -> list:
    return [row for row in bias.rows() if row.cell == bias.CELL]


@pytest.fixture(scope="module")
def template_devices(rows) -> list:
    cell, _ = cell_netlist(TEMPLATE.read_text(), {row.device: row for row in rows})
    return read_cell(cell)


@pytest.fixture(scope="module")
def netlist(rows, tmp_path_factory) -> str:
    """The committed schematic netlisted by xschem with the sizing code's table."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("xschem")
    (folder / "device_table.tcl").write_text(table.tcl_text(rows))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", f"source {folder / 'device_table.tcl'}; set lvs_netlist 1; set undo_type memory",
               "-o", str(folder), "-N", "ptat_bias.spice", str(SCHEMATIC)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "ptat_bias.spice").read_text()


# schematic against its generator and the template

def test_committed_schematic_is_generated(rows):
    assert SCHEMATIC.read_text() == ptat_bias.schematic(rows), \
        "xschem/ptat_bias.sch differs from the generator; refresh it with python3 -m moutra.schematics"


def test_schematic_says_it_is_generated():
    assert re.search(r"^T \{Generated by python3 -m moutra\.schematics ", SCHEMATIC.read_text(), re.M)


def test_netlist_has_every_size(netlist):
    assert not re.search(r"=\?|__\?(\s|$)", netlist), "a model or size has no value"


def test_netlist_matches_template(netlist, template_devices):
    compare(read_cell(netlist), template_devices)


def test_netlist_holds_kit_devices_only(netlist):
    for name, model, *_ in read_cell(netlist):
        assert model in ("nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"), name


def test_stack_is_drawn_as_instances(netlist, rows):
    stack = next(row.stack for row in rows if row.device == "MRT")
    names = [device[0] for device in read_cell(netlist)]
    assert [name for name in names if re.fullmatch(r"XMRT_\d+", name)] == [f"XMRT_{step}" for step in range(1, stack + 1)]


def test_stacked_units_are_separate_chains(netlist, rows):
    row = next(row for row in rows if row.device == "MTT")
    names = [device[0] for device in read_cell(netlist) if device[0].startswith("XMTT_")]
    assert sorted(names) == sorted(f"XMTT_{unit}_{step}" for unit in range(1, row.units + 1) for step in range(1, row.stack + 1))


def test_resistor_wells_sit_on_their_own_sources(netlist):
    stack = [(name, nodes) for name, _, _, _, _, nodes in read_cell(netlist) if re.fullmatch(r"XMR[TS]_\d+", name)]
    assert stack
    for name, (drain, gate, source, bulk) in stack:
        assert bulk == source, f"{name}: well on {bulk}, source on {source}"


# planted differences

def swap_drain_source(text: str, name: str) -> str:
    def swap(match):
        words = match.group(0).split()
        words[1], words[3] = words[3], words[1]
        return " ".join(words)
    return re.sub(rf"^{name} .*$", swap, text, count=1, flags=re.M)


def shortened_stack(text: str, name: str) -> str:
    """The stack one element shorter, its chain still closed."""
    lines = text.splitlines()
    chain = [index for index, line in enumerate(lines) if re.match(rf"{name}_\d+ ", line)]
    last, before = lines[chain[-1]].split(), lines[chain[-2]].split()
    last[3] = before[3]
    lines[chain[-1]] = " ".join(last)
    del lines[chain[-2]]
    return "\n".join(lines) + "\n"


PLANTED = {
    "drain and source of MPT swapped": lambda text: swap_drain_source(text, "XMPT"),
    "drain and source of one MRT element swapped": lambda text: swap_drain_source(text, "XMRT_3"),
    "an MRT element missing": lambda text: shortened_stack(text, "XMRT"),
    "an MBR element missing": lambda text: re.sub(r"^XMBR_5 .*\n", "", text, flags=re.M),
    "MA1T with seven units": lambda text: re.sub(r"^(XMA1T .*) mult=8 m=8", r"\1 mult=7 m=7", text, flags=re.M),
    "MF1S too wide": lambda text: re.sub(r"^(XMF1S .*) W=1\.0", r"\1 W=1.5", text, flags=re.M),
    "ML1T too long": lambda text: re.sub(r"^(XML1T .*) L=10\.0", r"\1 L=20.0", text, flags=re.M),
    "MF1S well on its source, not on the tail": lambda text: text.replace("XMF1S VDD VDD fvs tls ", "XMF1S VDD VDD fvs fvs "),
    "an MRS element's well on VDD": lambda text: text.replace("XMRS_3 mrs_3 VSS mrs_2 mrs_2 ", "XMRS_3 mrs_3 VSS mrs_2 VDD "),
    "gates of MA1T and MA2T exchanged": lambda text: text.replace("XMA1T ot fbt ", "XMA1T ot fvt ").replace("XMA2T et fvt ", "XMA2T et fbt "),
    "an nfet where the template has a pfet": lambda text: re.sub(r"^(XMPT .*)pfet_01v8_lvt", r"\1nfet_01v8_lvt", text, flags=re.M),
    "the capacitor plates exchanged": lambda text: text.replace("XCCT ot VDD ", "XCCT VDD ot "),
}


@pytest.mark.parametrize("planted", PLANTED)
def test_planted_difference_fails(netlist, template_devices, planted):
    changed = PLANTED[planted](netlist)
    assert changed != netlist, f"{planted}: the edit did not apply"
    with pytest.raises(NetlistMismatch, match="only in"):
        compare(read_cell(changed), template_devices)


def test_renamed_nets_and_split_units_still_match(netlist, template_devices):
    renamed = re.sub(r"\bnet(\d+)\b", r"inner\1", netlist)
    renamed = re.sub(r"\btlt\b", "common", re.sub(r"\bnb\b", "tails", renamed))
    split = re.sub(r"^XMA1T (.*) mult=8 m=8$", lambda match: "\n".join(f"XMA1T_{unit} {match.group(1)} mult=1 m=1" for unit in range(1, 9)),
                   renamed, flags=re.M)
    assert split != renamed
    compare(read_cell(split), template_devices)


def test_port_order_is_checked(netlist):
    with pytest.raises(NetlistMismatch, match="ports"):
        read_cell(netlist.replace(".subckt ptat_bias VDD VSS gn ns", ".subckt ptat_bias VSS VDD gn ns"))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt ptat_bias VDD VSS gn ns\nXM1 a gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4\n", "no .ends"),
    (".subckt ptat_bias VDD VSS gn ns\nR1 a b 1e9\n.ends\n", "not a kit instance"),
    (".subckt ptat_bias VDD VSS gn ns\nXM1 a gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=? L=4\n.ends\n", "no readable"),
    (".subckt ptat_bias VDD VSS gn ns\nXM1 a gn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4\n.ends\n", "no readable"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistMismatch, match=message):
        read_cell(text)


# generator errors

def changed_rows(rows: list, device: str, **changes) -> list:
    return [replace(row, **changes) if row.device == device else row for row in rows]


@pytest.mark.parametrize("edit, message", [
    (lambda rows: [row for row in rows if row.device != "MBR"], "MBR: no ptat_bias row"),
    (lambda rows: rows + [replace(rows[0], device="MX")], "no place for MX"),
    (lambda rows: changed_rows(rows, "MTT", model="nokit"), "no kit symbol for nokit"),
    (lambda rows: changed_rows(rows, "CU", stack=2), "capacitor cannot be stacked"),
    (lambda rows: changed_rows(rows, "MRT", model="nfet_01v8_lvt"), "only a pfet stack"),
])
def test_generator_refuses_rows_it_cannot_draw(rows, edit, message):
    with pytest.raises(ptat_bias.SchematicError, match=message):
        ptat_bias.schematic(edit(rows))


def test_generator_follows_stack_height(rows):
    taller = ptat_bias.schematic(changed_rows(rows, "MRT", stack=12))
    assert "name=MRT_12\n" in taller and "name=MRT_13\n" not in taller
    assert "name=MRT_12\n" not in ptat_bias.schematic(rows)


def test_generator_follows_stacked_units(rows):
    wider = ptat_bias.schematic(changed_rows(rows, "MTT", units=3))
    assert "name=MTT_3_1\n" in wider and "name=MTT_3_1\n" not in ptat_bias.schematic(rows)


def test_generator_ignores_other_cells(rows):
    other = replace(rows[0], cell="pair_ratio", device="MA")
    assert ptat_bias.schematic(rows + [other]) == ptat_bias.schematic(rows)
