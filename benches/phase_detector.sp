phase_detector: wrong captures of the flip-flop with D walked across every phase of a slow clock

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/phase_detector.spice

* Both inputs ramp from rail to rail in 4 us, about what the current-limited
* Schmitt triggers deliver. At tt, 27 C the TCO's output rose from 25 to 75 %
* of the supply in 2.08 us and fell in 1.41 us into this flip-flop's D with
* its master shut (python3 benches/probes/schmitt_edges.py --ck high), and a
* linear ramp of 4 us takes 2 us for the same stretch.
.param edge=4u

* clock near the DCO's f_H
.param period=10u

* D toggles every two clock periods and one step, so each of its edges comes
* one step later against the clock than the edge before. Rising and falling
* edges alternate, so either sense visits every phase at two steps.
.param step=50n
.param hold_d={2 * period + step}

* A D edge whose mid-rail crossing lies within the aperture of the clock's may
* be taken either way. A threshold anywhere in the middle half of the supply
* moves the flip-flop's sampling instant by up to edge / 4 along the clock ramp
* and its view of the D edge by as much again, so the aperture is edge / 2.
.param aperture={edge / 2}

.param ramp={2 * period}
.param start={ramp + period}
.param cycles={2 * period / abs(step) + 2}
.param stop={start + (cycles + 0.5) * period}

* the aperture and the ramp end carried into the control block as node voltages
Vaperture aperture 0 {aperture}
Vramp ramp 0 {ramp}

* DC value 0, because ngspice starts the transient from it
Vdd VDD 0 dc 0 pwl(0 0 {ramp} {vdd})
Vss VSS 0 0

* D starts half a step after the clock, so no D edge meets a stretch boundary.
Vck CK 0 pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
Vd D 0 pulse(0 {vdd} {start + step / 2} {edge} {edge} {hold_d - edge} {2 * hold_d})

xdut VDD VSS D CK BCM BO CLK phase_detector

* Loads of the outputs. BCM drives the DCO's four bank gates (pfet 0.42/4 and
* nfet 0.42/1 each, 17.2 fF of gate oxide), BO and CLK each a level shifter
* input (MN1, MNI, MPI and MS1 of the level shifter's device table, 25.8 fF).
Cbcm BCM VSS 69f
Cbo BO VSS 26f
Cclk CLK VSS 26f

* An output that the cell leaves undriven must not read as a flip-flop stuck
* low, so every output sees 1 Gohm to mid-rail. The 0.5 nA that this draws
* from a driven output moves its level by well under a millivolt.
Bmid mid VSS V={v(VDD) / 2}
Rbcm BCM mid 1g
Rbo BO mid 1g
Rclk CLK mid 1g

* Time steps of at most 20 ns. In a run of this deck at ff, -40 C with 50 ns
* steps the master flipped back to the slave's old state at one capture (a D
* rise 1.375 us before the clock crossing), which runs with 20 and 10 ns
* steps did not repeat.
.param max_step=20n
.tran {max_step} {stop} 0 {max_step}

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings on a latch node that
* settles within one of the long time steps between the edges.
option method=gear
set polydegree=1
run
set tran_plot = $curplot
let last = length(time) - 1
let supply = v(VDD)[last]
let half = supply / 2
let window = v(aperture)[0]
let ramp_end = v(ramp)[0]

* Crossings of VDD/2. Each time step gets a rise, a fall and a crossing
* flag and the interpolated crossing time, and the last step is marked as a
* crossing at 1000 s to end every list. The crossings are then listed in
* order by interpolating the times against the running count, which takes
* the value k - 1/2 only at the k-th crossing.
let steps = vector(last)
let final = steps eq (last - 1)
let t0 = time[0,last - 1]
let t1 = time[1,last]
setplot new
set edge_plot = $curplot
foreach name supply half window ramp_end
  let $name = {$tran_plot}.$name
