Bauvik preamplified comparator in flash4p: offset at taps 1, 8 and 15, decision time and static current

.param vdd=1.8

* SUPPLIES AND REFERENCES
vsupply vddd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vrefp_source refp_drive 0 1.2
vrefn_source refn_drive 0 0.6
rrefp refp_drive vrefp 10
rrefn refn_drive vrefn 10
crefp vrefp 0 100n
crefn vrefn 0 100n
vground vss 0 0

* BIAS
* The converter's constant-gm cell on its own supply, so the preamplifier tails follow it over
* the corners as they do in the converter.
xbias pbias nbias vddbias vss cgm_bias

* INPUT
* A2's output resistance and load on each side, the weaker of the two flash sources
vinp inp_drive 0 pulse(0.9 0.9 1u 0.2n 0.2n 1u 2u)
vinn inn_drive 0 pulse(0.9 0.9 1u 0.2n 0.2n 1u 2u)
rinp inp_drive inp 36k
rinn inn_drive inn 36k
cinp inp vss 150f
cinn inn vss 150f

* CLOCK BUFFER
* Same taper as the strobe driver of the clock buffer cell. Three inversions, so the source is active low.
vstrobe strobe 0 pulse({vdd} 0 2n 0.2n 0.2n 1u 2u)
rstrobe strobe strobe_in 100
XB1 stage1 strobe_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2 stage1 strobe_in vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 stage2 stage1 vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB5 clk stage2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB6 clk stage2 vddbuf vddbuf sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DEVICE UNDER TEST
* The whole flash is simulated, so the probed comparator sees the kickback of the other 14
* on the taps and on the inputs.
xflash inp inn vrefp vrefn clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 nbias vddd vss flash4p
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
cq8 q8 vss 5f
cq9 q9 vss 5f
cq10 q10 vss 5f
cq11 q11 vss 5f
cq12 q12 vss 5f
cq13 q13 vss 5f
cq14 q14 vss 5f
cq15 q15 vss 5f
cqb1 qb1 vss 5f
cqb2 qb2 vss 5f
cqb3 qb3 vss 5f
cqb4 qb4 vss 5f
cqb5 qb5 vss 5f
cqb6 qb6 vss 5f
cqb7 qb7 vss 5f
cqb8 qb8 vss 5f
cqb9 qb9 vss 5f
cqb10 qb10 vss 5f
cqb11 qb11 vss 5f
cqb12 qb12 vss 5f
cqb13 qb13 vss 5f
cqb14 qb14 vss 5f
cqb15 qb15 vss 5f

.options klu

.control
set num_threads=1
set failed = 0

* OFFSET SEARCH
* Each trial starts from an operating point with the input settled behind its 36 kohm, strobes
* once at 2 ns and is read 18 ns later. The sources are changed with alter, because a reset
* reloads the models and costs more than the trial. The offset is taken against the static tap
* difference, so the ladder's own error stays out and the kickback of all 15 comparators stays in.
save v(vddd) v(q1) v(qb1) v(q8) v(qb8) v(q15) v(qb15) v(xflash.tap1) v(xflash.tap8) v(xflash.tap15)
save v(xflash.x1.xp) v(xflash.x1.xn) v(xflash.x8.xp) v(xflash.x8.xn) v(xflash.x15.xp) v(xflash.x15.xn)
let vcm = 0.9
foreach k 1 8 15
  let centre = ($k - 8) * 0.075
  set lo = -0.03
  set hi = 0.03
  repeat 11
    let mid = ($lo + $hi) / 2
    let high = vcm + (centre + mid) / 2
    let low = vcm - (centre + mid) / 2
    alter @vinp[pulse] = [ $&high $&high 1u 0.2n 0.2n 1u 2u ]
    alter @vinn[pulse] = [ $&low $&low 1u 0.2n 0.2n 1u 2u ]
    tran 0.1n 20n
    let last = length(time) - 1
    let full = v(vddd)[0]
    if $k = 1
      let xp = v(xflash.x1.xp)[last] / full
      let xn = v(xflash.x1.xn)[last] / full
      let qh = v(q1)[last] / full
      let qbh = v(qb1)[last] / full
      let static = v(xflash.tap1)[0] - v(xflash.tap15)[0]
    end
    if $k = 8
      let xp = v(xflash.x8.xp)[last] / full
      let xn = v(xflash.x8.xn)[last] / full
      let qh = v(q8)[last] / full
      let qbh = v(qb8)[last] / full
      let static = 0
    end
    if $k = 15
      let xp = v(xflash.x15.xp)[last] / full
      let xn = v(xflash.x15.xn)[last] / full
      let qh = v(q15)[last] / full
      let qbh = v(qb15)[last] / full
      let static = v(xflash.tap15)[0] - v(xflash.tap1)[0]
    end
    if (xp < 0.1) & (xn > 0.9) & (qh > 0.9) & (qbh < 0.1)
      set hi = "$&mid"
    else
      if (xn < 0.1) & (xp > 0.9) & (qbh > 0.9) & (qh < 0.1)
        set lo = "$&mid"
      else
        echo no decision at tap $k, trial $&mid V from the tap
        set failed = 1
      end
    end
  end
  if ($lo = -0.03) | ($hi = 0.03)
    echo trip point of tap $k outside the search range
    set failed = 1
  end
  let trip = centre + ($lo + $hi) / 2
  let offset = 1000 * (trip - static)
  set offset_$k = "$&offset"
  set trip_$k = "$&trip"
