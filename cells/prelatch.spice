.subckt prelatch inp inn refp refn clk q qb nbias vddd vss params: win=3 lin=1

* PREAMPLIFIER
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA at tt: the bias diode at its L, widened from 2.14 because the narrower device carries 14% less current per um
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ offset: 3 um2, 2.1 mV sigma each, near weak inversion for gm/I
XM2 outn refn tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1
XM3 outp inn tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1
XM4 outp refp tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1
XRP vddd outp vss sky130_fd_pr__res_high_po W=0.35 L=400 $ gain: 400 kohm drops 0.39 V at 1 uA, gain 4.1 at tt (3.5 to 4.6 over corners)
XRN vddd outn vss sky130_fd_pr__res_high_po W=0.35 L=400 $ same as XRP

* LATCH
XMC latch_tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, as in the StrongARM
XM5 dp outp latch_tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset against kickback: 0.6 um2 takes little channel charge from the 400 kohm nodes
XM6 dn outn latch_tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM5
XM7 xp xn dp vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ StrongARM latch size, divided by the preamplifier gain
XM8 xn xp dn vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM7
XM9 xp xn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ speed: regeneration at ss, -40 C, 1.7 V
XM10 xn xp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XM9

* PRECHARGE
XM11 xp clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 48 ns to precharge
XM12 xn clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM13 dp clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM14 dn clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* OUTPUT BUFFERS
XM15 sp xp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ speed: high threshold catches xp early
XM16 sp xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM17 sn xn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM15
XM18 sn xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SR LATCH
XM19 mq sn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ speed: series pull-up drives 5 fF and the wire
XM20 q qb mq vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM19
XM21 q sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ speed: pull-down of the same load
XM22 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM21
XM23 mqb sp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM19
XM24 qb q mqb vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM19
XM25 qb sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM21
XM26 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM21

.ends prelatch
