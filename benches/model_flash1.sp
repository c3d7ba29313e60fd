Bauvik flash-1 thresholds and decision instant inside the clocked stages 1 and 2, for the real-number model

* PLAN
* Stage 1 runs behind the 50 ohm input sources on the converter's clocks at 10 MS/s, so flash 1
* sees the sampler's bootstraps and unit switches, its ladder and the kickback of its 15
* comparators. Stage 2 sits on A1 as in the converter, because without it flash 1's outer
* thresholds come out about 10 mV further from mid-scale than in the converter at tt
* (doc/notes/flash1-stage2-pull.md). Every cycle is one trial: the level is
* set in the track phase, flash 1 strobes at 48 ns and the decision is read at 99.7 ns while the
* transient is paused. Thresholds are absolute, at the differential source level.
*
* The decision instant is found on comparator 8 with the input slewing through the sampling
* instant at 18.8 mV/ns, the full-scale slope near Nyquist. If the comparator flips when the
* level at 48 ns is x0 and its static threshold is T, it decided at (T - x0)/s after 48 ns. The
* rising and falling slopes are averaged so that any hysteresis cancels.

.include supplies.spice
.include clocks.spice
.include ../assembly/stage1.spice
.include ../assembly/stage2.spice

* STAGE 1
rp1_a p1_src p1_a 100
rp1e_a p1e_src p1e_a 100
rp2_a p2_src p2_a 100
rp2e_a p2e_src p2e_a 100
xclock_a p1_a p1e_a p2_a p2e_a ph1_a ph1b_a ph2_a ph2b_a top1_a top2_a stb1_a stb2_a stb3_a vddd 0 clock_buf
xbias_a pbias_a nbias_a vdda 0 cgm_bias
xs1 inp_a inn_a a1p_a a1n_a q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15
+ vrefp vrefn vcm vcmt ph1_a ph1b_a ph2_a ph2b_a top1_a stb1_a pbias_a nbias_a cm_a cm_a vdda vddd 0 stage1

* STAGE 2
xs2 a1p_a a1n_a a2p_a a2n_a q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15
+ vrefp vrefn vcm vcmt ph2_a ph2b_a ph1_a ph1b_a top2_a stb2_a pbias_a nbias_a cm2_a cm2_a vdda vddd 0 stage2
ca2p a2p_a 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads
ca2n a2n_a 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads

* Flash 3's ladder, as in cells/flash4p.spice, because its current into the references sets the
* span that every DAC level and threshold of the run scales with.
xladder3 vrefn t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15 vrefp 0 ladder16
+ w=1.41
cq2_1 q2_1 0 5f
cq2_2 q2_2 0 5f
cq2_3 q2_3 0 5f
cq2_4 q2_4 0 5f
cq2_5 q2_5 0 5f
cq2_6 q2_6 0 5f
cq2_7 q2_7 0 5f
cq2_8 q2_8 0 5f
cq2_9 q2_9 0 5f
cq2_10 q2_10 0 5f
cq2_11 q2_11 0 5f
cq2_12 q2_12 0 5f
cq2_13 q2_13 0 5f
cq2_14 q2_14 0 5f
cq2_15 q2_15 0 5f

* INPUT SOURCES
* Each side is a static level in series with two ramp sources, used in even and odd cycles, so
* that a ramp is always defined on a source that has returned to zero and never steps at a pause.
vinp_a inp_a_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
vinn_a inn_a_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
vrp0_a inp_a_r0 inp_a_src pulse(0 0 1 0.2n 0.2n 1 2)
vrp1_a inp_a_r1 inp_a_r0 pulse(0 0 1 0.2n 0.2n 1 2)
vrn0_a inn_a_r0 inn_a_src pulse(0 0 1 0.2n 0.2n 1 2)
vrn1_a inn_a_r1 inn_a_r0 pulse(0 0 1 0.2n 0.2n 1 2)
rinp_a inp_a_r1 inp_a 50
rinn_a inn_a_r1 inn_a 50

* TIMESTEP MARKS
* ngspice takes no breakpoints from a pulse altered at a pause, so a 10 ns step could cross the
* ramp's start. This idle source puts time points at 42 and 54 ns in every cycle.
vmark mark 0 pulse(0 1 42n 12n 0.2n 1n 100n)
rmark mark 0 1meg

