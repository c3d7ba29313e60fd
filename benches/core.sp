Bauvik stage-1 core: residue gain from the bottom plates

* PLAN
* The top plates are held at vcmt and released at 30 ns, 2 ns before the first DAC step, as in
* the converter. The 16 bottom plates of each side then step together through 50 ohm: at 32 ns
* the P side to 0.88 V and the N side to 0.92 V, at 112 ns the other way round. The gain is the
* change of the differential output between the two settled points over the change of the
* differential bottom-plate voltage. A1 inverts from the bottom plates, so the gain is the
* negative of that ratio.

.include supplies.spice

* LOAD AND BIAS BLOCKS
* Only the core is drawn. Its bias cell and stage 2 come from their schematics.
.include ../cells/cgm_bias.spice
.include ../cells/bootstrap.spice
.include ../cells/unit_switch.spice
.include ../cells/s2_array.spice
.include ../cells/res_amp2.spice
.include ../cells/ladder16.spice
.include ../cells/prelatch.spice
.include ../cells/flash4p.spice

* BIAS
xbias pbias nbias vdda 0 cgm_bias

* TOP-PLATE SWITCH AND BOTTOM-PLATE DRIVE
vtop top_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rtop top_src top 100
vbp bp_src 0 pwl(0 0.9 32n 0.9 32.2n 0.88 112n 0.88 112.2n 0.92)
vbn bn_src 0 pwl(0 0.9 32n 0.9 32.2n 0.92 112n 0.92 112.2n 0.88)
rbp bp_src bp 50
rbn bn_src bn 50

* DEVICE UNDER TEST
xcore bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn
+ top outp outn cm1 cm1 vcmt vcm pbias nbias vdda 0 s1_core

* STAGE 2 HELD IN ITS TRACK PHASE
* Its sampling array, unit switches, bootstraps and flash 2 load A1 as in the converter.
.include ../assembly/stage2.spice
rtrack vddd track 100
rhold hold 0 100
xs2 outp outn a2p a2n s2d1 s2d2 s2d3 s2d4 s2d5 s2d6 s2d7 s2d8 s2d9 s2d10 s2d11 s2d12 s2d13 s2d14 s2d15
+ vrefp vrefn vcm vcmt track hold hold track track hold pbias nbias cm2 cm2 vdda vddd 0 stage2

.options klu
.tran 0.2n 200n

.control
save v(outp) v(outn) v(bp) v(bn)
run
let out = v(outp) - v(outn)
let drive = v(bp) - v(bn)

* SETTLED POINTS, 78 NS AFTER EACH STEP
let outa = -999
let outb = -999
let drivea = -999
let driveb = -999
meas tran outa find out at=110n
meas tran outb find out at=190n
meas tran drivea find drive at=110n
meas tran driveb find drive at=190n
if outa = -999 | outb = -999 | drivea = -999 | driveb = -999
  echo "a measurement failed; no gain printed"
else
  let gain = -(outb - outa)/(driveb - drivea)
  echo "gain = $&gain"
end
.endc

.end
