.. ===========================================================================
.. characterisation_staircase_top.rst : shorter staircase moved cold figures
.. ===========================================================================

Shorter staircase moved the cold figures
========================================

The hold transient's staircase starts at 0.75 of the supply, while the table
ends at the second level above the highest written one, so four to seven of
its top levels are never used at tt, ff_hot and ss_cold. Starting the
staircase one level above the table's top, from the written levels of the
read transient, left every figure at tt and ff_hot within 0.25% (samples 1
and 2). At ss_cold it moved the leak factor m by up to 3.0%, the table's
current by up to 1.1% and the capacitance at the table's top by 8.5%.

Cause. At ss_cold the storage current is about 2e-17 A, within a few hundred
times abstol (4e-20 A), and it is not settled by the end of a level. The
change between the last two quarters of a step (settled_change) reaches 3.2
and 6.9 in the two samples. The current of each level then follows the
solver's own time points and the levels before it, and a staircase that
starts lower gives other points. The capacitance at the table's top comes
from the first step of the shorter staircase, which follows a level held
from the supply ramp.

Fix. Taken back. The staircase starts at 0.75 of the supply again. A quiet
start of the hold transient (the prime cycle alone, then the clock stopped)
with the full staircase gave the same figures to every printed digit at
ss_cold, samples 1 and 2.
