#!/usr/bin/env python3
"""Bias study: I_t/I_s of the candidate I_s generators over corner, temperature and supply.

Probe only. The cascode offsets, the start-up kick and, in candidates 1 and 3,
the divider and the buffer are ideal sources. Run from the project root:

    python3 benches/probes/bias_study.py [candidate ...]

Each corner runs in its own ngspice process: a VDD ramp at 27 C finds the
operating point, then a deck with that point as nodeset sweeps temperature
from 85 C down to -40 C and the supply from 0.9 to 1.2 V at 27 C.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = tuple(range(-40, 86, 5))
TRIM_C = 30
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
KICK = "pwl(0 0 0.5m 0 0.6m 20n 1.5m 20n 1.6m 0)"

CORE = dict(K=8, wn=1, ln=8, wp=16, lp=2, w5=0.42, l5=20, n5=4, w6=0.42, l6=20, n6=6, cascode_v=0.2)


def series(name, drain, gate, source, bulk, model, w, l, count):
    nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + [source]
    return [f"X{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {model} W={w} L={l}" for index in range(count)]


def parallel(name, drain, gate, source, bulk, model, w, l, count):
    return [f"X{name}_{index} {drain} {gate} {source} {bulk} {model} W={w} L={l}" for index in range(count)]


def core(p=CORE):
    """The planned loop: M3 diode on VDD, M5 in the source of M4 (own well), nfet ratio pair K:1, all cascoded."""
    n, pf, k = (p["wn"], p["ln"]), (p["wp"], p["lp"]), p["K"]
    lines = [f"XM3 pg pg vdd vdd {PFET} W={pf[0]} L={pf[1]}", "Va1 pg pga 0"]
    lines += parallel("MC1", "pga", "vcn", "a1", "0", NFET, *n, k)
    lines += parallel("M1", "a1", "gn", "0", "0", NFET, *n, k)
    lines += series("M5", "x", "gc", "vdd", "vdd", PFET, p["w5"], p["l5"], p["n5"])
    lines += [f"XM4 b1 pg x x {PFET} W={pf[0]} L={pf[1]}", f"XMC4 gnb vcp b1 vdd {PFET} W={pf[0]} L={pf[1]}", "Vmb gnb gn 0"]
    lines += [f"XMC2 gn vcn a2 0 {NFET} W={n[0]} L={n[1]}", f"XM2 a2 gn 0 0 {NFET} W={n[0]} L={n[1]}"]
    lines += series("M6", "gc", "gc", "vdd", "vdd", PFET, p["w6"], p["l6"], p["n6"])
    lines += ["Vm6 gc gc7 0", f"XMC7 gc7 vcn c7 0 {NFET} W={n[0]} L={n[1]}", f"XM7 c7 gn 0 0 {NFET} W={n[0]} L={n[1]}"]
    lines += [f"Vcn vcn gn {p['cascode_v']}", f"Vcp pg vcp {p['cascode_v']}", f"Ikick 0 gn {KICK}"]
    lines += [f"XMTC ot vcn ct 0 {NFET} W={n[0]} L={n[1]}", f"XMT ct gn 0 0 {NFET} W={n[0]} L={n[1]}", "Vot ot 0 0.5"]
    return lines


def divided_gate(divider=8, r7_units=4, p=CORE):
    """V_SG6 divided by an ideal divider and copied by an ideal buffer across R7 on M5's gate line."""
    lines = [f"Etap vdd tap vdd gc {1.0 / divider}", "Ebuf y 0 tap 0 1", "Vm7 yr y 0"]
    return lines + series("M7R", "yr", "gc", "vdd", "vdd", PFET, p["w5"], p["l5"], r7_units)


def nfet_loop():
    """Mirror image of the core: nfet triode N5 on the mirror output N4, pfet ratio pair 8:1, cascoded."""
    nn, pp, k = (4, 4), (2, 4), 8
    lines = [f"XN3 ng ng 0 0 {NFET} W={nn[0]} L={nn[1]}"]
    lines += parallel("NC1", "ng", "vcpn", "c1n", "vdd", PFET, *pp, k) + parallel("N1", "c1n", "pgn", "vdd", "vdd", PFET, *pp, k)
    lines += series("N5", "y", "gcn", "0", "0", NFET, 0.42, 20, 12)
    lines += [f"XN4 b2 ng y 0 {NFET} W={nn[0]} L={nn[1]}", f"XNC4 b2c vcnn b2 0 {NFET} W={nn[0]} L={nn[1]}", "Vmbn pgnc b2c 0"]
    lines += [f"XNC2 pgnc vcpn c2n vdd {PFET} W={pp[0]} L={pp[1]}", f"XN2 c2n pgnc vdd vdd {PFET} W={pp[0]} L={pp[1]}"]
    lines += series("N6", "gcn", "gcn", "0", "0", NFET, 0.42, 20, 24)
    lines += ["Vm6n gcn7 gcn 0", f"XNC7 gcn7 vcpn c7n vdd {PFET} W={pp[0]} L={pp[1]}", f"XN7 c7n pgnc vdd vdd {PFET} W={pp[0]} L={pp[1]}"]
    lines += ["Vcpn pgnc vcpn 0.25", "Vcnn vcnn ng 0.2", f"Ikickn pgnc 0 {KICK}"]
    lines += [f"XNSC os vcpn cs vdd {PFET} W={pp[0]} L={pp[1]}", f"XNS cs pgnc vdd vdd {PFET} W={pp[0]} L={pp[1]}", "Vos os 0 0.5"]
    return lines


