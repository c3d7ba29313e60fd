.subckt unit_switch in bot vrefp vrefn db gtrk trkb amp ampb vddd vss params: wsn=1 wsp=0.84 wrn=2 wrp=4

* INPUT GATE
XMsn bot gtrk in vss sky130_fd_pr__nfet_01v8 L=0.15 W={wsn} nf=1 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)} $ bootstrapped, about 0.9 kOhm per um at ss, -40 C, flat over the range
XMsp bot trkb in vddd sky130_fd_pr__pfet_01v8 L=0.15 W={wsp} nf=1 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)} $ helps only near vrefp, kept small for junction load

* REFERENCE SWITCH GATES
* One switch per reference with its gate from a logic gate: a series pair gated by amp and db
* needed about 9 ns for the vrefp side at ss, -40 C, where the PMOS has only 0.2 V of overdrive.
* db changes only while amp is low, so both gates stay off through the flash decision.
XMi1 d db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d = not db
XMi2 d db vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ d = not db
XMa1 gp amp na vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(amp, d): pulls 7 fF of gate in tens of ps
XMa2 na d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand stack
XMa3 gp amp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand pull-up, only needs to beat the next track phase
XMa4 gp d vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand pull-up
XMo1 no ampb vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor(ampb, d): series pull-up drives the NMOS switch gate
XMo2 gn d no vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ nor stack
XMo3 gn ampb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down
XMo4 gn d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor pull-down

* VREFP WHEN AMP AND NOT DB
XMp bot gp vrefp vddd sky130_fd_pr__pfet_01v8 L=0.15 W={wrp} nf=1 ad={0.29*wrp} as={0.29*wrp} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)} $ VSG 1.2 V: W 4 moves a 62.5 fF plate by 0.6 V in about 3 ns at ss, -40 C

* VREFN WHEN AMP AND DB
XMn bot gn vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W={wrn} nf=1 ad={0.29*wrn} as={0.29*wrn} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)} $ VGS VDD - 0.6 V: W 2 settles a 0.3 V step within 1 ns

.ends unit_switch
