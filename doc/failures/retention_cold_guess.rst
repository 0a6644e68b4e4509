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

Fix. The first trial also probes. It reads one row after 0.02, 0.1 and 0.5
of the guess and all rows at the guess, and records every storage node. The
swing on RBL around the first fail gives the fail level of the storage node,
and each row's recorded decay gives its own fail hold. The next trial then
started within 1% of the answer at ss_cold and 14% short of it at sf_cold,
and both corners bracketed in three and four trials. A first trial whose
first read fails repeats 50 times lower, and a trial without any pass steps
down by a decade.
