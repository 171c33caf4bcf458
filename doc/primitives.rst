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

Layout checks
-------------

``make check-layout`` runs ``python3 -m moutra.checks matched_pair`` on every
cell built. The check extracts transistors and nets from the GDS with
klayout.db, so it sees what was drawn rather than what the generator meant. It
fails a cell when a row end holds no dummy, when the mean gate positions of A
(the devices on DA) and B (on DB) differ by more than one grid step, when the
tap ring is open or has a side with no contact, or when the ring is of the
wrong kind for the devices inside. A missing or unreadable GDS fails.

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

The planted fault guard_ring_segment_deleted leaves out the bottom segment of
the tap ring in the generator, and ``make check-layout`` must then fail with
"guard ring is not closed".
