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
alterparam ramp=1m
reset
tran 50n 1.02m 0 50n uic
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
