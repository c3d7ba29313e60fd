.subckt unit_switch in bot vrefp vrefn db gtrk trkb amp ampb vddd vss params: wsn=1 wsp=0.84 wrn=1 wrp=2

* INPUT GATE
XMsn bot gtrk in vss sky130_fd_pr__nfet_01v8 L=0.15 W={wsn} nf=1 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)} $ bootstrapped, about 0.9 kOhm per um at ss, -40 C, flat over the range
XMsp bot trkb in vddd sky130_fd_pr__pfet_01v8 L=0.15 W={wsp} nf=1 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)} $ helps only near vrefp, kept small for junction load

* VREFP WHEN AMP AND NOT DB
XMp1 bot ampb pmid vddd sky130_fd_pr__pfet_01v8 L=0.15 W={wrp} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)} $ series pair at VSG = 1.2 V, DAC step within 1 ns
XMp2 pmid db vrefp vddd sky130_fd_pr__pfet_01v8 L=0.15 W={wrp} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)} $ gated by the latch, changes only while amp is low

* VREFN WHEN AMP AND DB
XMn1 bot amp nmid vss sky130_fd_pr__nfet_01v8 L=0.15 W={wrn} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)} $ series pair at VGS = VDD - 0.6 V
XMn2 nmid db vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W={wrn} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)} $ gated by the latch, changes only while amp is low

.ends unit_switch
