Layout primitives
=================

Every transistor and capacitor in our layouts comes from Magic's device
generators. ``moutra.devices`` writes the Tcl that calls ``magic::gencell`` for
each size, runs Magic once per batch in its own folder under
``build/devices/run``, and keeps each device as a GDS file named by a hash of its
parameters, so a size is generated only once. The device cell is copied into the
layout under a readable name (``nfet_01v8_lvt_l4_nf1_w1``), because Magic gives
it a random suffix on every run. The primitives then place these cells with
klayout.db on the 5 nm grid and wire them on li1, met1 and met2.

The generator refuses sizes that have no model in the kit's combined library:
an nfet_01v8_lvt narrower than 0.42 um or shorter than 0.15 um, a
pfet_01v8_lvt narrower than 0.42 um or shorter than 0.35 um, either lvt device
longer than 20 um, an nfet_03v3_nvt outside 0.5 to 0.908 um in length or 0.42
to 101 um in width, and a MiM capacitor smaller than 2 x 2 um. Longer channels
must be drawn as series stacks of equal devices. The device table adds the
channel-length floors of the pfets on each supply.

Matched pair
------------

A matched pair is a row (or two rows) of unit devices with nf = 1, one dummy at
each row end and a guard ring around the whole. Each unit's gate strip is joined
to its neighbours by a met1 bar above the row. The source and drain columns drop
on met1 into met2 buses below the row, which carry the rail (VSS for nfets, VDD
for pfets), DA and DB. A dummy has its gate, source and drain joined on met1 and
dropped to the rail, so LVS drops it as a shorted device. The implant is drawn
as one box over each row to avoid narrow slots between units.

The unit order is chosen so that both devices share one centroid:

============== =========================== =====================
style          4 + 4 units                 8 + 1 units
============== =========================== =====================
interdigitated ``DABABBABAD``              ``DAAAABAAAAD``
centroid       ``DABBAD`` over ``DBAABD``  ``DAAAABAAAAD``
============== =========================== =====================

Plain alternation (ABAB) puts the two centroids one pitch apart, so the
interdigitated row is mirrored about its centre. Two odd counts can never share
a centroid and are refused. A ``pattern`` string can be given instead, with rows
separated by ``/``. Rows after the first are joined to it by met3 columns at
the right end.

Pins are on metal in the top cell: DA, DB and the rail on met2, G on met1.

Guard ring
----------

The guard ring is a closed tap ring 0.17 um wide with li1 and met1 over it,
contacted on every side at a 0.34 um pitch (licon) and 0.36 um (mcon). A p+ ring
sits in psdm and is tied to VSS. An n-well ring sits in nsdm inside an n-well
that also covers the devices, and is tied to VDD.

Current mirror
--------------

A current mirror is one row of unit devices (nf = 1, W x L) with a dummy at each
end, inside one guard ring. The reference is diode-connected, and every output
has its gate on IREF and its source on the rail. Half of each device's units is
spread over the left half of the row and mirrored into the right half, so every
device is centred on the row. When more than one count is odd this cannot hold
exactly, and the odd units sit in the middle with the smallest device nearest
the centre. The sample's 1 + 4 units give ``DOOROOD``.

With a cascode, a second row in the same order sits above the first and forms a
low-voltage cascode mirror. The cascode gates are on VC, and each mirror drain
goes to its own cascode's source. A pfet mirror on the 1.0 V supply needs L of
at least 2 um.

=========== ===================================================
pin         net
=========== ===================================================
IREF        reference input, mirror gates and reference drain
OUT, OUTk   output drains (OUT1 to OUTn with more than one output)
VC          cascode gates, on met1, only with a cascode
VSS, VDD    rail and guard ring (VDD for pfets)
=========== ===================================================

The sample mirror_ratio is an nfet 1:4 mirror of W = 2 um, L = 4 um units with
a cascode, in 480.11 um2 (primitives sign-off run, signoff 1.6c, 2026-12-23).
No bench measures its ratio yet.

Starved inverter
----------------

A starved inverter is one stage of the current-starved rings. MPS and MNS carry
the starve current set by VBP and VBN, and the switches MP and MN pass it to
OUT. With swing limiting, MH (an nfet with its gate on VDD) is placed between MP
and OUT, and ML (a pfet with its gate on VSS) between OUT and MN, following the
reference paper's proposed ring (Section 3, Figure 5b). OUT then swings only
between about |V_tp| and VDD - V_tn.

The nfets form one row inside a p+ ring on VSS and the pfets a row above it
inside an n-well ring on VDD. Each row has a dummy at each end that is the size
of its neighbour and tied to the row's rail. Nets used in both rows are joined
by met3 columns at the right of the rings. The generator refuses a switching
pfet shorter than 4 um, any other pfet shorter than 2 um and any size off the
5 nm grid. Every pin (VDD, VSS, IN, OUT, VBP, VBN) is on met2.

