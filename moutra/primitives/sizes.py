"""Size checks shared by the transistor primitives."""

from numbers import Real

from moutra import devices
from moutra.geometry import GRID
from moutra.sizing.table import PFET_MIN_L_1V0


def check_transistor(what: str, models, device: str, w, l) -> None:
    """Refuse a model the primitive does not draw, a size with no model, one off the grid, or a short pfet."""
    if device not in models:
        raise ValueError(f"a {what} is drawn from {' or '.join(models)}, not {device}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ValueError(f"{key} must be a number in um, not {value!r}")
    problems = devices.size_problems(device, w, l)
    if problems:
        raise ValueError("; ".join(problems))
    for key, value in (("w", w), ("l", l)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ValueError(f"{key}={value} um is off the {GRID * 1000:g} nm grid")
    if device.startswith("pfet") and l < PFET_MIN_L_1V0 - devices.LIMIT_TOLERANCE:
        raise ValueError(f"a pfet {what} on the 1.0 V supply needs L of at least {PFET_MIN_L_1V0:g} um, not {l:g} um")
