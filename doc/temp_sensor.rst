Temperature sensor
==================

The sensor turns temperature into a bitstream. A PTAT current I_t starves a
three-stage ring (the TCO), a near-constant current I_s starves a matched ring
(the DCO) with a switched MiM capacitor on its third stage, and a D flip-flop
closes a first-order loop between them. The density of ones per DCO cycle
gives f_t/f_H and, through a one-point trim, the temperature. The sizing notes
(sections Rings, Phase detector and Leakage) size the rings and the flip-flop.
Only the bias cell is drawn so far, and this note begins with it.

Bias cell
---------

ptat_bias makes both currents. The nfet pair M2 (one unit) and M1 (8 units)
shares a gate, so branch A carries 8 times the current of branch B. The pfet
diode M3 sits on VDD, and its mirror M4 sits one drop below VDD across the
triode pfet M5, so the drop across M5 is the difference of the two pfets'
source-gate voltages, ηV_T ln 8 in weak inversion. That sets
I_B = ηV_T ln 8 / R5. The gate of M5 is held at VDD - V_SG6 by the pfet diode
M6, fed by M7, a copy of I_B, so the threshold of M5 cancels against that of
M6. Every ratio device and every mirror output has a cascode, with gate lines
vcn and vcp set by the diodes MBN and MBP.

I_s is the threshold-referenced generator that the I_s study chose (sizing
notes, I_s study): a string of ten diode-connected pfets divides V_SG6, a
buffer (MI1, MI2, ML1, ML2, MT and the follower MS) holds the top of the second
triode pfet R7 at the tap, and the current of R7 plus one copy of I_B (MSH)
feeds the diode MIS.

The start-up has three pull-ups gated by su, each two pfets of 0.42/10 in
series. MU pulls the gate line gn up, MUN pulls the cascode gate line vcn up,
and MUR pulls the gate line gc of M5, M6 and R7 down. All three are needed,
because vcn starts at 0 V and is fed only by a copy of I_B, and gc carries 39
long gates that only M7 pulls down. MUC (0.42/8) charges the 10 x 10 um
capacitor CU on su slowly, so the pull-ups stay on until the loop has settled.
With the first start-up (MU alone, MUC of 4/4 and a 5 x 5 um CU) the ramp of
the template netlist had not settled 5 ms after the ramp at tt, ss or ff. With
this one it settles within 0.41 % of the operating point at every point that
has a nanoamp state (``python3 benches/probes/startup_probe.py``, which
records the variants tried).

=========== ========= ==================================================
port        direction function
=========== ========= ==================================================
VDD         supply    1.0 V (0.9 to 1.2 V)
VSS         supply    ground and substrate
gn          output    nfet gate line of I_t, which the rings mirror
ns          output    nfet gate line of I_s, which the DCO mirrors
=========== ========= ==================================================

The schematic xschem/ptat_bias.sch is written by ``python3 -m moutra.schematics``
from the device table, because the stack counts of M5, M6, R7, MBN and MU
follow the sizing code. The layout is drawn by ``moutra.blocks.ptat_bias`` from
the same rows. The ratio pair M1 and M2 is a matched pair in common centroid
(``DAAAABAAAAD``, M2 in the middle of the eight units of M1). The cascodes MC1
and MC2, the copy M7 and its cascode MC7 stand in one row of single devices,
so M7 is not laid out to match M2. M3 with its outputs MBNS, MSH and MUC is one
pfet current mirror, the long devices are stack primitives, and the other
single devices stand in rows grouped by size and well. M4 and each diode of the
string have wells of their own, so M3 and M4 sit side by side rather than in
common centroid. The blocks face a routing channel that carries one met3 track
a net. ``make check-layout`` runs the primitive checks on the ratio pair, the
pfet mirror and the five stacks inside the cell (``python3 -m
moutra.checks.block ptat_bias``). The mirror and stack checks compare the
layout with a netlist that the primitive's own ``schematic()`` writes from the
same rows, and the pair check looks at dummies and the centroid only. The cell
takes 38956 um2 (sign-off run of temp_sensor), 97 % of the 40000 um2 limit of
the whole sensor, because its blocks stand in two long tiers with no
compaction.

Results
-------

