ring_frequency: frequency and supply current of the TCO at TRIM 2 and 4 and of the DCO at CM 6 with Cm in and out

* Models and cells for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tco_ring.spice
.include ../build/netlist/dco_ring.spice

* Whole-converter I_t and I_s of the sizing code at tt and 27 C, held over temperature
.param it=5.10976n
.param is=5.08099n

.param ramp=10u
.param step=50n

* Bound of the run. The rings start 150 to 450 us after the ramp, because the
* starve mirrors of the cell slew from the rails on nanoamps, and in the
* schematic runs the last window closed at 610 us (sf, -40 C).
.param stop=800u

* The run pauses at every check from 250 us on, every 50 us, and ends at the
* first one where every ring holds its window.
.param check=250u
.param check_step=50u
.csparam run_end={stop}
.csparam check={check}
.csparam check_step={check_step}

* DC value 0, because ngspice starts the transient from it
Vtco_trim2 vdd_tco_trim2 0 dc 0 pwl(0 0 {ramp} {vdd})
Vtco_trim4 vdd_tco_trim4 0 dc 0 pwl(0 0 {ramp} {vdd})
Vdco_cm_in vdd_dco_cm_in 0 dc 0 pwl(0 0 {ramp} {vdd})
Vdco_cm_out vdd_dco_cm_out 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0

* gate lines, one for each ring, fed from ground so that no ring supply carries them
Itco_trim2 0 gn_tco_trim2 {it}
Xline_tco_trim2 gn_tco_trim2 gn_tco_trim2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=4
Itco_trim4 0 gn_tco_trim4 {it}
Xline_tco_trim4 gn_tco_trim4 gn_tco_trim4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=4
Idco_cm_in 0 ns_dco_cm_in {is}
Xline_dco_cm_in ns_dco_cm_in ns_dco_cm_in VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=4
Idco_cm_out 0 ns_dco_cm_out {is}
Xline_dco_cm_out ns_dco_cm_out ns_dco_cm_out VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=4

* rings, each code bit tied to the ring's own supply or to VSS
xtco_trim2 vdd_tco_trim2 VSS gn_tco_trim2 VSS vdd_tco_trim2 VSS VSS tco_trim2 tco_ring
xtco_trim4 vdd_tco_trim4 VSS gn_tco_trim4 VSS VSS vdd_tco_trim4 VSS tco_trim4 tco_ring
xdco_cm_in vdd_dco_cm_in VSS ns_dco_cm_in vdd_dco_cm_in VSS vdd_dco_cm_in vdd_dco_cm_in VSS dco_cm_in dco_ring
xdco_cm_out vdd_dco_cm_out VSS ns_dco_cm_out VSS VSS vdd_dco_cm_out vdd_dco_cm_out VSS dco_cm_out dco_ring

.tran {step} {stop} 0 {step}

.control
set num_threads=1
* Trapezoidal rule at reltol=1e-4 and a 50 ns step. At 100 ns, or with gear,
* the Schmitt trigger's switching scattered the periods of a settled ring at
* out by up to 1.6e-3 (fs, 85 C), past the settling limit.
option method=trap reltol=1e-4
save v(tco_trim2) v(tco_trim4) v(dco_cm_in) v(dco_cm_out)
save v(vdd_tco_trim2) v(vdd_tco_trim4) v(vdd_dco_cm_in) v(vdd_dco_cm_out)
save vtco_trim2#branch vtco_trim4#branch vdco_cm_in#branch vdco_cm_out#branch

* settling test and window, counted in cycles of each ring
set cycles = 10
set spread_limit = 5e-4
set halvings = 12