def ideal_drops(eta=1.25, ratio=8, reference=0.08, p=CORE):
    """Reference case: ideal PTAT and flat drops across R5 and R7, both on the gate line of M6."""
    lines = [f"Bptat vdd x V={eta}*8.617333e-5*(temper+273.15)*ln({ratio})", "Vmb x xr 0"]
    lines += series("M5", "xr", "gc", "vdd", "vdd", PFET, p["w5"], p["l5"], p["n5"])
    lines += [f"Vref vdd y {reference}", "Vm7 y yr 0"] + series("M7R", "yr", "gc", "vdd", "vdd", PFET, p["w5"], p["l5"], p["n5"])
    lines += series("M6", "gc", "gc", "vdd", "vdd", PFET, p["w6"], p["l6"], p["n6"]) + ["F6 gc 0 Vmb -1"]
    return lines + [f"Ikick gc 0 {KICK}"]


BASE_PROBES = {"it": "-1e9*i(Vot)", "ib": "1e9*i(Vmb)", "idd": "-1e9*i(Vdd)", "vsg6": "v(vdd)-v(gc)", "vsd5": "v(vdd)-v(x)"}


def candidates():
    """Name, netlist body, probes and a note for every attempt."""
    found = {"core": (core(), {**BASE_PROBES, "is": "1+0*v(vdd)"}, "core alone, I_s held constant")}
    found["divided_vgs"] = (core() + divided_gate(), {**BASE_PROBES, "is": "1e9*i(Vm7)"}, "1: V_SG6/8 across R7 (4 x 0.42/20)")
    found["nfet_loop"] = (core() + nfet_loop(), {**BASE_PROBES, "is": "1e9*i(Vos)"}, "2: nfet triode loop, 12 and 24 x 0.42/20")
    ideal = {"it": "-1e9*i(Vmb)", "is": "-1e9*i(Vm7)", "ib": "-1e9*i(Vmb)", "idd": "-1e9*i(Vdd)"}
    found["ideal_drops"] = (ideal_drops(), ideal, "reference: ideal 1.25 U_T ln 8 across R5 and 80 mV across R7")
    for share in (0.5, 1.0, 2.0):
        probes = {**BASE_PROBES, "is": f"{share}*1e9*i(Vmb)+1e9*i(Vm7)"}
        found[f"threshold_{share:g}"] = (core() + divided_gate(), probes, f"3: {share:g} I_B + V_SG6/8 across R7")
    return found


def nodes_of(body):
    names = set()
    for line in body:
        parts = line.split()
        if parts[0][0] in "XV" or parts[0][0] in "EI":
            names.update(parts[1:5] if parts[0][0] == "X" else parts[1:3])
    names.discard("0")
    return sorted(names)


