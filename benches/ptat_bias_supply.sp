ptat_bias_supply: supply current of the bias cell once its gate-line currents have settled after the VDD ramp

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ptat_bias.spice

* Step of the settling test, longer than the time constant of the gate-line
* currents after the VDD ramp (the Architecture's probe of the converter took
* 1.5 ms to settle to 0.1 % at ss, -40 C). With tau no shorter than the time
* constant, a move below 0.1 % over one tau leaves less than 0.16 % to go.
.param tau=2m
.param ramp={tau}

* In the sign-off run of the schematic the window opened 3 tau after the ramp
* at -40 C and at ss, 27 C, and 2 tau after it elsewhere. It must open by
* 6 tau to hold its 3 tau within the run.
.param stop={ramp + 9 * tau}

* tau and the ramp end carried into the control block as node voltages
Vtau tau 0 {tau}
Vramp ramp 0 {ramp}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
xdut VDD VSS gn ns ptat_bias

* gate lines loaded as in a ring, one unit each into a sink at 0.5 V off the cell's supply
Xread_t dt gn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vread_t dt VSS 0.5
Xread_s ds ns VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
Vread_s ds VSS 0.5

.tran {tau / 50} {stop} 0 {tau / 50}

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings on nanoamp source currents.
option method=gear
run
set ramp_plot = $curplot
let it_read = -i(Vread_t)
let is_read = -i(Vread_s)

* Settling test. The window opens at the first sample, taken every tau from
* the ramp end, from which on both read currents move by less than 0.1 % over
* each tau up to the end of the run. The samples are points of the run
* linearized at its step of tau / 50.
linearize it_read is_read tau ramp
let unit = v(tau)[0]
let ramp_end = v(ramp)[0]
let last = length(time) - 1
let it_na = 1e9 * it_read[last]
let is_na = 1e9 * is_read[last]
print it_na
print is_na
let per_tau = 50
let samples = floor((time[last] - ramp_end) / unit + 0.5)
let window = 3
let opened = -1
let k = samples - 1
while k >= 0
  let now = floor(per_tau * (ramp_end / unit + k) + 0.5)
  let next = now + per_tau
  if abs(it_read[next] - it_read[now]) < 1e-3 * abs(it_read[now]) & abs(is_read[next] - is_read[now]) < 1e-3 * abs(is_read[now])
    let opened = k
  else
    break
  end
  let k = k - 1
end

* mean supply current over the window
if opened >= 0 & opened <= samples - window
  let window_open_tau = opened
  print window_open_tau
  let window_start = ramp_end + opened * unit
  let window_end = window_start + window * unit
  set window_start = "$&window_start"
  set window_end = "$&window_end"
  setplot $ramp_plot
  let idd = -i(Vdd)
  meas tran idd_mean avg idd from=$window_start to=$window_end
  let idd_na = 1e9 * idd_mean
  print idd_na
else
  if opened < 0
    echo idd_na: not taken as the gate-line currents still moved by 0.1 % or more over the last tau of the run
  else
    echo idd_na: not taken as the gate-line currents settled only $&opened tau after the ramp end - too late for a window of $&window tau
  end
end
.endc

.end
