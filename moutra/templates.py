"""Kit netlists of a cell, filled from a connection template and the cell's device table rows."""

KIT = "sky130_fd_pr__"

# a bulk that puts each transistor of a stack on its own source, as the resistor stacks have it
OWN = "own"


class TemplateError(ValueError):
    pass


def instance_name(device: str, row, unit: int, step: int) -> str:
    name = f"X{device}"
    if row.units > 1:
        name += f"_{unit}"
    if row.stack > 1:
        name += f"_{step}"
    return name


def kit_instances(device: str, row, nodes: list) -> list:
    """Kit instances of one table row: units in parallel, each a stack chained from source to drain."""
    model = KIT + row.model
    if row.role == "capacitor":
        if len(nodes) != 2 or row.stack != 1:
            raise TemplateError(f"{device}: a capacitor takes its two plates and no stack")
        return [f"{instance_name(device, row, unit, 1)} {nodes[0]} {nodes[1]} {model} W={row.w:g} L={row.l:g}"
                for unit in range(1, row.units + 1)]
    if len(nodes) != 4:
        raise TemplateError(f"{device}: a transistor takes drain, gate, source and bulk, not {' '.join(nodes)}")

    drain, gate, source, bulk = nodes
    lines = []
    for unit in range(1, row.units + 1):
        chain = [source] + [f"{device}_{unit}_{step}" for step in range(1, row.stack)] + [drain]
        for step in range(1, row.stack + 1):
            well = chain[step - 1] if bulk == OWN else bulk
            lines.append(f"{instance_name(device, row, unit, step)} {chain[step]} {gate} {chain[step - 1]} {well} "
                         f"{model} W={row.w:g} L={row.l:g} nf=1")
    return lines


def fill(template: str, rows: dict, cell: str, ports, expand_line=None, optional=None) -> tuple:
    """The cell with every template line filled from its row, and the cell's own nodes in order.

    The template's first line is its title. expand_line may turn one template
    line into several (a diode string), and optional names rows that the
    template may leave out.
    """
    ports = list(ports)
    lines = template.splitlines()
    if not lines:
        raise TemplateError("the template is empty")
    body = [line.split() for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    if not body or body[0][0].lower() != ".subckt" or body[0][1:] != [cell, *ports]:
        raise TemplateError(f"the template must open with .subckt {cell} {' '.join(ports)}")
    if body[-1][0].lower() != ".ends":
        raise TemplateError("the template must close with .ends")

    entries = []
    for words in body[1:-1]:
        if not words[0].upper().startswith("X"):
            raise TemplateError(f"{words[0]}: only kit devices may stand in the cell")
        entries += expand_line(words, rows) if expand_line and words[0].endswith("*") else [words]

    text = [f"* {lines[0]}", f".subckt {cell} {' '.join(ports)}"]
    used = []
    for words in entries:
        device = words[0][1:]
        if device not in rows:
            raise TemplateError(f"{device}: no {cell} row of that name in the device table")
        if device in used:
            raise TemplateError(f"{device}: appears twice in the template")
        used.append(device)
        text += kit_instances(device, rows[device], words[1:])
    missing = sorted(name for name in set(rows) - set(used) if not (optional and optional(name)))
    if missing:
        raise TemplateError(f"the template has no line for {', '.join(missing)}")
    text.append(f".ends {cell}")

    nodes = []
    for line in text[2:-1]:
        for node in line.split()[1:]:
            if node.startswith(KIT):
                break
            if node not in ports and node not in nodes:
                nodes.append(node)
    return "\n".join(text) + "\n", nodes
