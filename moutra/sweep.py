"""Fixed-seed parameter sets of every primitive, for the size sweep."""

# Options step through their values with the seed, so that seeds 1 and 2 of CI
# draw both settings of each switch; only the sizes and counts are random.

import random

PRIMITIVES = ("matched_pair", "guard_ring", "current_mirror", "starved_inverter", "mim_array", "stack")
CI_SEEDS = (1, 2)
CHARACTERISE_SEEDS = tuple(range(1, 21))
STEP = 0.05

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def _size(draw: random.Random, low: float, high: float) -> float:
    steps = round((high - low) / STEP)
    return round(low + draw.randint(0, steps) * STEP, 3)


def _device(draw: random.Random, width: tuple, length: tuple) -> tuple:
    return (_size(draw, *width), _size(draw, *length))


def _pair(draw, seed):
    device = (NFET, PFET)[seed % 2]
    while True:
        units_a, units_b = draw.randint(1, 8), draw.randint(1, 8)
        if units_a % 2 == 0 or units_b % 2 == 0:
            break
    return {
        "device": device,
        "w": _size(draw, 0.42, 4.0),
        "l": _size(draw, 2.0 if device == PFET else 0.5, 8.0),
        "units_a": units_a,
        "units_b": units_b,
        "style": ("interdigitated", "centroid")[seed // 2 % 2],
    }


def _ring(draw, seed):
    return {"kind": ("ptap", "ntap")[seed % 2], "width": _size(draw, 5.0, 30.0), "height": _size(draw, 5.0, 30.0)}


def _mirror(draw, seed):
    device = (NFET, PFET)[seed // 2 % 2]
    outputs = draw.randint(1, 3)
    return {
        "device": device,
        "w": _size(draw, 0.42, 4.0),
        "l": _size(draw, 2.0 if device == PFET else 0.5, 8.0),
        "units": tuple([draw.randint(1, 4)] + [draw.randint(1, 8) for _ in range(outputs)]),
        "cascode": seed % 2 == 1,
    }


def _stage(draw, seed):
    return {
        "starve_p": _device(draw, (0.42, 4.0), (2.0, 8.0)),
        "switch_p": _device(draw, (0.42, 2.0), (4.0, 8.0)),
        "switch_n": _device(draw, (0.42, 2.0), (0.5, 4.0)),
        "starve_n": _device(draw, (0.42, 4.0), (1.0, 8.0)),
        "limit_swing": seed % 2 == 1,
        "limiter_p": _device(draw, (0.42, 1.0), (2.0, 4.0)),
        "limiter_n": _device(draw, (0.42, 1.0), (0.5, 2.0)),
    }


def _bank(draw, seed):
    return {
        "bits": 2 + seed % 4,
        "unit": (_size(draw, 2.0, 5.0), _size(draw, 2.0, 5.0)),
        "switch_n": _device(draw, (0.42, 2.0), (0.5, 2.0)),
        "gate_n": _device(draw, (0.42, 2.0), (0.5, 2.0)),
        "gate_p": _device(draw, (0.42, 2.0), (2.0, 4.0)),
    }


def _stack(draw, seed):
    device = (NFET, PFET)[seed % 2]
    bulk = "VSS" if device == NFET else ("VDD", "X")[seed // 2 % 2]
    return {
        "device": device,
        "w": _size(draw, 0.42, 2.0),
        "l": _size(draw, 2.0 if device == PFET else 0.65, 20.0),
        "count": draw.randint(1, 19),
        "bulk": bulk,
        "per_row": draw.randint(1, 8),
    }


DRAWS = {
    "matched_pair": _pair,
    "guard_ring": _ring,
    "current_mirror": _mirror,
    "starved_inverter": _stage,
    "mim_array": _bank,
    "stack": _stack,
}


def cell_name(primitive: str, seed: int) -> str:
    return f"{primitive}_s{seed}"


def parameters(primitive: str, seed: int) -> dict:
    """The parameter set of one swept cell; each primitive and seed has its own stream."""
    if primitive not in DRAWS:
        raise ValueError(f"no sweep for {primitive}; the primitives are {', '.join(PRIMITIVES)}")
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"a sweep seed is a whole number of at least 1, not {seed!r}")
    return DRAWS[primitive](random.Random(f"{primitive}:{seed}"), seed)


def cells(seeds=CI_SEEDS) -> dict:
    """Every swept cell by name, as (primitive, parameters)."""
    return {cell_name(primitive, seed): (primitive, parameters(primitive, seed)) for primitive in PRIMITIVES for seed in seeds}
