import re
import tomllib
from pathlib import Path

import pytest

from moutra import build, sweep
from moutra.devices import size_problems
from moutra.sizing import table

ROOT = Path(__file__).resolve().parents[1]
SWITCHES = {
    "matched_pair": ("device", "style"),
    "guard_ring": ("kind",),
    "current_mirror": ("cascode",),
    "starved_inverter": ("limit_swing",),
    "mim_array": (),
    "stack": ("device",),
}


def test_same_seed_same_cell():
    assert sweep.cells() == sweep.cells()
    assert sweep.parameters("mim_array", 1) != sweep.parameters("mim_array", 2)


@pytest.mark.parametrize("primitive", sweep.PRIMITIVES)
def test_ci_seeds_take_both_settings(primitive):
    for switch in SWITCHES[primitive]:
        assert len({sweep.parameters(primitive, seed)[switch] for seed in sweep.CI_SEEDS}) == 2


def _sizes(parameters):
    for key, value in parameters.items():
        if isinstance(value, tuple) and len(value) == 2 and all(isinstance(part, float) for part in value):
            yield key, value


@pytest.mark.parametrize("seed", sweep.CHARACTERISE_SEEDS)
def test_every_drawn_size_has_a_model(seed):
    for primitive in ("starved_inverter", "mim_array"):
        parameters = sweep.parameters(primitive, seed)
        for key, (w, l) in _sizes(parameters):
            model = "cap_mim_m3_1" if key == "unit" else ("pfet_01v8_lvt" if key.endswith("_p") else "nfet_01v8_lvt")
            assert size_problems(model, w, l) == [], (primitive, key)
            if model == "pfet_01v8_lvt":
                assert l >= table.PFET_MIN_L_1V0
        assert parameters.get("switch_p", (0, 4.0))[1] >= table.PFET_MIN_L_RING_SWITCH
    stack = sweep.parameters("stack", seed)
    assert size_problems(stack["device"], stack["w"], stack["l"]) == []
    assert stack["device"] == "nfet_01v8_lvt" or stack["l"] >= table.PFET_MIN_L_1V0
    for primitive in ("matched_pair", "current_mirror"):
        parameters = sweep.parameters(primitive, seed)
        assert size_problems(parameters["device"], parameters["w"], parameters["l"]) == []
        assert parameters["device"] == "nfet_01v8_lvt" or parameters["l"] >= table.PFET_MIN_L_1V0


@pytest.mark.parametrize("primitive, seed", [("nokit", 1), ("mim_array", 0), ("mim_array", "1")])
def test_bad_requests_are_refused(primitive, seed):
    with pytest.raises(ValueError):
        sweep.parameters(primitive, seed)


def test_configuration_lists_every_cell():
    configured = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())["library"]["cells"]
    assert sorted(configured) == sorted(list(build.SAMPLES) + list(sweep.cells(sweep.CI_SEEDS)))


def test_makefile_draws_the_configured_cells():
    makefile = (ROOT / "Makefile").read_text()
    seeds = re.search(r"^SEEDS := (.+)$", makefile, re.MULTILINE).group(1).split()
    samples = re.search(r"^SAMPLES := \$\(PAIRS\) (.+)$", makefile, re.MULTILINE).group(1).split()
    pairs = re.search(r"^PAIRS := (.+)$", makefile, re.MULTILINE).group(1).split()
    assert tuple(int(seed) for seed in seeds) == sweep.CI_SEEDS
    assert sorted(pairs + samples) == sorted(build.SAMPLES)
