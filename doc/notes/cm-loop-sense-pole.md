# CM loops: the error amplifier's gate pole on the sense node

The output CM loops of A1 and A2 had less phase margin than cm_loop_stability asks at ss, -40 C,
1.7 V, and the cmloop bench did not show it.

## Cause

The error amplifier's input pair was W 3 um, L 6 um, chosen long for a low gm. Its gate on cmi
presents about 63 fF, and in the circuit that capacitance hangs on cms, which the sense strings
drive from half their resistance: 212 kOhm in A2 (two 424 kOhm strings) and 106 kOhm in A1. That is
a pole near 12 MHz in A2 and near 24 MHz in A1, inside loops that cross at 2 to 3.3 MHz at ss.

The bench broke the loop with an ideal voltage source from cms to cmi and took T = -v(cms)/v(cmi).
The source drove the gates itself, so their capacitance never loaded cms and the pole dropped out of
the measured loop. It reported 66.3 deg at ss for A2 where the loop had about 54.

## Bench

benches/cmloop.sp now takes the loop gain by double injection (Middlebrook): a voltage run and a
current run at the same break, combined as T = (Tv Ti - 1)/(Tv + Ti + 2), which keeps both sides
loaded. A1 is measured with stage 2 tracking (its sampler gate held at 0.92 VDD above vcm) and with
stage 2 amplifying. A reference loop of two transconductors with RC loads on both sides of its
break runs in the same deck. Its measured margin equals the closed form to within the printed
digits (73.867 deg; project row cm_loop_method_error, at most 0.1 deg), while the voltage run alone
would see its break-side pole at 40 MHz instead of 10 MHz.

On the old circuit the new bench gave, by signoff sim on 2026-12-22 with the extracted stage-1
core (A1 with stage 2 tracking / A1 with stage 2 amplifying / A2):

| Corner | A1, tracking | A1, amplifying | A2 |
|---|---|---|---|
| tt_27C_1v80 | 69.9 deg | 72.2 deg | 62.6 deg |
| ss_n40C_1v70 | 59.9 deg | 63.5 deg | 53.6 deg |
| ff_85C_1v90 | 83.1 deg | 83.8 deg | 79.3 deg |

At the cold crossed corners A2 had 50.5 to 53.7 deg and A1 59.4 to 62.3 deg (sf, fs, ff at 1.9 V,
ss with low passives, signoff sim of sweeps/crossed.toml the same day).

## Fix

The pole is set by R x C at cms, so we looked at both. These are development runs of the bench's
deck at ss, -40 C, 1.7 V with the devices changed in the netlist that signoff sim wrote (the old
extraction with the pair's size edited), and CM offsets from a 30-sample operating-point deck at tt:

| Change | A1, tracking | A2 | A1 / A2 CM offset sigma |
|---|---|---|---|
| none | 59.9 deg | 53.6 deg | 1.81 / 1.88 mV |
| input pairs W 2, L 4 | 67.0 deg | 62.4 deg | 2.34 / 2.46 mV |
| input pairs W 1.5, L 3 | 70.0 deg | 66.1 deg | 2.99 / 3.17 mV |
| input pairs W 1, L 2 | 72.4 deg | 69.6 deg | 4.54 / 4.89 mV |
| sense strings halved | 65.4 deg | 61.9 deg | |

Halving the sense strings doubles their load on R_L2 and costs 4% of A1's gain and 7% of A2's,
and A2's loads cannot grow to win it back, since at ff, 85 C its CM injectors carry only 1.6 uA a
side (operating point of a development deck, 2026-12-22), and 8% more load would need a negative one. Keeping W/L at 0.5 keeps gm, so the crossover stays where it was and only the
gate pole moves. The cost is the CM offset: A1's moves flash 2's outer thresholds by twice its size,
A2's only flash 3's, where the step is 75 mV. So A1 takes W 2, L 4 (8 um2, the mirror's area) and
A2 W 1.5, L 3.

The layout script draws A1's pair from ERROR_IN. The smaller pair moved ME2's control drain under
the mirror's gate column, a met1 short between mirror and control (LVS and DRC failed). The mirror
row is now placed with its control strip over ME2's, and the vdda rail above it reaches the
tap-ring column that carries vdda down. DRC, LVS, extraction and the core bench then passed
(signoff run signoff/s1_core.toml, 2026-12-22).

## Result

signoff sim cmloop on 2026-12-22, extracted stage-1 core:

| Corner | A1, tracking | A1, amplifying | A2 |
|---|---|---|---|
| tt_27C_1v80 | 74.8 deg | 77.1 deg | 72.3 deg |
| ss_n40C_1v70 | 67.2 deg | 70.9 deg | 66.1 deg |
| ff_85C_1v90 | 84.8 deg | 85.5 deg | 83.3 deg |

make crossed-cmloop gave at least 64.2 deg (A2, ff, -40 C, 1.9 V) at every crossed corner.
The 30-sample CM offset deck on the drawn core gives 1.93 mV sigma for A1 and 3.23 mV for A2
(1.84 and 1.91 mV before, the same deck through signoff sim).

We looked at the Bode plots of both loops at ss (the bench's deck rerun by hand with the loop
vectors written). The voltage run alone now reads 3.3 deg (A1) and 2.5 deg (A2) more phase at
crossover than the double injection, against about 12 deg in A2 before. A 10 mV step on vcm (the same deck as a transient, with vcm's
100 nF filter capacitor removed so that the step is sharp) overshoots A1's output CM by 8.1% and
A2's by 15.3% on the old circuit, and by 1.7% and 2.3% now. The residue bench at ss (signoff sim,
2026-12-22) gave residue gain 7.44 to 7.70, settling 0.41% and CM errors of 3.23 mV (A1) and
2.58 mV (A2).

## A1 offset after the redraw

The first clean-clone `.ci/run` after the change (2026-12-22) missed the a1_offset row at ff,
85 C: mean 0.10 mV and sigma 3.48 mV over 30 samples, 10.55 mV at 3 sigma against 10.5, where the
run before had -8.85 to 8.61 mV. The offset bench's 30 runs at ff were then repeated by hand from
that run's decks with the s1_core netlist swapped. With the previous layout's extracted netlist
they give -8.85 to 8.61 mV again, with the previous input pairs and with the present ones, to
within 3 uV a sample. With the present netlist and the previous input pairs they give 10.55 mV
again. The CM loop's input pairs therefore do not move A1's offset. The redrawn layout comes out
of extraction with its devices in another order, each device takes another mismatch draw, and the
30-sample figure moved by the spread of a 30-sample sigma (about 13%). A1's offset sits that close
to its row, and the row stays on the pending list with this figure.

## Flash-2 thresholds

The flash bench at ss, -40 C gives 5.88 mV (comparator 2) for flash2_threshold_error, against
6 mV. Its deck rerun by hand with the previous s1_core netlist and the previous A2 input pair gives
5.40 mV, the figure of the run before. With the present pairs every threshold but comparator 8's
lies 0.1 to 0.9 mV further out, more than the 0.25 mV that a threshold's bracket allows, and A1's
output CM averaged over the trials is -6.14 mV against -5.96 mV. How the smaller pairs move the
thresholds was not run down. The row holds, and doc/redundancy.md takes the new figure.
