# Residue bench hung at ff, 27 C

The first `.ci/run` with the model (2026-12-20) failed because one residue run, ff_85C_1v90 at
27 C, had not finished after 30 minutes. Its log ended at "Transient op started": dynamic and
true gmin stepping and source stepping had all failed to find an operating point, and the
transient fallback that had rescued the bench at every corner before (signoff had noted it)
never finished. The change that tipped it was flash 1's new ladder lengths. A rerun by hand
reproduced the hang.

## Cause

At time zero every clock phase is low, so every sampling and reference switch is off, and the
MIM top and bottom plates and the nodes between series switches reach the rest of the circuit
only through capacitors. They have no DC path, and the operating point rests on gmin alone.

## Fix

benches/residue.sp sets `.options rshunt=1e12`, a 1 TOhm shunt from every node to ground. With
it source stepping completes and the run took 2.4 minutes at ff, 27 C (signoff sim residue
--corner ff_85C_1v90 --at temp=27, 2026-12-20): gain 6.887, settling 0.155%, CM errors 1.07
and 2.84 mV. The shunt leaks under 1 pA, which moves a 1 pF plate by less than a microvolt over
the 900 ns run.
