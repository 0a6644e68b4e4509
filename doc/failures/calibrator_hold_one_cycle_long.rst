.. ===========================================================================
.. calibrator_hold_one_cycle_long.rst : replica trial one cycle too long
.. ===========================================================================

Replica trial one cycle too long
================================

In logic_bench, a die warmed fourfold at tt settled on the refresh code
6,28 where the model's retention gave 6,29. The replica's retention lay two
cycles above the T_rep code 7,17, and the trial at that code failed.

Cause. The interval timer was cleared by a registered timer_clear that is
set at the edge launching the first write, so the count restarted one edge
later and every trial held the replica one cycle longer than its code. A
replica stand-in whose cells fail at exactly 2,945 cycles showed it: the
code of 2,944 cycles failed.

Fix. A clear now loads the count of one elapsed cycle, so a trial holds
every cell exactly its code, from the CLK rise that captures its write to
the one that captures its read, and a poll comes exactly every 1/32 of the
code. logic_bench now sets the replica's retention half a cycle above and
half a cycle below a code, and fails on the old timer.