def run_corner(corner, body, probes, work):
    header = [f"* bias study {corner}", f".lib {LIB} {corner}"]
    ramp = header + ["Vdd vdd 0 pwl(0 0 1m 1.0)"] + body + [".control", "set num_threads=1", "option temp = 27", "tran 20u 20m"]
    for node in nodes_of(body):
        ramp += [f"let w = v({node})", "let e = w[length(w)-1]", f"echo \"NODE {node} $&e\""]
    for name, expression in probes.items():
        ramp += [f"let w = {expression}", "let e = w[length(w)-1]", f"echo \"RAMP {name} $&e\""]
    ramp += [".endc", ".end"]
    path = os.path.join(work, f"ramp_{corner}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(ramp) + "\n")
    text = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=1200, cwd=work).stdout
    nodeset = dict(re.findall(r"^NODE (\S+) (\S+)$", text, re.M))
    ramp_values = {key: float(value) for key, value in re.findall(r"^RAMP (\S+) (\S+)$", text, re.M)}
    if len(ramp_values) != len(probes) or not nodeset:
        raise RuntimeError(f"{corner}: the ramp printed no operating point\n{text[-2000:]}")

    still = [re.sub(r"pwl\([^)]*\)", "0", line) if line.startswith("I") else line for line in body]
    sweep = header + ["Vdd vdd 0 1.0"] + still
    sweep += [".nodeset " + " ".join(f"v({node})={value}" for node, value in nodeset.items() if node != "vdd")]
    sweep += [".control", "set num_threads=1", "option temp = 27", "dc temp 85 -40 -5"]
    sweep += [f"let {name} = {expression}\nprint {name} > {work}/{corner}_temp_{name}.txt" for name, expression in probes.items()]
    sweep += ["dc Vdd 0.9 1.2 0.3"]
    sweep += [f"let {name} = {expression}\nprint {name} > {work}/{corner}_vdd_{name}.txt" for name, expression in probes.items()]
    sweep += [".endc", ".end"]
    path = os.path.join(work, f"sweep_{corner}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(sweep) + "\n")
    subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=1200, cwd=work)

    result = {"ramp": ramp_values}
    for kind, count in (("temp", len(TEMPS)), ("vdd", 2)):
        result[kind] = {}
        for name in probes:
            with open(f"{work}/{corner}_{kind}_{name}.txt") as handle:
                values = [float(line.split()[2]) for line in handle if re.match(r"^\d+\s", line)]
            if len(values) != count:
                raise RuntimeError(f"{corner}: {kind} sweep of {name} has {len(values)} points, not {count}")
            result[kind][name] = np.array(values[::-1] if kind == "temp" else values)
    return result


def figures(results):
    """Per-corner figures; a sweep that left the ramp's operating point gives nan for its figure."""
    temps = np.array(TEMPS, float)
    trim = TEMPS.index(TRIM_C)
    window = (temps >= -30) & (temps <= 70)

    def valid(r, kind):
        return bool(np.all(r[kind]["it"] > 0) and np.all(r[kind]["is"] > 0))

    problems = []
    for corner, r in results.items():
        at_27 = np.interp(27, temps, r["temp"]["ib"]) if valid(r, "temp") else np.nan
        if not valid(r, "temp") or abs(at_27 / r["ramp"]["ib"] - 1) > 0.05:
            problems.append(f"{corner}: the temperature sweep left the ramp's operating point")
        if not valid(r, "vdd"):
            problems.append(f"{corner}: the supply sweep left the ramp's operating point")
    typical_ok = not any(problem.startswith("tt: the temperature") for problem in problems)
    typical = np.log(results["tt"]["temp"]["it"] / results["tt"]["temp"]["is"]) if typical_ok else None
    table = {}
    for corner, r in results.items():
        row = {"slope_pct_per_c": np.nan, "shape_c": np.nan, "supply_pct": np.nan, "idd_27_na": r["ramp"]["idd"]}
        if f"{corner}: the temperature sweep left the ramp's operating point" not in problems:
            log_ratio = np.log(r["temp"]["it"] / r["temp"]["is"])
            row["slope_pct_per_c"] = 100 * np.gradient(log_ratio, temps).min()
            if typical is not None:
                scaled = log_ratio - log_ratio[trim] + typical[trim]
                row["shape_c"] = np.abs((scaled - typical) / np.gradient(typical, temps))[window].max()
        if f"{corner}: the supply sweep left the ramp's operating point" not in problems:
            supply = r["vdd"]["it"] / r["vdd"]["is"]
            row["supply_pct"] = 100 * abs(supply[1] / supply[0] - 1)
        table[corner] = row
    return table, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="I_s generator study")
    parser.add_argument("names", nargs="*")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    found = candidates()
    for name in args.names or list(found):
        body, probes, note = found[name]
        work = tempfile.mkdtemp(prefix=f"bias_study_{name}_")
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(CORNERS, pool.map(lambda corner: run_corner(corner, body, probes, work), CORNERS)))
        print(f"{name}: {note}")
        table, problems = figures(results)
        for problem in problems:
            print(f"  not measured: {problem}")
        for corner, row in table.items():
            print(f"  {corner}: " + " ".join(f"{key} = {value:.3f}" for key, value in row.items()))
        # a figure that one corner could not measure is not measured as a whole
        worst = {
            "slope_pct_per_c": min(row["slope_pct_per_c"] for row in table.values()),
            "shape_c": max(row["shape_c"] for row in table.values()),
            "supply_pct": max(row["supply_pct"] for row in table.values()),
        }
        worst = {key: (np.nan if any(np.isnan(row[key]) for row in table.values()) else value) for key, value in worst.items()}
        print(f"  worst: slope_pct_per_c = {worst['slope_pct_per_c']:.3f} shape_c = {worst['shape_c']:.2f} "
              f"supply_pct = {worst['supply_pct']:.3f} idd_tt_27_na = {table['tt']['idd_27_na']:.2f}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