* The first pass runs at the temperature of the deck, and the rest sweep it.
set deck_pass = 1
* Only the two ends are swept: the whole 5 C grid took 16.8 min a corner at ss
* on one core (signoff sim, 2026-12-23), over the share of CI that the bench has.
foreach celsius here -40 85
  set suffix = ""
  if $deck_pass = 0
    option temp = $celsius
    let magnitude = abs($celsius)
    if $celsius < 0
      set suffix = "_m$&magnitude"
    else
      set suffix = "_p$&magnitude"
    end
  end
  delete all
  set next = "$&check"
  stop when time > $next
  run
  set run_plot = $curplot

  * Every check reads all four rings. The last one, where all hold their
  * windows or the run has ended, reads them again and prints.
  set final = 0
  while 1
    setplot $run_plot
    let held = 0
    let dco_taken = 0
    let index = 0
    foreach ring tco_trim2 tco_trim4 dco_cm_in dco_cm_out
      setplot $run_plot
      if index = 0
        set frequency = ft_trim2_khz
        set current = tco_idd_na
      end
      if index = 1
        set frequency = ft_trim4_khz
        set current = tco_idd_na
      end
      if index = 2
        set frequency = fl_khz
        set current = dco_idd_na
      end
      if index = 3
        set frequency = fh_khz
        set current = dco_idd_na
      end
      set figures = "$frequency$suffix, $current$suffix and {$ring}_open_cycle$suffix"

      * four samples around each rising crossing of out at VDD/2, which lies between x1 and x2
      let n = length(time)
      let half = v(vdd_$ring)[n - 1] / 2
      let x0 = time[0, n - 4]
      let x1 = time[1, n - 3]
      let x2 = time[2, n - 2]
      let x3 = time[3, n - 1]
      let y0 = v($ring)[0, n - 4] - half
      let y1 = v($ring)[1, n - 3] - half
      let y2 = v($ring)[2, n - 2] - half
      let y3 = v($ring)[3, n - 1] - half
      let rising = (y1 lt 0) * (y2 ge 0)

      * Each crossing is the root of the cubic through the four samples, found
      * by halving its interval, because a straight line between x1 and x2
      * scatters the periods by 2e-4 on the knee of the current-limited output.
      let d01 = (y1 - y0) / (x1 - x0)
      let d12 = (y2 - y1) / (x2 - x1)
      let d23 = (y3 - y2) / (x3 - x2)
      let d012 = (d12 - d01) / (x2 - x0)
      let d123 = (d23 - d12) / (x3 - x1)
      let d0123 = (d123 - d012) / (x3 - x0)
      let low = x1
      let high = x2
      let k = 0
      while k < $halvings
        let middle = (low + high) / 2
        let value = y0 + (middle - x0) * (d01 + (middle - x1) * (d012 + (middle - x2) * d0123))
        let above = value ge 0
        let high = above * middle + (1 - above) * high
        let low = above * low + (1 - above) * middle
        let k = k + 1
      end
      let crossing = rising * (low + high) / 2

      * crossings in order, numbered by a running count of the rising samples
      let count = floor(mean(rising) * length(rising) + 0.5)
      let number = floor(avg(rising) * (vector(length(rising)) + 1) + 0.5)
      let opened = -1
      if count > $cycles
        let crossings = vector(count)
        let k = 0
        while k < count
          let crossings[k] = vecmax(crossing * (number eq (k + 1)))
          let k = k + 1
        end
        let periods = crossings[1, count - 1] - crossings[0, count - 2]

        * settling test, from the first cycle on
        let c = 0
        while c <= count - 1 - $cycles
          if vecmax(periods[c, c + $cycles - 1]) / vecmin(periods[c, c + $cycles - 1]) - 1 < $spread_limit
            let opened = c
            break
          end
          let c = c + 1
        end
      end

      * A ring must still run at the end, within two of its periods.
      let idle = 0
      if opened >= 0
        let start = crossings[opened]
        let finish = crossings[opened + $cycles]
        let period = (finish - start) / $cycles
        let idle = (time[n - 1] - crossings[count - 1]) / period
      end
      if opened >= 0 & idle <= 2
        let held = held + 1
      end

      if $final = 1
        if opened < 0 | idle > 2
          set missing_ring = $ring
          if opened >= 0
            echo $figures: not taken as $ring stopped $&idle periods before the end of the run
          else
            if count > $cycles
              echo $figures: not taken as the periods of $ring never held within 0.05 % over $cycles cycles
            else
              echo $figures: not taken as $ring made only $&count rising crossings at VDD/2
            end
          end
        else
          * mean supply current over the window, from the charge at its two ends
          let charge = integ(-i(V$ring))
          let first_sample = floor(mean(time le start) * n + 0.5) - 1
          let last_sample = floor(mean(time le finish) * n + 0.5) - 1
          let charge_start = charge[first_sample] + (charge[first_sample + 1] - charge[first_sample]) * (start - time[first_sample]) / (time[first_sample + 1] - time[first_sample])
          let charge_finish = charge[last_sample] + (charge[last_sample + 1] - charge[last_sample]) * (finish - time[last_sample]) / (time[last_sample + 1] - time[last_sample])
          let $frequency$suffix = 1e-3 / period
          let $current$suffix = 1e9 * (charge_finish - charge_start) / (finish - start)
          let {$ring}_open_cycle$suffix = opened + 1
          print $frequency$suffix
          print $current$suffix
          print {$ring}_open_cycle$suffix
          if index >= 2
            let dco_taken = dco_taken + 1
          end
        end
      end
      let index = index + 1
    end

    setplot $run_plot
    if $final = 1
      break
    end
    let ended = $next ge run_end
    if held = 4 | ended
      set final = 1
    else
      let next = $next + check_step
      set next = "$&next"
      delete all
      stop when time > $next
      resume
    end
  end

  if dco_taken = 2
    let q$suffix = fl_khz$suffix / fh_khz$suffix
    print q$suffix
  else
    echo q$suffix: not taken as a DCO ring gave no frequency
  end

  * A ring without a figure must fail its row, but signoff judges each printed
  * value alone and would pass the row on the other ring's value under the same
  * name. A crossing past any that the run can hold is measured and used, so
  * that the failed measure voids the run.
  if $deck_pass = 1 & held < 4
    let n = length(time)
    let half = v(vdd_$missing_ring)[n - 1] / 2
    set half = "$&half"
    set beyond = "$&n"
    meas tran missing_crossing when v($missing_ring)=$half rise=$beyond
    let missing_period = missing_crossing
  end
  destroy $run_plot
  set deck_pass = 0
end
.endc

.end
