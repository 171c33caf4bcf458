ptat_bias_supply: supply current of the bias cell after the VDD ramp has settled

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ptat_bias.spice

* Time constant of the slowest node. The gc line carries about 2.8 pF of gate
* (M5, M6 and R7) against the 10 nS of the M6 diode at 1.5 nA, which gives
* 0.28 ms, and the loop gain of 0.8 stretches that fivefold.
.param tau=1.4m

* The start-up pull-up held gn at VDD for up to 45 ms (ss, -40 C) in trial ramps,
* so the current is taken as its mean over the last 10 tau of a 100 tau window.
.param ramp={tau}
.param settle={ramp + 100 * tau}

* tau carried into the control block as a node voltage
Vtau tau 0 {tau}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
xdut VDD VSS gn ns ptat_bias

* gate lines loaded as in a ring, one unit each into a sink at 0.5 V off the cell's supply
Xread_t dt gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vread_t dt VSS 0.5
Xread_s ds ns VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vread_s ds VSS 0.5

.tran {tau / 50} {settle} 0 {tau / 50}

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings on nanoamp source currents.
option method=gear
run
let last = length(time) - 1
let settle = time[last]
let judged = settle - 10 * v(tau)[0]
let idd = -i(Vdd)
meas tran idd_mean avg idd from=$&judged to=$&settle
let idd_na = 1e9 * idd_mean
print idd_na
.endc

.end
