Bauvik stage-1 residue gain, settling and output common mode

* PLAN
* Three ordinary cycles, then one whose amplify phase lasts 400 ns to give the settled value.
* Samples 1 and 2 take 315 and 345 mV, inside segment 12 (300 to 375 mV). The gain is the
* change of the output over the change of the residue at the sampler, input minus sub-DAC
* level, so it holds whatever code flash 1 gives. The sub-DAC level is the mean of the 16
* bottom-plate differences while the output is read, at stage 2's sampling instant.
.param va=0.315 vb=0.345

.include supplies.spice

* CLOCKS
vp1 p1_src 0 pwl(0 0 0.4n 0 0.6n {vdd} 48.4n {vdd} 48.6n 0 100.4n 0 100.6n {vdd} 148.4n {vdd} 148.6n 0
+ 200.4n 0 200.6n {vdd} 248.4n {vdd} 248.6n 0 300.4n 0 300.6n {vdd} 348.4n {vdd} 348.6n 0)
vp1e p1e_src 0 pwl(0 0 0.4n 0 0.6n {vdd} 47.9n {vdd} 48.1n 0 100.4n 0 100.6n {vdd} 147.9n {vdd} 148.1n 0
+ 200.4n 0 200.6n {vdd} 247.9n {vdd} 248.1n 0 300.4n 0 300.6n {vdd} 347.9n {vdd} 348.1n 0)
vp2 p2_src 0 pwl(0 0 50.4n 0 50.6n {vdd} 98.4n {vdd} 98.6n 0 150.4n 0 150.6n {vdd} 198.4n {vdd} 198.6n 0
+ 250.4n 0 250.6n {vdd} 298.4n {vdd} 298.6n 0 350.4n 0 350.6n {vdd} 750.4n {vdd} 750.6n 0)
vp2e p2e_src 0 pwl(0 0 50.4n 0 50.6n {vdd} 97.9n {vdd} 98.1n 0 150.4n 0 150.6n {vdd} 197.9n {vdd} 198.1n 0
+ 250.4n 0 250.6n {vdd} 297.9n {vdd} 298.1n 0 350.4n 0 350.6n {vdd} 749.9n {vdd} 750.1n 0)
rp1 p1_src p1 100
rp1e p1e_src p1e 100
rp2 p2_src p2 100
rp2e p2e_src p2e 100

* INPUT
vinp inp_src 0 pwl(0 {0.9+va/2} 170n {0.9+va/2} 171n {0.9+vb/2})
vinn inn_src 0 pwl(0 {0.9-va/2} 170n {0.9-va/2} 171n {0.9-vb/2})
rinp inp_src inp 50
rinn inn_src inn 50

.include converter.spice

.options klu
.tran 0.5n 760n

.control
save v(xadc.a1p) v(xadc.a1n) v(vcm) v(inp) v(inn) v(xadc.xs1.bp1) v(xadc.xs1.bn1) v(xadc.xs1.bp2) v(xadc.xs1.bn2) v(xadc.xs1.bp3) v(xadc.xs1.bn3) v(xadc.xs1.bp4) v(xadc.xs1.bn4) v(xadc.xs1.bp5) v(xadc.xs1.bn5) v(xadc.xs1.bp6) v(xadc.xs1.bn6) v(xadc.xs1.bp7) v(xadc.xs1.bn7) v(xadc.xs1.bp8) v(xadc.xs1.bn8) v(xadc.xs1.bp9) v(xadc.xs1.bn9) v(xadc.xs1.bp10) v(xadc.xs1.bn10) v(xadc.xs1.bp11) v(xadc.xs1.bn11) v(xadc.xs1.bp12) v(xadc.xs1.bn12) v(xadc.xs1.bp13) v(xadc.xs1.bn13) v(xadc.xs1.bp14) v(xadc.xs1.bn14) v(xadc.xs1.bp15) v(xadc.xs1.bn15) v(xadc.xs1.bp16) v(xadc.xs1.bn16)
run

* GAIN AT STAGE 2'S SAMPLING INSTANT
let out = v(xadc.a1p) - v(xadc.a1n)
let in = v(inp) - v(inn)
let dac = (v(xadc.xs1.bp1) - v(xadc.xs1.bn1) + v(xadc.xs1.bp2) - v(xadc.xs1.bn2) + v(xadc.xs1.bp3) - v(xadc.xs1.bn3) + v(xadc.xs1.bp4) - v(xadc.xs1.bn4) + v(xadc.xs1.bp5) - v(xadc.xs1.bn5) + v(xadc.xs1.bp6) - v(xadc.xs1.bn6) + v(xadc.xs1.bp7) - v(xadc.xs1.bn7) + v(xadc.xs1.bp8) - v(xadc.xs1.bn8) + v(xadc.xs1.bp9) - v(xadc.xs1.bn9) + v(xadc.xs1.bp10) - v(xadc.xs1.bn10) + v(xadc.xs1.bp11) - v(xadc.xs1.bn11) + v(xadc.xs1.bp12) - v(xadc.xs1.bn12) + v(xadc.xs1.bp13) - v(xadc.xs1.bn13) + v(xadc.xs1.bp14) - v(xadc.xs1.bn14) + v(xadc.xs1.bp15) - v(xadc.xs1.bn15) + v(xadc.xs1.bp16) - v(xadc.xs1.bn16))/16
meas tran outa find out at=197.5n
meas tran outb find out at=297.5n
meas tran ina find in at=148n
meas tran inb find in at=248n
meas tran daca find dac at=197.5n
meas tran dacb find dac at=297.5n
let gain = (outb - outa)/((inb - dacb) - (ina - daca))
echo "gain = $&gain"

* SETTLING 40 NS AFTER THE DAC STEP
meas tran before find out at=350n
meas tran at40 find out at=390.5n
meas tran settled find out at=749.5n
let settling_pct = 100*abs(at40 - settled)/abs(settled - before)
echo "settling_pct = $&settling_pct"

* OUTPUT COMMON MODE
let cm = (v(xadc.a1p) + v(xadc.a1n))/2 - v(vcm)
meas tran cma find cm at=197.5n
meas tran cmb find cm at=297.5n
meas tran cmc find cm at=390.5n
let cmall = vector(3)
let cmall[0] = abs(cma)
let cmall[1] = abs(cmb)
let cmall[2] = abs(cmc)
let cm_error_mv = 1000*vecmax(cmall)
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
