.. ===========================================================================
.. retention_pace_tail.rst : step held at 40 ps after the last round
.. ===========================================================================

Step held at 40 ps after the last round
=======================================

The nominal record at sf_cold finished its probe and then ran out of
signoff's 60 minutes in its second trial (3,441 CPU s in all). That trial
alone, run from the record's deck without the search (holds 7.94417 s to
9.26819 s, 16 rows a round, largest step 5 ms), read all four rounds and then
kept taking steps near 40 ps after the last read (15,742 steps in the first
0.67 us). The transient ends 1e-5 of the last hold after that round, 92.7 us
here, so some two million steps were left. The storage node, RBL, VREF and
DOUT were all still.

Cause. ngspice's pwl() function in a B source extends its last segment past
its last point instead of holding the last value. Each pace gate ended on its
falling edge, so after the last round the gate kept falling at 1 per ns (the
coarse pace) or 1 per 0.2 ns (the fine pace), and the sine that it scales
grew without bound. The truncation error on the pace capacitors then held the
step near a sixth of the fine sine's period until the end. Earlier rounds are
followed by the next round's points and are not affected. The search of that
revision stopped a trial at its first failing read, so only a trial whose
last round passed at a long hold paid for it, because the tail scales with
the hold: 6 ns after a 640 us hold at ff_hot, 93 us after 9.3 s at sf_cold.

Fix. The stimulus closes both gates with one more point 1 ns after their
last, at the same level, so the last segment is flat and the gate stays at
zero. The same trial then ran to its end in 193 CPU s, with 18 steps after
the last round, and read all 64 rows as ones. A one-trial copy at ss_cold
(holds 46.7 s to 48.14 s, rows in order, mismatch off) gave the same result
and the same RBL margin to 0.1 mV on every row with the old and the new
gates, the old one stopped 10 ns after the last round.

Note that a trial which ngspice pauses and resumes can step over reads. A
copy that paused every 0.25 s of simulated time stepped over every read of
its second round, while the same deck without pauses read all 16. The
search runs every trial to its end without a pause.
