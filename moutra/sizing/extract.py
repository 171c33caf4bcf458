"""Fit the hand-analysis device model to the kit's models and write the parameter table."""

import argparse
import csv
import datetime
import os
import re
import shlex
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moutra.devices import DeviceError, normalise
from moutra.sizing.models import (
    BODY_BIASES, BODY_COLUMNS, COLUMNS, FIT_DRAIN, TEMP_MAX, TEMP_MIN, TEMP_STEP, TRIODE_DRAIN, thermal_voltage,
)

GEOMETRIES = [
    ("nfet_01v8_lvt", 0.42, 20),
    ("nfet_01v8_lvt", 1, 4),
    ("nfet_01v8_lvt", 2, 4),
    ("nfet_01v8_lvt", 0.42, 1),
    ("nfet_01v8_lvt", 0.42, 0.5),
    ("nfet_01v8_lvt", 1, 0.5),
    ("nfet_01v8_lvt", 2, 0.5),
    ("pfet_01v8_lvt", 0.42, 20),
    ("pfet_01v8_lvt", 0.42, 10),
    ("pfet_01v8_lvt", 0.42, 4),
    ("pfet_01v8_lvt", 0.42, 2),
    ("pfet_01v8_lvt", 1, 4),
    ("pfet_01v8_lvt", 4, 4),
    ("nfet_03v3_nvt", 1, 0.5),
    ("nfet_03v3_nvt", 1, 0.9),
]
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = tuple(range(TEMP_MIN, TEMP_MAX + TEMP_STEP, TEMP_STEP))
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# sweeps, magnitudes for the pfet
GATE_SWEEP = (-1.5, 1.8, 0.002)
DRAIN_FIT = FIT_DRAIN
DRAIN_LOW = 0.3
DRAIN_TRIODE = TRIODE_DRAIN
OFF_SWEEP = (1.0, 1.8, 0.2)
OFF_DRAINS = (1.0, 1.2, 1.8)
# source-bulk reverse biases of the body sweeps, the first one the reference
BODY_SWEEPS = (0.0, *BODY_BIASES)

# Levels are inversion coefficients. The fit range of a model is narrowed from
# the bottom, one step at a time, while any of its rows is above the error
# limit, because the pfets' weak-inversion slope drifts with current at cold,
# which the constant n cannot follow.
FIT_RANGES = ((1e-3, 10.0), (3e-3, 10.0), (1e-2, 10.0))
ETA_DECADE = (1e-3, 1e-2)
SIGMA_LEVEL = 1e-2
MAX_FIT_ERROR = 0.15

# The body shifts are taken at this IC, against the zero-bias sweep of their
# own deck, which must find the saturation sweep's gate voltage within the limit.
BODY_LEVEL = 1e-2
BODY_REFERENCE_LIMIT = 1e-3

# The triode range is in forward inversion coefficient. It is narrowed from
# the top instead, because the triode fit departs from the kit at high overdrive.
TRIODE_RANGES = ((0.1, 30.0), (0.1, 20.0), (0.1, 10.0))
MAX_TRIODE_ERROR = 0.1

FIT_ROUNDS = 20
SOLVER_STEPS = 200

PROCESSES = 2
NGSPICE_TIMEOUT = 3600


class ExtractError(RuntimeError):
    pass


def sweep_points(start: float, stop: float, step: float) -> int:
    return int(round((stop - start) / step)) + 1


# deck

def parse_geometry(text: str) -> tuple:
    parts = text.split(":")
    if len(parts) != 3:
        raise ExtractError(f"geometry {text!r} is not MODEL:W:L")
    model = parts[0]
    if model not in MODELS:
        raise ExtractError(f"geometry {text!r}: unknown model {model}; known models are {', '.join(MODELS)}")
    try:
        w, l = float(parts[1]), float(parts[2])
    except ValueError as error:
        raise ExtractError(f"geometry {text!r}: W and L must be numbers in um") from error
    try:
        normalise(model, w=w, l=l)
    except DeviceError as error:
        raise ExtractError(f"geometry {text!r}: {error}") from error
    return model, _plain(w), _plain(l)


def _plain(value: float):
    return int(value) if float(value).is_integer() else value


def control_start() -> list:
    """Opening of a control block that loops over the temperature grid as $t."""
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set noaskquit",
        "* The default gmin of 1e-12 S adds up to 2 pA to each drain, which is most of",
        "* the off current and a few percent at the low end of the long devices' fit.",
        "option gmin=1e-15",
        f"foreach t {' '.join(str(temp) for temp in TEMPERATURES)}",
    ]


