"""Device parameters from the extracted table, and the EKV equations the sizing uses."""

import csv
import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "device_params.csv"

COLUMNS = (
    "model", "w", "l", "corner", "temp_c", "vt0_v", "n", "is_a", "fit_error", "fit_ic_min", "fit_ic_max",
    "triode_vt0_v", "triode_n", "triode_is_a", "triode_fit_error", "triode_ic_min", "triode_ic_max",
    "eta", "sigma_v_per_v", "ioff_1v0_a", "ioff_1v2_a", "ioff_1v8_a", "body_0p2_v", "body_0p4_v",
)
NUMBERS = COLUMNS[5:]
LOG_COLUMNS = ("is_a", "triode_is_a", "ioff_1v0_a", "ioff_1v2_a", "ioff_1v8_a")
POSITIVE = (
    "n", "is_a", "fit_ic_min", "fit_ic_max", "triode_n", "triode_is_a", "triode_ic_min", "triode_ic_max", "eta",
    "ioff_1v0_a", "ioff_1v2_a", "ioff_1v8_a", "body_0p2_v", "body_0p4_v",
)
# source-bulk reverse biases of the body_ columns, in V
BODY_BIASES = (0.2, 0.4)
BODY_COLUMNS = ("body_0p2_v", "body_0p4_v")
BODY_RANGE = (0.0, 0.6)
SURFACE_RANGE = (0.05, 3.0)
BISECTION_STEPS = 100

TEMP_MIN = -40
TEMP_MAX = 85
TEMP_STEP = 5
FIT_DRAIN = 0.6
TRIODE_DRAIN = 0.05

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


@dataclass(frozen=True)
class DeviceParams:
    """One device at one corner and temperature.

    vt0_v, n and is_a are the EKV fit at |V_DS| = fit_drain_v, the saturation
    fit as loaded. triode_params swaps in the triode_ fit. body_0p2_v and
    body_0p4_v are the rise of |V_GS| at IC 0.01 with the source 0.2 and 0.4 V
    reverse-biased from the bulk.
    """

    model: str
    w: float
    l: float
    corner: str
    temp_c: float
    vt0_v: float
    n: float
    is_a: float
    fit_error: float
    fit_ic_min: float
    fit_ic_max: float
    triode_vt0_v: float
    triode_n: float
    triode_is_a: float
    triode_fit_error: float
    triode_ic_min: float
    triode_ic_max: float
    eta: float
    sigma_v_per_v: float
    ioff_1v0_a: float
    ioff_1v2_a: float
    ioff_1v8_a: float
    body_0p2_v: float
    body_0p4_v: float
    fit_drain_v: float = FIT_DRAIN

    @property
    def polarity(self) -> int:
        return -1 if self.model.startswith("pfet") else 1

    @property
    def ut(self) -> float:
        return thermal_voltage(self.temp_c)


def _size(value: float) -> float:
    return round(float(value), 6)


