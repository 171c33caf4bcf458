Design review
=============

This table holds the findings of a review of the sensor plan made before any design work (D1 to D15), of a second review of the corrected plan (R1 to R4), of the I_s study of the first bias (R5 and R6), which found faults in the plan itself, of a probe of the starved stage drawn for the rings (R7), of the first sign-off run of the first bias cell (R8), of a third review of the bias redrawn as two matched converters (V1 to V5), and of a fourth review of the rings and the flip-flop together (W1). The first bias, a beta-multiplier loop with a divided-V_GS generator for I_s, is retired, and the rows that name its devices (M5, M6, R7, MU) record it. Each row gives the failing case, its severity, the fix or the reason for the result, and the test or run that covers it.

The figures of D1 to D15 come from hand analysis and single-device ngspice runs on the kit's combined models made for the first review, and the covering tests will make them again. The figures of R1 to R8 and of the covering runs of V1 to V5 were made by the probe or run named in the row, run from the project root. The figures of the failing cases of V1 to V5 come from the third review's probe decks, which are not part of the project. Figures quoted as from the sizing notes are printed by ``make sizing`` into the generated sizing notes. A row is closed only by a transistor-level bench of the laid-out cell, so every row is still open or partly covered.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 14 8

   * - ID
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - D1
     - blocking
     - With M5 in the source of the diode-connected pfet, the PTAT loop has a loop gain of 1 + ln K (3.1 at K = 8). The operating point is then unstable at every corner, and an operating-point run still converges on it.
     - M3 is the diode on VDD, M5 sits in the source of the mirror output M4, and M2 is the nfet diode. The loop gain becomes 1/(1 + ln K).
     - Loop gain printed by the sizing code. VDD-ramp transient of ptat_bias at tt, ss and ff.
     - partly covered: the loop is retired with the first bias; the only loop of the converter bias with a zero-current state is its constant-inversion tail bias, whose one stable root has a loop gain of 0.90 at every corner at -40, 27 and 85 C (sizing notes, PTAT bias, Tail bias); the startup and bias_current_least rows of the sign-off run of temp_sensor ramp the schematic netlist at the five corners and -40, 27 and 85 C and are met (at most 0.037 %, at least 10.8 nA); the layout is not redrawn yet
   * - D2
     - serious
     - The time fraction (f_H - f_t)/(f_H - f_L) was taken for mu, but the counter counts once per DCO cycle. At q = 0.70 and mu = 0.5 the true r is 0.8235 and not 0.850, and the 3% residual slope leaves about 3 C after trim.
     - The per-cycle relation mu = (1/f_t - 1/f_H)/(1/f_L - 1/f_H) is used with its exact inverse r = q/(q + mu(1 - q)).
     - Unit test at q = 0.70 and mu = 0.5, with a hand count of 100 DCO cycles and round trips over q and mu (tests/test_loop_arithmetic.py). Event model against the closed form. Lock-run mu taken back to temperature.
     - partly covered: closed forms in moutra.loop with their unit test; event model and lock bench not built
   * - D3
     - serious
     - The coarsest resolution step falls at 85 C and not at -40 C. With f_t = 40 kHz at ss and -40 C it is 0.47 C/LSB at 85 C, and a current that follows T^0.5 takes it over 0.5.
     - The step is evaluated every 5 C at every corner and the rings are sized for the worst one. The starting point is an f_t of at least 48 kHz at ss and -40 C.
     - Sizing table of the step (sizing notes, Rings, Resolution): the step is evaluated every 5 C at the five corners, and the coarsest is 0.417 C/LSB at ss and -20 C, not at 85 C, because the slope of I_t/I_s from the present bias is least there. The hand count of M and the slope at that point is a unit test. Resolution row of the transfer bench.
     - partly covered: sizing resolution table; transfer resolution row not built
   * - D4
     - serious
     - At tt and 27 C the drain current of a weak-inversion nfet (L = 10 um) rises 7.7% as VDD goes up by 0.3 V. ln K and I_B move while the CTAT part of I_s does not, and the reading moves 5 to 9 C from 0.9 to 1.2 V against the specification's 3 C.
     - Low-voltage cascodes are placed on the ratio-setting devices and on every mirror output that forms I_t, I_s or the CTAT bias.
     - Change of I_t/I_s from 0.9 to 1.2 V printed against 0.3%. Schematic bench of ptat_bias. supply_shift row.
     - open: in the converter bias the tails and follower sinks come from the constant-inversion tail bias (V2); the ratio_supply row of the sign-off run of temp_sensor on the schematic reads 0.332 % at tt, 0.711 % at ss and 0.534 % at fs against 0.3 % (0.166 % at ff, 0.129 % at sf), and the cause is the drops' own supply dependence, mostly V_REF's; the first bias read 11.4 to 33.4 % on its extracted cell (R8)
   * - D5
     - serious
     - Size faults were planned as patches on the generated device table, which make writes again. The narrowed pull-down may already sit at the 0.42 um floor, and the fault with L halved was allowed to fail a different row.
     - Size faults are planted in the sizing source with build = "make". The sizing code reports the pull-down width at which the pattern fails. A fault that misses its named row stays in as a listed miss.
     - Fault entries on spec:supply_current and spec:low_side. The sizing notes (Level shifter) give a flip margin of 18.6 at ss, -40 C and 0.8 V with a 0.42/0.5 pull-down, and the margin falls to one only near W = 0.023 um, below the 0.42 um floor, so the narrowed pull-down stays a listed miss.
     - open: both faults wait for their benches; pulldown_narrowed cannot fail above the model floor
   * - D6
     - blocking
     - The CTAT pfet on the shared gate line carries a whole V_GS (0.376 V at ss and -40 C) with only 0.10 to 0.20 V of overdrive. It saturates, I_s tracks I_B and the reading goes flat.
     - The CTAT resistor sees only a fraction of V_GS, with V_SD below a third of V_ov, and M5 follows the same rule, which bounds K. The plan took the fraction from a composite-MOS divider, and R2 replaces that divider.
     - V_SD/V_ov printed for every triode device, failing above 0.5. Transfer bench.
     - covered in the sizing code's hand analysis: the converter bias has no CTAT gate, and V_SD/V_ov is printed for every device of both stacks at ss, -40 C, 1.0 V and ff, 85 C, 1.2 V, at most 0.047 (the bottom device of MRS at ss, -40 C) against 0.5 (sizing notes, PTAT bias, Triode devices); the ratio_slope row on the schematic is at least 0.318 %/C; the transfer bench does not exist yet
   * - D7
     - serious
     - When the Cm switch opens with the stage node high, the next fall drives the bottom plate to -0.6 to -1.0 V and the off nfet conducts. Every 1-to-0 step of b_o gains 4 to 11% of T_H, and mu bends by 0.05 to 0.13 in mid-range.
     - In the out state the bottom plate is tied to the stage node through a transmission gate. b_o changes while the Cm node is low.
     - Lock run at tt and 27 C near mu = 0.5, a row of our own, with the lowest bottom-plate voltage reported. The mim_array primitive draws the transmission gate of each bit (MTNk and MTPk between Bk and TOP) beside its VSS switch, and its DRC and LVS run in the primitives configuration.
     - partly covered: gate drawn in mim_array and in the bank of both ring schematics, where a test checks that MTNk and MTPk join bk to n3 (tests/test_cell_schematics.py); lock bench at tt and 27 C not built
   * - D8
     - serious
     - A native start-up pull-up with its gate at VSS passes 3 to 12 nA at ff and 85 C, and the kit models it only up to L = 0.9 um. The current enters M1 and pulls V_PTAT down, which costs 6 to 7 C at the hot end.
     - The pull-up is two stacked pfet_01v8_lvt with L of at least 2 um. No native device is used where an off state is needed.
     - Off current printed against 1% of the M1 current at ff and 85 C.
     - covered in the sizing code's hand analysis: the converter bias's start-up kicks only the tail bias, through the nfet_01v8_lvt 0.42/20 devices MUK and MUV, which leak 1.50 pA together at ff, 85 C against 14.0 pA, 1 % of the tail current (sizing notes, PTAT bias, Start-up), and no start-up device touches gn or ns; the ptat_bias benches do not measure the start-up's own off current
   * - D9
     - blocking
     - An off pfet_01v8_lvt of W = 0.42 um at ff and 85 C leaks 216 nA at L = 0.35 um and 1.0 V, and 343 nA at 1.8 V. About 15 off pfets in the logic add up to some 3 uA against the specification's 400 nA.
     - Every pfet_01v8_lvt on 1.0 V has L of at least 2 um and every one on 1.8 V at least 4 um. Both floors are limits of the device table.
     - Sum of worst-state off currents for each cell at ff and 85 C against its budget (sizing notes, Leakage). The sums are upper bounds: 0.002 nA for ptat_bias (its two kick devices), 5.5 nA for tco_ring, 7.2 nA for dco_ring, 3.4 nA for phase_detector with its pfets at L = 4 um and 1.0 nA for level_shifter, and 16.2 nA for the sensor against the 30 nA leakage line. Supply row.
     - partly covered: sizing leakage sums; supply bench not built
   * - D10
     - blocking
     - At ff and 85 C a ring switching pfet of L = 0.35 or 0.5 um leaks as much as the 10 to 13 nA starve current. At L = 2 um and ff, 70 C the leak still shifts r by 0.44% (2.5 C), because the TCO and the DCO run at different currents.
     - Ring switching pfets have L of at least 4 um, and their gate capacitance is carried in C_ring and q.
     - I_leak/I_t and I_leak/I_s printed at ff, 70 and 85 C (sizing notes, Rings, Leakage). With 6 I_t and 3 I_s starving the rings, the pfet leak is 1.26 % of the TCO current at 70 C and 2.57 % at 85 C, and r moves by 0.08 % (0.46 C) and 0.21 % (1.18 C). The gate capacitance of the switching pair is carried in C_ring. Trim row of the transfer bench.
     - partly covered: sizing ring leakage print; transfer trim_error row not built
   * - D11
     - serious
     - In the level shifter at ff and 85 C with VDDL = 1.2 V, the pfet of the low-side inverter leaks 248 nA against the specification's 20 nA.
     - The inverter pfet has L of at least 2 um and every VDDH pfet at least 4 um. Both input states are summed.
     - Static row at ff_hot. Hand sum of leakages against ngspice DC: the sizing notes give 0.82 nA in the worse input state at VDDL = 1.0 V, and the kit netlist at ff, 85 C gives 0.785 nA with IN high and 0.232 nA with IN low, within the 30 % of tests/test_level_shifter_crosscheck.py.
     - partly covered: leakage cross-check; level_shifter static bench not built
   * - D12
     - serious
     - About 990 ring frequency points and 42 whole-sensor transients, with 6 to 9 s for every ngspice start, take over 45 minutes of CI on 2 cores.
     - The TCO and both DCO states share one netlist, all temperatures of a corner run in one ngspice process, and TRIM is found from two codes and the 1/C law.
     - Each bench timed on two pinned cores when it lands, with the measured table kept in the issue tracker.
     - partly covered: the TCO at two TRIM codes and the DCO with Cm in and out share one netlist in the ring_frequency bench; with the 5 C grid from -40 to 85 C it took 16.8 min a corner at ss on one core (signoff sim, 2026-12-23), so it sweeps -40 and 85 C only and the grid is a listed miss; whole-sensor transients not built
   * - D13
     - minor
     - The plan kept met3 clear over the MiM banks, but met3 is the bottom plate of cap_mim_m3_1 and the top plate reaches met4 through via3.
     - met4 is kept off the banks except for the top-plate straps.
     - DRC and LVS of mim_array in the primitives configuration (mim_bank and two swept banks); the layout check of mim_array finds met4 only in the top-plate straps by construction of the generator, and no check of our own looks for stray met4.
     - covered for the primitive: mim_array DRC and LVS in the primitives sign-off run; the banks of the laid-out sensor not drawn yet
   * - D14
     - minor
     - The plan called the MiM unit a few femtofarads. Magic's smallest unit is 2 x 2 um, about 9.2 fF (7.5 to 11.2 fF over the cap corners).
     - The unit size is corrected. TRIM is coarse and the stored gain does the fine part.
     - Sizing table of the TRIM and CM steps (sizing notes, Rings, Cm and TRIM). With the 9.25 fF unit one TRIM code moves f_t by 6.47 % and one CM code f_L by 5.14 %. The corners take TRIM codes 1 to 4 about the nominal 2, so the four-bit range covers the spread of r at 30 C with a code to spare at each end. The CM step is above the 5 % lock margin, a listed miss (test_one_cm_code_moves_f_l_less_than_the_lock_margin).
     - covered in the sizing code; CM step over the lock margin listed
   * - D15
     - minor
     - Headroom was planned at ss, -40 C and 0.9 V, where V_SG6 may reach only 0.82 V and the overdrive of M5 falls to 0.10 V. The specification holds 1.0 V over temperature and 0.9 V only at 27 C.
     - Headroom is checked at ss, -40 C, 1.0 V and at ss, 27 C, 0.9 V. The ss, -40 C, 0.9 V point runs with the other crossings outside CI, and a failure there becomes a row or is listed.
     - Sizing headroom table. Crossing study.
     - open: the headroom table of the sizing notes now covers every saturated device of the converter bias at the five corners at -40 and 85 C with 1.0 V and at 27 C with 0.9 V (V3); one entry misses, the I_s load mirror output ML1S, 9 mV short of 4 V_T at fs, 85 C, 1.0 V, and the tightest other entry is the I_s tail sink MTS, 5 mV above 4 V_T at fs, -40 C, 1.0 V; the 0.9 V cold crossing has not been run
   * - R1
     - serious
     - Of a 165 fF DCO load with Cm out, 42 fF is gate capacitance, so q = 0.70 needs Cm = 71 fF. At cap low the MiM part falls 18% and the gates do not, so q rises to about 0.712. The tag stores only TRIM and g and must invert with 0.70. The case holds. With f_t following T^0.6, f_H 5% above f_t at 85 C and g set at 30 C, a chip with q = 0.712 reads 2.53 C low at -30 C and 2.26 C high at 70 C. The load split above gives q = 0.7113 and errors of -2.38 and +2.12 C. Inverting with the chip's own q leaves no error, so a transfer bench that uses each corner's q would pass a failing sensor.
     - The reading uses one design-constant q at every corner and Monte Carlo sample, in the behavioural model and in both transfer benches. If trim_error then fails, a way to measure q at trim is added.
     - ``python3 benches/probes/review_case1.py``. trim_error rows of transfer and transfer_mc with the design q.
     - open: transfer and transfer_mc with the design q
   * - R2
     - blocking
     - The composite-MOS divider of D6 (two series pfets with a common gate in weak inversion) does not give a fraction of V_GS. With S2/S1 = 4 (pfet_01v8_lvt, W = 1 um, L = 4 um, tt) and 5 nA in the gate-line diode, V_SG falls from 489 to 235 mV from -40 to 85 C while the tap rises from 61 to 71 mV. A 25-fold change of gate-line current moves V_SG by 154 to 188 mV and the tap by only 11 to 17 mV. The tap follows temperature and not V_GS, so the CTAT term of I_s would follow I_t. The run does not bear out the exact figure V_T ln(1 + S2/S1), however. The tap sits at 1.4 to 1.9 times V_T ln 5 (32 to 50 mV) and rises 16% over the range against 54% for a true PTAT voltage.
     - V_GS is divided by a string of equal diode-connected pfets, each in its own well. The string carries only picoamps at about 60 mV a device, so the tap is buffered to drive the resistor. A schematic-level temperature sweep of I_t/I_s runs before the bias layout.
     - ``ngspice -b benches/probes/review_case2.sp``. ptat_bias schematic sweep of I_t/I_s from -40 to 85 C. Transfer bench.
     - closed by retirement: the study of three candidates ran at transistor level (sizing notes, I_s study), none met the four figures (best process shape 15.8 C against 1 C), and the cause was the loop itself (R5); the converter bias has no divider and no CTAT term, and its ratio_slope row on the schematic reads 0.318 to 0.352 %/C
   * - R3
     - serious
     - BO is launched by the rising DCO edge, which is also exported as CLK, the count strobe, and no sampling edge is specified, so a baseband designer will likely use the rising one. BO and CLK pass through separate level shifters, which fall quickly through the pull-down and rise slowly through the long pfet. With 100 ns rise, 20 ns fall and 30 ns from clock to BO, the strobe arrives at 100 ns, a new 1 at 130 ns and a new 0 at 50 ns. For the stream 1010 at mu = 0.5 every strobe then reads 0. Nothing is simulated, because the level shifter is not built yet.
     - The baseband samples BO on the falling edge of the shifted CLK, and the behavioural Verilog and the datasheet use that edge. Setup and hold are checked once through both level shifters.
     - Setup and hold run of BO against CLK through both level shifters. Verilog testbench and datasheet.
     - open, not built yet
   * - R4
     - serious
     - trim_error is computed from static ring frequencies and leaves out any period error from switching Cm. Only the lock runs see that error, and there mu may differ from the model by 0.02 while slip_cycles stays at zero. The case holds. With q = 0.70 and f_t following T^0.6, mu falls by 0.0076, 0.0054 and 0.0044 per C at -30, 27 and 70 C, so 0.02 is worth 2.6, 3.7 and 4.6 C. The 0.01 step of a 100-cycle count is worth 1.3, 1.8 and 2.3 C.
     - In the lock runs each DCO period is measured from its present and previous b_o, and these periods are fed to the behavioural model.
     - ``python3 benches/probes/review_case4.py``. Lock bench at -30 and 70 C and at tt, 27 C.
     - open, not built yet
   * - R5
     - blocking
     - The drop across M5 comes from the pfet pair M3 and M4, and the kit's pfet_01v8_lvt does not give a PTAT drop. Its weak-inversion slope factor falls from about 1.9 at -40 C to 1.55 at 85 C, so eta V_T ln 8 rises only from 79 to 99 mV. At 85 C the pfet carries about 1.5 nA per square at ff and 5 nA per square at fs with V_SG = 0, so the pair cannot stay in weak inversion there. In the study probe the loop's own I_B at tt is 3.02, 2.69 and 3.03 nA at -40, 30 and 85 C, which is not monotonic, and every I_s generator built on it misses the process shape by 16 to 26 C.
     - None in this plan. The nfet_01v8_lvt slope factor stays at 1.34 to 1.37 from -40 to 85 C in the same models, so the drop should come from the nfet pair in weak inversion, as the customer's description of the current source has it, with a flat reference across a second triode resistor on the same gate line. The probe case with ideal drops across two matched triode pfets on the gate line of M6 gives a process shape within 0.10 C and a least slope of 0.177 %/C. This changes the architecture of the bias and needs its own review before the bias cell is drawn.
     - ``python3 benches/probes/bias_study.py core ideal_drops``. PTAT slope and loop tables of the sizing notes.
     - partly covered: the third review of the architecture change found V1 to V5, and the bias is drawn at schematic level as two converters whose drops come from nfet pairs and nfet followers only; the ratio_slope row of the sign-off run of temp_sensor on the schematic is met at every corner (least 0.318 %/C at ss), but the hand analysis puts the process shape at 4.94 C at ss and 3.97 C at ff against 1 C (sizing notes, PTAT bias, Figures of X), and no row measures it yet
   * - R6
     - serious
     - M6 must reach well into strong inversion for the loop gain of the M5 and M6 loop to approach 0.5, but at ss, -40 C its V_SG is already 0.90 V with the square root of its inversion coefficient near 3. The hand analysis gives a loop gain of 0.75 to 0.80, so any error in the triode resistance is multiplied by about five in I_B. The same point leaves the M6 branch 56 mV short of headroom at 1.0 V (D15).
     - None in this plan. A drop from the nfet pair and a second matched resistor (R5) make I_t/I_s independent of the absolute resistance, so the sensitivity would no longer reach the ratio.
     - Loop solutions and headroom tables of the sizing notes. Bias cross-check tests against the ngspice netlist.
     - covered at schematic level: the two converters force their drops across the same stack, so the absolute resistance leaves I_t/I_s; at tt, 27 C the netlist gives I_t 5.42 nA and I_s 5.36 nA against 5.11 and 5.08 nA in the sizing code (tests/test_bias_crosscheck.py), and the tail bias's loop gain is 0.90 (sizing notes, PTAT bias, Tail bias)
   * - R7
     - minor
     - The architecture describes a swing-limited starved stage. With the limiter devices at the sample sizes (ML pfet 0.42/2, MH nfet 0.42/1) a three-stage ring with two such stages and a plain last stage, as in the reference paper's proposed ring, does not oscillate at tt, 27 C with 10 nA starve bias and 5 fF a node, nor does a ring of three limited stages. With wide limiters (ML 4/2, MH 4/0.5) the first ring runs at 221 kHz and draws 21.28 nA, against 237.5 kHz and 12.63 nA for a ring of plain starved stages at the same bias, so the limiting costs current instead of saving it.
     - The rings use plain starved stages. The starved_inverter primitive keeps the limiter as an option for a later study, and its layout check counts devices of each kind only.
     - ``python3 benches/probes/starved_ring.py`` (tt, 27 C, 10 nA, 5 fF). The DCO and reference ring benches are not built yet.
     - partly covered: the rings are plain starved stages in their schematics, and the ring_frequency bench at tt, 27 C runs the DCO at 95.4 kHz (Cm out) and 66.0 kHz (Cm in) with 16.6 to 17.7 nA a ring (signoff sim of ring_frequency on the schematic)
   * - R8
     - blocking
     - On the extracted ptat_bias the loop holds a second, low-current state (0.4 to 7 nA of supply current against about 23 nA). With the first start-up (MU alone) the VDD ramp ended there at tt, 85 C and ff, 27 C, although an operating point seeded with the tt bias found the nanoamp state, and the ramp of the template netlist had not settled 5 ms after the ramp at tt, ss or ff. At ff, 85 C and fs, 27 and 85 C the netlist has no nanoamp state at all, although the sizing code finds a single root there, so the startup figure cannot see it. The ratio bench follows temperature from the settled ramp, and the least slope of I_t/I_s reads -0.5 %/C at ss and -19.4 %/C at ff, where the loop drops to the low state between 45 and 50 C. At sf I_s collapses below -15 C while I_t holds (make bias-plot). At 1.2 V the buffer output cannot fall below the amplifier's tail node, so I_t/I_s moves by 11.4 to 33.4 % from 0.9 to 1.2 V.
     - The start-up gained MUN on vcn and MUR on gc, with a slower timer (MUC 0.42/8, CU 10 x 10 um); the ramp now lands within 0.41 % of the operating point wherever the netlist has a nanoamp state (the start-up probe of that cell, removed with it), and the startup row is met on the extracted cell. The row bias_current_least (at least 10 nA after the ramp) fails the low state where bias_current alone passes it. The missing nanoamp state at ff, 85 C and fs, and the slope and supply figures, wait for the fix of R5, which changes the loop itself.
     - Sign-off run of temp_sensor (signoff 1.6c, 2026-12-23): rows bias_current, bias_current_least, ratio_slope, ratio_supply and startup on the extracted ptat_bias at the five corners. A test of the time compared the extracted cell with the sizing at tt, 27 C: I_B 1.631 nA against 1.492 nA, and a slope of -0.0183 %/C against +0.133 %/C. It was removed with the cell.
     - closed by retirement: the first bias's cell and its start-up probe are removed; in the converter bias the sign-off run of temp_sensor on the schematic meets bias_current_least (at least 10.8 nA, sf, -40 C) and startup (at most 0.037 %) at the five corners and -40, 27 and 85 C, and meets ratio_slope; ratio_supply is missed (D4)
   * - V1
     - serious
     - In the plan's probe of the converter the start-up kick drove the gate lines that the rings mirror. At tt, 27 C they carried 231 to 243 nA, 31 times the final 7.37 nA, for about 100 us, and at ss, -40 C 31 nA for 0.5 ms while the resistor carried nothing. The converters settled to 0.1 % only after 0.8 ms (tt) and 1.5 ms (ss, -40 C), about 40 to 75 DCO cycles, so a supply window over DCO cycles 20 to 40 reads the kick.
     - Only the tail bias is kicked, into its pfet mirror gate and cascode gate, and no start-up device touches gn or ns. Each compensation MiM sits from the amplifier output to VDD, so the pass device starts off. The supply and startup benches open their window only after both gate-line currents move by less than 0.1 % over 2 ms and print the step at which it opened.
     - Supply benches of the sign-off run of temp_sensor on the schematic (signoff 1.6c): at ss, -40 C the window opened 6 ms after the ramp with 0.807 and 1.055 nA in the read devices of gn and ns, at tt, 27 C after 4 ms with 1.435 and 1.421 nA.
     - partly covered: bias benches only; the lock, transfer and ring benches do not exist yet, and the benches are not yet re-timed on two cores
   * - V2
     - serious
     - With the resistor's gate on VSS its current follows VDD (I_t 5.47 nA at 0.9 V and 11.90 nA at 1.2 V, tt, 27 C, in the plan's probe), and a V_REF pair whose tail is mirrored from its own gate line added 0.80 % to the supply change of I_t/I_s, worth about 3 C.
     - The tails and follower sinks of both converters are mirrored from a constant-inversion tail bias whose resistor is a triode nfet_01v8_lvt stack, and the supply figure is taken with the first V_REF inside the I_s converter.
     - ratio_supply row of the sign-off run of temp_sensor on the schematic at the five corners: 0.332 % at tt, 0.711 % at ss, 0.166 % at ff, 0.129 % at sf and 0.534 % at fs against 0.3 %.
     - open: missed at tt, ss and fs; the supply_shift row waits for the transfer bench
   * - V3
     - serious
     - Headroom is worst at fs, -40 C, not at ss. With an nfet pass the amplifier output sits at V_GS(pass) + V_GS(diode), which left the output mirror 0.100 V and the I_s converter's tail 0.044 V (below 4 V_T) at 1.0 V in the plan's probe, and at 0.9 V and -40 C the fs converters stopped regulating and X moved by 4.3 %.
     - A pfet pass under each stack puts the amplifier output one pass V_SG below node B. The sizing code's headroom table covers every saturated device at the five corners at -40 and 85 C with 1.0 V and at 27 C with 0.9 V.
     - Headroom table of the sizing notes (PTAT bias, Headroom): one miss, ML1S 9 mV short of 4 V_T at fs, 85 C, and MTS 5 mV above 4 V_T at fs, -40 C. The startup and bias_current_least rows at fs, -40 C are met on the schematic.
     - partly covered: ML1S at fs, 85 C missed; the 0.9 V cold crossing has not been run
   * - V4
     - serious
     - With the converter, halving the resistor's L only doubles I_t. A hand bound gives about 120 nA at tt and below 270 nA with both stacks halved at the worst corner, so the planted fault cannot fail the 400 nA supply row.
     - The fault stays on spec:supply_current as a listed miss with its bound, and the sizing code prints the predicted supply with both stacks at half length.
     - Sizing notes (PTAT bias, Resistor length halved): 125 nA at tt, 27 C and 144 nA at ff, -40 C. Pending row faults:resistor_length_halved.
     - open: the fault entry waits for the supply bench of the whole sensor
   * - V5
     - serious
     - The threshold-difference candidate's 157 mV and +1.3 ppm/C came from its node form. As a pair offset at the converter's tail current the nfet_03v3_nvt against the nfet_01v8_lvt gives V_REF of 0.352 V, and a V_PTAT raised to match leaves the bottom stack device at V_SD/V_ov of 1.6 at ss, -40 C.
     - The candidate is dropped. The first V_REF is the body-effect shift of the I_s converter's VDD-side follower, inside the converter on the constant-inversion tail.
     - Sizing notes (PTAT bias): V_REF 75.8 mV against V_PTAT 76.2 mV at tt, 27 C, and 75.7 against 76.5 mV in the netlist (tests/test_bias_crosscheck.py). The V_REF study's record is not written yet.
     - partly covered: the study of the next step keeps the record of every candidate
   * - W1
     - blocking
     - With the blocks joined, the one-unit ring trigger cannot swing D or CK, so BO does not toggle at tt, 27 C.
     - None yet.
     - Closed-loop bench of the rings and the flip-flop, not built.
     - open
