.. ===========================================================================
.. retention_coarse_scout.rst : scout margins taken on the coarse step
.. ===========================================================================

Scout margins taken on the coarse step
======================================

The scout's 19 reads at ff_hot were run without the fine step through the
sense window (fine1 to fine4 at 0), to cut the cost of a scout trial. On
mismatch sample 1 that trial took 7,767 time points against 9,563 with the
fine step, about 95 fewer a read.

Cause. The margins VREF - RBL at SAE came out 15 to 63 mV
higher than with the fine step, and not by one offset: rows 1 and 15, the
two weakest, moved by 63 and 44 mV. With about 1.8 V per unit of ln(hold),
that is about 1% to 3.5% on each row's predicted fail, more than the 0.99%
between the ladder's rounds.

Fix. Every read keeps the fine step. The scout trial was made cheaper instead
by leaving out the early reads of row 0 at 27 C and above.
