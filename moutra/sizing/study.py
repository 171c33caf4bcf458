"""Record of the I_s generator study, as printed by its probe."""

from dataclasses import dataclass

from moutra.sizing.notes import fill, list_table

COMMAND = "python3 benches/probes/bias_study.py --jobs 3"
RUN = "ngspice-45 with the kit's combined models, run on 2026-12-22"
LIMITS = {"slope": 0.15, "shape": 1.0, "supply": 0.3, "current": 25.0}


@dataclass(frozen=True)
class Attempt:
    label: str
    probe: str
    generator: str
    slope: float | None
    shape: float | None
    supply: float | None
    current: float | None
    outcome: str


# worst figure over tt, ss, ff, sf and fs; None where the probe could not measure it
ATTEMPTS = (
    Attempt("1", "divided_vgs", "V_SG6/8 from an ideal divider, buffered by an ideal amplifier across R7 (4 x 0.42/20) on the gate line of M5",
            0.114, 25.86, 0.925, 29.37, "fails slope at sf, process shape at every corner but tt, and supply at sf"),
    Attempt("2", "nfet_loop", "a second loop with an nfet triode resistor (12 x 0.42/20) and an nfet gate diode (24 x 0.42/20)",
            None, None, None, 27.75,
            "the loop leaves its ramp's operating point in the temperature or supply sweep at every corner; "
            "where it holds, the slope is negative (-0.20 %/C at tt, -5.1 %/C at ff)"),
    Attempt("3", "threshold_0.5", "0.5 I_B plus the V_SG6/8 term of attempt 1", 0.082, 18.74, 0.639, 29.37,
            "fails slope at ss and sf, process shape and supply"),
    Attempt("3", "threshold_1", "1 I_B plus the V_SG6/8 term of attempt 1", 0.064, 17.30, 0.489, 29.37,
            "fails slope at ss and sf, process shape and supply; chosen"),
    Attempt("3", "threshold_2", "2 I_B plus the V_SG6/8 term of attempt 1", 0.044, 15.84, 0.332, 29.37,
            "fails slope at every corner, process shape and supply"),
)
CHOSEN = "threshold_1"

# the loop alone and a case with ideal drops, for the diagnosis
CORE_BIAS_NA = {"tt": (3.02, 2.69, 3.03)}
IDEAL_SHAPE_C = 0.10
IDEAL_SLOPE = 0.177


def rows() -> list:
    return []


def _figure(value, digits: int) -> str:
    return "not measured" if value is None else f"{value:.{digits}f}"




def sections() -> list:
    heads = ("attempt", "probe", "I_s generator", "least slope (%/C)", "process shape (C)", "supply change (%)",
             "current at tt, 27 C (nA)", "outcome")
    body = [heads] + [(a.label, f"``{a.probe}``", a.generator, _figure(a.slope, 3), _figure(a.shape, 2),
                       _figure(a.supply, 3), _figure(a.current, 1), a.outcome) for a in ATTEMPTS]
    body.append(("target", "", "", f"at least {LIMITS['slope']:g}", f"at most {LIMITS['shape']:g}",
                 f"at most {LIMITS['supply']:g}", f"at most {LIMITS['current']:g}", ""))
    lines = list_table(body[0], body[1:])

    typical = CORE_BIAS_NA["tt"]
    text = ["I_s study\n---------", fill(f"""
        Every attempt was run at transistor level on the planned loop by ``{COMMAND}`` ({RUN}). Each
        corner's VDD ramp at 27 C gives the operating point, and a second deck sweeps temperature
        from 85 down to -40 C and the supply from 0.9 to 1.2 V from that point. The probe's loop has
        ideal cascode gate offsets of 0.2 V and a start-up kick, and attempts 1 and 3 an ideal divider
        and buffer, so its current leaves out the buffer. The figures are the worst over tt, ss, ff,
        sf and fs. Process shape scales each corner's ln(I_t/I_s) to tt at 30 C and takes the
        difference to C through the local slope of tt."""), lines, fill(f"""
        No attempt meets the four figures, so the best is kept and the item stays on the open list.
        The rule for the best was the largest I_B share whose slope at tt stays above 0.15 %/C,
        which picks ``{CHOSEN}``."""), fill(f"""
        The loop itself is the cause. The probe ``core`` holds I_s constant, and I_B at tt is
        {typical[0]:g}, {typical[1]:g} and {typical[2]:g} nA at -40, 30 and 85 C, so the loop's
        own current is not monotonic. The drop across M5 comes from the pfet pair, whose
        weak-inversion slope factor falls from about 1.9 at -40 C to 1.5 at 85 C in the kit's models,
        and at 85 C a pfet_01v8_lvt carries about 1.5 nA per square at ff and 5 nA per square at
        fs with V_SG = 0, so the pair cannot stay in weak inversion there. The probe ``ideal_drops`` puts an ideal PTAT drop
        (1.25 V_T ln 8) across R5 and an ideal 80 mV across R7, both on the gate line of M6. It gives
        a least slope of {IDEAL_SLOPE:g} %/C and a process shape within {IDEAL_SHAPE_C:.2f} C at every
        corner, so two matched triode resistors on one gate line cancel the process as intended, and
        what is missing is a clean PTAT drop and a flat reference across them.""")]
    return ["\n\n".join(text) + "\n"]
