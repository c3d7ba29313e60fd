Bauvik flash-2 thresholds inside the clocked converter, behind A1

* PLAN
* The chain runs on the converter's clocks at 10 MS/s with its own clock buffer and bias cell. It
* drives s1_core through its own bootstraps and unit switches with the code held at 8, so A1 sees
* the real switch-over at the start of each amplify phase and runs at its real output common
* mode, and stage 2 with flash 2 sits on A1's outputs. Flash 1's thresholds are searched in the
* model's flash-1 block run, which the converter bench runs at every corner.
*
* Every cycle is one trial: the level is set in the track phase, flash 2 strobes at 98 ns and its
* decision is read at 99.7 ns while the transient is paused. The threshold is taken at A1's
* output difference when stage 2 samples, just ahead of flash 2's strobe. The error of comparator k is its
* threshold less (k - 8)/8 of the reference span at the bench's vrefp and vrefn nodes, so the
* static drop of the references, which scales the sub-DAC by the same amount, is not counted.

.include supplies.spice
.include clocks.spice
.include ../assembly/stage2.spice

* A1 AT CODE 8, STAGE 2 AND FLASH 2
xclock_b p1 p1e p2 p2e ph1 ph1b ph2 ph2b top1 top2 stb1 stb2 stb3 vddd 0 clock_buf
xbias_b pbias nbias vdda 0 cgm_bias
vinp_b inp_b_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
vinn_b inn_b_src 0 pulse(0.9 0.9 1 0.2n 0.2n 1 2)
rinp_b inp_b_src inp_b 50
rinn_b inn_b_src inn_b 50
xbootp_b inp_b gatep_b ph1 ph1b vddd 0 bootstrap
xbootn_b inn_b gaten_b ph1 ph1b vddd 0 bootstrap

* Stage 1's sampler without its flash, wired as in assembly/stage1.spice, which it must follow.
* Units 1 to 8 take vrefp on the P side and vrefn on the N side, as after a decision of code 8.
xup1 inp_b bp1 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup2 inp_b bp2 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup3 inp_b bp3 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup4 inp_b bp4 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup5 inp_b bp5 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup6 inp_b bp6 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup7 inp_b bp7 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup8 inp_b bp8 vrefp vrefn 0 gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup9 inp_b bp9 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup10 inp_b bp10 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup11 inp_b bp11 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup12 inp_b bp12 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup13 inp_b bp13 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup14 inp_b bp14 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup15 inp_b bp15 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xup16 inp_b bp16 vrefp vrefn vddd gatep_b ph1b ph2 ph2b vddd 0 unit_switch
xun1 inn_b bn1 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun2 inn_b bn2 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun3 inn_b bn3 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun4 inn_b bn4 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun5 inn_b bn5 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun6 inn_b bn6 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun7 inn_b bn7 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun8 inn_b bn8 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun9 inn_b bn9 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun10 inn_b bn10 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun11 inn_b bn11 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun12 inn_b bn12 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun13 inn_b bn13 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun14 inn_b bn14 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun15 inn_b bn15 vrefp vrefn 0 gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xun16 inn_b bn16 vrefp vrefn vddd gaten_b ph1b ph2 ph2b vddd 0 unit_switch
xcore bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16
+ top1 a1p a1n cm_b cm_b vcmt vcm pbias nbias vdda 0 s1_core

* Stage 2 tracks in phase 2 and amplifies in phase 1, as in the converter.
xs2 a1p a1n a2p a2n q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15
+ vrefp vrefn vcm vcmt ph2 ph2b ph1 ph1b top2 stb2 pbias nbias cm2 cm2 vdda vddd 0 stage2
ca2p a2p 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads
ca2n a2n 0 150f $ estimate: flash 3 and its wiring on A2, which nothing here reads

* FLASH 2 CAPTURE LOADS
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

.options klu

.control
set num_threads=1
set failed = 0

save v(vddd) v(vrefp) v(vrefn) v(vcm) v(a1p) v(a1n) v(top2)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(q2_{$k}) v(xs2.db{$k}) v(xs2.xflash.x{$k}.xp) v(xs2.xflash.x{$k}.xn)
end

