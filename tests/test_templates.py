import pytest

from moutra.sizing.table import Row
from moutra.templates import TemplateError, fill, kit_instances

ROWS = {
    "MA": Row("demo", "MA", "nfet_01v8_lvt", 1.0, 4.0, 2, 3, 1.0, "mirror"),
    "MB": Row("demo", "MB", "pfet_01v8_lvt", 0.42, 2.0, 1, 1, 1.0, "load"),
    "CL": Row("demo", "CL", "cap_mim_m3_1", 2.0, 2.0, 2, 1, 1.0, "capacitor"),
}
TEMPLATE = """demo: a test template
.subckt demo VDD VSS out
XMA out g VSS VSS
XMB out g VDD VDD
XCL out VSS
.ends
"""


def test_units_in_parallel_and_stacks_in_series():
    lines = [line.split() for line in kit_instances("MA", ROWS["MA"], ["d", "g", "s", "b"])]
    assert [line[0] for line in lines] == ["XMA_1_1", "XMA_1_2", "XMA_1_3", "XMA_2_1", "XMA_2_2", "XMA_2_3"]
    first = lines[:3]
    assert first[0][3] == "s" and first[-1][1] == "d"
    assert all(upper[3] == lower[1] for lower, upper in zip(first, first[1:]))
    assert all(line[2] == "g" and line[4] == "b" for line in lines)


def test_capacitor_units_in_parallel():
    assert [line.split()[:3] for line in kit_instances("CL", ROWS["CL"], ["a", "b"])] == [["XCL_1", "a", "b"], ["XCL_2", "a", "b"]]


@pytest.mark.parametrize("device, nodes, message", [
    ("MA", ["d", "g", "s"], "takes drain, gate, source and bulk"),
    ("CL", ["a"], "two plates"),
])
def test_wrong_node_count_fails(device, nodes, message):
    with pytest.raises(TemplateError, match=message):
        kit_instances(device, ROWS[device], nodes)


def test_fill_gives_the_cell_and_its_own_nodes():
    text, nodes = fill(TEMPLATE, ROWS, "demo", ["VDD", "VSS", "out"])
    assert text.startswith("* demo: a test template\n.subckt demo VDD VSS out\n") and text.endswith(".ends demo\n")
    assert nodes == ["MA_1_1", "g", "MA_1_2", "MA_2_1", "MA_2_2"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("VSS out\n", "VSS\n", 1), "must open with"),
    (lambda text: text.replace(".ends\n", ""), "must close with"),
    (lambda text: text.replace("XCL out VSS", "CL out VSS 1p"), "only kit devices"),
    (lambda text: text.replace("XCL out VSS", "XCL out VSS\nXCL out VSS"), "appears twice"),
    (lambda text: text.replace("XCL out VSS", "XNOKIT a b"), "NOKIT: no demo row"),
    (lambda text: text.replace("XCL out VSS\n", ""), "no line for CL$"),
])
def test_bad_templates_fail(edit, message):
    with pytest.raises(TemplateError, match=message):
        fill(edit(TEMPLATE), ROWS, "demo", ["VDD", "VSS", "out"])


def test_optional_rows_and_expanded_lines():
    template = TEMPLATE.replace("XCL out VSS\n", "XM* out\n")
    expand = lambda words, rows: [["XMA", "out", "g", "VSS", "VSS"], ["XMB", "out", "g", "VDD", "VDD"]]  # noqa: E731
    text, _ = fill(template.replace("XMA out g VSS VSS\nXMB out g VDD VDD\n", ""), ROWS, "demo", ["VDD", "VSS", "out"],
                   expand_line=expand, optional=lambda name: name == "CL")
    assert "XMA_2_3" in text and "XMB " in text and "XCL" not in text
