.subckt ladder16 vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp vss

* Sixteen equal res_high_po segments from vrefn to vrefp; tap k sits at vrefn + k/16 of the span.
* Segments are about 100 ohm (1.6 kohm, 375 uA from the references). All 15 comparators of a
* flash kick the ladder at once and the middle taps sit farthest from the stiff ends. Doubling
* the segment almost tripled the tap-12 threshold error of flash4 at tt.
XR1 tap1 vrefn vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ kickback: 100 ohm, two thirds of it in the heads
XR2 tap2 tap1 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR3 tap3 tap2 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR4 tap4 tap3 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR5 tap5 tap4 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR6 tap6 tap5 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR7 tap7 tap6 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR8 tap8 tap7 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR9 tap9 tap8 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR10 tap10 tap9 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR11 tap11 tap10 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR12 tap12 tap11 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR13 tap13 tap12 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR14 tap14 tap13 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR15 tap15 tap14 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1
XR16 vrefp tap15 vss sky130_fd_pr__res_high_po W=5.73 L=0.5 $ same as XR1

.ends ladder16
