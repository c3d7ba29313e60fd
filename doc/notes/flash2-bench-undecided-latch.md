# Flash-2 bench: a trial on the trip point

In the clean-clone `.ci/run` of 2026-12-22, after the CM loops' input pairs changed, the flash
bench at ss, -40 C gave no figure. Comparator 9's fourth trial (A1 at 78.39 mV, between the
levels of 78.30 and 78.62 mV where the rerun below found decisions 0 and 1) left the latch still undecided when the bench read it 1.5 ns
after the strobe, and the bench stopped with "no decision of comparator 9 in cycle 7". A level
that close to the trip point is a legal trial, and any small change of A1 can bring one.

The bench now repeats such a trial once, 0.25 mV higher, without counting it in the bracket. A
second undecided trial of the same comparator, or a missing preamplifier reading, still stops the
bench with no figure. signoff sim flash at ss on 2026-12-22 repeated that trial and comparator
1's third, and gave 5.88 mV (comparator 2) against the row's 6 mV.
