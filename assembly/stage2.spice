.subckt stage2 inp inn outp outn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vrefp vrefn vcm vcmt trk trkb amp ampb top stb pbias nbias cms cmi vdda vddd vss

* INPUT GATE DRIVE
* The boost capacitor charges from vcm, not from A1's outputs, so starting to track takes no
* common-mode charge from A1. A1 is settled when stage 2 samples, so the gate need not follow
* the input.
xboot vcm gate trk trkb vddd vss bootstrap

* FLASH
xflash inp inn vrefp vrefn stb d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 nbias vddd vss flash4p

* P SIDE UNITS: unit k to vrefp when comparator k fired
xup1 inp bp1 vrefp vrefn db1 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup2 inp bp2 vrefp vrefn db2 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup3 inp bp3 vrefp vrefn db3 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup4 inp bp4 vrefp vrefn db4 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup5 inp bp5 vrefp vrefn db5 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup6 inp bp6 vrefp vrefn db6 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup7 inp bp7 vrefp vrefn db7 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup8 inp bp8 vrefp vrefn db8 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup9 inp bp9 vrefp vrefn db9 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup10 inp bp10 vrefp vrefn db10 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup11 inp bp11 vrefp vrefn db11 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup12 inp bp12 vrefp vrefn db12 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup13 inp bp13 vrefp vrefn db13 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup14 inp bp14 vrefp vrefn db14 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup15 inp bp15 vrefp vrefn db15 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xup16 inp bp16 vrefp vrefn vddd gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1

* N SIDE UNITS: the opposite reference, unit 16 to vrefn on both sides
xun1 inn bn1 vrefp vrefn d1 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun2 inn bn2 vrefp vrefn d2 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun3 inn bn3 vrefp vrefn d3 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun4 inn bn4 vrefp vrefn d4 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun5 inn bn5 vrefp vrefn d5 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun6 inn bn6 vrefp vrefn d6 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun7 inn bn7 vrefp vrefn d7 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun8 inn bn8 vrefp vrefn d8 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun9 inn bn9 vrefp vrefn d9 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun10 inn bn10 vrefp vrefn d10 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun11 inn bn11 vrefp vrefn d11 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun12 inn bn12 vrefp vrefn d12 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun13 inn bn13 vrefp vrefn d13 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun14 inn bn14 vrefp vrefn d14 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun15 inn bn15 vrefp vrefn d15 gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1
xun16 inn bn16 vrefp vrefn vddd gate trkb amp ampb vddd vss unit_switch wsn=0.42 wsp=0.42 wrn=0.5 wrp=1

* ARRAY AND A2
xarray bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 top tp tn vcmt vss s2_array
xamp tp tn outp outn cms cmi vcm pbias nbias vdda vss res_amp2

.ends stage2