class DeviceTable:
    def __init__(self, rows: dict, source: str):
        self.rows = rows
        self.source = source
        self._corners, self._geometries = {}, {}
        for model, w, l, corner, _ in rows:
            self._corners.setdefault(model, set()).add(corner)
            self._geometries.setdefault(model, set()).add((w, l))

    @property
    def models(self) -> list:
        return sorted(self._corners)

    def corners(self, model: str) -> list:
        return sorted(self._corners.get(model, ()))

    def geometries(self, model: str) -> list:
        return sorted(self._geometries.get(model, ()))

    def params(self, model: str, w: float, l: float, corner: str, temp_c: float) -> DeviceParams:
        """Exact on the 5 C grid. Between grid points we interpolate linearly, and in log for the currents."""
        if model not in self._corners:
            raise ModelError(f"unknown model {model}; {self.source} has {', '.join(self.models)}")
        w, l = _size(w), _size(l)
        if (w, l) not in self._geometries[model]:
            known = ", ".join(f"{width:g}/{length:g}" for width, length in self.geometries(model))
            raise ModelError(f"no {model} with W={w:g} L={l:g} in {self.source}; W/L there are {known}")
        if corner not in self._corners[model]:
            raise ModelError(f"unknown corner {corner} for {model}; {self.source} has {', '.join(self.corners(model))}")
        temp_c = float(temp_c)
        if not TEMP_MIN <= temp_c <= TEMP_MAX:
            raise ModelError(f"temperature {temp_c:g} C is outside {TEMP_MIN} to {TEMP_MAX} C")

        below = TEMP_MIN + TEMP_STEP * math.floor((temp_c - TEMP_MIN) / TEMP_STEP + 1e-9)
        fraction = (temp_c - below) / TEMP_STEP
        if fraction < 1e-9:
            return self._row(model, w, l, corner, below)
        lower = self._row(model, w, l, corner, below)
        upper = self._row(model, w, l, corner, below + TEMP_STEP)
        values = {}
        for name in NUMBERS:
            first, second = getattr(lower, name), getattr(upper, name)
            if name in LOG_COLUMNS:
                values[name] = math.exp((1 - fraction) * math.log(first) + fraction * math.log(second))
            else:
                values[name] = (1 - fraction) * first + fraction * second
        # fit figures of the worse neighbour
        values["fit_error"] = max(lower.fit_error, upper.fit_error)
        values["fit_ic_min"] = max(lower.fit_ic_min, upper.fit_ic_min)
        values["fit_ic_max"] = min(lower.fit_ic_max, upper.fit_ic_max)
        values["triode_fit_error"] = max(lower.triode_fit_error, upper.triode_fit_error)
        values["triode_ic_min"] = max(lower.triode_ic_min, upper.triode_ic_min)
        values["triode_ic_max"] = min(lower.triode_ic_max, upper.triode_ic_max)
        return DeviceParams(model=model, w=w, l=l, corner=corner, temp_c=temp_c, **values)

    def _row(self, model, w, l, corner, temp) -> DeviceParams:
        key = (model, w, l, corner, int(temp))
        if key not in self.rows:
            raise ModelError(f"{self.source} has no row for {model} W={w:g} L={l:g} {corner} at {temp} C")
        return DeviceParams(model=model, w=w, l=l, corner=corner, temp_c=float(temp), **self.rows[key])


def load(path=TABLE) -> DeviceTable:
    path = Path(path)
    if not path.exists():
        raise ModelError(f"the device table {path} is missing")
    lines = path.read_text().splitlines()
    body = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not body:
        raise ModelError(f"{path} has no header line")

    header = next(csv.reader([body[0][1]]))
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise ModelError(f"{path} is missing the column {', '.join(missing)}")

    rows = {}
    for number, line in body[1:]:
        values = next(csv.reader([line]))
        if len(values) != len(header):
            raise ModelError(f"{path} line {number} has {len(values)} fields, not {len(header)}")
        record = dict(zip(header, values))
        where = f"{path} line {number}"
        numbers = {name: _number(record[name], name, where) for name in ("w", "l", "temp_c", *NUMBERS)}
        for name in POSITIVE:
            if numbers[name] <= 0:
                raise ModelError(f"{where}: {name} must be positive, not {record[name]!r}")
        if numbers["body_0p4_v"] <= numbers["body_0p2_v"]:
            raise ModelError(f"{where}: body_0p4_v {record['body_0p4_v']!r} is not above body_0p2_v {record['body_0p2_v']!r}")
        if not numbers["temp_c"].is_integer():
            raise ModelError(f"{where}: temp_c {record['temp_c']!r} is not on the {TEMP_STEP} C grid")
        key = (record["model"], _size(numbers["w"]), _size(numbers["l"]), record["corner"], int(numbers["temp_c"]))
        if key in rows:
            raise ModelError(f"{where} repeats {' '.join(str(part) for part in key)}")
        rows[key] = {name: numbers[name] for name in NUMBERS}
    if not rows:
        raise ModelError(f"{path} has no rows")
    return DeviceTable(rows, str(path))


def _number(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} {text!r} is not a finite number")
    return value


@lru_cache(maxsize=None)
def default_table() -> DeviceTable:
    return load(TABLE)


def params(model: str, w: float, l: float, corner: str, temp_c: float, table: DeviceTable | None = None) -> DeviceParams:
    return (table or default_table()).params(model, w, l, corner, temp_c)


def triode_params(p: DeviceParams) -> DeviceParams:
    """The same device with the triode fit in place of the saturation fit, for a device at small |V_DS|."""
    if p.fit_drain_v == TRIODE_DRAIN:
        return p
    return replace(
        p, vt0_v=p.triode_vt0_v, n=p.triode_n, is_a=p.triode_is_a, fit_error=p.triode_fit_error,
        fit_ic_min=p.triode_ic_min, fit_ic_max=p.triode_ic_max, fit_drain_v=TRIODE_DRAIN,
    )


