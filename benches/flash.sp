Bauvik flash-2 thresholds behind A1, with stage 1 at its end codes

* PLAN
* Stages 1 and 2 run on the converter's clocks at 10 MS/s with flash 1 in place, wired as in
* assembly bauvik_adc with their own clock_buf and cgm_bias. Flash 1 decides for itself, so the
* bench reaches A1's range through stage 1's end codes: beyond +525 mV flash 1 gives code 15 and
* the residue is the input less 15/16 of the span, with no upper bound, so A1's output covers the
* taps from mid-scale up, and below -525 mV code 0 covers the taps below. Every level stays at
* least 30 mV beyond flash 1's outer thresholds, and every trial checks flash 1's code.
*
* The old bench held the code at 8 by hand, where each array sends half of its units to each
* reference. At the end codes the two arrays switch the least alike sets (one side's 15 units
* all to vrefp, the other's all to vrefn), so A1's output common mode and the state that each
* amplify phase starts from are those of the end codes, and each tap is reached by a residue of
* one sign only. A1 meets the outer taps from any code in use, so these figures are one case of
* that range, as the code-8 figures were.
*
* Every cycle is one trial. The level is set in the track phase, flash 2 strobes at 98 ns and
* its decision is read at 99.7 ns while the transient is paused. The threshold is taken at A1's
* output difference when stage 2 samples, just ahead of flash 2's strobe. The error of
* comparator k is its threshold less (k - 8)/8 of the reference span at the bench's vrefp and
* vrefn nodes at that instant, so the static drop of the references, which scales the sub-DAC
* by the same amount, is not counted.

.include supplies.spice
.include clocks.spice
.include ../assembly/stage1.spice
.include ../assembly/stage2.spice

* CLOCKS AND BIAS
xclock p1 p1e p2 p2e ph1 ph1b ph2 ph2b top1 top2 stb1 ref1b stb2 stb3 vddd 0 clock_buf
xbias pbias nbias vdda 0 cgm_bias

* INPUT
vinp inp_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
vinn inn_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
rinp inp_src inp 50
rinn inn_src inn 50

* STAGES
* Stage 2 tracks in phase 2 and amplifies in phase 1, as in the converter.
xs1 inp inn a1p a1n d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15
+ vrefp vrefn vcm vcmt ph1 ph1b ph2 ph2b top1 stb1 ref1b pbias nbias cm1 cm1 vdda vddd 0 stage1
xs2 a1p a1n a2p a2n d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15
+ vrefp vrefn vcm vcmt ph2 ph2b ph1 ph1b top2 stb2 pbias nbias cm2 cm2 vdda vddd 0 stage2
ca2p a2p 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads
ca2n a2n 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads

* CAPTURE REGISTER LOADS
cd1_1 d1_1 0 5f
cd1_2 d1_2 0 5f
cd1_3 d1_3 0 5f
cd1_4 d1_4 0 5f
cd1_5 d1_5 0 5f
cd1_6 d1_6 0 5f
cd1_7 d1_7 0 5f
cd1_8 d1_8 0 5f
cd1_9 d1_9 0 5f
cd1_10 d1_10 0 5f
cd1_11 d1_11 0 5f
cd1_12 d1_12 0 5f
cd1_13 d1_13 0 5f
cd1_14 d1_14 0 5f
cd1_15 d1_15 0 5f
cd2_1 d2_1 0 5f
cd2_2 d2_2 0 5f
cd2_3 d2_3 0 5f
cd2_4 d2_4 0 5f
cd2_5 d2_5 0 5f
cd2_6 d2_6 0 5f
cd2_7 d2_7 0 5f
cd2_8 d2_8 0 5f
cd2_9 d2_9 0 5f
cd2_10 d2_10 0 5f
cd2_11 d2_11 0 5f
cd2_12 d2_12 0 5f
cd2_13 d2_13 0 5f
cd2_14 d2_14 0 5f
cd2_15 d2_15 0 5f

.options klu

.control
set num_threads=1
set failed = 0

save v(vddd) v(vrefp) v(vrefn) v(vcm) v(a1p) v(a1n) v(top2)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(d1_{$k}) v(d2_{$k}) v(xs2.db{$k}) v(xs2.xflash.x{$k}.xp) v(xs2.xflash.x{$k}.xn)
  save v(xs2.xflash.x{$k}.outp) v(xs2.xflash.x{$k}.outn)
end

* SCHEDULE
* Cycle 0 settles the chain at code 15 with A1's output near +150 mV and gives the span. The
* comparators are then searched in the order 8 to 15 at code 15 and 7 to 1 at code 0, one trial a
* cycle, inside a window of +-40 mV around the ideal threshold. The run is bounded at 120 cycles.
*
* First trials. Comparator 8 starts at its ideal threshold, the sub-DAC level of code 15, and
* comparators 9 to 15 at the ideal threshold plus the error just found for k - 1, through a
* quadratic on the three nearest points of the code-15 map from input to A1's output. Code 0 is
* the mirror image of code 15, so comparator k below mid-scale starts at minus the input where
* comparator 16 - k switched, shifted by the mirror's miss seen so far.
*
* Later trials. Each trial also reads the comparator's preamplifier difference with A1's output and
* estimates the threshold where that difference would be zero, corrected by the miss of the
* estimate at the comparator before. The next trial goes 0.2 mV past the estimate, on the side
* that gives the other decision or the shorter bracket, at least 0.4 mV and at most 5, 10, 20 mV
* beyond the nearest trial with the same decision, the last one at the window's edge. A poor estimate costs trials but not accuracy,
* because the threshold is the middle of a bracket of decisions no wider than 0.5 mV. A
* comparator that keeps one decision at the window's edge or needs more than 14 trials has no
* threshold.
let warm = 1
let limit = 120
let resolution = 0.5e-3
let offset_step = 0.2e-3
let closing = 0.4e-3
let window = 0.04
let margin = 0.03
let gain_guess = 7.5
let preamp_guess = 4
let comparator = 8
let code = 15
let trials = 0
let repeats = 0
let repeat_step = 0.25e-3
let lo = 0
let lo_in = 0
let lo_set = 0
let hi = 0
let hi_in = 0
let hi_set = 0
let edge_tried = 0
let stride = 0
let target = 0
let window_lo = 0
let window_hi = 0
let slope = gain_guess
let preamp_gain = preamp_guess
let last_out = 0
let last_difference = 0
let first_out = 0
let mirror_shift = 0
let estimate_bias = vector(2) * 0
let side = 1
let done = 0
let thresholds = vector(16) * 0
let threshold_inputs = vector(16) * 0
let spans = vector(16) * 0
let map_in = vector(24) * 0
let map_out = vector(24) * 0
let points = 0
let pick = vector(3) * 0
let cm_sum = 0
let cm_count = 0
let cycle = 0

* The first level assumes the nominal span. Cycle 0 measures the real one.
let span = 0.6
let level = 15 / 16 * span + 0.15 / gain_guess
let level_p = 0.9 + level / 2
let level_n = 0.9 - level / 2
alter @vinp[pulse] = [ $&level_p $&level_p 1 0.2n 0.2n 1 2 ]
alter @vinn[pulse] = [ $&level_n $&level_n 1 0.2n 0.2n 1 2 ]

stop when time > 99.7n
tran 2n 12.1u

while cycle < limit
  let last = length(time) - 1
  let full = v(vddd)[last]
  let half = full / 2
  let start = cycle * 100n

  * A1 OUTPUT WHEN STAGE 2 SAMPLES
  * Read when top2 falls, just ahead of flash 2's strobe, because the strobe and the stage-2
  * top-plate switch kick A1's outputs by a few mV within the next 0.3 ns.
  let sample_from = start + 90n
  let sample_time = -1
  let outp_level = -1
  let outn_level = -1
  let cm_level = -1
  let refp_level = -1
  let refn_level = -1
  meas tran sample_time when v(top2)=$&half fall=1 td=$&sample_from > /dev/null
  if sample_time < sample_from
    echo no stage-2 sampling edge in cycle $&cycle
    set failed = 1
    break
  end
  meas tran outp_level find v(a1p) at=$&sample_time > /dev/null
  meas tran outn_level find v(a1n) at=$&sample_time > /dev/null
  meas tran cm_level find v(vcm) at=$&sample_time > /dev/null
  meas tran refp_level find v(vrefp) at=$&sample_time > /dev/null
  meas tran refn_level find v(vrefn) at=$&sample_time > /dev/null
  if (outp_level < 0) | (outn_level < 0) | (cm_level < 0) | (refp_level < 0) | (refn_level < 0)
    echo no A1 output or references at stage 2's sampling instant in cycle $&cycle
    set failed = 1
    break
  end
  let out = outp_level - outn_level
  let span = refp_level - refn_level
  let cm = (outp_level + outn_level) / 2 - cm_level

  * FLASH 1 CODE
  let ones = 0
  let bad = 0
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = v(d1_{$j})[last] / full
    if bit > 0.9
      let ones = ones + 1
    else
      if bit > 0.1
        let bad = 1
      end
    end
  end
  if (bad = 1) | (ones <> code)
    echo flash 1 gives $&ones ones in cycle $&cycle where code $&code is meant
    set failed = 1
    break
  end

  * WARM-UP AND CODE-15 MAP
  if (cycle < warm) | ((comparator = 8) & (trials = 1))
    let map_in[$&points] = level
    let map_out[$&points] = out
    let points = points + 1
  end
  if cycle < warm
    let out_mv = 1000 * out
    let cm_mv = 1000 * cm
    echo warm-up cycle $&cycle: A1 output $&out_mv mV, common mode $&cm_mv mV
  end
  if points = 2
    let slope = (map_out[0] - map_out[1]) / (map_in[0] - map_in[1])
  end

  * DECISION
  if cycle >= warm
    let k = comparator
    let cm_sum = cm_sum + cm
    let cm_count = cm_count + 1
    let xp = v(xs2.xflash.x{$&k}.xp)[last] / full
    let xn = v(xs2.xflash.x{$&k}.xn)[last] / full
    let qh = v(d2_{$&k})[last] / full
    let qbh = v(xs2.db{$&k})[last] / full
    let fired = -1
    if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
      let fired = 1
    end
    if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
      let fired = 0
    end
    let pre_p = -1
    let pre_n = -1
    meas tran pre_p find v(xs2.xflash.x{$&k}.outp) at=$&sample_time > /dev/null
    meas tran pre_n find v(xs2.xflash.x{$&k}.outn) at=$&sample_time > /dev/null
    if (fired < 0) | (pre_p < 0) | (pre_n < 0)
      if (pre_p < 0) | (pre_n < 0) | (repeats > 0)
        echo no decision of comparator $&k in cycle $&cycle
        set failed = 1
        break
      end

      * A latch still undecided at the read sits within microvolts of its trip point. The trial
      * is repeated once, 0.25 mV higher, and a second undecided trial of the comparator fails.
      let repeats = 1
      let target = out + repeat_step
      let out_mv = 1000 * out
      echo comparator $&k trial $&trials: A1 output $&out_mv mV, no decision, repeated 0.25 mV higher
    end
    if fired >= 0
      let difference = pre_p - pre_n

      * Preamplifier gain from this comparator's own trials once they are 0.3 mV apart
      if (trials > 1) & (abs(out - last_out) >= 0.3e-3) & ((k <> 7) | (trials > 2))
        let measured_gain = (difference - last_difference) / (out - last_out)
        if (measured_gain > 0.7 * preamp_gain) & (measured_gain < 1.4 * preamp_gain)
          let preamp_gain = measured_gain
        end
      end
      let last_out = out
      let last_difference = difference
      let estimate = out - difference / preamp_gain + estimate_bias[side]

      * The first trial after the change of code reads the preamplifier several mV off its trend,
      * so its estimate is replaced by a step of 0.6 mV toward the other decision.
      if (k = 7) & (trials = 1)
        let estimate = out + 0.4e-3
        if fired = 1
          let estimate = out - 0.4e-3
        end
      end
      if trials = 1
        let first_out = out
      end

      let out_mv = 1000 * out
      let estimate_mv = 1000 * estimate
      let difference_mv = 1000 * difference
      echo comparator $&k trial $&trials: A1 output $&out_mv mV, decision $&fired, preamplifier $&difference_mv mV, gain $&preamp_gain, estimate $&estimate_mv mV

      * BRACKET
      if fired = 1
        if (lo_set = 1) & (out <= lo)
          echo comparator $&k fired below a level where it did not
          set failed = 1
          break
        end
        if (hi_set = 0) | (out < hi)
          let hi = out
          let hi_in = level
          let hi_set = 1
        end
      else
        if (hi_set = 1) & (out >= hi)
          echo comparator $&k did not fire above a level where it did
          set failed = 1
          break
        end
        if (lo_set = 0) | (out > lo)
          let lo = out
          let lo_in = level
          let lo_set = 1
        end
      end

      let finished = 0
      if (lo_set = 1) & (hi_set = 1)
        if hi - lo <= resolution
          let finished = 1
        else
          let target = (lo + hi) / 2
          if (estimate > lo) & (estimate < hi)
            let target = estimate + offset_step
            if hi - estimate < estimate - lo
              let target = estimate - offset_step
            end
            if hi - lo < 2 * closing
              let target = estimate
              if target < hi - closing
                let target = hi - closing
              end
              if target > lo + closing
                let target = lo + closing
              end
            end
          end
        end
      else
        if edge_tried = 1
          echo comparator $&k keeps one decision over the whole window
          set failed = 1
          break
        end
        if hi_set = 1
          let target = estimate - offset_step
          if target > hi - closing
            let target = hi - closing
          end
          if target < hi - stride
            let target = hi - stride
          end
          if target <= window_lo
            let target = window_lo
            let edge_tried = 1
          end
        else
          let target = estimate + offset_step
          if target < lo + closing
            let target = lo + closing
          end
          if target > lo + stride
            let target = lo + stride
          end
          if target >= window_hi
            let target = window_hi
            let edge_tried = 1
          end
        end
        let stride = 2 * stride
      end
      if (finished = 0) & (trials >= 14)
        echo comparator $&k has no bracket after 14 trials
        set failed = 1
        break
      end

      * NEXT COMPARATOR
      if finished = 1
        let thresholds[$&k] = (lo + hi) / 2
        let threshold_inputs[$&k] = (lo_in + hi_in) / 2
        let spans[$&k] = span
        echo comparator $&k: $&trials trials
        let estimate_bias[$&side] = estimate_bias[side] + thresholds[k] - estimate
        if k >= 8
          let map_in[$&points] = threshold_inputs[k]
          let map_out[$&points] = thresholds[k]
          let points = points + 1
        else
          let mirror = 16 - k
          let mirror_shift = mirror_shift + (first_out + thresholds[mirror]) / slope
        end
        let trials = 0
        let repeats = 0
        let lo_set = 0
        let hi_set = 0
        let edge_tried = 0
        let comparator = k - 1
        if k >= 8
          let comparator = k + 1
        end
        if k = 15
          let comparator = 7
          let code = 0
          let side = 0
        end
        if comparator < 1
          let done = 1
          let cycle = cycle + 1
          break
        end
      end
    end
  end

  * NEXT LEVEL
  let next = level + (target - out) / slope
  if trials = 0
    let k = comparator
    let centre = (k - 8) / 8 * span
    let window_lo = centre - window
    let window_hi = centre + window
    let stride = 5e-3
    if k = 8
      let next = 15 / 16 * span
    end
    if k > 8

      * First level and slope from the map's nearest three points at least 20 mV apart
      let previous = k - 1
      let target = centre + thresholds[previous] - (k - 9) / 8 * spans[previous]
      let picked = 0
      while picked < 3
        let best = -1
        let best_distance = 10
        let i = 0
        while i < points
          let distance = abs(map_out[i] - target)
          let apart = 1
          let j = 0
          while j < picked
            let other = pick[j]
            if abs(map_out[i] - map_out[other]) < 0.02
              let apart = 0
            end
            let j = j + 1
          end
          if (apart = 1) & (distance < best_distance)
            let best = i
            let best_distance = distance
          end
          let i = i + 1
        end
        if best < 0
          break
        end
        let pick[$&picked] = best
        let picked = picked + 1
      end
      let first = pick[0]
      let second = pick[1]
      let slope = (map_out[first] - map_out[second]) / (map_in[first] - map_in[second])
      let next = map_in[first] + (target - map_out[first]) / slope
      if picked = 3
        let third = pick[2]
        let o1 = map_out[first]
        let o2 = map_out[second]
        let o3 = map_out[third]
        let next = map_in[first] * (target - o2) * (target - o3) / ((o1 - o2) * (o1 - o3))
        let next = next + map_in[second] * (target - o1) * (target - o3) / ((o2 - o1) * (o2 - o3))
        let next = next + map_in[third] * (target - o1) * (target - o2) / ((o3 - o1) * (o3 - o2))
      end
    end
    if k < 8

      * Mirror of comparator 16 - k, with the slope of its segment
      let mirror = 16 - k
      let below = mirror - 1
      let slope = (thresholds[mirror] - thresholds[below]) / (threshold_inputs[mirror] - threshold_inputs[below])
      let next = -threshold_inputs[mirror] - mirror_shift
    end
  end

  * Every level stays 30 mV beyond flash 1's outer thresholds at 7/8 of the span.
  if abs(next) < 7 / 8 * span + margin
    echo level $&next V is within 30 mV of flash 1's outer thresholds
    set failed = 1
    break
  end
  let trials = trials + 1

  let cycle = cycle + 1
  let ramp = cycle * 100n + 2n
  let old_p = 0.9 + level / 2
  let old_n = 0.9 - level / 2
  let new_p = 0.9 + next / 2
  let new_n = 0.9 - next / 2
  alter @vinp[pulse] = [ $&old_p $&new_p $&ramp 0.2n 0.2n 1 2 ]
  alter @vinn[pulse] = [ $&old_n $&new_n $&ramp 0.2n 0.2n 1 2 ]
  let level = next

  * The old stop condition stays true and must go. delete all also clears the save list, which
  * the paused transient has already taken.
  delete all
  let pause = cycle * 100n + 99.7n
  stop when time > $&pause
  resume
end

if (done = 0) & ($failed = 0)
  echo searches not finished in $&limit cycles
  set failed = 1
end

* FIGURES
if $failed = 0
  let worst = 0
  let k = 1
  while k < 16
    let deviation = 1000 * (thresholds[k] - (k - 8) / 8 * spans[k])
    echo "flash2_comparator{$&k}_mv = $&deviation"
    if abs(deviation) > worst
      let worst = abs(deviation)
    end
    let k = k + 1
  end
  let span_mv = 1000 * spans[8]
  let a1_cm_mv = 1000 * cm_sum / cm_count
  echo "flash2_error_mv = $&worst"
  echo "reference_span_mv = $&span_mv"
  echo "a1_cm_mv = $&a1_cm_mv"
  echo "cycles = $&cycle"
end
.endc

.end
