.. ===========================================================================
.. characterisation_short_clamp.rst : earlier reads moved a cell's fail level
.. ===========================================================================

Earlier reads moved a cell's fail level
=======================================

The read transient of the characterisation waits 200 ns after the write
phase before its round of reads, with the storage clamps closed from 265 ns
to 345 ns, and its largest step is 1 ns, so the wait costs about 290 time
points. With a 100 ns wait and the clamps closed from 190 ns to 245 ns, the
fail level of cell 1 at tt sample 1 moved by 2.4 mV and that of cell 0 by
0.7 mV, while every other cell moved by 0.2 mV or less.

Cause. The storage levels before each read were the same to 0.1 mV, but the
margins of rows 0 and 1, the first two reads, moved by 3.0 mV and 1.9 mV.
That is the size of the truncation error that decides a weak read (Weak
reads decided by the time step), so the first reads most likely follow the
time steps that lead up to the round. Rows 0 and 1 are read at the lowest
levels, where the margin hardly follows the level, so a small shift of
margin is a large shift of fail level.

Fix. Taken back. The read transient waits 200 ns again, with the clamps
closed from 265 ns to 345 ns.
