import pytest

from moutra import spice
from moutra.spice import END_MARK, SimulationError, read_figures

GOOD_LOG = f"""
bias_judge          =  1.492000e-09
it_judge = 1.6230000000e-09
 meas tran other find x at=1m failed!
{END_MARK}
"""
NAMES = ["bias_judge", "it_judge"]
DECK = f"""* spice runner test
v1 a 0 1.5
r1 a 0 1k
.control
set num_threads=1
op
let first = 1.5
let second = -2e-9
print first second
echo {END_MARK}
.endc
.end
"""


def test_reader_takes_both_print_forms():
    assert read_figures(GOOD_LOG, NAMES) == {"bias_judge": 1.492e-9, "it_judge": 1.623e-9}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG[: GOOD_LOG.index("it_judge") + 12], "stops before"),
    (GOOD_LOG.replace("1.6230000000e-09", "1.62x0e-09"), "cannot read"),
    (GOOD_LOG.replace("1.6230000000e-09", "nan"), "not a finite number"),
    (GOOD_LOG.replace("it_judge = 1.6230000000e-09\n", ""), "has no it_judge"),
    (GOOD_LOG.replace("it_judge", "bias_judge"), "appears twice"),
    ("", "stops before"),
])
def test_reader_refuses_a_bad_log(log, message):
    with pytest.raises(SimulationError, match=message):
        read_figures(log, NAMES)


def test_run_reads_the_printed_figures(tmp_path):
    assert spice.run(tmp_path, DECK, ["first", "second"]) == {"first": 1.5, "second": -2e-9}
    assert (tmp_path / "bench.log").is_file()


def test_run_refuses_a_deck_on_several_threads(tmp_path):
    with pytest.raises(SimulationError, match="num_threads=1"):
        spice.run(tmp_path, DECK.replace("set num_threads=1\n", ""), ["first"])


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError, match="has no third|exited with"):
        spice.run(tmp_path, DECK, ["first", "third"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run(tmp_path, DECK, ["first"])


@pytest.mark.parametrize("measured, expected, passes", [
    (1.199, 1.0, True), (1.201, 1.0, False), (0.801, 1.0, True), (0.799, 1.0, False),
    (-1.1, -1.0, True), (1.0, 0.0, False), (float("nan"), 1.0, False), (1.0, float("inf"), False),
])
def test_within(measured, expected, passes):
    assert spice.within(measured, expected, 0.2) is passes
