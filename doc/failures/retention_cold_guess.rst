.. ===========================================================================
.. retention_cold_guess.rst : cold-corner search that never bracketed
.. ===========================================================================

Retention search lost at the cold corners
=========================================

At sf_cold the first read failed at every hold from 92.6 s down to 8.47 s, so
six trials gave no passing hold and the bench printed no figure. At ss_cold
the first two trials failed at their first read in the same way.

Cause. The first guess followed temperature alone, scaled from the leakage of
the least leaky process, so at -40 C it was 110 s where sf keeps a one for
about 8 s. The fail level of the storage node also rises at -40 C, which a
leakage scale cannot see. A trial that failed at its first read then tried only
0.55 of that hold, so six trials covered less than a factor of 20.

Fix. The search starts with a probe that reads one row after holds a factor
of 5 apart and records every storage node. The swing on RBL around the first
fail gives the fail level of the storage node, and each row's recorded decay
gives its own fail hold, so the next trial starts within 10% of the answer at
every corner. A probe whose first read fails repeats two decades lower, and
a trial without any pass steps down by a decade.
