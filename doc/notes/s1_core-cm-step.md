# A1 output common mode at stage 2's sampling instant

The project row residue_cm_error (A1 output CM against vcm at stage 2's sampling instant, at most
10 mV) failed in the signoff run of the first committed state: 10.56 mV at ff_85C_1v90, -40 C, and
10.23 mV at tt_27C_1v80, -40 C, with flash4p on A1 (schematic). The CM sat 8 to 11 mV high late
in every amplify phase, after a dip of about 100 mV at its start, because the loop's integrator
drives the mean CM error over the cycle to zero and cannot follow a disturbance that repeats
every 100 ns.

## Cause

We reran the residue deck of signoff sim residue at ss_n40C_1v70, -40 C (schematic, 2026-12-20)
by hand, writing the top and bottom plates, A1's outputs, the sense node, the loop's control node
and stage 2's gate drive.

- Between the input gates opening (148.6 ns) and the DAC step (150.6 ns) the floating bottom
  plates take the input switches' charge, and both top plates fall from 0.20 V to 0.024 V. A1's
  output CM moves by less than 10 mV in that gap.
- The dip comes 0.4 to 0.7 ns after p2 rises: -96 mV at 151.0 ns and -154 mV at 151.2 ns. It
  coincides with stage 2 starting to track. Stage 2's two bootstraps lift their capacitors'
  bottom plates from vss to A1's outputs and charge the gate line, which takes about 90 fC a side
  from A1's 9 kOhm outputs. A1's output CM then recovers with its own 5 to 6 ns time constant.
- A copy of the deck whose stage-2 bootstraps charge from vcm instead gave -1.5 mV at 197.5 ns
  instead of +9.6 mV, and the dip was gone.

The top-plate dip in the gap is real but small in its effect on A1's output. The kick of stage 2's
sampler on A1's high-impedance outputs is what the loop averaged.

## Fix

Stage 2's input gates are now driven by one bootstrap whose capacitor charges from vcm, not from
A1's outputs (assembly stage2). Stage 2 samples A1 after it has settled, so its gates need not
follow the input. With the gate at vcm plus about 0.88 VDD, the switches keep 1.2 V of VGS or more
over A1's +-0.3 V swing a side. s1_core, A1's loop and the cmloop bench are unchanged (phase
margin 71.8 deg for A1 at ss, as before).

We weighed a track-and-hold between cms and cmi, closed while stage 1 tracks. The switch would
sit at 0.9 V, where a transmission gate at ss, -40 C has hundreds of kOhm per um, so it would need
a bootstrapped gate. Its charge would land on the error amplifier's gate alone (about 100 fF), a
few mV a cycle, and an AC operating point cannot hold a bootstrapped gate, so the cmloop bench
could not measure the sampled loop. Removing the kick at its source needed none of this.

## Results

| Run (2026-12-20) | Netlist | A1 CM error, worst of 3 temperatures |
|---|---|---|
| signoff sim residue, previous bench, ss / tt / ff, stage-2 drive changed only | schematic | 2.50 / 2.64 / 2.21 mV |
| signoff sim residue, end-code bench, ss / tt / ff, all fixes | extracted stage-1 core | 2.91 / 1.93 / 2.63 mV |

The worst figure is now read at the end codes. There A1's output CM moves by up to -5 mV while
the output swings to +-0.59 V (ss, 85 C, waveform of the end-code bench, schematic), and the loop
takes it out over about 100 ns. That shift is inside s1_core and was left alone. A2's figure is in
the note on A2's common mode and the bias lines.
