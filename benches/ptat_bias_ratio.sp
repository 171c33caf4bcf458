ptat_bias_ratio: temperature slope and supply change of I_t/I_s from the state settled after the VDD ramp

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ptat_bias.spice

* Time constant of the slowest node. The gc line carries about 2.8 pF of gate
* (M5, M6 and R7) against the 10 nS of the M6 diode at 1.5 nA, which gives
* 0.28 ms, and the loop gain of 0.8 stretches that fivefold.
.param tau=1.4m

* The start-up pull-up held gn at VDD for up to 45 ms (ss, -40 C) in trial ramps,
* so the state is taken after a 100 tau window.
.param ramp={tau}
.param settle={ramp + 100 * tau}

* Seeds of the operating points, all at 0 V during the ramp. An unseeded op
* lands on the zero-current state, so every op is seeded with the settled ramp
* or with the op next to it.
.param s_gn=0 s_ns=0 s_pg=0 s_gc=0 s_vcn=0 s_vcp=0 s_x=0 s_su=0 s_y=0 s_t1=0 s_og=0 s_o1=0 s_tail=0
.nodeset v(gn)={s_gn} v(ns)={s_ns} v(xdut.pg)={s_pg} v(xdut.gc)={s_gc} v(xdut.vcn)={s_vcn}
.nodeset v(xdut.vcp)={s_vcp} v(xdut.x)={s_x} v(xdut.su)={s_su} v(xdut.y)={s_y} v(xdut.t1)={s_t1}
.nodeset v(xdut.og)={s_og} v(xdut.o1)={s_o1} v(xdut.tail)={s_tail}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
xdut VDD VSS gn ns ptat_bias

* I_t and I_s read as one unit of each gate line into a sink at 0.5 V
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
let vdd_set = v(VDD)[last]
let it_ramp_na = -1e9 * i(Vread_t)[last]
let is_ramp_na = -1e9 * i(Vread_s)[last]
print it_ramp_na
print is_ramp_na
set vdd_text = "$&vdd_set"
set ramp_end = "[$&last]"

* The sweep walks from the settled ramp up to 85 C, then from the ramp again
* down to -40 C, each op seeded by the one before. The op at 30 C only starts
* the walk, and 25 C is taken against it.
set at = $ramp_end
set slopes = 0
set least = 1e3
foreach target 30 35 40 45 50 55 60 65 70 75 80 85 25 20 15 10 5 0 -5 -10 -15 -20 -25 -30 -35 -40
  if $target = 25
    setplot tran1
    set at = $ramp_end
    set previous = $ratio_30
    set previous_temp = 30
  end
  foreach node gn ns
    let seed = v($node)$at
    alterparam s_$node = $&seed
  end
  foreach node pg gc vcn vcp x su y t1 og o1 tail
    let seed = v(xdut.$node)$at
    alterparam s_$node = $&seed
  end
  reset
  alter vdd dc=$vdd_text
  option temp=$target
  op
  set at = ""
  let ratio = i(Vread_t) / i(Vread_s)
  if $target = 30
    set ratio_30 = "$&ratio"
  else
    let slope = (ln(ratio) - ln($previous)) / ($target - $previous_temp)
    let slopes = $slopes + 1 + 0 * slope
    set slopes = "$&slopes"
    if slope < $least
      set least = "$&slope"
    end
  end
  set previous = "$&ratio"
  set previous_temp = $target
end

* supply points at 27 C, each seeded by the settled ramp
set supply_ratios = ( )
set ratios = 0
foreach supply 0.9 1.2
  setplot tran1
  set at = $ramp_end
  foreach node gn ns
    let seed = v($node)$at
    alterparam s_$node = $&seed
  end
  foreach node pg gc vcn vcp x su y t1 og o1 tail
    let seed = v(xdut.$node)$at
    alterparam s_$node = $&seed
  end
  reset
  alter vdd dc=$supply
  option temp=27
  op
  let ratio = i(Vread_t) / i(Vread_s)
  set supply_ratios = ( $supply_ratios "$&ratio" )
  let ratios = $ratios + 1 + 0 * ratio
  set ratios = "$&ratios"
end

* A failed op leaves a count empty from there on, and its figure is not printed.
if $slopes = 25
  let least_slope_pct = 100 * $least
  print least_slope_pct
else
  echo least_slope_pct: not every slope was taken
end
if $ratios = 2
  let supply_change_pct = 100 * abs($supply_ratios[2] / $supply_ratios[1] - 1)
  print supply_change_pct
else
  echo supply_change_pct: not both ratios were taken
end
.endc

.end