* SCHEDULE
* Cycles 0 to 3 let the bias and A1's common-mode loop settle, and cycles 4 and 5 put A1's
* output near +-450 mV to map the chain's input to flash 2's input. The comparators are then
* searched in turn, one trial a cycle, inside a window of +-60 mV around the
* ideal threshold. The first trial is at the ideal threshold plus the error found for the
* previous comparator, or less the error of the mirror comparator 16 - k once it is known.
* Steps of 2, 4, 8 mV and so on, ending at the window's edge, look for the other decision, and
* bisection then closes the bracket to 0.5 mV or less. A comparator that keeps one decision at
* the window's edge or needs more than 14 trials has no threshold, and the run is bounded at
* 220 cycles. The search state sits at index 2 of its vectors, the flash's number.
let warm = 6
let limit = 220
let calibration_high = 0.0375 + 0.057
let calibration_low = 0.0375 - 0.057
let comparator = vector(3) * 0 + 1
let lo = vector(3) * 0
let hi = vector(3) * 0
let lo_set = vector(3) * 0
let hi_set = vector(3) * 0
let edge_tried = vector(3) * 0
let stride = vector(3) * 0
let trials = vector(3) * 0
let target = vector(3) * 0
let window_lo = vector(3) * 0
let window_hi = vector(3) * 0
let done = vector(3) * 0
let thresholds = vector(32) * 0
let level2 = calibration_high
let intercept2 = 0
let gain2 = 1
let cm_sum = 0
let cm_count = 0
let cycle = 0

stop when time > 99.7n
tran 2n 22.05u

