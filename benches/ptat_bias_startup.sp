ptat_bias_startup: I_B settled after the VDD ramp against an operating point of the same netlist

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ptat_bias.spice

* Time constant of the slowest node. The gc line carries about 2.8 pF of gate
* (M5, M6 and R7) against the 10 nS of the M6 diode at 1.5 nA, which gives
* 0.28 ms, and the loop gain of 0.8 stretches that fivefold.
.param tau=1.4m

* The start-up pull-up held gn at VDD for up to 45 ms (ss, -40 C) in trial ramps,
* so I_B is judged as its mean over the last 10 tau of a 100 tau window.
.param ramp={tau}
.param settle={ramp + 100 * tau}

* tau carried into the control block as a node voltage
Vtau tau 0 {tau}

* Seeds of the operating point, all at 0 V during the ramp. An unseeded op lands
* on the zero-current state (0.3 pA at tt, 27 C), so the op is seeded with the
* bias of the tt, 27 C ramp. Where the cell has no nanoamp state at all, the op
* finds the low state as the ramp does, and only the ratio bench shows it.
.param s_gn=0 s_ns=0 s_pg=0 s_gc=0 s_vcn=0 s_vcp=0 s_x=0 s_su=0 s_y=0 s_t1=0 s_og=0 s_o1=0 s_tail=0
.nodeset v(gn)={s_gn} v(ns)={s_ns} v(xdut.pg)={s_pg} v(xdut.gc)={s_gc} v(xdut.vcn)={s_vcn}
.nodeset v(xdut.vcp)={s_vcp} v(xdut.x)={s_x} v(xdut.su)={s_su} v(xdut.y)={s_y} v(xdut.t1)={s_t1}
.nodeset v(xdut.og)={s_og} v(xdut.o1)={s_o1} v(xdut.tail)={s_tail}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
xdut VDD VSS gn ns ptat_bias

* I_B read as one unit of the I_t gate line into a sink at 0.5 V
Xread_t dt gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vread_t dt VSS 0.5

.tran {tau / 50} {settle} 0 {tau / 50}

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings on nanoamp source currents.
option method=gear
run
let last = length(time) - 1
let vdd_set = v(VDD)[last]
let settle = time[last]
let judged = settle - 10 * v(tau)[0]
let ib = -i(Vread_t)
meas tran ib_ramp avg ib from=$&judged to=$&settle

* seed from the tt, 27 C ramp: gate lines from VSS, pfet lines from VDD
alterparam s_gn=0.276
alterparam s_ns=0.301
alterparam s_vcn=0.477
alterparam s_tail=0.563
alterparam s_og=0.638
let seed = vdd_set - 0.248
alterparam s_pg=$&seed
let seed = vdd_set - 0.710
alterparam s_gc=$&seed
let seed = vdd_set - 0.447
alterparam s_vcp=$&seed
let seed = vdd_set - 0.086
alterparam s_x=$&seed
alterparam s_su=$&vdd_set
let seed = vdd_set - 0.074
alterparam s_y=$&seed
alterparam s_t1=$&seed
let seed = vdd_set - 0.222
alterparam s_o1=$&seed
reset
alter vdd dc=$&vdd_set
op
let ib_ramp_na = 1e9 * tran1.ib_ramp
let ib_op_na = -1e9 * i(Vread_t)
let settle_error_pct = 100 * abs(ib_ramp_na / ib_op_na - 1)
print ib_ramp_na
print ib_op_na
print settle_error_pct
.endc

.end
