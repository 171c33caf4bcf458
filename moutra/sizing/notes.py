"""reStructuredText pieces of the sizing notes."""

import textwrap


def list_table(heads, lines) -> str:
    text = [".. list-table::", "   :header-rows: 1", ""]
    for values in [heads] + list(lines):
        text.append(f"   * - {values[0]}")
        text += [f"     - {value}" for value in values[1:]]
    return "\n".join(text)


def fill(text: str) -> str:
    return textwrap.fill(" ".join(text.split()), 79)
