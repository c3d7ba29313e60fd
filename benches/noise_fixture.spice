* SUPPLIES AND REFERENCES
* The P-side and N-side reference pairs carry opposite halves of a 1 V AC step, so every bottom
* plate moves as a differential input would.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.9
vcmt vcmt 0 0.2
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6
vrefp_p refp_p 0 dc 1.2 ac 0.5
vrefn_p refn_p 0 dc 0.6 ac 0.5
vrefp_n refp_n 0 dc 1.2 ac 0.5 180
vrefn_n refn_n 0 dc 0.6 ac 0.5 180
vin vin 0 0.9

* STAGE 1 IN THE AMPLIFY PHASE, CODE 8
xup1 vin bp1 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup2 vin bp2 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup3 vin bp3 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup4 vin bp4 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup5 vin bp5 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup6 vin bp6 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup7 vin bp7 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup8 vin bp8 refp_p refn_p 0 0 vddd vddd 0 vddd 0 unit_switch
xup9 vin bp9 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup10 vin bp10 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup11 vin bp11 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup12 vin bp12 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup13 vin bp13 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup14 vin bp14 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup15 vin bp15 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xup16 vin bp16 refp_p refn_p vddd 0 vddd vddd 0 vddd 0 unit_switch
xun1 vin bn1 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun2 vin bn2 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun3 vin bn3 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun4 vin bn4 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun5 vin bn5 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun6 vin bn6 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun7 vin bn7 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun8 vin bn8 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xun9 vin bn9 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun10 vin bn10 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun11 vin bn11 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun12 vin bn12 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun13 vin bn13 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun14 vin bn14 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun15 vin bn15 refp_n refn_n 0 0 vddd vddd 0 vddd 0 unit_switch
xun16 vin bn16 refp_n refn_n vddd 0 vddd vddd 0 vddd 0 unit_switch
xcore bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 0 a1p a1n cm cm vcmt vcm pbias nbias vdda 0 s1_core
xbias pbias nbias vdda 0 cgm_bias

* STAGE 2 TRACKING, AS A1'S LOAD
xs2 a1p a1n a2p a2n d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vrefp vrefn vcm vcmt vddd 0 0 vddd vddd 0 pbias nbias cm2 cm2 vdda vddd 0 stage2

* ONE UNIT OF EACH ARRAY
vunit1 unit1 0 dc 0 ac 1
xunit1 unit1 0 sky130_fd_pr__cap_mim_m3_1 w={unitw1} l={unitl1}
vunit2 unit2 0 dc 0 ac 1
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w={unitw2} l={unitl2}

.control
ac lin 1 100k 100k
let gain = mag(v(a1p) - v(a1n))
let alpha = mag(v(xcore.tp) - v(xcore.tn))
let cunit1 = mag(i(vunit1))/(2*pi*100e3)
let cunit2 = mag(i(vunit2))/(2*pi*100e3)
echo "gain = $&gain"
echo "alpha = $&alpha"
echo "cunit1 = $&cunit1"
echo "cunit2 = $&cunit2"
noise v(a1p,a1n) vrefp_p dec 20 1k 10g
setplot noise1
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum
.endc
