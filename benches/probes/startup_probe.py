#!/usr/bin/env python3
"""Start-up of the PTAT bias cell: VDD ramps with named changes to the start-up branch.

Probe only, not run in CI. From the project root:

    python3 benches/probes/startup_probe.py [variant ...] [--corners ...] [--temps ...] [--ramp seconds]

Every point is one ngspice process, at most two at a time. The cell is the
cross-check's template filled from the device table, with the variant's lines
added after CU and its rows added or resized. VDD ramps from 0 to 1.0 V in 1 ms
with no initial conditions, as in the cross-check, and I_B is the drain current
of M2. The settle error compares I_B at 1, 2 and 5 ms after the ramp and at 40
ms (end) with the operating point of the same netlist. That point is seeded
from a second ramp with ideal 20 nA kicks into gn and vcn and out of pg for 0.5
ms, because a plain ramp can end in the leakage state. The residual is the
current that the start-up devices pass at the operating point. MU feeds gn, so
its current enters M1, while the added devices feed vcn, pg, vcp or gc. It is
held against 1% of the M1 current, at the point and from the sizing. The extra
supply current is the cell's VDD current at the point less that of base.

Results
-------

Run on 2026-12-23 with ngspice-45 and the sky130A combined models, 1 ms ramp,
at tt, ss and ff and at -40, 27 and 85 C. The worst errors are taken over the
eight points whose operating point lies near the sizing, since ff at 85 C has
none (see the last section). Residuals are at ff and 85 C, where 1% of the
sized M1 current is 110 pA. The extra supply current is the range over all nine
points.

Each added device is a stack of two pfet_01v8_lvt of 0.42/10 with its gate on
su, like MU: MUN from VDD onto vcn, MUP from vcp to VSS, MUG from pg to VSS and
MUR from gc to VSS.

    variant        change                         worst (%)       within 5%   ff, 85 C (pA)   extra
                                                  +2 ms   +5 ms   at +5 ms    MU     added    (nA)
    base           as sized                       99.99   99.99   0 of 8      36.6    0.0     0
    vcn            MUN                            99.50   99.54   0 of 8      36.6   36.4     0 to 0.04
    vcp            MUP                            99.99  100.00   0 of 8      36.6    7.5     0 to 0.01
    pg             MUG                            99.99   99.98   1 of 8      36.6   33.7     0 to 0.04
    vcn_pg         MUN, MUG                       99.50   99.53   0 of 8      36.6   70.1     0 to 0.08
    vcn_slow       MUN, MUC 4/8, CU 10 x 10       98.92   99.38   4 of 8      36.6   36.4     0 to 0.04
    vcn_gc         MUN, MUR                       99.50   99.53   0 of 8      36.6   45.5     -0.04 to 0.06
    vcn_gc_slow    MUN, MUR, MUC 4/8, CU 10 x 10  98.83   99.35   5 of 8      36.6   45.5     -0.04 to 0.06
    vcn_gc_weak    MUN, MUR, MUC 0.42/8           98.45   99.28   3 of 8      36.6   45.5     -0.04 to 0.06
    vcn_gc_mid     MUN, MUR, MUC 0.42/8, CU 7 x 7 96.27   44.35   7 of 8      36.6   45.5     -0.04 to 0.06
    vcn_gc_slower  MUN, MUR, MUC 0.42/8,           8.06    0.41   8 of 8      36.6   45.5     -0.04 to 0.06
                   CU 10 x 10
    gc_slower      MUR, MUC 0.42/8, CU 10 x 10    99.98   99.99   2 of 8      36.6    9.1     -0.05 to 0.03
    slower         MUC 0.42/8, CU 10 x 10         99.98   99.99   3 of 8      36.6    0.0     0
    all_slow       MUN, MUG, MUR, MUC 4/8,        98.79   99.34   4 of 8      36.6   79.2     -0.04 to 0.11
                   CU 10 x 10
    pg_gc_slow     MUG, MUR, MUC 4/8, CU 10 x 10 100.00  100.00   3 of 8      36.6   42.8     -0.05 to 0.07

The sized start-up fails for three reasons, all seen in the node voltages of
scratch runs of base, vcn and vcn_slow. The cascode gate vcn starts at 0 V and
is fed only by MBNS, a copy of I_B. The gate line gc of M5 and M6 carries the
gates of M5, M6 and MR7 (39 devices of 0.42/20) and is pulled down only by M7,
another copy of I_B, so M5 stays nearly off while I_B is small. And MUC, a 4/4
unit like M3, passes almost as much with pg near VDD as it does with the loop
running, so su follows VDD during the ramp (0.50 V at 0.5 ms at ff and 85 C)
and MU is off before the loop has started. A pull-up on vcn alone is released
too early. With a slower timer alone, or a gc pull-down with it, su is still
low 5 ms after the ramp at -40 C but nothing flows, since vcn holds the
cascodes off. Only the three changes together start every point, and with CU at
7 x 7 ss at -40 C is still 44% low 5 ms after the ramp.

We recommend vcn_gc_slower. It lands within 0.41% of the operating point 5 ms
after the ramp at every point that has one, and within 8.1% after 2 ms. At 1 ms
I_B is still up to 25% high. MU is unchanged, so the current into M1 at ff and
85 C stays at 36.6 pA against 110 pA. MUN adds about 36 pA into vcn and MUR
about 9 pA out of gc there. Both only shift the cascode and M6 bias slightly
and do not enter M1. MUR is a pfet with its source on gc, so once su is high
its gate sits V_SG6 above its source and it is far off at every point that has
a sized state. The cell's supply current moves by less than 0.07 nA. With MUR
in place the operating point is 0.14 to 0.23% lower at every point (tt, 27 C:
1.4924 against 1.4948 nA), which we have not traced to a terminal of MUR. Per
point (settle error in %):

    corner   T (C)   op (nA)   +1 ms   +2 ms   +5 ms
    tt         -40     1.686    9.99    1.88    0.01
    tt          27     1.492   16.05    3.70    0.06
    tt          85     1.338   24.78    8.06    0.41
    ss         -40     1.500    6.88    0.94    0.00
    ss          27     1.493   15.18    3.15    0.15
    ss          85     1.675   15.63    3.41    0.05
    ff         -40     1.678   10.05    2.78    0.16
    ff          27     1.222   20.15    6.69    0.34
    ff          85     0.057  317.05   43.66    1.03   (leakage state, see below)

As template lines (drain gate source bulk):

    * start-up
    XMU gn su VDD VDD
    XMUN vcn su VDD VDD
    XMUR VSS su gc VDD
    XMUC su pg VDD VDD
    XCU su VSS

As device table rows (cell, device, model, W, L, units, stack, supply, role):

    ptat_bias,MU,pfet_01v8_lvt,0.42,10.0,1,2,1.0,startup
    ptat_bias,MUN,pfet_01v8_lvt,0.42,10.0,1,2,1.0,startup
    ptat_bias,MUR,pfet_01v8_lvt,0.42,10.0,1,2,1.0,startup
    ptat_bias,MUC,pfet_01v8_lvt,0.42,8.0,1,1,1.0,source
    ptat_bias,CU,cap_mim_m3_1,10.0,10.0,1,1,1.0,capacitor

A 1 us ramp was tried in scratch runs only, for vcn_gc_slower and base at tt 27
C, ss -40 C, ff 27 C and tt 85 C. The recommended start-up was within 0.6% of
its 20 ms value at all four by 5 ms, while base was still 69% low 20 ms after
the ramp at ss and -40 C.

Found outside the start-up
--------------------------

At ff and 55, 70 and 85 C the netlist has no state near the sized current (1.38
to 1.43 nA). After the kick it decays through the sized value into a leakage
state of 22 to 56 pA (at 85 C from about 30 nA to 56 pA, with gn at 66 mV, pg 3
mV below VDD and gc at 0.956 V). The sizing finds a single root at 85 C with a
loop gain of 0.79, and at 27 C the netlist holds 1.22 nA. Every variant ends in
that state, so ff and 85 C is left out of the worst figures above, and its
residual is the leakage-state figure.

The sized start-up fails at more points than the cross-check shows, because the
cross-check ramps only at 27 C. At -40 C (tt and ss) it has not started 40 ms
after the ramp, and at tt and 85 C the ramp stays in a 24 pA state although the
same netlist holds 1.34 nA after a kick.

At ss and 85 C the operating point is 1.678 nA against 1.387 nA from the sizing
(21% high), outside the cross-check's 20% tolerance if that corner were checked
there."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

import test_bias_crosscheck as crosscheck  # noqa: E402
from moutra import spice  # noqa: E402
from moutra.sizing import bias, table  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40.0, 27.0, 85.0)
VDD = 1.0
RAMP_S = crosscheck.RAMP_S
AFTER_S = (1e-3, 2e-3, 5e-3)
STOP_S = crosscheck.STOP_S
STEP_S = crosscheck.STEP_S
LEAK_SHARE = 0.01
STATE_FACTOR = 2.0
WORKERS = 2
KICK_A = 20e-9
KICKED_STOP_S = 20e-3
KICKED_CELL = "cell_kicked.spice"
KICKED_CIRCUIT = "kicked.cir"
TIMEOUT_S = 900

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"


@dataclass(frozen=True)
class Variant:
    summary: str
    lines: tuple = ()
    rows: tuple = ()
    resized: tuple = ()
    pullups: tuple = ("MU",)


def added(device, model, w, l, role, units=1, stack=1):
    return table.Row(bias.CELL, device, model, w, l, units, stack, 1.0, role)


PULLUP = (0.42, 10.0)
VCN_PULLUP = (("XMUN vcn su VDD VDD",), added("MUN", PFET, *PULLUP, "startup", stack=2))
PG_PULLDOWN = (("XMUG VSS su pg VDD",), added("MUG", PFET, *PULLUP, "startup", stack=2))
VCP_PULLDOWN = (("XMUP VSS su vcp VDD",), added("MUP", PFET, *PULLUP, "startup", stack=2))
GC_PULLDOWN = (("XMUR VSS su gc VDD",), added("MUR", PFET, *PULLUP, "startup", stack=2))


def variant(summary, *parts, resized=()):
    lines = tuple(line for part in parts for line in part[0])
    rows = tuple(part[1] for part in parts)
    return Variant(summary, lines, rows, resized, ("MU",) + tuple(row.device for row in rows))


SLOW_TIMER = (("MUC", "l", 8.0), ("CU", "w", 10.0), ("CU", "l", 10.0))
WEAK_TIMER = (("MUC", "w", 0.42), ("MUC", "l", 8.0))
MID_TIMER = (("MUC", "w", 0.42), ("MUC", "l", 8.0), ("CU", "w", 7.0), ("CU", "l", 7.0))
SLOWER_TIMER = (("MUC", "w", 0.42), ("MUC", "l", 8.0), ("CU", "w", 10.0), ("CU", "l", 10.0))

VARIANTS = {
    "base": Variant("the start-up as sized"),
    "vcn": variant("a second pull-up like MU from VDD onto vcn, gate su", VCN_PULLUP),
    "vcp": variant("a pull-down like MU from vcp to VSS, gate su", VCP_PULLDOWN),
    "pg": variant("a pull-down like MU from pg to VSS, gate su", PG_PULLDOWN),
    "vcn_pg": variant("the vcn pull-up and the pg pull-down together", VCN_PULLUP, PG_PULLDOWN),
    "vcn_slow": variant("the vcn pull-up with MUC at 4/8 and CU at 10 x 10", VCN_PULLUP, resized=SLOW_TIMER),
    "vcn_gc": variant("the vcn pull-up and a pull-down like MU from gc to VSS", VCN_PULLUP, GC_PULLDOWN),
    "vcn_gc_slow": variant("the vcn pull-up and gc pull-down with MUC at 4/8 and CU at 10 x 10",
                           VCN_PULLUP, GC_PULLDOWN, resized=SLOW_TIMER),
    "vcn_gc_slower": variant("the vcn pull-up and gc pull-down with MUC at 0.42/8 and CU at 10 x 10",
                             VCN_PULLUP, GC_PULLDOWN, resized=SLOWER_TIMER),
    "vcn_gc_weak": variant("the vcn pull-up and gc pull-down with MUC at 0.42/8", VCN_PULLUP, GC_PULLDOWN, resized=WEAK_TIMER),
    "vcn_gc_mid": variant("the vcn pull-up and gc pull-down with MUC at 0.42/8 and CU at 7 x 7",
                          VCN_PULLUP, GC_PULLDOWN, resized=MID_TIMER),
    "gc_slower": variant("a gc pull-down with MUC at 0.42/8 and CU at 10 x 10", GC_PULLDOWN, resized=SLOWER_TIMER),
    "slower": variant("MUC at 0.42/8 and CU at 10 x 10", resized=SLOWER_TIMER),
    "all_slow": variant("pull-ups on vcn, pull-downs on pg and gc, MUC at 4/8 and CU at 10 x 10",
                        VCN_PULLUP, PG_PULLDOWN, GC_PULLDOWN, resized=SLOW_TIMER),
    "pg_gc_slow": variant("pull-downs on pg and gc, MUC at 4/8 and CU at 10 x 10",
                          PG_PULLDOWN, GC_PULLDOWN, resized=SLOW_TIMER),
}


# netlist

def variant_rows(variant: Variant) -> dict:
    rows = crosscheck.table_rows(ROOT / "design" / "device_table.csv")
    for device, name, value in variant.resized:
        rows[device] = replace(rows[device], **{name: value})
    for row in variant.rows:
        rows[row.device] = row
    table.check(list(rows.values()))
    return rows


def variant_template(variant: Variant) -> str:
    template = crosscheck.TEMPLATE.read_text()
    anchor = "XCU su VSS\n"
    if anchor not in template:
        raise crosscheck.NetlistError("the template has no CU line to place the start-up changes after")
    return template.replace(anchor, anchor + "".join(f"{line}\n" for line in variant.lines))


def unit_currents(device: str, rows: dict) -> list:
    """Drain current vectors of a row, one per unit, at the first device of each stack."""
    row = rows[device]
    return [f"@m.xbias.{crosscheck.instance_name(device, row, unit, 1).lower()}.m{crosscheck.KIT}{row.model}[id]"
            for unit in range(1, row.units + 1)]


def row_current(device: str, rows: dict) -> str:
    return f"abs({' + '.join(unit_currents(device, rows))})"


def saved_vectors(rows: dict, variant: Variant) -> str:
    return " ".join(vector for device in ("M1", "M2", *variant.pullups) for vector in unit_currents(device, rows))


def circuit(title: str, corner: str, rows: dict, ramp_s: float) -> list:
    """The cross-check's bench with its own ramp time."""
    lines = crosscheck.circuit(title, corner, rows)
    supply = [index for index, line in enumerate(lines) if line.startswith("Vdd ")]
    if len(supply) != 1:
        raise crosscheck.NetlistError("the cross-check bench has no single Vdd line")
    # a DC value of zero, because ngspice starts the transient from the DC value
    lines[supply[0]] = f"Vdd vdd 0 dc 0 pwl(0 0 {ramp_s:g} {VDD:g})"
    return lines


