Temperature sensor
==================

The sensor turns temperature into a bitstream. A PTAT current I_t starves a
three-stage ring (the TCO), a near-constant current I_s starves a matched ring
(the DCO) with a switched MiM capacitor on its third stage, and a D flip-flop
closes a first-order loop between them. The density of ones per DCO cycle
gives f_t/f_H and, through a one-point trim, the temperature. The sizing notes
(sections Rings, Phase detector and Leakage) size the rings and the flip-flop.
The bias, the two rings and the flip-flop are drawn as schematics, and none of
them is laid out yet. This note begins with the bias.

Bias cell
---------

ptat_bias makes both currents with two voltage-to-current converters of one
construction. Each converter forces a small voltage across a triode resistor,
and the two resistors are the same stack of eight pfet_01v8_lvt of 0.42/20, from
VDD down to node bt or bs, with every gate on VSS and every well on its own
source. Whatever the stack's resistance does with process, temperature and
supply, it does in both, so I_t/I_s follows V_PTAT/V_REF, the ratio of the two
forced voltages.

The I_t converter forces V_PTAT, the gate-source difference of the nfet pair
MA1T (8 units) and MA2T (one unit) at equal currents, which is ηV_T ln 8 in
weak inversion. The pair cannot take its inputs at VDD, so two matched nfet
followers shift both inputs down by one V_GS. MF1T follows VDD onto fvt, MF2T
follows bt onto fbt, and each has its body on its own source. The load mirror
ML1T and ML2T forces equal currents in the pair, so the loop settles with
VDD - V(bt) = V_PTAT. The amplifier output ot drives the gate of the pfet pass
device MPT under the stack, and MPT carries the whole stack current into the
gate-line diode MDT (gn). The I_s converter is the same loop with a 1:1 pair
(MA1S and MA2S, each a stack of two), so its offset comes from the followers.
MF1S has its p-well on the pair's tail tls, one pair V_GS below its source, and
MF2S has its body on its own source. The difference of their V_GS is the body-
effect shift of MF1S, and this is V_REF. It rests mostly on the nfet body
factor rather than on a threshold, and it is sized equal to V_PTAT at 30 C (sizing notes, PTAT
bias, Sizes).

V_PTAT moves with the pair's current, and with gates on VSS the stack current
more than doubles from 0.9 to 1.2 V. The tails (MTT, MTS) and the follower
sinks (MS1T, MS2T, MS1S, MS2S) are therefore mirrored from nb, a bias of their
own that follows neither VDD nor the pfet corner. In that loop the diode MBA
and the ratio device MBB (8 units) form a pair whose source difference lands on
br, across the triode nfet stack MBR, whose gate bg sits on the diode stack MBG.
The pfet mirror MBP, MBQ and MBS with its cascodes MBPC, MBQC and MBSC feeds
the three branches, and MBV, fed by MBVS, sets the cascode gate vcp. The loop
runs its devices at a constant inversion coefficient and carries about 1 nA a
branch at tt and 27 C.

Only the tail bias needs a start-up. At power-up the MiM CU couples the kick
node ks up with VDD, and MUK and MUV pull the mirror gate bp and the cascode
gate vcp down until nb carries current. MUD then discharges ks, so the start-up
draws nothing once the loop runs. No kick reaches gn or ns. The converters
start on their own, because each compensation MiM (CCT, CCS, 20 x 20 um) sits
between the amplifier output and VDD, so the output rises with VDD and holds
the pass device off until the amplifier's tail runs.

=========== ========= ==================================================
port        direction function
=========== ========= ==================================================
VDD         supply    1.0 V (0.9 to 1.2 V)
VSS         supply    ground and substrate
gn          output    nfet gate line of I_t, which the rings mirror
ns          output    nfet gate line of I_s, which the DCO mirrors
=========== ========= ==================================================

Every size comes from the sizing code (sizing notes, PTAT bias), which also
gives each stack device's V_SD against its overdrive, the headroom of every
saturated device, each amplifier's loop gain and phase margin, and the tail
bias's roots. The schematic xschem/ptat_bias.sch is written from the device
table by ``python3 -m moutra.schematics`` and compared with a fresh copy in
CI. The cell has no layout yet, so its rows are held on the schematic netlist
until it is redrawn.