end
foreach net CK D BO BCM
  setplot $tran_plot
  let level = v($net)
  let high = level gt half
  let x0 = level[0,last - 1]
  let x1 = level[1,last]
  let rise = high[1,last] * (1 - high[0,last - 1])
  let fall = high[0,last - 1] * (1 - high[1,last])
  let cross = rise + fall
  foreach sense rise fall cross
    setplot $tran_plot
    let hit = $sense
    let at = t1 + hit * (t0 + (t1 - t0) * (half - x0) / ((x1 - x0) * hit + 1 - hit) - t1)
    let hit = hit + final * (1 - hit)
    let at = at + final * (1000 - at)
    let count = floor(avg(hit) * (steps + 1) + 0.5)
    let order = count - 0.5 * hit + 1e-9 * steps
    let total = count[last - 1]
    setplot new
    set order_plot = $curplot
    let order = {$tran_plot}.order
    setscale order
    let at = {$tran_plot}.at
    setplot new
    let rank = vector({$tran_plot}.total) + 0.5
    setscale rank
    let at = interpolate({$order_plot}.at)
    set list_plot = $curplot
    setplot $edge_plot
    let {$sense}_$net = {$list_plot}.at
  end
end

* Captures: every rising clock crossing whose stretch starts after the ramp
* and that has a next one. Capture k owns the stretch from its clock edge
* less the aperture to the next clock edge less the aperture, the start of
* each clock ramp. The stretch opens before the crossing, because a
* flip-flop whose clock threshold lies below mid-rail switches BO early.
* Both clock phases must outlast the aperture, or the stretch would not
* reach past its own clock edge.
let edges = length(rise_CK) - 1
let first = 0
while first < edges
  if rise_CK[first] - window > ramp_end
    break
  end
  let first = first + 1
end
let captures = edges - 1 - first
let clock_ok = 1
if captures > 0
  let edge_at = vector(captures + 1)
  let fall_at = vector(captures)
  let k = 0
  let p = 0
  while k <= captures
    let edge_at[k] = rise_CK[first + k]
    if k < captures
      while fall_CK[p] < edge_at[k]
        let p = p + 1
      end
      let fall_at[k] = fall_CK[p]
      if fall_at[k] - edge_at[k] <= window or rise_CK[first + k + 1] - fall_at[k] <= window
        let clock_ok = 0
      end
    end
    let k = k + 1
  end
end

* D at each clock edge, the outputs at each stretch end
if captures > 0 and clock_ok = 1
  let edge_times = edge_at[0,captures - 1]
  let read_times = edge_at[1,captures] - window
  setplot $tran_plot
  let d_level = v(D)
  let bo_level = v(BO)
  let bcm_level = v(BCM)
  setplot new
  let sample_at = {$edge_plot}.edge_times
  setscale sample_at
  let d_at_edge = interpolate({$tran_plot}.d_level)
  set d_plot = $curplot
  setplot new
  let sample_at = {$edge_plot}.read_times
  setscale sample_at
  let read_BO = interpolate({$tran_plot}.bo_level)
  let read_BCM = interpolate({$tran_plot}.bcm_level)
  set read_plot = $curplot
  setplot $edge_plot
  let d_at_edge = {$d_plot}.d_at_edge
  let read_BO = {$read_plot}.read_BO
  let read_BCM = {$read_plot}.read_BCM
end

