.subckt flash4 inp inn vrefp vrefn clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vddd vss params: win=4 lin=1

* LADDER
* Segments of 100 to 120 ohm against the comparators' kickback. Their lengths move each tap
* outward by half the pull toward mid-scale that the model's flash-1 block run measures inside
* stages 1 and 2, taken midway between the corners (doc/flash.md), so the static thresholds lead
* the pull. python3 -m bauvik.ladder computes them from that run's logs at tt, ss and ff.
xladder vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp vss ladder16
+ l1=0.63 l2=0.5 l3=0.56 l4=0.63 l5=0.715 l6=0.77 l7=0.805 l8=0.83

* COMPARATORS
X1 inp inn tap1 tap15 clk q1 qb1 vddd vss strongarm win={win} lin={lin}
X2 inp inn tap2 tap14 clk q2 qb2 vddd vss strongarm win={win} lin={lin}
X3 inp inn tap3 tap13 clk q3 qb3 vddd vss strongarm win={win} lin={lin}
X4 inp inn tap4 tap12 clk q4 qb4 vddd vss strongarm win={win} lin={lin}
X5 inp inn tap5 tap11 clk q5 qb5 vddd vss strongarm win={win} lin={lin}
X6 inp inn tap6 tap10 clk q6 qb6 vddd vss strongarm win={win} lin={lin}
X7 inp inn tap7 tap9 clk q7 qb7 vddd vss strongarm win={win} lin={lin}
X8 inp inn tap8 tap8 clk q8 qb8 vddd vss strongarm win={win} lin={lin}
X9 inp inn tap9 tap7 clk q9 qb9 vddd vss strongarm win={win} lin={lin}
X10 inp inn tap10 tap6 clk q10 qb10 vddd vss strongarm win={win} lin={lin}
X11 inp inn tap11 tap5 clk q11 qb11 vddd vss strongarm win={win} lin={lin}
X12 inp inn tap12 tap4 clk q12 qb12 vddd vss strongarm win={win} lin={lin}
X13 inp inn tap13 tap3 clk q13 qb13 vddd vss strongarm win={win} lin={lin}
X14 inp inn tap14 tap2 clk q14 qb14 vddd vss strongarm win={win} lin={lin}
X15 inp inn tap15 tap1 clk q15 qb15 vddd vss strongarm win={win} lin={lin}

* WIRING
Cclk clk vss 30f $ estimate: 200 um strobe line along the 15 comparators
Cinp inp vss 30f $ estimate: 200 um input line
Cinn inn vss 30f $ estimate: 200 um input line

.ends flash4