Departures from the customer's description
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The customer's current source has the nfet pair set V_PTAT across a triode
pfet resistor whose gate is CTAT. We keep the nfet pair and the triode pfet,
but the resistor's gate sits on VSS, and the near-constant current comes from
a second, matched converter rather than from a CTAT gate. pfet_01v8_lvt has a
threshold of about 0.66 V at ss and -40 C, so at 1.0 V only a gate on VSS
leaves the top device a triode overdrive (about 0.34 V), and a gate above VSS
would take the stack out of triode at the cold slow corner. The first bias of
this project tried a CTAT gate from a divided pfet V_SG (sizing notes, I_s
study, ``python3 benches/probes/bias_study.py``). None of its three generators
met the process shape, the best missing it by 15.8 C against 1 C, and its pfet
pair gave no PTAT drop in the kit's models (design review, R2 and R5). A ratio
of two matched stacks does not need a compensated absolute current.

The pass device is a pfet under the stack, not the long nfet of the plan.
With an nfet pass the amplifier output sits two nfet V_GS above VSS, which left
the output mirror only 0.100 V in the plan's probe at fs and -40 C (design
review, V3). With the pfet it sits one pass V_SG below node B. The pass is
4/4, so that its V_SG stays above zero at fs and 85 C and the output stays
above the tail at sf and -40 C (sizing notes, PTAT bias, Sizes). V_REF is taken
from a follower's body rather than from one of the pair's, which keeps the I_s
pair a plain matched pair. The follower's V_SB is the pair's V_GS on the
constant-inversion tail, so it follows neither VDD nor the pfet corner, but it
carries the nfet threshold's corner shift, which the V_REF study will weigh.

Results
-------

Each row below runs on the netlist that xschem writes from the schematic, at
the five corners, from the sign-off run of temp_sensor (``make
signoff-sensor``, signoff 1.6c, 2026-12-23). Every bench ramps VDD from 0 V
with no initial condition, and the supply and startup windows open only after
both gate-line currents have moved by less than 0.1 % over 2 ms. The limits
are our own, and each is chosen so that the bias keeps its share of the
sensor's rows.

=================== ================== ============================ ============
row                 limit              result                       status
=================== ================== ============================ ============
bias_current        at most 45 nA      10.8 to 24.6 nA              met
bias_current_least  at least 10 nA     10.8 nA at sf, -40 C         met
ratio_slope         at least 0.15 %/C  0.318 (ss) to 0.352 %/C      met
ratio_supply        at most 0.3 %      0.129 (sf) to 0.711 % (ss)   missed
startup             at most 5 %        at most 0.037 %              met
=================== ================== ============================ ============

bias_current (45 nA) keeps the stretch row of 150 nA for the whole sensor
within reach with the rings and the flip-flop at their budgets, and the cell
draws 18.1 nA at tt and 27 C against the bias budget of 25 nA there.
bias_current_least (10 nA) holds the cell off its zero-current state.
ratio_slope (0.15 %/C) is the least slope of I_t/I_s over every 5 C step,
because the resolution step and the trimmed error both grow as the slope
falls. ratio_supply (0.3 %) is the change of I_t/I_s from 0.9 to 1.2 V that
the Architecture (section PTAT bias) allows, so that the reading stays well
inside the 3 C supply-shift row. startup (5 %) asks that the ramp lands on the
same point as the operating point of the same netlist, so a second state or a
slow node shows as a miss.

ratio_supply is missed at tt (0.332 %), ss (0.711 %) and fs (0.534 %), and met
at ff (0.166 %) and sf (0.129 %). The drops carry their own supply
dependence, mostly V_REF, whose body bias is the I_s pair's V_GS on a tail
current that still rises about 2 % from 0.9 to 1.2 V. It is the first open
figure of the V_REF study that follows. The supply benches print the gate-line
currents and the 2 ms step at which the window opened. At ss and -40 C I_t
and I_s read 0.807 and 1.055 nA in the one-unit read device on each gate line and the window opened 6 ms after
the ramp, and at tt and 27 C they read 1.435 and 1.421 nA and it opened after
4 ms.