* FLASH 1 CAPTURE LOADS
cq1_1 q1_1 0 5f
cq1_2 q1_2 0 5f
cq1_3 q1_3 0 5f
cq1_4 q1_4 0 5f
cq1_5 q1_5 0 5f
cq1_6 q1_6 0 5f
cq1_7 q1_7 0 5f
cq1_8 q1_8 0 5f
cq1_9 q1_9 0 5f
cq1_10 q1_10 0 5f
cq1_11 q1_11 0 5f
cq1_12 q1_12 0 5f
cq1_13 q1_13 0 5f
cq1_14 q1_14 0 5f
cq1_15 q1_15 0 5f

.options klu

.control
set num_threads=1
set failed = 0

save v(vddd) v(vrefp) v(vrefn) v(vcm) v(a1p_a) v(a1n_a) v(a2p_a) v(a2n_a) v(xs1.xcore.tp) v(xs1.xcore.tn)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(q1_{$k}) v(xs1.db{$k}) v(xs1.xflash.x{$k}.xp) v(xs1.xflash.x{$k}.xn) v(q2_{$k})
end

* SCHEDULE
* Cycle 0 settles the stage and gives the span. Then one target is searched at a time, one trial
* a cycle: the 15 static thresholds from comparator 8 outward (8, 7 .. 1, then 9 .. 15), then
* comparator 8 on a rising and on a falling ramp. A search starts at a prior, steps away from it
* by a stride that doubles until the other decision is seen, and bisects to a bracket of 1 mV
* (the converter bench asks for 0.25 mV by replacing the resolution line below).
* Each static window is +-60 mV around (k - 8)/8 of the span, each ramp window +-60 mV around
* comparator 8's threshold. A target with one decision at both ends of its window, or without a
* bracket after 14 trials, fails the run, and the run is bounded at 200 cycles. Four cycles
* beyond full scale (-620, -640, +620 and +640 mV) and one at zero follow the searches.
*
* Every cycle after cycle 0 also prints a chain line for the model's stage fits: its level at the
* sampling instant and its slope direction, the flash-1 and flash-2 codes, A1's output difference,
* common mode and top-plate difference as stage 2 samples (98 ns), and A2's output difference and
* common mode of the cycle before as flash 3 would strobe (48 ns).
*
* The prior of a static threshold is its ideal level plus one of three guesses of its error:
* none, the error of the neighbour found just before it, or minus the error of its mirror 16 - k.
* The guess with the smallest squared miss over the comparators found so far is taken, so a
* nominal run follows the smooth systematic errors and a mismatch sample falls back to the ideal
* level. The first stride is about half the rms miss of that guess, 1 to 8 mV.
let limit = 200
let ends = vector(5) * 0
let ends[0] = -0.62
let ends[1] = -0.64
let ends[2] = 0.62
let ends[3] = 0.64
let extra = 0
let direction = 0
let resolution = 1e-3
let slope = 18.8e-3 / 1n
let reach = 6n
let swing = slope * reach
let guess_delay = 0.9n
let targets = 17
let target = 0
let fresh = 1
let cycle = 0
let span = 0

let thresholds = vector(16) * 0
let errors = vector(16) * 0
let miss_sq = vector(3) * 0
let misses = 0
let guess = vector(3) * 0
let onset = vector(3) * 0

let k = 8
let kind = 0
let level = 0
let tried = 0
let lo = 0
let hi = 0
let lo_set = 0
let hi_set = 0
let edge_tried = 0
let stride = 1e-3
let trials = 0
let window_lo = 0
let window_hi = 0
let centre = 0
let used_guess = 0
let static_old = 0

stop when time > 99.7n
tran 2n 20.05u 0 10n

