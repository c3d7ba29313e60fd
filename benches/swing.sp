Bauvik A1 output swing: the fully steered differential output of s1_core

* PLAN
* The top plates are reset to vcmt and released at 18 ns. At 20 ns all 16 bottom plates of a
* side step together by 0.3 V, up on the P side and down on the N side, which moves the top
* plates apart by about alpha x 0.6 V, near nine times the largest residue that the redundancy
* allows, and overdrives both pairs. At 160 ns the step reverses. The output is read after
* each step has settled, and the smaller magnitude is the swing that A1 can reach.

.param vdd=1.8

.include supplies.spice

* BIAS
xbias pbias nbias vdda 0 cgm_bias

* BOTTOM PLATES AND TOP-PLATE SWITCH
vbp bp_src 0 pwl(0 0.9 20n 0.9 20.2n 1.2 160n 1.2 160.2n 0.6)
vbn bn_src 0 pwl(0 0.9 20n 0.9 20.2n 0.6 160n 0.6 160.2n 1.2)
rbp bp_src bp 50
rbn bn_src bn 50
vtop top_src 0 pwl(0 {vdd} 18n {vdd} 18.2n 0)
rtop top_src top 100

* DEVICE UNDER TEST
* The output CM loop is closed (cms to cmi). The outputs carry stage 2's sampling load as an
* estimate; only the settled value is read.
xcore bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn
+ top outp outn cms cms vcmt vcm pbias nbias vdda 0 s1_core
coutp outp 0 0.3p
coutn outn 0 0.3p

.options klu
.tran 0.5n 300n

.control
run
let out = v(outp) - v(outn)
meas tran swing_up find out at=150n
meas tran swing_down find out at=290n
let swing_v = abs(swing_up)
if abs(swing_down) lt swing_v
  let swing_v = abs(swing_down)
end
echo "swing_v = $&swing_v"
.endc

.end