while cycle < limit
  let last = length(time) - 1
  let full = v(vddd)[last]
  let half = full / 2
  let start = cycle * 100n
  if cycle = 0
    let span = v(vrefp)[last] - v(vrefn)[last]
  end

  * A1 OUTPUT WHEN STAGE 2 SAMPLES
  * Read when top2 falls, just ahead of flash 2's strobe, because the strobe and the stage-2
  * top-plate switch kick A1's outputs by a few mV within the next 0.3 ns.
  let sample_from = start + 90n
  let sample_time = -1
  let outp_level = -1
  let outn_level = -1
  let cm_level = -1
  meas tran sample_time when v(top2)=$&half fall=1 td=$&sample_from > /dev/null
  if sample_time < sample_from
    echo no stage-2 sampling edge in cycle $&cycle
    set failed = 1
    break
  end
  meas tran outp_level find v(a1p) at=$&sample_time > /dev/null
  meas tran outn_level find v(a1n) at=$&sample_time > /dev/null
  meas tran cm_level find v(vcm) at=$&sample_time > /dev/null
  if (outp_level < 0) | (outn_level < 0) | (cm_level < 0)
    echo no A1 output at stage 2's sampling instant in cycle $&cycle
    set failed = 1
    break
  end
  let out = outp_level - outn_level
  if cycle = warm - 2
    let out_high = out
  end
  if cycle = warm - 1
    let gain2 = (out_high - out) / (calibration_high - calibration_low)
    let intercept2 = out - gain2 * calibration_low
  end
  if (cycle >= warm) & (done[2] = 0)
    let cm_sum = cm_sum + (outp_level + outn_level) / 2 - cm_level
    let cm_count = cm_count + 1
  end

  * DECISIONS AND BRACKETS
  if cycle >= warm - 1
    foreach f 2
      let k = comparator[$f]
      if (done[$f] = 0) & (trials[$f] > 0)
        let xp = v(xs{$f}.xflash.x{$&k}.xp)[last] / full
        let xn = v(xs{$f}.xflash.x{$&k}.xn)[last] / full
        let qh = v(q{$f}_{$&k})[last] / full
        let qbh = v(xs{$f}.db{$&k})[last] / full
        let value = out
        let intercept2 = out - gain2 * level2
        if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
          if (lo_set[$f] = 1) & (value <= lo[$f])
            echo flash $f comparator $&k fired below a level where it did not
            set failed = 1
          end
          if (hi_set[$f] = 0) | (value < hi[$f])
            let hi[$f] = value
            let hi_set[$f] = 1
          end
        else
          if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
            if (hi_set[$f] = 1) & (value >= hi[$f])
              echo flash $f comparator $&k did not fire above a level where it did
              set failed = 1
            end
            if (lo_set[$f] = 0) | (value > lo[$f])
              let lo[$f] = value
              let lo_set[$f] = 1
            end
          else
            echo no decision of flash $f comparator $&k in cycle $&cycle
            set failed = 1
          end
        end

        let finished = 0
        if (lo_set[$f] = 1) & (hi_set[$f] = 1)
          if hi[$f] - lo[$f] <= 0.5e-3
            let index = 16 * ($f - 1) + k
            let thresholds[$&index] = (lo[$f] + hi[$f]) / 2
            let finished = 1
          else
            let target[$f] = (lo[$f] + hi[$f]) / 2
          end
        else
          if edge_tried[$f] = 1
            echo flash $f comparator $&k keeps one decision over the whole window
            set failed = 1
            let finished = 1
          else
            if hi_set[$f] = 1
              let target[$f] = hi[$f] - stride[$f]
              if target[$f] <= window_lo[$f]
                let target[$f] = window_lo[$f]
                let edge_tried[$f] = 1
              end
            else
              let target[$f] = lo[$f] + stride[$f]
              if target[$f] >= window_hi[$f]
                let target[$f] = window_hi[$f]
                let edge_tried[$f] = 1
              end
            end
            let stride[$f] = 2 * stride[$f]
          end
        end
        if (finished = 0) & (trials[$f] >= 14)
          echo flash $f comparator $&k has no 0.5 mV bracket after 14 trials
          set failed = 1
          let finished = 1
        end
        if finished = 1
          let used = trials[$f]
          echo flash $f comparator $&k: $&used trials
          let comparator[$f] = k + 1
          let trials[$f] = 0
          if k >= 15
            let done[$f] = 1
          end
        end
      end

      * NEXT COMPARATOR
      let k = comparator[$f]
      if (done[$f] = 0) & (trials[$f] = 0)
        let centre = (k - 8) / 8 * span
        let prior = 0
        if k > 1
          let index = 16 * ($f - 1) + k - 1
          let prior = thresholds[index] - (k - 9) / 8 * span
        end
        if k > 8
          let index = 16 * ($f - 1) + 16 - k
          let prior = -thresholds[index] - (k - 8) / 8 * span
        end
        let window_lo[$f] = centre - 0.06
        let window_hi[$f] = centre + 0.06
        let target[$f] = centre + prior
        if target[$f] < window_lo[$f]
          let target[$f] = window_lo[$f]
        end
        if target[$f] > window_hi[$f]
          let target[$f] = window_hi[$f]
        end
        let lo_set[$f] = 0
        let hi_set[$f] = 0
        let edge_tried[$f] = 0
        let stride[$f] = 2e-3
      end
      if done[$f] = 0
        let trials[$f] = trials[$f] + 1
      end
    end
  end

  let cycle = cycle + 1
  if done[2] = 1
    break
  end

  * NEXT LEVELS
  let next2 = calibration_high
  if cycle = warm - 1
    let next2 = calibration_low
  end
  if cycle < warm - 2
    let next2 = calibration_low
    if cycle = 2 * floor(cycle / 2)
      let next2 = calibration_high
    end
  end
  if cycle >= warm
    if done[2] = 0
      let next2 = (target[2] - intercept2) / gain2
    end
  end
  let ramp = cycle * 100n + 2n
  let old_p2 = 0.9 + level2 / 2
  let old_n2 = 0.9 - level2 / 2
  let new_p2 = 0.9 + next2 / 2
  let new_n2 = 0.9 - next2 / 2
  alter @vinp_b[pulse] = [ $&old_p2 $&new_p2 $&ramp 0.2n 0.2n 1 2 ]
  alter @vinn_b[pulse] = [ $&old_n2 $&new_n2 $&ramp 0.2n 0.2n 1 2 ]
  let level2 = next2

  * The old stop condition stays true and must go. delete all also clears the save list, which
  * the paused transient has already taken.
  delete all
  let pause = cycle * 100n + 99.7n
  stop when time > $&pause
  resume
end

if done[2] = 0
  echo searches not finished in $&limit cycles
  set failed = 1
end

* FIGURES
if $failed = 0
  let worst2 = 0
  let k = 1
  while k < 16
    let error2 = 1000 * (thresholds[16 + k] - (k - 8) / 8 * span)
    echo "flash2_comparator{$&k}_mv = $&error2"
    if abs(error2) > worst2
      let worst2 = abs(error2)
    end
    let k = k + 1
  end
  let span_mv = 1000 * span
  let a1_cm_mv = 1000 * cm_sum / cm_count
  echo "flash2_error_mv = $&worst2"
  echo "reference_span_mv = $&span_mv"
  echo "a1_cm_mv = $&a1_cm_mv"
  echo "flash2_gain = $&gain2"
  echo "cycles = $&cycle"
end
.endc

.end