The sample starved_stage has the starve devices MPS (pfet 1/4) and MNS (nfet
1/4), the switches MP (pfet 0.42/4) and MN (nfet 0.42/1) and the limiters ML
(pfet 0.42/2) and MH (nfet 0.42/1), in 469.14 um2 (primitives sign-off run,
signoff 1.6c, 2026-12-23).

Swing limiting does not pay for itself as drawn. In the probe
``python3 benches/probes/starved_ring.py`` (tt, 27 C, 10 nA starve current,
5 fF per node), three plain stages run at 237.5 kHz from 12.6 nA. With the
sample's limiters in two of the three stages the ring settles instead of
oscillating, because a limited stage has a gain of only 3.6. With limiters of
W = 4 um it runs at 221 kHz but draws 21.3 nA, since the switches of the next
stage never turn fully off. The rings will therefore use plain stages unless a
different limiter bias is found.

MiM array
---------

A MiM array is the binary-weighted capacitor bank of the Cm and TRIM arrays.
Bit k has 2^k units of cap_mim_m3_1, W x L each, with their top plates on TOP
and their bottom plates on Bk. The 2^bits places of the core are filled in
pairs that are point-symmetric about its centre, so every bit above bit 0 has
its centroid there; bit 0 takes one place of the innermost pair and the other
is left as a dummy. Larger bits take every other pair outward, so each spreads
over the whole core. A ring of dummy units, with both plates tied to VSS,
surrounds the core. The four-bit sample is a 6 x 6 grid (bit number per
place, ``.`` a dummy, top row first)::

    . . . . . .
    . 3 1 3 2 .
    . 3 3 . 2 .
    . 2 0 3 3 .
    . 2 3 1 3 .
    . . . . . .

The bottom plates are met3. Each reaches a met2 track of its column through
via2, and the tracks end on met3 buses below the array, one for each bit and
one for VSS. met4 is used only for the top-plate straps below each row, the
spine that joins them to the TOP pin, and the drops from the bit buses to the
switches (design review D13).

Under the array an nfet row inside a p+ ring on VSS holds, for each bit, the
switch MSk from Bk to VSS (gate ENk) and the transmission-gate nfet MTNk from
Bk to TOP (gate ENBk). A pfet row inside an n-well ring on VDD holds MTPk from
Bk to TOP (gate ENk). With ENk high the bit's bottom plates are held at VSS and
its units load TOP. With ENk low they follow TOP through the transmission gate,
so the units carry no charge and the bottom plate is never left floating
(design review D7). Each row has a dummy at each end.

=========== ===================================================
pin         net
=========== ===================================================
TOP         top plates, on met4
ENk, ENBk   bit enables and their complements, on met3
VSS, VDD    rails and rings, on met2
=========== ===================================================

The sample mim_bank has four bits of 2 x 2 um units, nfets of W = 0.42 um,
L = 1 um and pfets of W = 0.42 um, L = 2 um, in 1286.7 um2 (primitives sign-off
run, signoff 1.6c, 2026-12-23). The ring sizing gives the sensor's banks the
same unit and switch sizes (sizing notes, Rings, and the device table).

The array is binary in unit count, not in capacitance. An off bit still loads
TOP with its transmission gate and the wiring of its bottom plates, and the
bottom plates of neighbouring bits couple to each other. With small units the
bits are therefore not binary in capacitance, and the extracted mim_bank does
not rise at three codes when TOP swings from VSS to VDD (failing). The layout
check counts units and does not see this.

Stack
-----

