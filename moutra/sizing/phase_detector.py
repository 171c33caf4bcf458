"""Sizes of the phase detector: a static master-slave D flip-flop and its output buffers."""


from moutra.sizing.notes import fill, list_table
from moutra.sizing.table import Row

CELL = "phase_detector"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
SUPPLY = 1.0

# W and L in um
LOGIC_N = (0.42, 1.0)
LOGIC_P = (0.42, 4.0)
GATE_N = (0.42, 1.0)
GATE_P = (0.42, 4.0)

# inverters as (pair number, input, output, function)
INVERTERS = (
    ("C1", "CK", "ckb", "clock, inverted"),
    ("C2", "ckb", "ckd", "clock, true"),
    ("1", "m", "mb", "master, forward"),
    ("2", "mb", "mf", "master, feedback"),
    ("3", "s", "q", "slave, forward"),
    ("4", "q", "sf", "slave, feedback"),
    ("5", "q", "bcm1", "Cm switch buffer, first stage"),
    ("6", "bcm1", "BCM", "Cm switch buffer, output"),
    ("7", "q", "bo1", "BO buffer, first stage"),
    ("8", "bo1", "BO", "BO buffer, output"),
    ("9", "ckd", "clk1", "CLK buffer, first stage"),
    ("10", "clk1", "CLK", "CLK buffer, output"),
)

# transmission gates as (number, from, to, conducting while, function)
GATES = (
    ("1", "D", "m", "ckd low", "master input"),
    ("2", "mf", "m", "ckd high", "master feedback"),
    ("3", "mb", "s", "ckd high", "slave input"),
    ("4", "sf", "s", "ckd low", "slave feedback"),
)


def rows() -> list:
    found = []
    for number, *_ in INVERTERS:
        found += [
            Row(CELL, f"MP{number}", PFET, *LOGIC_P, 1, 1, SUPPLY, "logic"),
            Row(CELL, f"MN{number}", NFET, *LOGIC_N, 1, 1, SUPPLY, "logic"),
        ]
    for number, *_ in GATES:
        found += [
            Row(CELL, f"MTP{number}", PFET, *GATE_P, 1, 1, SUPPLY, "switch"),
            Row(CELL, f"MTN{number}", NFET, *GATE_N, 1, 1, SUPPLY, "switch"),
        ]
    return found






def sections() -> list:
    pfets = len([row for row in rows() if row.model == PFET])
    text = fill(f"""
        The phase detector is a static master-slave D flip-flop with transmission gates. D is the
        TCO Schmitt output and CK the DCO Schmitt output. Two inverters make the local clock, so
        the master follows D while CK is low and the slave takes the master's state on the rising
        edge. Q feeds three buffers of two inverters each, one for the Cm switch gates (BCM), one
        for the BO port and one for the CLK port, which carries the local clock, so the port load
        does not move the DCO. Every device sits on the {SUPPLY:g} V supply. The pfets are
        {LOGIC_P[0]:g}/{LOGIC_P[1]:g}, twice the 2 um floor, because at ff and 85 C a pfet at the
        floor leaks about 0.56 nA and the cell has {pfets} of them against a 5 nA budget. The nfets are
        {LOGIC_N[0]:g}/{LOGIC_N[1]:g}. The clock runs at tens of kilohertz, so these small devices
        are fast enough.""")
    inverters = [[f"MP{number}, MN{number}", source, target, function] for number, source, target, function in INVERTERS]
    gates = [[f"MTP{number}, MTN{number}", f"{source} to {target}", when, function]
             for number, source, target, when, function in GATES]
    return ["Phase detector\n--------------\n\n" + text + "\n\n"
            + list_table(["inverter", "input", "output", "function"], inverters) + "\n\n"
            + list_table(["transmission gate", "path", "conducts while", "function"], gates) + "\n"]