def figure_names(variant: Variant) -> list:
    names = [f"ib_{index}" for index in range(len(AFTER_S))] + ["ib_end", "ib_end_before", "ib_op", "m1_op", "supply_op"]
    return names + [f"leak_{device.lower()}" for device in variant.pullups]


def bench_deck(corner: str, temp_c: float, rows: dict, nodes: list, variant: Variant, ramp_s: float) -> str:
    title = f"ptat_bias start-up at {corner}, {temp_c:g} C"
    bias_current = row_current("M2", rows)
    saved = saved_vectors(rows, variant)
    lines = circuit(title, corner, rows, ramp_s) + [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"option temp={temp_c:g}",
        f"save all {saved}",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        f"let ib = {bias_current}",
    ]
    for index, after in enumerate(AFTER_S):
        lines.append(f"meas tran ib_{index} find ib at={ramp_s + after:g}")
    lines += [f"meas tran ib_end find ib at={STOP_S:g}", f"meas tran ib_end_before find ib at={STOP_S - 1e-3:g}"]

    # The ramp can end in the leakage state, so the reference operating point is
    # seeded from a second ramp of the same cell with ideal kicks. Its settled
    # state goes to a file that a third circuit includes, as in the cross-check,
    # because a .nodeset in a ramp's own deck changes its start-up.
    lines += [f"source {KICKED_CIRCUIT}", f"option temp={temp_c:g}", f"tran {STEP_S:g} {KICKED_STOP_S:g} 0 {STEP_S:g}",
              "let last = length(time) - 1"]
    for index, node in enumerate(nodes):
        net = crosscheck.probe_net(node)
        lines += [f"let end{index} = v({net})[last]",
                  f"echo .nodeset v({net})=$&end{index} {'>' if index == 0 else '>>'} {crosscheck.SETTLED}"]
    lines += [
        f"source {crosscheck.SWEEP_CIRCUIT}",
        f"alter vdd dc = {VDD:g}",
        f"save all {saved}",
        f"option temp={temp_c:g}",
        "op",
        f"let ib_op = {bias_current}",
        f"let m1_op = {row_current('M1', rows)}",
        "let supply_op = abs(i(vdd))",
        "print ib_op m1_op supply_op",
    ]
    for device in variant.pullups:
        lines += [f"let leak_{device.lower()} = {row_current(device, rows)}", f"print leak_{device.lower()}"]
    lines += [f"echo {spice.END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def settled_circuit(corner: str, rows: dict, ramp_s: float) -> str:
    return "\n".join(circuit(f"ptat_bias from its settled state at {corner}", corner, rows, ramp_s)
                     + [f".include {crosscheck.SETTLED}", ".end", ""])


def kicked_circuit(corner: str, rows: dict, ramp_s: float) -> str:
    lines = circuit(f"ptat_bias with ideal kicks at {corner}", corner, rows, ramp_s)
    return "\n".join([line.replace("cell.spice", KICKED_CELL) for line in lines] + [".end", ""])


def kicked_cell(cell: str, ramp_s: float) -> str:
    """The cell with ideal currents into gn and vcn and out of pg for a short time after the ramp."""
    pulse = f"pwl(0 0 {ramp_s:g} 0 {ramp_s + 1e-4:g} {KICK_A:g} {ramp_s + 5e-4:g} {KICK_A:g} {ramp_s + 6e-4:g} 0)"
    kicks = [f"Ikick_gn VSS gn {pulse}", f"Ikick_vcn VSS vcn {pulse}", f"Ikick_pg pg VSS {pulse}"]
    end = f".ends {bias.CELL}"
    return cell.replace(end, "\n".join(kicks + [end]))


def simulate(name: str, corner: str, temp_c: float, ramp_s: float, scratch: Path) -> dict:
    variant = VARIANTS[name]
    rows = variant_rows(variant)
    cell, nodes = crosscheck.cell_netlist(variant_template(variant), rows)
    folder = scratch / f"{name}_{corner}_{temp_c:g}"
    folder.mkdir()
    files = {"cell.spice": cell, KICKED_CELL: kicked_cell(cell, ramp_s), KICKED_CIRCUIT: kicked_circuit(corner, rows, ramp_s),
             crosscheck.SWEEP_CIRCUIT: settled_circuit(corner, rows, ramp_s)}
    return spice.run(folder, bench_deck(corner, temp_c, rows, nodes, variant, ramp_s), figure_names(variant), files=files,
                     label=f"{name} at {corner}, {temp_c:g} C", timeout_s=TIMEOUT_S)


# report

def settle_error(found: dict, key: str) -> float:
    return 100.0 * (found[key] / found["ib_op"] - 1.0)


def report(name: str, results: dict, baseline: dict, sizes) -> list:
    variant = VARIANTS[name]
    added_devices = [device for device in variant.pullups if device != "MU"]
    ratio = variant_rows(variant)["M1"].units
    lines = [f"{name}: {variant.summary}",
             f"  {'corner':>6} {'T (C)':>6} {'sized (nA)':>10} {'op (nA)':>8} {'+1 ms (%)':>9} {'+2 ms (%)':>9} "
             f"{'+5 ms (%)':>9} {'end (%)':>8} {'MU (pA)':>8} {'added (pA)':>10} {'1% M1 (pA)':>10} "
             f"{'sized (pA)':>10} {'I_VDD (nA)':>10} {'extra (nA)':>10}"]
    worst, stuck = (0.0, None), []
    for (corner, temp_c), found in results.items():
        if isinstance(found, Exception):
            lines.append(f"  {corner:>6} {temp_c:>6g} failed: {str(found).splitlines()[0]}")
            continue
        sized = bias.solve(sizes, corner, temp_c).bias_a
        if crosscheck.within_factor(found["ib_op"], sized, STATE_FACTOR):
            worst = max(worst, (abs(settle_error(found, "ib_2")), f"{corner}, {temp_c:g} C"), key=lambda item: item[0])
        else:
            stuck.append(f"{corner}, {temp_c:g} C")
        added_leak = sum(found[f"leak_{device.lower()}"] for device in added_devices)
        base = baseline.get((corner, temp_c))
        extra = f"{(found['supply_op'] - base['supply_op']) * 1e9:10.3f}" if isinstance(base, dict) else f"{'-':>10}"
        errors = " ".join(f"{settle_error(found, f'ib_{index}'):9.2f}" for index in range(len(AFTER_S)))
        lines.append(f"  {corner:>6} {temp_c:>6g} {sized * 1e9:10.3f} {found['ib_op'] * 1e9:8.4f} {errors} "
                     f"{settle_error(found, 'ib_end'):8.2f} {found['leak_mu'] * 1e12:8.2f} {added_leak * 1e12:10.2f} "
                     f"{LEAK_SHARE * found['m1_op'] * 1e12:10.1f} {LEAK_SHARE * ratio * sized * 1e12:10.1f} "
                     f"{found['supply_op'] * 1e9:10.3f} {extra}")
    if worst[1]:
        lines.append(f"  worst settle error 5 ms after the ramp: {worst[0]:.2f}% at {worst[1]}")
    if stuck:
        lines.append(f"  no operating point near the sizing at {'; '.join(stuck)}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("variants", nargs="*", metavar="variant", help=f"any of {', '.join(VARIANTS)} (default all)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--ramp", type=float, default=RAMP_S, help="VDD ramp time in s")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=(1, 2))
    arguments = parser.parse_args()

    unknown = [name for name in arguments.variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")
    names = list(dict.fromkeys(["base", *(arguments.variants or VARIANTS)]))
    points = [(name, corner, temp_c) for name in names for corner in arguments.corners for temp_c in arguments.temps]
    with tempfile.TemporaryDirectory(prefix="startup_probe_") as scratch:
        def run(point):
            try:
                return simulate(*point, arguments.ramp, Path(scratch))
            except (spice.SimulationError, crosscheck.NetlistError, table.TableError) as error:
                return error

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            found = dict(zip(points, pool.map(run, points)))

    sizes = bias.size()
    baseline = {(corner, temp_c): value for (name, corner, temp_c), value in found.items() if name == "base"}
    for name in names:
        results = {(corner, temp_c): value for (each, corner, temp_c), value in found.items() if each == name}
        print("\n".join(report(name, results, baseline, sizes)))
        print()
    return 0 if all(isinstance(value, dict) for value in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