.. figure:: bias_ratio.png

   I_t/I_s of the ptat_bias schematic netlist against temperature at
   VDD = 1.0 V for the five corners. Each point is an operating point seeded
   with the one before it, walked from the settled VDD ramp at 27 C up to 85 C
   and down to -40 C in 5 C steps. Generated by ``make bias-plot`` (python3 -m
   moutra.bias_curve, ngspice-45). The figures are in bias_ratio.csv.

I_t/I_s rises at every corner by a factor of 1.52 to 1.59 from -40 to 85 C
(0.792 to 1.232 at tt), so the rings' lock range must hold a wider swing than
the design q of 0.70 allows, and the sizing notes (Rings, Lock range) show f_t
leaving it at both ends. The corners differ mostly by a gain, which the
one-point trim removes. What the trim leaves is the process shape, which no
row measures yet. The sizing code's hand analysis puts it at 4.94 C at ss and
3.97 C at ff against the 1 C of the plan's bias share. The process-shape row
and the choice of V_REF are the next step.

At tt and 27 C the netlist filled from the connection template is compared
with the sizing code (tests/test_bias_crosscheck.py, one ngspice run after a
VDD ramp). The test allows 20 % on each figure.

======================== ======== =========== ======
figure                   netlist  sizing code status
======================== ======== =========== ======
I_t                      5.42 nA  5.11 nA     pass
I_s                      5.36 nA  5.08 nA     pass
tail current             0.89 nA  1.05 nA     pass
V_PTAT                   76.5 mV  76.2 mV     pass
V_REF                    75.7 mV  75.8 mV     pass
change from 0.9 to 1.2 V -0.335 % +0.037 %    miss
======================== ======== =========== ======

The hand analysis counts the drain-induced shift of each device but not the
output conductance of the tails, so its supply figure is no guide. The miss is
listed as a failing test case.

The sizing code's headroom table finds one margin missed. At fs, 85 C and
1.0 V the I_s load mirror output ML1S has 9 mV less than 4 V_T of drain room.
The tightest room otherwise is the I_s tail sink MTS at fs, -40 C, 5 mV above
4 V_T, so the 0.9 V cold crossing, which runs outside CI, is expected to take
that tail out of saturation.

Rings
-----

Both rings are three current-starved inverter stages with MiM loads of 3, 2
and 1 units (2 x 2 um, about 9.25 fF each) on n1, n2 and n3. The input nfet MNR
mirrors one unit of the bias gate line (gn for the TCO, ns for the DCO) into the
pfet diode MPR, and MPN copies it into the nfet diode MND, so vbp and vbn starve
every stage through 6 units each. The current-limited Schmitt trigger on n2
(MSP1 to MSP3 and MSN1 to MSN3, limited by one unit each of MSPL and MSNL)
squares the slow stage edge for the flip-flop. Limited to one starve unit, the
trigger cannot swing the flip-flop's D or CK input, so with the blocks joined
as the port tables say BO does not toggle at tt and 27 C (failing). A four-bit
bank of 1, 2, 4 and 8 units hangs on n3. A unit is in circuit when its nfet
switch MSk ties its bottom plate to VSS. A unit that is out has its bottom
plate tied to n3 through the transmission gate MTNk and MTPk, so it carries no
charge and cannot pull its plate below VSS when n3 falls (design review, D7).

The two rings differ only in how the bank is driven. In the TCO the bank is
static on TRIM[3:0], with one inverter a bit for the gate of MTNk. In the DCO a
unit is in when both BCM and its CM bit are high, through a NAND (MDPkA, MDPkB,
MDNkA, MDNkB) and an inverter (MEPk, MENk). BCM comes from the flip-flop, so
the selected part of the bank switches in and out as a whole with the
bitstream, and CM sets its size. After a 2 ms supply ramp the DCO with Cm out
stays at its DC point at ff and 85 C (failing), so with BCM low there is no
clock.