* A capture is wrong when, for BO or BCM,
* - the output at the stretch end differs from D at the clock edge, unless a
*   D edge lies within the aperture, where either value is right,
* - the output at the stretch end lies more than a tenth of the supply from
*   both rails,
* - or the output crosses VDD/2 more than once in the stretch, or after the
*   start of the falling clock ramp (the falling crossing less the aperture).
* The last rule catches a race through either latch, a double capture and
* a flip-flop that takes D on the falling edge or while the clock is high.
if captures > 0 and clock_ok = 1
  let low_level = 0.1 * supply
  let high_level = 0.9 * supply
  let wrong_captures = 0
  let wrong_value = 0
  let wrong_level = 0
  let wrong_change = 0
  let aperture_captures = 0
  let valid_BO = 0
  let valid_BCM = 0
  let delayed_BO = 0
  let delayed_BCM = 0
  let delay_BO = 0
  let delay_BCM = 0
  let next_rise_D = 0
  let next_fall_D = 0
  let rise_taken = 0
  let rise_missed = 0
  let fall_taken = 0
  let fall_missed = 0
  let rise_taken_latest = 0
  let rise_missed_earliest = 0
  let fall_taken_latest = 0
  let fall_missed_earliest = 0
  foreach out BO BCM
    let next_$out = 0
  end
  let k = 0
  while k < captures
    let opens = edge_at[k] - window
    let turns = fall_at[k] - window
    let closes = edge_at[k + 1] - window
    let expected = d_at_edge[k] gt half

    * D edge within the aperture
    while rise_D[next_rise_D] <= opens
      let next_rise_D = next_rise_D + 1
    end
    while fall_D[next_fall_D] <= opens
      let next_fall_D = next_fall_D + 1
    end
    let d_rises = rise_D[next_rise_D] lt (edge_at[k] + window)
    let d_falls = fall_D[next_fall_D] lt (edge_at[k] + window)
    let exempt = d_rises or d_falls
    let aperture_captures = aperture_captures + exempt

    let bad_value = 0
    let bad_level = 0
    let bad_change = 0
    foreach out BO BCM
      let reads = read_$out
      let read = reads[k]
      let valid = (read le low_level) or (read ge high_level)
      let valid_$out = valid_$out + valid
      let bad_level = bad_level or (not valid)
      let bad_value = bad_value or (not exempt and ((read gt half) ne expected))

      * crossings in the first and second part of the stretch
      let crossings = cross_$out
      let next = next_$out
      let changes = 0
      let late = 0
      while crossings[next] < opens
        let next = next + 1
      end
      let change_at = crossings[next]
      while crossings[next] < turns
        let next = next + 1
        let changes = changes + 1
      end
      while crossings[next] < closes
        let next = next + 1
        let late = late + 1
      end
      let next_$out = next
      let bad_change = bad_change or (changes gt 1) or (late gt 0)
      if changes = 1 and late = 0
        let delay = change_at - edge_at[k]
        if delayed_$out = 0 or delay > delay_$out
          let delay_$out = delay
        end
        let delayed_$out = delayed_$out + 1
      end
    end
    let wrong_value = wrong_value + bad_value
    let wrong_level = wrong_level + bad_level
    let wrong_change = wrong_change + bad_change
    let wrong_captures = wrong_captures + (bad_value or bad_level or bad_change)

    * Which side of the aperture BO took a D edge from. A capture counts here
    * only when BO ends it valid.
    if exempt and ((read_BO[k] le low_level) or (read_BO[k] ge high_level))
      let new_value = read_BO[k] gt half
      if d_rises
        let offset = rise_D[next_rise_D] - edge_at[k]
        if new_value = 1
          if rise_taken = 0 or offset > rise_taken_latest
            let rise_taken_latest = offset
          end
          let rise_taken = rise_taken + 1
        else
          if rise_missed = 0 or offset < rise_missed_earliest
            let rise_missed_earliest = offset
          end
          let rise_missed = rise_missed + 1
        end
      else
        let offset = fall_D[next_fall_D] - edge_at[k]
        if new_value = 0
          if fall_taken = 0 or offset > fall_taken_latest
            let fall_taken_latest = offset
          end
          let fall_taken = fall_taken + 1
        else
          if fall_missed = 0 or offset < fall_missed_earliest
            let fall_missed_earliest = offset
          end
          let fall_missed = fall_missed + 1
        end
      end
    end
    let k = k + 1
  end

  print captures
  print aperture_captures
  let aperture_ns = 1e9 * window
  print aperture_ns
  print valid_bo
  print valid_bcm
  print wrong_value
  print wrong_level
  print wrong_change
  if valid_BO > 0 and valid_BCM > 0
    print wrong_captures
  else
    echo wrong_captures: not taken as BO or BCM never ended a stretch at a valid level
  end
  foreach out BO BCM
    if delayed_$out > 0
      let {$out}_delay_max_ns = 1e9 * delay_$out
      print {$out}_delay_max_ns
    end
  end
  if rise_taken > 0
    let rise_taken_latest_ns = 1e9 * rise_taken_latest
    print rise_taken_latest_ns
  end
  if rise_missed > 0
    let rise_missed_earliest_ns = 1e9 * rise_missed_earliest
    print rise_missed_earliest_ns
  end
  if fall_taken > 0
    let fall_taken_latest_ns = 1e9 * fall_taken_latest
    print fall_taken_latest_ns
  end
  if fall_missed > 0
    let fall_missed_earliest_ns = 1e9 * fall_missed_earliest
    print fall_missed_earliest_ns
  end
else
  if clock_ok = 0
    echo wrong_captures: not taken as a clock phase was no longer than the aperture
  else
    echo wrong_captures: not taken as the clock had no two rising edges after the ramp
  end
end
.endc

.end