A stack is a chain of equal transistors in series with a common gate, the
long triode resistors and diodes of the bias (M5 is 11 pfets of 0.42/20). The
chain is folded into rows of at most ``per_row`` devices, eight by default,
joined on met2 at alternate ends. Neighbours are joined drain to source by
met1 plates across the gap, each row has a dummy at each end, and the gate
bars of the rows are joined by a met2 column. An nfet stack sits in a p+ ring
on VSS. A pfet stack sits in an n-well ring whose net is a parameter, so that
a stack can sit in a well of its own (M4's well is on x). A folded stack whose
shortest row holds one device needs L above 0.6 um, or the gate column does
not fit, and the generator refuses it.

=========== ===================================================
pin         net
=========== ===================================================
S           start of the chain, bottom row
D           end of the chain, last row
G           the common gate
bulk        the ring's net (VSS for nfets, VDD or the given net for pfets)
=========== ===================================================

Layout checks
-------------

``make check-layout`` runs ``python3 -m moutra.checks KIND GDS --netlist
NETLIST`` on every cell built, with the kind of its primitive. Each check
extracts transistors, capacitors and nets from the GDS with klayout.db, so it
sees what was drawn rather than what the generator meant. The checks of the
current mirror and the MiM array compare the layout with the cell's netlist;
the starved inverter's does when a netlist is given, which ``make
check-layout`` always does. A missing or unreadable GDS or netlist fails.

=================== =========================================================
kind                fails a cell when
=================== =========================================================
matched_pair        a row end holds no dummy; the mean gate positions of A
                    (the devices on DA) and B (on DB) differ by more than one
                    grid step
guard_ring          the cell of one ringed transistor fails the ring checks
current_mirror      a row end holds no dummy; the units wired as a device
                    differ in count from the netlist, or a unit belongs to no
                    device or to two
starved_inverter    a row end holds no dummy; the count of active transistors
                    of each kind differs from the netlist
stack               a row end holds no dummy; the count of active transistors
                    differs from the netlist; a gate is off G; the transistors
                    do not form one chain from S to D
mim_array           a grid place is empty or doubled; a ring place is not a
                    dummy; units differ in size; the active units do not share
                    one top net; the bit groups are not 1, 2, 4 ... units, or
                    differ from the netlist
=================== =========================================================

Two weaknesses are known. The mirror check does not test that each device is
centred on its row, so a generator that lost its symmetric order would pass it
(the listed miss test_off_centre_device_fails).
The starved inverter check counts devices of each kind and would pass a stage
with its switch and starve devices swapped; LVS in the sign-off run catches
that, but not a placement fault that keeps the netlist.

For every kind, each tap ring must be closed, have contacts on every side and
be of the right kind (p+ on VSS around nfets, n-well on VDD around pfets). A
cell with several rings is checked ring by ring, and each gate is judged by the
innermost ring around it.

Size sweep
----------

Besides the sample cells, every primitive is built at parameter sets drawn
from fixed seeds (``moutra.sweep``): widths, lengths, counts, unit sizes and
bit counts are random on the 50 nm step within each generator's limits, while
options such as the device kind, the cascode, the pair style and the swing
limiting step through their values with the seed. ``make ci`` builds seeds 1
and 2 of each primitive, so both settings of every option are drawn, and the
primitives sign-off run checks their DRC and LVS beside the samples. ``make
characterise`` builds seeds 1 to 20 of each, 120 cells, runs the layout checks
and a DRC and LVS sign-off run of them, and writes the table of the Primitive
size sweep page. Its last run (signoff 1.6c, 2026-12-23) passed all 120 cells
in the layout checks, DRC and LVS. The sweep does not simulate the cells.

Sample cells
------------

Both cells use nfet_01v8_lvt units of W = 1 um and L = 4 um.

=================== ======= ============== ===============
cell                units   style          area (um2)
=================== ======= ============== ===============
pair_interdigitated 4 + 4   interdigitated 251.91
pair_ratio          8 + 1   centroid       276.55
=================== ======= ============== ===============

pair_ratio is the shape of the PTAT core's K:1 pair. The testbench pair_ptat
ties both gates, holds both drains at 0.5 V and sweeps the gate. It finds the
gate voltage at which each device carries 10 nA, so A runs at one eighth of B's
current density, and compares the difference with ηV_T ln 8. η is taken from the
same run as the slope of B between 1 and 10 nA, which is the density range that
the pair spans. The slope steepens above 10 nA as B leaves weak inversion, so
a decade further up would give a wrong η.

Results on the extracted layouts, from ``make ci`` (signoff 1.6c, 2026-12-22):

=========================== ============== ================== =============
row                         limit          result             corners
=========================== ============== ================== =============
pair_ptat (error_pct)       at most 5 %    0.469 to 0.472 %   tt, ss, ff
pair_ptat_mismatch (3σ)     none, stretch  12.8 % about a     tt, 20 samples
                                           mean of 2.2 %
area of each cell           none, stretch  see table above
=========================== ============== ================== =============

The 5 % limit is our own. In the bias cell I_B is ηV_T ln K over the active
resistor, so an error in the pair's voltage goes straight into the current, and
5 % keeps the layout's share well inside the 20 % that the sizing cross-check
allows for I_B. A wrong unit count is far outside it. The unit test
tests/test_pair_ptat.py runs the bench on netlists with 4 and 16 units in A,
which give 32.0 % and 32.1 %, and with A and B swapped, which gives 208 %. It
also recomputes ηV_T ln 8 from the printed η at 300.15 K.

The mismatch row shows that one W = 1 um, L = 4 um unit in B dominates the
spread of the PTAT voltage. The bias cell will need a larger unit or more units
in B, and that row will be sized with the bias.

pair_interdigitated is drawn, checked and signed off in DRC and LVS, but no
testbench measures it yet.

Four planted faults are run by the sign-off run. guard_ring_segment_deleted
leaves out the bottom segment of the tap ring in the generator, and ``make
check-layout`` must then fail with "guard ring is not closed".
mirror_dummy_deleted leaves out the dummy at the left end of each mirror row,
and the check must say "no dummy at the left end of row 1".
mim_dummy_unit_deleted leaves out the dummy unit at the bottom-left corner of
each MiM array, and the check must say "no dummy unit at column 1 of the
bottom row". stack_dummy_deleted leaves out the dummy at the right end of
each stack row, and the check must say "no dummy at the right end of row 1".
