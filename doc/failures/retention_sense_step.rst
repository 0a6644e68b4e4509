.. ===========================================================================
.. retention_sense_step.rst : weak reads decided by the time step
.. ===========================================================================

Weak reads decided by the time step
===================================

At ff_hot without mismatch, the retention bench with its largest step near
0.35 ns through the reads failed rows at a 456 us hold, in a pattern that
alternated from row to row, while the same deck with a 35 ps step read every
row as one up to 496 us. A sample failed row 0 with the RBL crossing VREF
344 ps before SAE and passed row 3 with 115 ps.

Cause. The StrongARM decides a weak one from a few millivolts between RBL and
the sampled VREF, and the truncation error of a coarse step during RBL's fall
and the regeneration is of that size. The decision then follows the step, not
the cell.

Fix. The stimulus paces the step with a second sine of 0.25 ns period through
the access half of every read, about 17 ps a step, and a coarse one of 5 ns
elsewhere in the active cycles. A 0.125 ns pace gives the same pass and fail
at every hold of a 0.4% grid near the nominal fail (503 us pass, 505 us fail),
and a 0.5 ns pace already moves it by about 1%.
