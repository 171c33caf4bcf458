"""The TCO and DCO schematics, drawn from the device table."""

from moutra.schematics import sheet
from moutra.sizing import rings

TCO = rings.TCO
DCO = rings.DCO
BITS = range(rings.BITS)
STAGES = (1, 2, 3)
TRIGGER = f"n{rings.TRIGGER_NODE}"

TCO_PORTS = ("VDD", "VSS", "gn", *(f"TRIM{bit}" for bit in BITS), "out")
DCO_PORTS = ("VDD", "VSS", "ns", "BCM", *(f"CM{bit}" for bit in BITS), "out")


def _core(line: str, enable: str) -> tuple:
    """Starve mirror, stages, bank and Schmitt trigger, which both rings share.

    line is the bias gate line, and enable the prefix of the bank's enable nets.
    """
    stages = []
    for stage in STAGES:
        before = f"n{STAGES[stage - 2]}"
        node = f"n{stage}"
        stages.append((f"stage {stage}", (
            (f"MPS{stage}", f"p{stage}", "vbp", "VDD", "VDD"),
            (f"MP{stage}", node, before, f"p{stage}", "VDD"),
            (f"MN{stage}", node, before, f"s{stage}", "VSS"),
            (f"MNS{stage}", f"s{stage}", "vbn", "VSS", "VSS"),
            (f"CL{stage}", node, "VSS"),
        )))

    # an unselected unit's bottom plate follows n3 through its transmission gate
    bank = []
    for bit in BITS:
        bank += [
            (f"C{bit}", "n3", f"b{bit}"),
            (f"MS{bit}", f"b{bit}", f"{enable}{bit}", "VSS", "VSS"),
            (f"MTN{bit}", f"b{bit}", f"enb{bit}", "n3", "VSS"),
            (f"MTP{bit}", f"b{bit}", f"{enable}{bit}", "n3", "VDD"),
        ]

    return (
        ("starve mirror", (
            ("MNR", "vbp", line, "VSS", "VSS"),
            ("MPR", "vbp", "vbp", "VDD", "VDD"),
            ("MPN", "vbn", "vbp", "VDD", "VDD"),
            ("MND", "vbn", "vbn", "VSS", "VSS"),
        )),
        *stages,
        ("bank on n3", tuple(bank)),
        (f"current-limited Schmitt trigger on {TRIGGER}", (
            ("MSPL", "tp", "vbp", "VDD", "VDD"),
            ("MSP1", "sp", TRIGGER, "tp", "VDD"),
            ("MSP2", "out", TRIGGER, "sp", "VDD"),
            ("MSP3", "VSS", "out", "sp", "VDD"),
            ("MSN2", "out", TRIGGER, "sn", "VSS"),
            ("MSN1", "sn", TRIGGER, "tn", "VSS"),
            ("MSN3", "VDD", "out", "sn", "VSS"),
            ("MSNL", "tn", "vbn", "VSS", "VSS"),
        )),
    )


def _tco_gates() -> tuple:
    entries = []
    for bit in BITS:
        entries += [
            (f"MIP{bit}", f"enb{bit}", f"TRIM{bit}", "VDD", "VDD"),
            (f"MIN{bit}", f"enb{bit}", f"TRIM{bit}", "VSS", "VSS"),
        ]
    return (("TRIM inverters", tuple(entries)),)


def _dco_gates() -> tuple:
    # en = BCM and CM[bit], as a NAND and an inverter
    entries = []
    for bit in BITS:
        entries += [
            (f"MDP{bit}A", f"enb{bit}", "BCM", "VDD", "VDD"),
            (f"MDP{bit}B", f"enb{bit}", f"CM{bit}", "VDD", "VDD"),
            (f"MDN{bit}A", f"enb{bit}", "BCM", f"d{bit}", "VSS"),
            (f"MDN{bit}B", f"d{bit}", f"CM{bit}", "VSS", "VSS"),
            (f"MEP{bit}", f"en{bit}", f"enb{bit}", "VDD", "VDD"),
            (f"MEN{bit}", f"en{bit}", f"enb{bit}", "VSS", "VSS"),
        ]
    return (("Cm gates, BCM and CM", tuple(entries)),)


# the static TCO bank takes TRIM straight on its enable
TCO_GROUPS = _core("gn", "TRIM") + _tco_gates()
DCO_GROUPS = _core("ns", "en") + _dco_gates()


def tco_schematic(rows) -> str:
    return sheet.schematic(TCO, TCO_PORTS, TCO_GROUPS, rows)


def dco_schematic(rows) -> str:
    return sheet.schematic(DCO, DCO_PORTS, DCO_GROUPS, rows)
