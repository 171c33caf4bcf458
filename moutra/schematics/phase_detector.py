"""The phase detector schematic: a static master-slave flip-flop and its three output buffers."""

from moutra.schematics import sheet

CELL = "phase_detector"
PORTS = ("VDD", "VSS", "D", "CK", "BCM", "BO", "CLK")


def _inverter(number: str, source: str, output: str) -> tuple:
    return ((f"MP{number}", output, source, "VDD", "VDD"), (f"MN{number}", output, source, "VSS", "VSS"))


def _gate(number: int, one: str, other: str, open_high: bool) -> tuple:
    """A transmission gate between one and other that conducts while ckd is high, or low."""
    nfet_gate, pfet_gate = ("ckd", "ckb") if open_high else ("ckb", "ckd")
    return ((f"MTP{number}", one, pfet_gate, other, "VDD"), (f"MTN{number}", one, nfet_gate, other, "VSS"))


GROUPS = (
    ("local clock", (
        ("MPC1", "ckb", "CK", "VDD", "VDD"),
        ("MNC1", "ckb", "CK", "VSS", "VSS"),
        ("MPC2", "ckd", "ckb", "VDD", "VDD"),
        ("MNC2", "ckd", "ckb", "VSS", "VSS"),
    )),
    ("master, open while ckd is low", (
        *_gate(1, "m", "D", open_high=False),
        *_inverter("1", "m", "mb"),
        *_inverter("2", "mb", "mf"),
        *_gate(2, "m", "mf", open_high=True),
    )),
    ("slave, open while ckd is high", (
        *_gate(3, "s", "mb", open_high=True),
        *_inverter("3", "s", "q"),
        *_inverter("4", "q", "sf"),
        *_gate(4, "s", "sf", open_high=False),
    )),
    ("output buffers", (
        *_inverter("5", "q", "bcm1"),
        *_inverter("6", "bcm1", "BCM"),
        *_inverter("7", "q", "bo1"),
        *_inverter("8", "bo1", "BO"),
        *_inverter("9", "ckd", "clk1"),
        *_inverter("10", "clk1", "CLK"),
    )),
)


def schematic(rows) -> str:
    return sheet.schematic(CELL, PORTS, GROUPS, rows)
