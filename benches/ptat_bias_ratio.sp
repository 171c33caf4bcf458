ptat_bias_ratio: temperature slope and supply change of I_t/I_s from the state settled after the VDD ramp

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

* Seeds of the operating points, all at 0 V during the ramp. An unseeded op can
* land on the zero-current state, so every op is seeded on the labelled nodes
* of the cell with the settled ramp or with the op next to it.
.param s_gn=0 s_ns=0 s_nb=0 s_bp=0 s_vcp=0 s_bg=0 s_br=0 s_bc=0 s_bpd=0 s_bpa=0 s_bpg=0 s_ks=0
.param s_bt=0 s_ot=0 s_et=0 s_fvt=0 s_fbt=0 s_tlt=0 s_bs=0 s_os=0 s_es=0 s_fvs=0 s_fbs=0 s_tls=0
.nodeset v(gn)={s_gn} v(ns)={s_ns} v(xdut.nb)={s_nb} v(xdut.bp)={s_bp} v(xdut.vcp)={s_vcp}
.nodeset v(xdut.bg)={s_bg} v(xdut.br)={s_br} v(xdut.bc)={s_bc} v(xdut.bpd)={s_bpd}
.nodeset v(xdut.bpa)={s_bpa} v(xdut.bpg)={s_bpg} v(xdut.ks)={s_ks}
.nodeset v(xdut.bt)={s_bt} v(xdut.ot)={s_ot} v(xdut.et)={s_et} v(xdut.fvt)={s_fvt}
.nodeset v(xdut.fbt)={s_fbt} v(xdut.tlt)={s_tlt}
.nodeset v(xdut.bs)={s_bs} v(xdut.os)={s_os} v(xdut.es)={s_es} v(xdut.fvs)={s_fvs}
.nodeset v(xdut.fbs)={s_fbs} v(xdut.tls)={s_tls}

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
set settled = 0
if opened >= 0 & opened <= samples - window
  let window_open_tau = opened
  print window_open_tau
  set settled = 1
else
  if opened < 0
    echo least_slope_pct and supply_change_pct: not taken as the gate-line currents still moved by 0.1 % or more over the last tau of the run
  else
    echo least_slope_pct and supply_change_pct: not taken as the gate-line currents settled only $&opened tau after the ramp end - too late for a window of $&window tau
  end
end

* Each op keeps its own ratio in its plot, so that no figure passes through
* the six digits of a text variable. A point whose op fails or reads no
* current leaves its count short, and its figure is not printed.
setplot $ramp_plot
let last = length(time) - 1
let vdd_set = v(VDD)[last]
set vdd_text = "$&vdd_set"
set ramp_point = "[$&last]"

* temperature walk, from the settled ramp up to 85 C, then from the ramp again
* down to -40 C, each op seeded by the one before. The op at 30 C only starts
* the walk, and 25 C is taken against it.
set slopes = 0
if $settled = 1
  set at = $ramp_point
  foreach target 30 35 40 45 50 55 60 65 70 75 80 85 25 20 15 10 5 0 -5 -10 -15 -20 -25 -30 -35 -40
    if $target = 25
      setplot $ramp_plot
      set at = $ramp_point
      set previous_plot = $plot_30
      set previous_taken = $taken_30
      set previous_temp = 30
    end
    foreach node gn ns
      let seed = v($node)$at
      alterparam s_$node = $&seed
    end
    foreach node nb bp vcp bg br bc bpd bpa bpg ks bt ot et fvt fbt tlt bs os es fvs fbs tls
      let seed = v(xdut.$node)$at
      alterparam s_$node = $&seed
    end
    reset
    alter vdd dc=$vdd_text
    option temp=$target
    op
    set at = ""
    set op_plot = $curplot
    set taken = 0
    if i(Vread_t) < 0 & i(Vread_s) < 0
      let ratio = i(Vread_t) / i(Vread_s)
      set taken = 1
    end
    if $target = 30
      set plot_30 = $op_plot
      set taken_30 = $taken
    else
      if $taken = 1 & $previous_taken = 1
        let slope = (ln(ratio) - ln({$previous_plot}.ratio)) / ($target - $previous_temp)
        if $slopes = 0
          set least_plot = $op_plot
        end
        let least = {$least_plot}.slope
        if slope < least
          set least_plot = $op_plot
        end
        let count = $slopes + 1
        set slopes = "$&count"
      end
    end
    set previous_plot = $op_plot
    set previous_taken = $taken
    set previous_temp = $target
  end
end

* supply points at 27 C, each seeded by the settled ramp
set ratios = 0
if $settled = 1
  foreach supply 0.9 1.2
    setplot $ramp_plot
    foreach node gn ns
      let seed = v($node)$ramp_point
      alterparam s_$node = $&seed
    end
    foreach node nb bp vcp bg br bc bpd bpa bpg ks bt ot et fvt fbt tlt bs os es fvs fbs tls
      let seed = v(xdut.$node)$ramp_point
      alterparam s_$node = $&seed
    end
    reset
    alter vdd dc=$supply
    option temp=27
    op
    if i(Vread_t) < 0 & i(Vread_s) < 0
      let ratio = i(Vread_t) / i(Vread_s)
      if $supply = 0.9
        set low_plot = $curplot
      else
        set high_plot = $curplot
      end
      let count = $ratios + 1
      set ratios = "$&count"
    end
  end
end

if $slopes = 25
  setplot $least_plot
  let least_slope_pct = 100 * slope
  print least_slope_pct
else
  if $settled = 1
    echo least_slope_pct: not taken as only $slopes of the 25 slopes were taken
  end
end
if $ratios = 2
  setplot $high_plot
  let supply_change_pct = 100 * abs(ratio / {$low_plot}.ratio - 1)
  print supply_change_pct
else
  if $settled = 1
    echo supply_change_pct: not taken as only $ratios of the 2 ratios were taken
  end
end
.endc

.end