def control_end() -> list:
    return ["  destroy all", "end", "quit", ".endc", "", ".end"]


def deck(corner: str, geometries: list, library: str = LIBRARY) -> str:
    start, stop, step = GATE_SWEEP
    lines = [
        f"extract {corner}: drain current sweeps of {len(geometries)} geometries",
        f".lib {library} {corner}",
        "",
        "* Sweep nodes, mirrored for the pfets, whose source and bulk are at 0 too",
        "Vgate gate 0 0",
        f"Vdrain drain 0 {DRAIN_FIT}",
        "Egate mirror_gate 0 gate 0 -1",
        "Edrain mirror_drain 0 drain 0 -1",
        "",
    ]
    for index, (model, w, l) in enumerate(geometries):
        gate, drain = ("mirror_gate", "mirror_drain") if model.startswith("pfet") else ("gate", "drain")
        lines += [
            f"Vg{index} g{index} {gate} 0",
            f"Vd{index} d{index} {drain} 0",
            f"XM{index} d{index} g{index} 0 0 sky130_fd_pr__{model} W={w} L={l} nf=1 m=1",
        ]
    currents = " ".join(f"i(vd{index})" for index in range(len(geometries)))
    lines += control_start() + [
        "  option temp = $t",
        f"  alter vdrain dc = {DRAIN_FIT}",
        f"  dc vgate {start} {stop} {step}",
        f"  wrdata fit_$t {currents}",
        f"  alter vdrain dc = {DRAIN_LOW}",
        f"  dc vgate {start} {stop} {step}",
        f"  wrdata low_$t {currents}",
        f"  alter vdrain dc = {DRAIN_TRIODE}",
        f"  dc vgate {start} {stop} {step}",
        f"  wrdata triode_$t {currents}",
        "  alter vgate dc = 0",
        f"  dc vdrain {OFF_SWEEP[0]} {OFF_SWEEP[1]} {OFF_SWEEP[2]}",
        f"  wrdata off_$t {currents}",
    ]
    return "\n".join(lines + control_end()) + "\n"


def body_name(v_sb: float) -> str:
    """0.2 V as 0p2, as in the column names."""
    return f"{v_sb:g}".replace(".", "p")


def body_deck(corner: str, geometries: list, library: str = LIBRARY) -> str:
    """Gate sweeps at the fit's |V_DS| with the source reverse-biased from the bulk.

    It is a deck of its own, so the sweeps of deck() keep their circuit and
    their currents. The gate and drain sources sit on the source node, so the
    sweep scale is |V_GS| at every bias.
    """
    start, stop, step = GATE_SWEEP
    lines = [
        f"extract {corner}: body effect sweeps of {len(geometries)} geometries",
        f".lib {library} {corner}",
        "",
        "* Sweep nodes, mirrored for the pfets, whose source sits below their n-well at 0",
        "Vsource source 0 0",
        "Vgate gate source 0",
        f"Vdrain drain source {DRAIN_FIT}",
        "Esource mirror_source 0 source 0 -1",
        "Egate mirror_gate 0 gate 0 -1",
        "Edrain mirror_drain 0 drain 0 -1",
        "",
    ]
    for index, (model, w, l) in enumerate(geometries):
        nodes = ("mirror_gate", "mirror_drain", "mirror_source") if model.startswith("pfet") else ("gate", "drain", "source")
        gate, drain, source = nodes
        lines += [
            f"Vd{index} d{index} {drain} 0",
            f"XM{index} d{index} {gate} {source} 0 sky130_fd_pr__{model} W={w} L={l} nf=1 m=1",
        ]
    currents = " ".join(f"i(vd{index})" for index in range(len(geometries)))
    lines += control_start() + ["  option temp = $t"]
    for v_sb in BODY_SWEEPS:
        lines += [
            f"  alter vsource dc = {v_sb:g}",
            f"  dc vgate {start} {stop} {step}",
            f"  wrdata body_{body_name(v_sb)}_$t {currents}",
        ]
    return "\n".join(lines + control_end()) + "\n"


