ptat_bias_startup: gate-line current settled after the VDD ramp against an operating point of the same netlist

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

* Seeds of the operating point, all at 0 V during the ramp. They are the node
* voltages of the settled tt, 27 C ramp of the transistor-level cell at 1.0 V,
* the pfet side given below VDD, so the op finds the nanoamp state wherever the
* cell has one, and a ramp that ends in another state shows as a large error.
.param seeded=0
.nodeset v(gn)={seeded * 0.272} v(ns)={seeded * 0.272} v(xdut.nb)={seeded * 0.307}
.nodeset v(xdut.bg)={seeded * 0.500} v(xdut.br)={seeded * 0.058}
.nodeset v(xdut.bc)={seeded * 0.178} v(xdut.ks)={seeded * 0.000}
.nodeset v(xdut.bp)={seeded * (vdd - 0.411)} v(xdut.vcp)={seeded * (vdd - 0.451)}
.nodeset v(xdut.bpd)={seeded * (vdd - 0.148)} v(xdut.bpa)={seeded * (vdd - 0.150)}
.nodeset v(xdut.bpg)={seeded * (vdd - 0.149)} v(xdut.bt)={seeded * (vdd - 0.077)}
.nodeset v(xdut.ot)={seeded * (vdd - 0.404)} v(xdut.et)={seeded * (vdd - 0.329)}
.nodeset v(xdut.fvt)={seeded * (vdd - 0.351)} v(xdut.fbt)={seeded * (vdd - 0.426)}
.nodeset v(xdut.tlt)={seeded * (vdd - 0.700)} v(xdut.bs)={seeded * (vdd - 0.076)}
.nodeset v(xdut.os)={seeded * (vdd - 0.402)} v(xdut.es)={seeded * (vdd - 0.329)}
.nodeset v(xdut.fvs)={seeded * (vdd - 0.338)} v(xdut.fbs)={seeded * (vdd - 0.338)}
.nodeset v(xdut.tls)={seeded * (vdd - 0.712)}

* tau and the ramp end carried into the control block as node voltages
Vtau tau 0 {tau}
Vramp ramp 0 {ramp}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
xdut VDD VSS gn ns ptat_bias

* I_t and I_s read as one unit of each gate line into a sink at 0.5 V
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

* mean I_t over the window against the seeded op
if opened >= 0 & opened <= samples - window
  let window_open_tau = opened
  print window_open_tau
  let window_start = ramp_end + opened * unit
  let window_end = window_start + window * unit
  set window_start = "$&window_start"
  set window_end = "$&window_end"
  setplot $ramp_plot
  meas tran it_window avg it_read from=$window_start to=$window_end
  let last = length(time) - 1
  let vdd_set = v(VDD)[last]
  set vdd_text = "$&vdd_set"
  alterparam seeded=1
  reset
  alter vdd dc=$vdd_text
  op
  if i(Vread_t) < 0
    let it_window_na = 1e9 * {$ramp_plot}.it_window
    let it_op_na = -1e9 * i(Vread_t)
    let settle_error_pct = 100 * abs(it_window_na / it_op_na - 1)
    print it_window_na
    print it_op_na
    print settle_error_pct
  else
    echo settle_error_pct: not taken as the seeded op failed or reads no current on gn
  end
else
  if opened < 0
    echo settle_error_pct: not taken as the gate-line currents still moved by 0.1 % or more over the last tau of the run
  else
    echo settle_error_pct: not taken as the gate-line currents settled only $&opened tau after the ramp end - too late for a window of $&window tau
  end
end
.endc

.end
