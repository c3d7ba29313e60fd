.subckt cgm_bias pbias nbias vdda vss

* BETA MULTIPLIER
XM1 gate gate vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm device: first-pair L and current density
XM2_1 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K = 8 units of M1, body on source
XM2_2 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_3 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_4 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_5 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_6 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_7 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XM2_8 nbias gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K unit
XRB_1 vdda rb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 16 load units, 24k: 5.6 uA at tt
XRB_2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_13 rb12 rb13 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_14 rb13 rb14 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_15 rb14 rb15 vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XRB_16 rb15 source vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ bias unit
XM3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W 6: Vdsat 80 mV for the nbias sinks
XM4 gate nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches M3

* PBIAS
XM5 pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of M3, 5.6 uA
XM6 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ two tail units, 2.8 uA each

* START-UP
* MS3 stays weakly on once running, and MS2 then holds kick near vss. MS3 is a stack of four
* L 5 devices because a single W 0.42, L 20 pfet_01v8 falls in a bin whose Pclm is negative at
* ss, where the kit's parameter check stops.
XMS1 gate kick nbias vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1: kick well above leakage
XMS2 kick nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of M3, sinks up to 5.6 uA
XMS3A kick nbias ms3a vdda sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 20 in all: under 130 nA once running
XMS3B ms3a nbias ms3b vdda sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
XMS3C ms3b nbias ms3c vdda sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
XMS3D ms3c nbias vdda vdda sky130_fd_pr__pfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit

* WIRING
CWP pbias vss 40f $ wire estimate, pbias line to A1 and A2
CWN nbias vss 40f $ wire estimate, nbias line to A1 and A2

.ends cgm_bias