while cycle < limit
  let last = length(time) - 1
  let full = v(vddd)[last]
  let pause = cycle * 100n + 99.7n
  let now = time[last]
  if (now < pause) | (now > pause + 0.6n)
    echo transient paused at $&now, not at the end of cycle $&cycle
    set failed = 1
    break
  end
  if cycle = 0
    let span = v(vrefp)[last] - v(vrefn)[last]
    if (span < 0.4) | (span > 0.7)
      echo reference span of $&span V at the end of cycle 0
      set failed = 1
      break
    end
  end

  * CHAIN RECORD OF THE CYCLE JUST ENDED
  if cycle > 0
    let stage2_at = cycle * 100n + 98n
    let flash3_at = cycle * 100n + 48n
    let a1p = -1
    let a1n = -1
    let tp = -1
    let tn = -1
    let cm_at = -1
    let a2p = -1
    let a2n = -1
    let cm_before = -1
    meas tran a1p find v(a1p_a) at=$&stage2_at > /dev/null
    meas tran a1n find v(a1n_a) at=$&stage2_at > /dev/null
    meas tran tp find v(xs1.xcore.tp) at=$&stage2_at > /dev/null
    meas tran tn find v(xs1.xcore.tn) at=$&stage2_at > /dev/null
    meas tran cm_at find v(vcm) at=$&stage2_at > /dev/null
    meas tran a2p find v(a2p_a) at=$&flash3_at > /dev/null
    meas tran a2n find v(a2n_a) at=$&flash3_at > /dev/null
    meas tran cm_before find v(vcm) at=$&flash3_at > /dev/null
    if (a1p < 0) | (a1n < 0) | (tp < -0.5) | (tn < -0.5) | (cm_at < 0) | (a2p < 0) | (a2n < 0) | (cm_before < 0)
      echo no amplifier output in cycle $&cycle
      set failed = 1
      break
    end
    let b1 = 0
    let b2 = 0
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let bit = v(q1_{$j})[last] / full
      if (bit > 0.5)
        let b1 = b1 + 1
      end
      let bit = v(q2_{$j})[last] / full
      if (bit > 0.5)
        let b2 = b2 + 1
      end
    end
    let a1 = a1p - a1n
    let a1cm = (a1p + a1n) / 2 - cm_at
    let top = tp - tn
    let a2 = a2p - a2n
    let a2cm = (a2p + a2n) / 2 - cm_before
    let record_kind = kind
    echo "chain $&cycle $&record_kind $&tried $&direction $&b1 $&b2 $&a1 $&a1cm $&top $&a2 $&a2cm"
  end

  * DECISION AND BRACKET
  if (cycle > 0) & (kind < 3)
    let xp = v(xs1.xflash.x{$&k}.xp)[last] / full
    let xn = v(xs1.xflash.x{$&k}.xn)[last] / full
    let qh = v(q1_{$&k})[last] / full
    let qbh = v(xs1.db{$&k})[last] / full
    if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
      if (lo_set = 1) & (tried <= lo)
        echo comparator $&k fired below a level where it did not, target $&target
        set failed = 1
        break
      end
      if (hi_set = 0) | (tried < hi)
        let hi = tried
        let hi_set = 1
      end
    else
      if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
        if (hi_set = 1) & (tried >= hi)
          echo comparator $&k did not fire above a level where it did, target $&target
          set failed = 1
          break
        end
        if (lo_set = 0) | (tried > lo)
          let lo = tried
          let lo_set = 1
        end
      else
        echo no clean decision of comparator $&k in cycle $&cycle, target $&target
        set failed = 1
        break
      end
    end

    let finished = 0
    if (lo_set = 1) & (hi_set = 1)
      if hi - lo <= resolution * 1.000001
        let finished = 1
      else
        let level = (lo + hi) / 2
      end
    else
      if edge_tried = 1
        echo comparator $&k keeps one decision over its whole window, target $&target
        set failed = 1
        break
      end
      if hi_set = 1
        let level = hi - stride
        if level <= window_lo
          let level = window_lo
          let edge_tried = 1
        end
      else
        let level = lo + stride
        if level >= window_hi
          let level = window_hi
          let edge_tried = 1
        end
      end
      let stride = 2 * stride
    end
    if (finished = 0) & (trials >= 14)
      echo comparator $&k has no bracket of the resolution after 14 trials, target $&target
      set failed = 1
      break
    end

    * RESULT OF A FINISHED TARGET
    if finished = 1
      let value = (lo + hi) / 2
      echo target $&target, comparator $&k, kind $&kind, guess $&used_guess: $&trials trials
      if kind = 0
        let thresholds[$&k] = value
        let errors[$&k] = value - centre
        if k = 8
          let misses = 0
        else
          let miss = errors[k] - guess
          let miss_sq = miss_sq + miss * miss
          let misses = misses + 1
        end
      else
        let onset[$&kind] = value
      end
      let target = target + 1
      let fresh = 1
    end
  end

  * NEXT TARGET
  if kind = 3
    let extra = extra + 1
    if extra > 4
      break
    end
    let level = ends[extra]
  end
  if fresh = 1
    let fresh = 0
    let kind = 0
    if target >= targets
      let kind = 3
      let level = ends[0]
    end
    if target < 15
      let k = 8 - target
      if target > 7
        let k = target + 1
      end
      let centre = (k - 8) / 8 * span
      let guess = vector(3) * 0
      if k < 8
        let inner = k + 1
        let guess[1] = errors[inner]
        let guess[2] = errors[inner]
      end
      if k > 8
        let inner = k - 1
        let mirror = 16 - k
        let guess[1] = errors[inner]
        let guess[2] = -errors[mirror]
      end
      let pick = 2
      if miss_sq[1] < miss_sq[pick]
        let pick = 1
      end
      if miss_sq[0] < miss_sq[pick]
        let pick = 0
      end
      let sigma = 1e-3
      if misses > 0
        let sigma = sqrt(miss_sq[pick] / misses)
      end
      let stride = 1e-3
      if sigma > 2.8e-3
        let stride = 2e-3
      end
      if sigma > 5.6e-3
        let stride = 4e-3
      end
      if sigma > 11.3e-3
        let stride = 8e-3
      end
      let used_guess = pick
      let level = centre + guess[pick]
      let window_lo = centre - 0.06
      let window_hi = centre + 0.06
    end
    if (target >= 15) & (kind < 3)
      let kind = target - 14
      let k = 8
      let centre = thresholds[8]
      let stride = 2e-3
      let level = centre - slope * guess_delay
      if kind = 2
        let stride = 1e-3
        let level = centre + (centre - onset[1])
      end
      let window_lo = centre - 0.06
      let window_hi = centre + 0.06
    end
    if (kind < 3) & (level < window_lo)
      let level = window_lo
    end
    if (kind < 3) & (level > window_hi)
      let level = window_hi
    end
    let lo_set = 0
    let hi_set = 0
    let edge_tried = 0
    let trials = 0
  end

  * NEXT LEVELS
  * The static level changes 2 ns into the track phase. On a ramp trial it sits 113 mV short of
  * x0, and a ramp source on each side adds twice that over 12 ns centred on 48 ns, then drops
  * back 2 ns into the next cycle.
  let cycle = cycle + 1
  let trials = trials + 1
  let tried = level
  let direction = 0
  if kind = 1
    let direction = 1
  end
  if kind = 2
    let direction = -1
  end
  let static = level - direction * swing
  let ramp = cycle * 100n + 2n
  let old_p = 0.9 + static_old / 2
  let old_n = 0.9 - static_old / 2
  let new_p = 0.9 + static / 2
  let new_n = 0.9 - static / 2
  let static_old = static
  alter @vinp_a[pulse] = [ $&old_p $&new_p $&ramp 0.2n 0.2n 1 2 ]
  alter @vinn_a[pulse] = [ $&old_n $&new_n $&ramp 0.2n 0.2n 1 2 ]
  if (direction = 1) | (direction = -1)
    let ramp_start = cycle * 100n + 48n - reach
    let ramp_time = 2 * reach
    let ramp_width = 54n - reach
    let ramp_p = direction * swing
    let ramp_n = -direction * swing
    if cycle = 2 * floor(cycle / 2)
      alter @vrp0_a[pulse] = [ 0 $&ramp_p $&ramp_start $&ramp_time 0.2n $&ramp_width 2 ]
      alter @vrn0_a[pulse] = [ 0 $&ramp_n $&ramp_start $&ramp_time 0.2n $&ramp_width 2 ]
    else
      alter @vrp1_a[pulse] = [ 0 $&ramp_p $&ramp_start $&ramp_time 0.2n $&ramp_width 2 ]
      alter @vrn1_a[pulse] = [ 0 $&ramp_n $&ramp_start $&ramp_time 0.2n $&ramp_width 2 ]
    end
  end

  * The old stop condition stays true and must go. delete all also clears the save list, which
  * the paused transient has already taken.
  delete all
  let pause = cycle * 100n + 99.7n
  stop when time > $&pause
  resume
end

if (target < targets) & ($failed = 0)
  echo searches not finished in $&limit cycles
  set failed = 1
end

* FIGURES
if $failed = 0
  let worst_mv = 0
  let k = 1
  while k < 16
    let threshold_mv = 1000 * thresholds[k]
    echo "flash1_threshold{$&k}_mv = $&threshold_mv"
    let error_mv = 1000 * (thresholds[k] - (k - 8) / 8 * span)
    if abs(error_mv) > worst_mv
      let worst_mv = abs(error_mv)
    end
    let k = k + 1
  end
  echo "flash1_error_mv = $&worst_mv"
  let span_mv = 1000 * span
  let rise_ns = (thresholds[8] - onset[1]) / slope / 1n
  let fall_ns = (onset[2] - thresholds[8]) / slope / 1n
  let instant_ns = (rise_ns + fall_ns) / 2
  echo "span_mv = $&span_mv"
  echo "flash1_instant_ns = $&instant_ns"
  echo "flash1_instant_rise_ns = $&rise_ns"
  echo "flash1_instant_fall_ns = $&fall_ns"
  let cycles = cycle + 1
  echo "cycles = $&cycles"
end
.endc

.end
