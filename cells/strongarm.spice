.subckt strongarm inp inn refp refn clk q qb vddd vss params: win=4 lin=1

* TAIL
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so the tail settles well inside the release delay

* INPUT AND REFERENCE PAIRS
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ offset: 4 um2 (1.8 mV sigma each), the outer taps lose the low pair
XM2 dp refn tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1
XM3 dn inn tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1
XM4 dn refp tail vss sky130_fd_pr__nfet_01v8 L={lin} W={win} nf=1 ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} $ same as XM1

* LATCH
XM5 xp xn dp vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset: 4.5 mV sigma, about 0.5 of it reaches the input at the outer taps
XM6 xn xp dn vss sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM5
XM7 xp xn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ speed: regeneration at ss, -40 C, 1.7 V
XM8 xn xp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XM7

* RELEASE DELAY
* The precharge devices let go about 0.4 ns after the tail turns on (0.5 ns at ss). The
* pairs draw their channel charge from the inputs and the ladder taps while the latch is
* still held, and those nodes recover before integration starts. Without the delay the
* flash thresholds moved by tens of mV.
XMD1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay: half length keeps the clk load small
XMD2 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay: same as XMD1
XMD3 clkc clkb vddd vddd sky130_fd_pr__pfet_01v8 L=0.7 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay: long channel sets most of the 0.4 ns
XMD4 clkc clkb vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay: same as XMD3
XMD5 clke clkc vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the slow edge
XMD6 clke clkc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMD5
XMD7 clkd clke vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast release edge, so the mismatch of XM11 and XM12 costs little skew
XMD8 clkd clke vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMD7

* PRECHARGE
XM9 xp clkd vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 48 ns to precharge
XM10 xn clkd vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM11 dp clkd vddd vddd sky130_fd_pr__pfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ offset: carries the pair current at release, 8 mV sigma times 0.3
XM12 dn clkd vddd vddd sky130_fd_pr__pfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XM11

* OUTPUT BUFFERS
* The SR latch is driven through inverters so that xp and xn see the same load whatever
* state the latch holds.
XM13 sp xp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ speed: high threshold catches xp early
XM14 sp xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 sn xn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XM13
XM16 sn xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SR LATCH
XM17 mq sn vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ speed: series pull-up drives 5 fF and the wire
XM18 q qb mq vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM17
XM19 q sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ speed: pull-down of the same load
XM20 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM19
XM21 mqb sp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM17
XM22 qb q mqb vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XM17
XM23 qb sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM19
XM24 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as XM19

.ends strongarm