def stacked(p: DeviceParams, count: int) -> DeviceParams:
    """Equal devices in series with a common gate, as one device with both specific currents divided by count."""
    if not (isinstance(count, int) and count >= 1):
        raise ModelError(f"a stack needs a whole number of devices, not {count!r}")
    return replace(p, is_a=p.is_a / count, triode_is_a=p.triode_is_a / count)


# body effect

def _body_ratio(phi: float) -> float:
    first, second = BODY_BIASES
    return (math.sqrt(phi + second) - math.sqrt(phi)) / (math.sqrt(phi + first) - math.sqrt(phi))


def body_fit(p: DeviceParams) -> tuple:
    """gamma (V^0.5) and phi (V) of dV = gamma (sqrt(phi + v_sb) - sqrt(phi)) through the two body_ columns.

    The ratio of the two columns rises with phi, so phi is found by bisection.
    """
    ratio = p.body_0p4_v / p.body_0p2_v
    low, high = SURFACE_RANGE
    if not _body_ratio(low) <= ratio <= _body_ratio(high):
        raise ModelError(
            f"{p.model} W={p.w:g} L={p.l:g} {p.corner} {p.temp_c:g} C: body_0p4_v / body_0p2_v = {ratio:.4f} has no "
            f"phi between {low:g} and {high:g} V, where the ratio runs from {_body_ratio(low):.4f} to {_body_ratio(high):.4f}"
        )
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if _body_ratio(middle) < ratio:
            low = middle
        else:
            high = middle
    phi = (low + high) / 2
    return p.body_0p2_v / (math.sqrt(phi + BODY_BIASES[0]) - math.sqrt(phi)), phi


def body_shift(p: DeviceParams, v_sb: float) -> float:
    """Rise of |V_GS| (V) at a source-bulk reverse bias v_sb (V, 0 to 0.6) for the same weak-inversion current.

    At the two tabulated biases it is the tabulated value itself, which the
    fitted curve meets to rounding.
    """
    low, high = BODY_RANGE
    if not low <= v_sb <= high:
        raise ModelError(f"body_shift needs a source-bulk reverse bias from {low:g} to {high:g} V, not {v_sb!r}")
    gamma, phi = body_fit(p)
    for bias, column in zip(BODY_BIASES, BODY_COLUMNS):
        if v_sb == bias:
            return getattr(p, column)
    return gamma * (math.sqrt(phi + v_sb) - math.sqrt(phi))


# EKV

def interpolation(u):
    """EKV inversion coefficient of a normalised pinch-off less source potential."""
    return np.logaddexp(0.0, np.asarray(u, float) / 2) ** 2


def normalised_pinch(level: float) -> float:
    """The inverse of interpolation: the normalised potential that gives an inversion coefficient."""
    if not level > 0:
        raise ModelError(f"an inversion coefficient must be positive, not {level}")
    return 2 * math.log(math.expm1(math.sqrt(level)))


def drain_current(p: DeviceParams, vg, vs, vd):
    """Forward minus reverse current from bulk-referenced voltages, so triode is covered.

    Voltages keep their real signs, so for a pfet they are negative in normal
    operation, and the current is then positive from source to drain. The
    threshold moves by sigma_v_per_v per volt of |V_DS| away from the fit's
    own |V_DS|, the shift the table measured in weak inversion.
    """
    vg, vs, vd = (p.polarity * np.asarray(value, float) for value in (vg, vs, vd))
    vt0 = p.vt0_v - p.sigma_v_per_v * (np.abs(vd - vs) - p.fit_drain_v)
    pinch = (vg - vt0) / p.n
    current = p.is_a * (interpolation((pinch - vs) / p.ut) - interpolation((pinch - vd) / p.ut))
    return current if current.ndim else float(current)


def gate_voltage(p: DeviceParams, current: float, vs: float = 0.0) -> float:
    """Bulk-referenced gate voltage that carries a current in saturation at the fit's |V_DS|."""
    if p.fit_drain_v != FIT_DRAIN:
        raise ModelError("gate_voltage inverts the saturation current and needs the saturation parameters")
    if not current > 0:
        raise ModelError(f"gate_voltage needs a positive current, not {current}")
    pinch = p.polarity * vs + p.ut * normalised_pinch(current / p.is_a)
    return p.polarity * (p.vt0_v + p.n * pinch)


def inversion_coefficient(p: DeviceParams, current):
    ratio = np.asarray(current, float) / p.is_a
    return ratio if ratio.ndim else float(ratio)
