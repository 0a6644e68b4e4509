.. ===========================================================================
.. retention_step.rst : hold search stepping over the strobes
.. ===========================================================================

Retention reads stepped over after a long hold
==============================================

A retention trial at ff_hot with a 1 ms hold reported all 16 reads failed, and
the SAE rise and the RBL crossing were found at the same instant, on a 10 ns
grid.

Cause. The largest time step was set to the hold divided by 200, so after a
long hold it was several microseconds. Between two input edges the strobe
chains of the timing block were stepped over, and the reads did not happen.

Fix. The stimulus adds sources that touch nothing else and keep the step
short wherever the column works, and let it grow only in the hold. These were
first breakpoints every 0.5 ns and are now sines on capacitors, a coarse one
through the active cycles and a fine one through each read (Weak reads decided
by the time step).
