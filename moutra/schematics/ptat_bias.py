"""The ptat_bias schematic, drawn from the device table so that its stacks follow the sizing."""

from moutra.schematics import sheet
from moutra.schematics.sheet import SchematicError  # noqa: F401
from moutra.templates import OWN

CELL = "ptat_bias"
PORTS = ("VDD", "VSS", "gn", "ns")

# drain, gate, source, bulk of each transistor row, and both plates of each capacitor
GROUPS = (
    ("tail bias loop", (
        ("MBA", "nb", "nb", "VSS", "VSS"),
        ("MBB", "bc", "nb", "br", "VSS"),
        ("MBC", "bp", "bg", "bc", "VSS"),
        ("MBR", "br", "bg", "VSS", "VSS"),
        ("MBG", "bg", "bg", "VSS", "VSS"),
    )),
    ("tail bias mirror and its cascode gate", (
        ("MBP", "bpd", "bp", "VDD", "VDD"),
        ("MBPC", "bp", "vcp", "bpd", "VDD"),
        ("MBQ", "bpa", "bp", "VDD", "VDD"),
        ("MBQC", "nb", "vcp", "bpa", "VDD"),
        ("MBS", "bpg", "bp", "VDD", "VDD"),
        ("MBSC", "bg", "vcp", "bpg", "VDD"),
        ("MBV", "vcp", "vcp", "VDD", "VDD"),
        ("MBVS", "vcp", "nb", "VSS", "VSS"),
    )),
    ("start-up", (
        ("MUK", "bp", "ks", "VSS", "VSS"),
        ("MUV", "vcp", "ks", "VSS", "VSS"),
        ("MUD", "ks", "nb", "VSS", "VSS"),
        ("CU", "VDD", "ks"),
    )),
    ("I_t converter: stack, pass device and gate line", (
        ("MRT", "bt", "VSS", "VDD", OWN),
        ("MPT", "gn", "ot", "bt", "VDD"),
        ("MDT", "gn", "gn", "VSS", "VSS"),
        ("CCT", "ot", "VDD"),
    )),
    ("I_t amplifier, followers in their own wells", (
        ("MF1T", "VDD", "VDD", "fvt", "fvt"),
        ("MF2T", "VDD", "bt", "fbt", "fbt"),
        ("MS1T", "fvt", "nb", "VSS", "VSS"),
        ("MS2T", "fbt", "nb", "VSS", "VSS"),
        ("MA1T", "ot", "fbt", "tlt", "tlt"),
        ("MA2T", "et", "fvt", "tlt", "tlt"),
        ("MTT", "tlt", "nb", "VSS", "VSS"),
        ("ML1T", "ot", "et", "VDD", "VDD"),
        ("ML2T", "et", "et", "VDD", "VDD"),
    )),
    ("I_s converter: stack, pass device and gate line", (
        ("MRS", "bs", "VSS", "VDD", OWN),
        ("MPS", "ns", "os", "bs", "VDD"),
        ("MDS", "ns", "ns", "VSS", "VSS"),
        ("CCS", "os", "VDD"),
    )),
    ("I_s amplifier, the VDD follower's well on the tail", (
        ("MF1S", "VDD", "VDD", "fvs", "tls"),
        ("MF2S", "VDD", "bs", "fbs", "fbs"),
        ("MS1S", "fvs", "nb", "VSS", "VSS"),
        ("MS2S", "fbs", "nb", "VSS", "VSS"),
        ("MA1S", "os", "fbs", "tls", "tls"),
        ("MA2S", "es", "fvs", "tls", "tls"),
        ("MTS", "tls", "nb", "VSS", "VSS"),
        ("ML1S", "os", "es", "VDD", "VDD"),
        ("ML2S", "es", "es", "VDD", "VDD"),
    )),
)


def devices(rows) -> list:
    return sheet.devices(CELL, GROUPS, rows)


def schematic(rows) -> str:
    return sheet.schematic(CELL, PORTS, GROUPS, rows)
