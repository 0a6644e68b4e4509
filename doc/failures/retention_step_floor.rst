.. ===========================================================================
.. retention_step_floor.rst : transient aborted after a hold of seconds
.. ===========================================================================

Transient aborted after a hold of seconds
=========================================

The nominal records at ss_cold and sf_cold each printed a bracketed figure,
but signoff voided both runs on an ngspice error in their last round: Timestep
too small at 47.3 s (and 9.2 s), timestep 6.25e-14 s, trouble with node
vsrc_din0#branch. The deck had resumed the transient and finished its reads.

Cause. The largest step was the hold over 200, capped at 50 ms. ngspice
takes 1e-11 of the largest step as its smallest one and merges input edges
closer than 5e-5 of it (2.5 us), so the edges of a round arrived in one cut
from a step of milliseconds, and the step needed there fell below 5e-13 s.

Fix. The largest step is capped at 5 ms, which puts the smallest step at
5e-14 s, and a source that changes nothing sets breakpoints at 1e-1 to 1e-6
of the hold before each round, so the step comes down in decades. The
ss_cold record then ran without an error and bracketed in three trials.