end

* DECISION TIME
* A first evaluation 20 mV to the far side presets the SR latch, so both outputs must switch.
* The input steps at 60 ns, after clk has fallen, and has 90 ns (seven time constants of the
* 36 kohm source with the flash load) to settle before the second strobe at 152 ns. The flash supply is read
* late in that evaluation, when only the preamplifiers draw current.
save v(q8) v(qb8) v(clk) v(vddd) i(vsupply)
alter @vstrobe[pulse] = [ $&full 0 2n 0.2n 0.2n 52n 150n ]
set slowest = 0
set static_current = 0
foreach side 1 -1
  let before = $trip_8 - $side * 0.02
  let after = $trip_8 + $side * 0.001
  let high_before = vcm + before / 2
  let low_before = vcm - before / 2
  let high_after = vcm + after / 2
  let low_after = vcm - after / 2
  alter @vinp[pulse] = [ $&high_before $&high_after 60n 0.2n 0.2n 1 2 ]
  alter @vinn[pulse] = [ $&low_before $&low_after 60n 0.2n 0.2n 1 2 ]
  tran 0.1n 200n
  let half = v(vddd)[0] / 2
  let clock_edge = -1
  let rising_edge = -1
  let falling_edge = -1
  let preset_level = -1
  let supply = 1
  meas tran clock_edge when v(clk)=$&half rise=1 td=150n
  if $side > 0
    meas tran preset_level find v(q8) at=151n
    meas tran rising_edge when v(q8)=$&half rise=1 td=151n
    meas tran falling_edge when v(qb8)=$&half fall=1 td=151n
  else
    meas tran preset_level find v(qb8) at=151n
    meas tran rising_edge when v(qb8)=$&half rise=1 td=151n
    meas tran falling_edge when v(q8)=$&half fall=1 td=151n
  end
  meas tran supply avg i(vsupply) from=170n to=200n
  if (clock_edge < 0) | (rising_edge < 0) | (falling_edge < 0) | (preset_level < 0) | (preset_level > half / 5) | (supply > 0)
    echo no decision time for side $side
    set failed = 1
  else
    let first_edge = rising_edge
    if falling_edge < rising_edge
      let first_edge = falling_edge
    end
    let delay = (first_edge - clock_edge) * 1e9
    if delay > $slowest
      set slowest = "$&delay"
    end
    let per_comparator = -supply / 15 * 1e6
    if per_comparator > $static_current
      set static_current = "$&per_comparator"
    end
  end
end

* FIGURES
if $failed = 0
  echo "offset_mv = $offset_15"
  echo "offset_tap1_mv = $offset_1"
  echo "offset_tap8_mv = $offset_8"
  echo "decision_ns = $slowest"
  echo "static_ua = $static_current"
end
.endc

.end