.. list-table:: tco_ring ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.0 V and ground
   * - gn
     - input
     - nfet gate line of I_t from the bias
   * - TRIM0 to TRIM3
     - input
     - static bank code, high puts units 1, 2, 4 and 8 on n3
   * - out
     - output
     - Schmitt-trigger output, to D of the flip-flop (cannot drive it as
       drawn, see Rings)

.. list-table:: dco_ring ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.0 V and ground
   * - ns
     - input
     - nfet gate line of I_s from the bias
   * - BCM
     - input
     - high puts the CM part of the bank on n3 (f_L), low takes it off (f_H)
   * - CM0 to CM3
     - input
     - static code of the switched part Cm
   * - out
     - output
     - Schmitt-trigger output, to CK of the flip-flop (cannot drive it as
       drawn, see Rings)

Phase detector
--------------

The phase detector is a static master-slave D flip-flop with transmission
gates. Two inverters make the local clock ckb and ckd from CK. The master
follows D while ckd is low, and the slave takes the master's inverted state
while ckd is high, so q is D sampled at the rising edge of CK. q drives two
buffers of two inverters each, one for BCM and one for BO, and a third buffer
drives CLK from ckd, so the loads on the ports do not reach the flip-flop or
the DCO.

.. list-table:: phase_detector ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.0 V and ground
   * - D
     - input
     - TCO Schmitt-trigger output
   * - CK
     - input
     - DCO Schmitt-trigger output
   * - BCM
     - output
     - q, to BCM of the DCO
   * - BO
     - output
     - q, the bitstream
   * - CLK
     - output
     - the local clock ckd, buffered

Every schematic is written from the device table by ``python3 -m
moutra.schematics`` and compared with a fresh copy in CI, and a test compares
each xschem netlist with a connection template of the cell written apart
(tests/test_cell_schematics.py).

Ring and flip-flop results
--------------------------

The ring bench (benches/ring_frequency.sp) feeds each ring's gate line from a
bench current into a diode of the bias's gate-line size, at the sizing code's
nominal I_t and I_s of tt and 27 C, and holds that current over temperature,
so it measures the rings alone. Each window opens only after ten periods in a
row agree within 0.05 %, and it spans ten cycles. The figures below are from
``signoff sim signoff/temp_sensor.toml ring_frequency --schematic --corner
tt`` (signoff 1.6c, 2026-12-23).

===== ========== ========== ========= ======== ===== ============ ============
T (C) f_t TRIM 2 f_t TRIM 4 f_H       f_L      q     TCO (nA)     DCO (nA)
===== ========== ========== ========= ======== ===== ============ ============
-40   90.7 kHz   80.6 kHz   107.3 kHz 75.6 kHz 0.704 14.0 to 14.3 13.8 to 14.8
27    82.0 kHz   71.7 kHz   95.4 kHz  66.0 kHz 0.692 16.9 to 17.3 16.6 to 17.7
===== ========== ========== ========= ======== ===== ============ ============

The ring relation of the sizing code gives f_H = 95.7 kHz and f_L = 66.2 kHz
at tt and 27 C, within 0.4 % of the bench. The rows ring_current_tco (at most
20 nA) and ring_current_dco (at most 25 nA) hold each ring to its budget of
the plan at the nominal starve current, at tt, and both are met. q gates
nothing yet. The bench sweeps only -40 and 85 C besides the corner's own
temperature, because the whole 5 C grid took 16.8 min a corner at ss, and the
table of the five corners is printed in every sign-off run but not copied here
yet.

The phase-detector bench (benches/phase_detector.sp) clocks the flip-flop with
slow edges of microseconds and moves D's edges across every phase of the
clock. A capture is wrong when BO after a rising clock edge differs from D at
that edge outside a 2 us aperture, sits at no valid level, or changes more than
once between edges. The row pd_errors asks for none at tt, ss and ff at -40 and
85 C. At ss the flip-flop made 0 wrong captures of 402 at both temperatures
(``signoff sim signoff/temp_sensor.toml phase_detector --schematic --corner
ss``), with the longest clock-to-BO delay 316 ns at -40 C.
