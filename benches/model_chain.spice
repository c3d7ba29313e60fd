* MODEL BLOCK RUN: THE WHOLE CHAIN AT SET INPUT LEVELS
* Included by python3 -m bauvik.model after the corner's header, the cells and the input
* sources, which follow the level plan of bauvik/model.py, and the .tran card.

.include supplies.spice
.include clocks.spice
.include converter.spice

* UNIT CAPACITANCE
* One MIM unit of each array on a 1 V/ns ramp gives the corner's unit capacitance for kT/C.
vunit1 unit1_src 0 pwl(0 0 1n 0 2n 1 3n 1)
xunit1 unit1_src 0 sky130_fd_pr__cap_mim_m3_1 w={unitw1} l={unitl1}
vunit2 unit2_src 0 pwl(0 0 1n 0 2n 1 3n 1)
xunit2 unit2_src 0 sky130_fd_pr__cap_mim_m3_1 w={unitw2} l={unitl2}

.options klu

.control
set num_threads=1
save v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d1_8) v(d1_9) v(d1_10) v(d1_11) v(d1_12) v(d1_13) v(d1_14)
save v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14)
save v(d3_0) v(d3_1) v(d3_2) v(d3_3) v(d3_4) v(d3_5) v(d3_6) v(d3_7) v(d3_8) v(d3_9) v(d3_10) v(d3_11) v(d3_12) v(d3_13) v(d3_14)
save v(xadc.a1p) v(xadc.a1n) v(xadc.a2p) v(xadc.a2n) v(vcm) v(vrefp) v(vrefn) v(xadc.xs1.xcore.tp) v(xadc.xs1.xcore.tn) i(vunit1) i(vunit2)
run

* UNIT CAPACITANCE ON THE RAMP
meas tran iunit1 avg i(vunit1) from=1.4n to=1.6n
meas tran iunit2 avg i(vunit2) from=1.4n to=1.6n
let cunit1_ff = abs(iunit1)*1e-9*1e15
let cunit2_ff = abs(iunit2)*1e-9*1e15
echo "cunit1_ff = $&cunit1_ff"
echo "cunit2_ff = $&cunit2_ff"

* TABLE ON THE TRANSIENT'S 2 NS GRID
let a1d = v(xadc.a1p) - v(xadc.a1n)
let a1c = (v(xadc.a1p) + v(xadc.a1n))/2 - v(vcm)
let a2d = v(xadc.a2p) - v(xadc.a2n)
let a2c = (v(xadc.a2p) + v(xadc.a2n))/2 - v(vcm)
let topd = v(xadc.xs1.xcore.tp) - v(xadc.xs1.xcore.tn)
let span = v(vrefp) - v(vrefn)
linearize v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d1_8) v(d1_9) v(d1_10) v(d1_11) v(d1_12) v(d1_13) v(d1_14) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d3_0) v(d3_1) v(d3_2) v(d3_3) v(d3_4) v(d3_5) v(d3_6) v(d3_7) v(d3_8) v(d3_9) v(d3_10) v(d3_11) v(d3_12) v(d3_13) v(d3_14) a1d a1c a2d a2c topd span
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d1_7) v(d1_8) v(d1_9) v(d1_10) v(d1_11) v(d1_12) v(d1_13) v(d1_14) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d2_7) v(d2_8) v(d2_9) v(d2_10) v(d2_11) v(d2_12) v(d2_13) v(d2_14) v(d3_0) v(d3_1) v(d3_2) v(d3_3) v(d3_4) v(d3_5) v(d3_6) v(d3_7) v(d3_8) v(d3_9) v(d3_10) v(d3_11) v(d3_12) v(d3_13) v(d3_14) a1d a1c a2d a2c topd span
.endc

.end
