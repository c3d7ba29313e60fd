Bauvik output common-mode loops of A1 and A2, loop gain by double injection at cms/cmi

* PLAN
* Each loop is broken where its sense node cms meets the error amplifier's input cmi. One AC run
* drives a series voltage at the break and gives Tv = -v(cms)/v(cmi). A second drives a current
* into the break with the series source at zero and gives Ti = -i(from cms)/i(into cmi). Both
* sides stay loaded as in the closed loop, so T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double
* injection). A voltage run alone would let the source drive the error amplifier's gate
* capacitance and drop the pole that it makes with the sense resistors.
*
* Stage 1 is held in track, its top plates at vcmt. A1 is measured with stage 2 tracking and with
* stage 2 amplifying, A2 with stage 2 tracking. The flashes are held in precharge. A reference
* loop with a gain known in closed form runs beside the converter and checks the method.

.include supplies.spice

* STAGE 1 PHASES
rtrack vddd track 100
rtop vddd top 100
rhold hold 0 100
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 50
rinn inn_src inn 50

* STAGE 2 PHASES
* Changed between runs, tracking first. The top-plate switches stay on in both phases, since a
* floating top plate has no operating point; A1 reaches the array only through the sampler.
vtrk2 trk2_src 0 {vdd}
vtrkb2 trkb2_src 0 0
vamp2 amp2_src 0 0
vampb2 ampb2_src 0 {vdd}
rtrk2 trk2_src trk2 100
rtrkb2 trkb2_src trkb2 100
ramp2 amp2_src amp2 100
rampb2 ampb2_src ampb2 100

.include ../assembly/stage1.spice
.include ../assembly/stage2.spice

* CONVERTER WITH BOTH LOOPS BROKEN
xbias pbias nbias vdda 0 cgm_bias
xs1 inp inn a1p a1n s1d1 s1d2 s1d3 s1d4 s1d5 s1d6 s1d7 s1d8 s1d9 s1d10 s1d11 s1d12 s1d13 s1d14 s1d15 vrefp vrefn vcm vcmt track hold hold track top hold track pbias nbias cms1 cmi1 vdda vddd 0 stage1
xs2 a1p a1n a2p a2n s2d1 s2d2 s2d3 s2d4 s2d5 s2d6 s2d7 s2d8 s2d9 s2d10 s2d11 s2d12 s2d13 s2d14 s2d15 vrefp vrefn vcm vcmt trk2 trkb2 amp2 ampb2 top hold pbias nbias cms2 cmi2 vdda vddd 0 stage2
xflash3 a2p a2n vrefp vrefn hold s3d1 s3d2 s3d3 s3d4 s3d5 s3d6 s3d7 s3d8 s3d9 s3d10 s3d11 s3d12 s3d13 s3d14 s3d15 s3db1 s3db2 s3db3 s3db4 s3db5 s3db6 s3db7 s3db8 s3db9 s3db10 s3db11 s3db12 s3db13 s3db14 s3db15 nbias vddd 0 flash4p

* STAGE 2 SAMPLER GATE
* An operating point cannot hold a bootstrapped gate, so the source holds stage 2's at its
* tracking level, 0.92 VDD above vcm (2.49, 2.56 and 2.64 V at ss, tt and ff in clock-bench
* transients). Its boost capacitor ties it to vcm, so it is an AC ground there too.
vgate2 xs2.gate 0 {0.9 + 0.92*vdd}

* BREAKS
* vsense carries the current from the sense node, vinj the current into the error amplifier.
vsense1 cms1 j1 0
vinj1 cmi1 j1 dc 0 ac 0
iinj1 0 j1 dc 0 ac 0
vsense2 cms2 j2 0
vinj2 cmi2 j2 dc 0 ac 0
iinj2 0 j2 dc 0 ac 0

* REFERENCE LOOP
* Two transconductors and three RC nodes, the break between ry and rx with a load on each side:
* T = gm1 gm2 Zm (Zy || Zx). Its own pole at the break (about 10 MHz) sits near a 3 MHz
* crossover, as the sense pole does in the amplifiers.
gref1 rm 0 rx 0 10u
rrefm rm 0 10meg
crefm rm 0 1p
gref2 0 ry rm 0 10u
rrefy ry 0 200k
crefy ry 0 20f
rrefx rx 0 10meg
crefx rx 0 60f
vsenseref ry jref 0
vinjref rx jref dc 0 ac 0
iinjref 0 jref dc 0 ac 0

.options klu

.control
set num_threads=1

