Constant-gm bias start-up from zero, 10 us and 1 ms supply ramps

.param ramp=10u

* SUPPLY AND REFERENCES
vdda vdda 0 pwl 0 0 {ramp} {vdd}
vcm vcm_src 0 pwl 0 0 {ramp} 0.9
rcm vcm_src vcm 10
ccm vcm 0 100n
vcmt vcmt_src 0 pwl 0 0 {ramp} 0.2
rcmt vcmt_src vcmt 10
ccmt vcmt 0 100n
rin vdda inbias 100k
rin2 inbias 0 100k

* BIAS CELL AND ITS LOADS
xbias pbias nbias vdda 0 cgm_bias
xs1 inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias
+ inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias inbias
+ vdda out1p out1n cms1 cms1 vcmt vcm pbias nbias vdda 0 s1_core
xa2 vcmt vcmt out2p out2n cms2 cms2 vcm pbias nbias vdda 0 res_amp2
* Flashes 2 and 3 take their 30 preamplifier tails from nbias; strobe held low (precharge)
xf2 inbias inbias inbias inbias 0 f2q1 f2q2 f2q3 f2q4 f2q5 f2q6 f2q7 f2q8 f2q9 f2q10 f2q11 f2q12 f2q13 f2q14 f2q15
+ f2qb1 f2qb2 f2qb3 f2qb4 f2qb5 f2qb6 f2qb7 f2qb8 f2qb9 f2qb10 f2qb11 f2qb12 f2qb13 f2qb14 f2qb15 nbias vdda 0 flash4p
xf3 inbias inbias inbias inbias 0 f3q1 f3q2 f3q3 f3q4 f3q5 f3q6 f3q7 f3q8 f3q9 f3q10 f3q11 f3q12 f3q13 f3q14 f3q15
+ f3qb1 f3qb2 f3qb3 f3qb4 f3qb5 f3qb6 f3qb7 f3qb8 f3qb9 f3qb10 f3qb11 f3qb12 f3qb13 f3qb14 f3qb15 nbias vdda 0 flash4p

* PROBE
xprobe probe pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe probe 0 0

.control
* design current of one tail unit at tt, 27 C
let unit_current = 2.8e-6
set failed = 0

* 10 US RAMP
tran 20n 30u 0 20n uic
let tramp = time[length(time)-1] - 20u
let ip = i(vprobe)
let settled = ip[length(ip)-1]
let outside = abs(ip - settled) gt 0.05*abs(settled)
let start = (vecmax(time*outside) - tramp)*1e6
if start lt 0
  let start = 0
end
if abs(settled) lt 0.5*unit_current
  set failed = 1
end
let settled_ua = settled*1e6
echo "10 us ramp: settled at $&settled_ua uA, in band after $&start us"
set start_fast = "$&start"

* 1 MS RAMP
* Steps of up to 1 us: the supply moves 1.8 mV a step, and the step control still shortens
* the steps where the cell starts and after the ramp's end, where the band is read.
alterparam ramp=1m
reset
tran 0.5u 1.02m 0 1u uic
let tramp = time[length(time)-1] - 20u
let ip = i(vprobe)
let settled = ip[length(ip)-1]
let outside = abs(ip - settled) gt 0.05*abs(settled)
let start = (vecmax(time*outside) - tramp)*1e6
if start lt 0
  let start = 0
end
if abs(settled) lt 0.5*unit_current
  set failed = 1
end
let settled_ua = settled*1e6
echo "1 ms ramp: settled at $&settled_ua uA, in band after $&start us"

let worst = $start_fast
if start gt worst
  let worst = start
end
if $failed eq 1
  let worst = 1000
end
echo "start_us = $&worst"
.endc
.end