Each row below runs on the netlist that signoff extracts from the layout, at
the five corners, from the sign-off run of temp_sensor (``make
signoff-sensor``, signoff 1.6c, 2026-12-23). Every bench ramps VDD from 0 V
with no initial condition. The limits are our own, and each is chosen so that
the bias keeps its share of the sensor's rows.

=================== ================== ========================== ============
row                 limit              result                     status
=================== ================== ========================== ============
bias_current        at most 45 nA      0.58 to 32.9 nA            met
bias_current_least  at least 10 nA     0.58 nA at fs, 27 C        missed
ratio_slope         at least 0.15 %/C  -0.51 (ss) to -19.4 (ff)   missed
ratio_supply        at most 0.3 %      11.4 (fs) to 33.4 % (ff)   missed
startup             at most 5 %        0.012 % at ss, 27 C        met
=================== ================== ========================== ============

The limits come from the sensor's own rows. bias_current (45 nA) keeps the
stretch row of 150 nA for the whole sensor within reach with the rings and the
flip-flop at their budgets. bias_current_least (10 nA) holds the cell off its
low-current state, which draws a few nanoamps at most. ratio_slope (0.15 %/C)
is the slope the I_s study asked of every generator (sizing notes, I_s study),
because the resolution step and the trimmed error both grow as the slope falls.
ratio_supply (0.3 %) is the budget that the Architecture (section PTAT bias)
sets for the change of I_t/I_s from 0.9 to 1.2 V, so that the reading stays
well inside the 3 C supply-shift row. startup (5 %) asks that the VDD ramp
lands on the same point as the operating point of the same netlist, so a second
state or a slow node shows as a miss. On its nanoamp operating point the whole
cell draws 19.2 to 32.9 nA, and 23.0 nA at tt and 27 C against the bias budget
of 25 nA there.

The loop has a second state of tens of picoamps per branch. With the start-up
above the ramp reaches the nanoamp state wherever the netlist has one, but at
ff, 85 C and at fs, 27 and 85 C there is none, and the cell draws 0.58 to
7.2 nA. The sizing code finds a single root with a loop gain of 0.79 at those
points, so the hand analysis and the netlist disagree there. bias_current
alone passes that state, so bias_current_least asks for at least 10 nA after
the ramp. The startup row cannot see it either, because the seeded operating
point lands on the same low state. The ratio bench follows
temperature from the settled ramp, so its slope at ff, sf and fs is that of
the collapse, and even at tt the ratio peaks near 25 C and falls towards
85 C. At 1.2 V the buffer output cannot fall below the amplifier's tail node,
so R7 is pulled off its tap and I_t/I_s moves by tens of percent. These
findings are R8 of the design review. The fix the review calls for in R5, a
PTAT drop from the nfet pair, changes the loop itself and will be judged by
the same rows.

At tt and 27 C the extracted cell is also compared with the sizing code
(tests/test_bias_extracted.py). I_B is 1.631 nA against 1.492 nA, within the
20 % the test allows, but d ln(I_t/I_s)/dT is -0.0183 %/C against +0.133 %/C.
The netlist filled from the connection template gives -0.0197 %/C, so the I_s
generator rather than the layout is at fault.

.. figure:: bias_ratio.png

   I_t/I_s of the extracted ptat_bias against temperature at VDD = 1.0 V for the
   five corners: tt black, ss blue, ff red, sf green, fs orange. The x axis runs
   from -40 to 85 C with ticks every 20 C, and the y axis from 0 to 1.2 with
   ticks every 0.2. Each point is an operating point seeded with the one before
   it, walked from the settled VDD ramp at 27 C up to 85 C and down to -40 C in
   5 C steps. Generated by ``make bias-plot`` (python3 -m moutra.bias_curve,
   ngspice-45, 2026-12-23). The figures are in bias_ratio.csv.

The curve is flat where the sizing code's hand analysis has it rise by 17 % at tt (from 0.459 at -40 C to 0.539 at 85 C). At tt and
ss it stays near 0.47 up to about 40 C and then falls. At ff the walk up drops
to the low state between 45 and 50 C. At fs the settled ramp already sits in
the low state, and the walk down returns to the nanoamp state only at 0 C. At
sf the cell keeps its nanoamp state, but below -15 C I_s collapses while I_t
holds, so the ratio doubles. Each temperature is visited once in one
direction, so any hysteresis between the two states is not shown.
