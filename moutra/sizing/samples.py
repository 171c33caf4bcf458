"""Sizes of the sample cells of the primitive library."""

import textwrap

from moutra.sizing.table import Row

UNIT = {"model": "nfet_01v8_lvt", "w": 1.0, "l": 4.0, "stack": 1, "supply": 1.0}


def rows() -> list:
    return [
        Row("pair_interdigitated", "MA", units=4, role="pair", **UNIT),
        Row("pair_interdigitated", "MB", units=4, role="pair", **UNIT),
        Row("pair_ratio", "MA", units=8, role="ratio", **UNIT),
        Row("pair_ratio", "MB", units=1, role="ratio", **UNIT),
    ] + mirror_rows() + stage_rows() + mim_rows()


def mirror_rows() -> list:
    unit = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 4.0, "stack": 1, "supply": 1.0}
    return [
        Row("mirror_ratio", "MREF", units=1, role="mirror", **unit),
        Row("mirror_ratio", "MOUT", units=4, role="mirror", **unit),
        Row("mirror_ratio", "MCREF", units=1, role="cascode", **unit),
        Row("mirror_ratio", "MCOUT", units=4, role="cascode", **unit),
    ]


def stage_rows() -> list:
    single = {"units": 1, "stack": 1, "supply": 1.0}
    return [
        Row("starved_stage", "MPS", "pfet_01v8_lvt", 1.0, 4.0, role="source", **single),
        Row("starved_stage", "MP", "pfet_01v8_lvt", 0.42, 4.0, role="ring_switch", **single),
        Row("starved_stage", "ML", "pfet_01v8_lvt", 0.42, 2.0, role="limiter", **single),
        Row("starved_stage", "MH", "nfet_01v8_lvt", 0.42, 1.0, role="limiter", **single),
        Row("starved_stage", "MN", "nfet_01v8_lvt", 0.42, 1.0, role="ring_switch", **single),
        Row("starved_stage", "MNS", "nfet_01v8_lvt", 1.0, 4.0, role="sink", **single),
    ]


def mim_rows() -> list:
    single = {"units": 1, "stack": 1, "supply": 1.0}
    rows = []
    for bit in range(4):
        rows += [
            Row("mim_bank", f"C{bit}", "cap_mim_m3_1", 2.0, 2.0, units=2**bit, stack=1, supply=1.0, role="capacitor"),
            Row("mim_bank", f"MS{bit}", "nfet_01v8_lvt", 0.42, 1.0, role="switch", **single),
            Row("mim_bank", f"MTN{bit}", "nfet_01v8_lvt", 0.42, 1.0, role="switch", **single),
            Row("mim_bank", f"MTP{bit}", "pfet_01v8_lvt", 0.42, 2.0, role="switch", **single),
        ]
    return rows


def sections() -> list:
    ratio = {row.device: row.units for row in rows() if row.cell == "pair_ratio"}
    text = (
        f"The two sample pairs of the primitive library are built from one unit, an "
        f"{UNIT['model']} of W = {UNIT['w']:g} um and L = {UNIT['l']:g} um. In pair_ratio, MA has "
        f"{ratio['MA']} units and MB has {ratio['MB']}, so at equal drain currents their gate-source "
        f"voltages differ by eta V_T ln {ratio['MA'] // ratio['MB']}. pair_interdigitated is a matched "
        f"pair of equal devices. Whether the units are interdigitated or placed about a common "
        f"centroid is chosen by the layout builder, not by this table."
    )
    others = (
        "The other sample cells show each later primitive at sizes close to their use in the sensor. "
        "mirror_ratio is a 1:4 cascoded nfet mirror of W = 2 um and L = 4 um units, the shape of the "
        "bias mirrors. starved_stage is one ring stage with swing limiting, its switching pfet at the "
        "ring's floor of L = 4 um and its limiter pfet at the 2 um floor of the 1.0 V supply. mim_bank is a "
        "four-bit array of 2 x 2 um MiM units with minimum switches, the size of the Cm and TRIM banks "
        "until the ring sizing sets them."
    )
    return ["Sample cells\n------------\n\n" + textwrap.fill(text, 79) + "\n\n" + textwrap.fill(others, 79) + "\n"]
