import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair_ptat.sp"
UNIT = "XM{name} {drain} G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 m=1"

def pair_netlist(units_a: int, units_b: int) -> str:
    lines = [".subckt pair_ratio DA DB G VSS"]
    lines += [UNIT.format(name=f"A{index}", drain="DA") for index in range(units_a)]
    lines += [UNIT.format(name=f"B{index}", drain="DB") for index in range(units_b)]
    return "\n".join(lines + [".ends", ""])


def run_bench(tmp_path: Path, units_a: int, units_b: int) -> dict:
    (tmp_path / "pair.spice").write_text(pair_netlist(units_a, units_b))
    deck = DECK.read_text().replace("../build/netlist/pair_ratio.spice", str(tmp_path / "pair.spice"))
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


def test_bench_against_hand_calculation(tmp_path):
    figures = run_bench(tmp_path, 8, 1)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert figures["ptat_mv"] == pytest.approx(1000 * figures["eta"] * thermal * math.log(8), rel=1e-3)
    assert 1.2 < figures["eta"] < 1.7
    assert figures["error_pct"] < 5


@pytest.mark.parametrize("units_a, units_b", [(4, 1), (16, 1), (1, 8)])
def test_bench_catches_a_wrong_ratio(tmp_path, units_a, units_b):
    assert run_bench(tmp_path, units_a, units_b)["error_pct"] > 5