def run_deck(run: Path, corner: str, name: str, text: str) -> None:
    (run / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True,
            timeout=NGSPICE_TIMEOUT, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError as error:
        raise ExtractError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractError(f"ngspice did not finish {name}.sp of corner {corner} in {NGSPICE_TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    # ngspice can exit 0 after a failed analysis, so the log is searched as well
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        tail = "\n".join((failed or log.splitlines())[-10:])
        raise ExtractError(f"ngspice failed on {name}.sp of corner {corner} (exit {result.returncode}):\n{tail}")


def run_corner(folder: Path, corner: str, geometries: list) -> Path:
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    run_deck(run, corner, "extract", deck(corner, geometries))
    run_deck(run, corner, "body", body_deck(corner, geometries))
    return run


# ngspice output

def read_wrdata(path: Path, count: int, points: int) -> tuple:
    """The sweep scale and a (points, count) array of drain current magnitudes."""
    if not path.exists():
        raise ExtractError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ExtractError(f"{path} is empty")
    names = lines[0].split()
    expected = [f"i(vd{index})" for index in range(count)]
    if [name.lower() for name in names[1:]] != expected:
        raise ExtractError(f"{path}: header {' '.join(names)} does not list the {count} drain currents in order")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ExtractError(f"{path} line {number}: {line.strip()!r} is not a row of numbers") from error
        if len(values) != count + 1 or not all(np.isfinite(values)):
            raise ExtractError(f"{path} line {number}: expected {count + 1} finite numbers, got {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise ExtractError(f"{path} has {len(rows)} sweep points, not {points}")
    data = np.array(rows)
    return data[:, 0], np.abs(data[:, 1:])


# fit

def _log_interpolation(u):
    return 2 * np.log(np.logaddexp(0.0, u / 2))


def _log_slope(u):
    """d/du of the log of the interpolation function."""
    soft = np.logaddexp(0.0, u / 2)
    return np.exp(u / 2 - soft) / soft


def ekv_log_current(params, gate, ut, drain=None):
    """Log drain current in saturation, or forward minus reverse at a drain voltage when one is given."""
    vt0, n, log_is = params
    forward = (gate - vt0) / (n * ut)
    if drain is None:
        return log_is + _log_interpolation(forward)
    log_forward = _log_interpolation(forward)
    return log_is + log_forward + np.log1p(-np.exp(_log_interpolation(forward - drain / ut) - log_forward))


def _jacobian(params, gate, ut, drain=None):
    vt0, n, _ = params
    forward = (gate - vt0) / (n * ut)
    slope = _log_slope(forward)
    if drain is not None:
        reverse = forward - drain / ut
        ratio = np.exp(_log_interpolation(reverse) - _log_interpolation(forward))
        slope = (slope - ratio * _log_slope(reverse)) / (1 - ratio)
    return np.column_stack([-slope / (n * ut), -slope * forward / n, np.ones_like(gate)])


def forward_inversion(params, gate, ut):
    vt0, n, _ = params
    return np.exp(_log_interpolation((gate - vt0) / (n * ut)))


def _rising(current: np.ndarray) -> slice:
    """The part of a gate sweep above its lowest current, which leaves out GIDL at negative gate voltages."""
    return slice(int(np.argmin(current)), len(current))


def _start(gate, current, ut):
    """Start values from the sweep: n from the steepest slope, V_T0 where the slope has fallen to 72 % of it."""
    log_current = np.log(current)
    slope = np.gradient(log_current, gate)
    usable = current > 1e3 * current.min()
    if usable.sum() < 10:
        raise ExtractError("the sweep spans less than three decades of current")
    steepest = int(np.argmax(np.where(usable, slope, -np.inf)))
    n = 1 / (slope[steepest] * ut)
    beyond = np.nonzero(slope[steepest:] < 0.721 * slope[steepest])[0]
    if not len(beyond):
        raise ExtractError("the sweep ends before moderate inversion")
    knee = steepest + int(beyond[0])
    return np.array([gate[knee], n, log_current[knee] - 2 * np.log(np.log(2))])


def _least_squares(params, gate, log_current, ut, drain=None):
    damping = 1e-3
    residual = ekv_log_current(params, gate, ut, drain) - log_current
    cost = residual @ residual
    for _ in range(SOLVER_STEPS):
        jacobian = _jacobian(params, gate, ut, drain)
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ residual)
        trial = params + step
        if trial[1] <= 0.5:
            damping *= 10
            continue
        trial_residual = ekv_log_current(trial, gate, ut, drain) - log_current
        trial_cost = trial_residual @ trial_residual
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30) and np.max(np.abs(step)) < 1e-9
            params, residual, cost = trial, trial_residual, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return params


def _fit_over_range(gate, current, ut, ic_range, drain, levels, label: str, what: str) -> tuple:
    """Least squares over the points whose level lies in the range, where the level moves with the fit.

    The range can end up swapping one edge point back and forth, so we stop at
    the first range that comes round again.
    """
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if not np.all(np.isfinite(current)):
        raise ExtractError("the sweep has a drain current that is not a finite number")
    if np.any(current <= 0):
        raise ExtractError("the sweep has a zero drain current")
    rising = _rising(current)
    gate, current = gate[rising], current[rising]
    log_current = np.log(current)
    low, high = ic_range

    params = _start(gate, current, ut)
    seen = []
    for _ in range(FIT_ROUNDS):
        level = levels(params, gate, current)
        inside = (level >= low) & (level <= high)
        if any(np.array_equal(inside, earlier) for earlier in seen):
            break
        if inside.sum() < 20:
            raise ExtractError(f"only {inside.sum()} sweep points between {label} {low:g} and {high:g}")
        seen.append(inside)
        params = _least_squares(params, gate[inside], log_current[inside], ut, drain)
    else:
        raise ExtractError(f"the {what} did not settle in {FIT_ROUNDS} rounds")

    level = levels(params, gate, current)
    if level[0] > low or level[-1] < high:
        raise ExtractError(f"the sweep does not reach from {label} {low:g} to {high:g}")
    inside = (level >= low) & (level <= high)
    ratio = np.exp(ekv_log_current(params, gate[inside], ut, drain) - log_current[inside])
    return params, float(np.max(np.abs(ratio - 1)))


def fit_ekv(gate, current, ut, ic_range=FIT_RANGES[0]) -> dict:
    """Fit V_T0, n and I_S to one saturation sweep over the given range of inversion coefficient."""
    params, error = _fit_over_range(gate, current, ut, ic_range, None, lambda params, gate, current: current / np.exp(params[2]),
                                    "IC", "fitted range")
    return {
        "vt0_v": float(params[0]),
        "n": float(params[1]),
        "is_a": float(np.exp(params[2])),
        "fit_error": error,
        "fit_ic_min": ic_range[0],
        "fit_ic_max": ic_range[1],
    }


def fit_triode(gate, current, ut, drain=DRAIN_TRIODE, ic_range=TRIODE_RANGES[0]) -> dict:
    """Fit V_T0, n and I_S to one sweep at a small drain voltage, with the reverse current included.

    The range is in forward inversion coefficient, which depends on the fit itself.
    """
    params, error = _fit_over_range(gate, current, ut, ic_range, drain, lambda params, gate, current: forward_inversion(params, gate, ut),
                                    "forward IC", "triode fit range")
    return {
        "triode_vt0_v": float(params[0]),
        "triode_n": float(params[1]),
        "triode_is_a": float(np.exp(params[2])),
        "triode_fit_error": error,
        "triode_ic_min": ic_range[0],
        "triode_ic_max": ic_range[1],
    }


def gate_at(gate, current, level: float) -> float:
    """Gate voltage where the rising part of a sweep crosses a current, interpolated in log current."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    rising = _rising(current)
    gate, current = gate[rising], current[rising]
    below = np.nonzero(current < level)[0]
    if not len(below) or below[-1] == len(current) - 1:
        raise ExtractError(f"the sweep does not cross {level:.3g} A")
    index = int(below[-1])
    low, high = np.log(current[index]), np.log(current[index + 1])
    return float(gate[index] + (np.log(level) - low) / (high - low) * (gate[index + 1] - gate[index]))


def slope_factor(gate, current, ut, specific) -> float:
    first, second = (level * specific for level in ETA_DECADE)
    return (gate_at(gate, current, second) - gate_at(gate, current, first)) / (ut * np.log(second / first))


def drain_sensitivity(gate, current_fit, current_low, specific) -> float:
    level = SIGMA_LEVEL * specific
    return (gate_at(gate, current_low, level) - gate_at(gate, current_fit, level)) / (DRAIN_FIT - DRAIN_LOW)


def off_currents(drain, current) -> list:
    values = []
    for target in OFF_DRAINS:
        match = np.nonzero(np.abs(drain - target) < 1e-6)[0]
        if len(match) != 1:
            raise ExtractError(f"the off sweep has no point at {target} V")
        values.append(float(current[match[0]]))
    return values


def body_shifts(gate, current_fit, body_currents, specific) -> dict:
    """Rise of |V_GS| at IC BODY_LEVEL for each bias of BODY_BIASES, against the body deck's own zero-bias sweep."""
    level = BODY_LEVEL * specific
    reference, *biased = body_currents
    start = gate_at(gate, reference, level)
    miss = start - gate_at(gate, current_fit, level)
    if abs(miss) > BODY_REFERENCE_LIMIT:
        raise ExtractError(f"the body sweep at V_SB = 0 is {miss * 1e3:.3f} mV off the saturation sweep at IC {BODY_LEVEL:g}")
    shifts = {column: gate_at(gate, current, level) - start for column, current in zip(BODY_COLUMNS, biased)}
    values = [shifts[column] for column in BODY_COLUMNS]
    if not (0 < values[0] and all(first < second for first, second in zip(values, values[1:]))):
        found = ", ".join(f"{column} {value * 1e3:.3f} mV" for column, value in shifts.items())
        raise ExtractError(f"the body shifts do not rise with V_SB from zero: {found}")
    return shifts


def measure(gate, current_fit, current_low, body_currents, ut, ic_range) -> dict:
    fitted = fit_ekv(gate, current_fit, ut, ic_range)
    return {
        **fitted,
        "eta": float(slope_factor(gate, current_fit, ut, fitted["is_a"])),
        "sigma_v_per_v": float(drain_sensitivity(gate, current_fit, current_low, fitted["is_a"])),
        **body_shifts(gate, current_fit, body_currents, fitted["is_a"]),
    }


def analyse(run: Path, corner: str, geometries: list) -> list:
    """One row per geometry and temperature, holding a candidate fit for every range."""
    count = len(geometries)
    gate_points = sweep_points(*GATE_SWEEP)
    off_points = sweep_points(*OFF_SWEEP)
    rows = []
    for temp in TEMPERATURES:
        ut = thermal_voltage(temp)
        gate, fit_currents = read_wrdata(run / f"fit_{temp}", count, gate_points)
        low_gate, low_currents = read_wrdata(run / f"low_{temp}", count, gate_points)
        triode_gate, triode_currents = read_wrdata(run / f"triode_{temp}", count, gate_points)
        drain, off = read_wrdata(run / f"off_{temp}", count, off_points)
        body = [read_wrdata(run / f"body_{body_name(v_sb)}_{temp}", count, gate_points) for v_sb in BODY_SWEEPS]
        if not all(np.allclose(gate, other) for other in (low_gate, triode_gate, *(scale for scale, _ in body))):
            raise ExtractError(f"{run}: the gate sweeps at {temp} C have different scales")
        for index, (model, w, l) in enumerate(geometries):
            try:
                candidates = [
                    measure(gate, fit_currents[:, index], low_currents[:, index],
                            [currents[:, index] for _, currents in body], ut, ic_range)
                    for ic_range in FIT_RANGES
                ]
                triode = [
                    fit_triode(gate, triode_currents[:, index], ut, DRAIN_TRIODE, ic_range)
                    for ic_range in TRIODE_RANGES
                ]
                ioff = off_currents(drain, off[:, index])
            except ExtractError as error:
                raise ExtractError(f"{model} W={w} L={l} {corner} {temp} C: {error}") from error
            rows.append({
                "model": model, "w": w, "l": l, "corner": corner, "temp_c": temp, "candidates": candidates,
                "triode_candidates": triode,
                "ioff_1v0_a": ioff[0], "ioff_1v2_a": ioff[1], "ioff_1v8_a": ioff[2],
            })
    return rows


def choose_ranges(rows: list, key="candidates", error="fit_error", limit=MAX_FIT_ERROR) -> dict:
    """For each model, the index of the widest fit range whose largest error is within the limit."""
    chosen = {}
    for model in dict.fromkeys(row["model"] for row in rows):
        own = [row for row in rows if row["model"] == model]
        count = len(own[0][key])
        chosen[model] = count - 1
        for index in range(count):
            if max(row[key][index][error] for row in own) <= limit:
                chosen[model] = index
                break
    return chosen


def settle(rows: list) -> list:
    chosen = choose_ranges(rows)
    triode = choose_ranges(rows, "triode_candidates", "triode_fit_error", MAX_TRIODE_ERROR)
    settled = []
    for row in rows:
        fields = {key: value for key, value in row.items() if key not in ("candidates", "triode_candidates")}
        settled.append({
            **fields, **row["candidates"][chosen[row["model"]]], **row["triode_candidates"][triode[row["model"]]],
        })
    return settled


# table

FORMATS = {
    "vt0_v": "{:.5f}", "n": "{:.4f}", "is_a": "{:.3e}", "fit_error": "{:.4f}", "fit_ic_min": "{:g}",
    "fit_ic_max": "{:g}", "triode_vt0_v": "{:.5f}", "triode_n": "{:.4f}", "triode_is_a": "{:.3e}",
    "triode_fit_error": "{:.4f}", "triode_ic_min": "{:g}", "triode_ic_max": "{:g}", "eta": "{:.4f}",
    "sigma_v_per_v": "{:.5f}", "ioff_1v0_a": "{:.3e}", "ioff_1v2_a": "{:.3e}", "ioff_1v8_a": "{:.3e}",
    "body_0p2_v": "{:.5f}", "body_0p4_v": "{:.5f}",
}


def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise ExtractError("ngspice is not on PATH") from error
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise ExtractError("ngspice -v printed no version")
    return found.group(0)


def library_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set")
    path = Path(LIBRARY.replace("$PDK_ROOT", root))
    if not path.exists():
        raise ExtractError(f"the model library {path} is missing")
    return path


def write_table(path: Path, rows: list, command: str, version: str, library: Path) -> None:
    header = [
        f"# generated by {command} from {library} with {version} on {datetime.date.today().isoformat()}",
        f"# saturation at |V_DS| = {DRAIN_FIT} V with V_S = V_B = 0, pfet values as magnitudes",
        f"# fit_error is the largest relative drain current error between IC fit_ic_min and fit_ic_max",
        f"# triode_ columns fit forward minus reverse current at |V_DS| = {DRAIN_TRIODE} V, "
        "between forward IC triode_ic_min and triode_ic_max",
        f"# eta over IC {ETA_DECADE[0]:g} to {ETA_DECADE[1]:g}, sigma at IC {SIGMA_LEVEL:g} from |V_DS| = {DRAIN_LOW} and {DRAIN_FIT} V",
        "# off currents at V_GS = 0, all currents with gmin lowered to 1e-15 S",
        f"# body_ columns are the rise of |V_GS| at IC {BODY_LEVEL:g} and |V_DS| = {DRAIN_FIT} V with the source "
        f"{' and '.join(f'{v_sb:g}' for v_sb in BODY_BIASES)} V reverse-biased from the bulk",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([FORMATS.get(column, "{}").format(row[column]) for column in COLUMNS])


def extract(geometries: list, corners=CORNERS, folder: Path | None = None) -> list:
    with tempfile.TemporaryDirectory(prefix="moutra_extract_") as scratch:
        base = Path(folder or scratch)

        def one(corner):
            return analyse(run_corner(base, corner, geometries), corner, geometries)

        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            results = list(pool.map(one, corners))
    return settle([row for rows in results for row in rows])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m moutra.sizing.extract", description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--add", action="append", default=[], metavar="MODEL:W:L", help="another geometry to extract")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="extract only these corners")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        geometries = list(GEOMETRIES)
        for text in args.add:
            geometry = parse_geometry(text)
            if geometry not in geometries:
                geometries.append(geometry)
        library = library_path()
        version = ngspice_version()
        rows = extract(geometries, tuple(args.corner or CORNERS))
    except ExtractError as error:
        print(f"extract failed: {error}", file=sys.stderr)
        return 1

    words = ["python3", "-m", "moutra.sizing.extract", *(argv if argv is not None else sys.argv[1:])]
    write_table(args.output, rows, shlex.join(words), version, library)
    print(f"wrote {len(rows)} rows to {args.output}")
    for model in dict.fromkeys(row["model"] for row in rows):
        worst = max((row for row in rows if row["model"] == model), key=lambda row: row["fit_error"])
        flag = "" if worst["fit_error"] <= MAX_FIT_ERROR else f", above the limit of {MAX_FIT_ERROR:g}"
        print(f"{model}: fitted over IC {worst['fit_ic_min']:g} to {worst['fit_ic_max']:g}, largest error "
              f"{worst['fit_error']:.3f} at W={worst['w']} L={worst['l']} {worst['corner']} {worst['temp_c']} C{flag}")
        worst = max((row for row in rows if row["model"] == model), key=lambda row: row["triode_fit_error"])
        flag = "" if worst["triode_fit_error"] <= MAX_TRIODE_ERROR else f", above the limit of {MAX_TRIODE_ERROR:g}"
        print(f"{model}: triode fitted over forward IC {worst['triode_ic_min']:g} to {worst['triode_ic_max']:g}, "
              f"largest error {worst['triode_fit_error']:.3f} at W={worst['w']} L={worst['l']} {worst['corner']} "
              f"{worst['temp_c']} C{flag}")
    print(f"took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
