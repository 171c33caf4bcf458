"""Sizes of the two sample pair cells of the primitive library."""

import textwrap

from moutra.sizing.table import Row

UNIT = {"model": "nfet_01v8_lvt", "w": 1.0, "l": 4.0, "stack": 1, "supply": 1.0}


def rows() -> list:
    return [
        Row("pair_interdigitated", "MA", units=4, role="pair", **UNIT),
        Row("pair_interdigitated", "MB", units=4, role="pair", **UNIT),
        Row("pair_ratio", "MA", units=8, role="ratio", **UNIT),
        Row("pair_ratio", "MB", units=1, role="ratio", **UNIT),
    ]


def sections() -> list:
    ratio = {row.device: row.units for row in rows() if row.cell == "pair_ratio"}
    text = (
        f"The two sample cells of the primitive library are built from one unit, an "
        f"{UNIT['model']} of W = {UNIT['w']:g} um and L = {UNIT['l']:g} um. In pair_ratio, MA has "
        f"{ratio['MA']} units and MB has {ratio['MB']}, so at equal drain currents their gate-source "
        f"voltages differ by eta V_T ln {ratio['MA'] // ratio['MB']}. pair_interdigitated is a matched "
        f"pair of equal devices. Whether the units are interdigitated or placed about a common "
        f"centroid is chosen by the layout builder, not by this table."
    )
    return ["Sample pairs\n------------\n\n" + textwrap.fill(text, 79) + "\n"]