* A2, WITH THE REFERENCE LOOP
alter vinj2 acmag=1
alter vinjref acmag=1
ac dec 40 100 1g
let tv2 = -v(cms2)/v(cmi2)
let tvref = -v(ry)/v(rx)
set voltage_plot = $curplot
alter vinj2 acmag=0
alter vinjref acmag=0
alter iinj2 acmag=1
alter iinjref acmag=1
ac dec 40 100 1g
let ti2 = i(vsense2)/i(vinj2)
let tiref = i(vsenseref)/i(vinjref)
let loop2 = ({$voltage_plot}.tv2*ti2 - 1)/({$voltage_plot}.tv2 + ti2 + 2)
let loopref = ({$voltage_plot}.tvref*tiref - 1)/({$voltage_plot}.tvref + tiref + 2)
alter iinj2 acmag=0
alter iinjref acmag=0

let mag2 = mag(loop2)
let phase2 = cph(loop2)*180/pi
let cross2 = -1
meas ac cross2 when mag2=1 fall=1
let pm2 = -999
if cross2 gt 0
  meas ac phase_at2 find phase2 at=cross2
  let pm2 = 180 + phase_at2
end

* Closed form of the reference loop
let s = j(2*pi*real(frequency))
let zm = 1/(1/10meg + s*1p)
let zyx = 1/(1/200k + 1/10meg + s*80f)
let exact = 10u*10u*zm*zyx
let magref = mag(loopref)
let phaseref = cph(loopref)*180/pi
let magexact = mag(exact)
let phaseexact = cph(exact)*180/pi
let crossref = -1
let crossexact = -1
meas ac crossref when magref=1 fall=1
meas ac crossexact when magexact=1 fall=1
let pmref = -999
let pmexact = 999
if (crossref gt 0) & (crossexact gt 0)
  meas ac phase_atref find phaseref at=crossref
  meas ac phase_atexact find phaseexact at=crossexact
  let pmref = 180 + phase_atref
  let pmexact = 180 + phase_atexact
end
let gain_error = vecmax(abs(magref/magexact - 1))
set margin2 = $&pm2
set margin_ref = $&pmref
set margin_exact = $&pmexact
set ref_gain_error = $&gain_error

* A1, STAGE 2 TRACKING
alter vinj1 acmag=1
ac dec 40 100 1g
let tv1 = -v(cms1)/v(cmi1)
set voltage_plot = $curplot
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 40 100 1g
let ti1 = i(vsense1)/i(vinj1)
let loop1 = ({$voltage_plot}.tv1*ti1 - 1)/({$voltage_plot}.tv1 + ti1 + 2)
alter iinj1 acmag=0
let mag1 = mag(loop1)
let phase1 = cph(loop1)*180/pi
let cross1 = -1
meas ac cross1 when mag1=1 fall=1
let pm1 = -999
if cross1 gt 0
  meas ac phase_at1 find phase1 at=cross1
  let pm1 = 180 + phase_at1
end
set margin1 = $&pm1

* A1, STAGE 2 AMPLIFYING
let vdd_level = @vddd[dc]
alter vtrk2 dc=0
alter vtrkb2 dc=$&vdd_level
alter vamp2 dc=$&vdd_level
alter vampb2 dc=0
alter vgate2 dc=0
alter vinj1 acmag=1
ac dec 40 100 1g
let tv1 = -v(cms1)/v(cmi1)
set voltage_plot = $curplot
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 40 100 1g
let ti1 = i(vsense1)/i(vinj1)
let loop1 = ({$voltage_plot}.tv1*ti1 - 1)/({$voltage_plot}.tv1 + ti1 + 2)
let mag1 = mag(loop1)
let phase1 = cph(loop1)*180/pi
let cross1 = -1
meas ac cross1 when mag1=1 fall=1
let pm1a = -999
if cross1 gt 0
  meas ac phase_at1 find phase1 at=cross1
  let pm1a = 180 + phase_at1
end

* FIGURES
let pm1 = $margin1
let pm2 = $margin2
let pmref = $margin_ref
let pmexact = $margin_exact
let gain_error = $ref_gain_error
if pm1 gt -999
  echo "phase_margin_a1_track_deg = $&pm1"
end
if pm1a gt -999
  echo "phase_margin_a1_amplify_deg = $&pm1a"
end
if pm2 gt -999
  echo "phase_margin_a2_deg = $&pm2"
end
if (pm1 gt -999) & (pm1a gt -999) & (pm2 gt -999)
  let worst = pm1
  if pm1a lt worst
    let worst = pm1a
  end
  if pm2 lt worst
    let worst = pm2
  end
  echo "phase_margin_deg = $&worst"
end
if (pmref gt -999) & (pmexact lt 999)
  let method_error = abs(pmref - pmexact)
  echo "reference_margin_deg = $&pmref"
  echo "reference_exact_deg = $&pmexact"
  echo "reference_gain_error = $&gain_error"
  echo "method_error_deg = $&method_error"
end
.endc
.end
