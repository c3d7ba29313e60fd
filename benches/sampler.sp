Bauvik stage-1 sampler delay at mid-scale and both range ends

* PLAN
* The differential input ramps at 18.8 mV/ns, the steepest slope of a full-scale sine at 5 MHz,
* through the second sampling instant (p1e falls at 148 ns) around a level of 0 V and of
* +-0.55 V. The delay is how far the charge held on unit 1 lags the input when its top plate
* opens, and its spread over the three levels is what makes distortion.
.param level=0 slope=1.88e7 tsample=148n lead=10n

.include supplies.spice
.include clocks.spice

* INPUT
vinp inp_src 0 pwl(0 {0.9+(level-slope*lead)/2} {tsample-lead} {0.9+(level-slope*lead)/2} {tsample+2n} {0.9+(level+slope*2n)/2})
vinn inn_src 0 pwl(0 {0.9-(level-slope*lead)/2} {tsample-lead} {0.9-(level-slope*lead)/2} {tsample+2n} {0.9-(level+slope*2n)/2})
rinp inp_src inp 50
rinn inn_src inn 50

.include converter.spice

.options klu
.tran 0.1n 152n

.control
save v(xadc.top1) v(inp) v(inn) v(xadc.xs1.bp1) v(xadc.xs1.bn1) v(xadc.xs1.xcore.tp) v(xadc.xs1.xcore.tn) v(vddd)
set failed = 0
set index = 0
foreach level 0 0.55 -0.55
  alterparam level = $level
  reset
  run

  * Each run has its own plot, so a measure that fails leaves its -1 or 10 in place.
  let half = v(vddd)[0]/2
  let topen = -1
  let vheld = 10
  let vinput = 10
  meas tran topen when v(xadc.top1)=$&half fall=2
  let held = v(xadc.xs1.bp1) - v(xadc.xs1.xcore.tp) - v(xadc.xs1.bn1) + v(xadc.xs1.xcore.tn)
  meas tran vheld find held at=$&topen
  let input = v(inp) - v(inn)
  meas tran vinput find input at=$&topen
  if topen < 0 | vheld > 9 | vinput > 9
    set failed = 1
  end

  let next = $index + 1
  set index = "$&next"
  let delay = 1e9*(vinput - vheld)/1.88e7
  set delay$index = "$&delay"
end

if $failed = 0
  let delays = vector(3)
  let delays[0] = $delay1
  let delays[1] = $delay2
  let delays[2] = $delay3
  let delay_ns = vecmax(delays)
  let spread_ns = vecmax(delays) - vecmin(delays)
  echo "delay_mid_ns = $delay1"
  echo "delay_high_ns = $delay2"
  echo "delay_low_ns = $delay3"
  echo "delay_ns = $&delay_ns"
  echo "spread_ns = $&spread_ns"
end
.endc

.end
