.. ===========================================================================
.. retention_close_bracket.rst : bracket ends too close to be repeatable
.. ===========================================================================

Bracket ends too close to repeat
================================

At ff_hot five rows passed a hold of 646.153 us in one trial, and the full
round that confirmed that hold in a later trial failed at its third read.
Two trials later the search ran out with no 1% bracket.

Cause. The next trial had started 0.05% above the longest pass, and its fail
there was taken as the upper end. So close to the fail a read does not repeat
from trial to trial, because each trial writes the rows in another order and
the sense decision depends on the history of RBL and WBL.

Fix. A trial that follows a pass starts at least 0.5% above it, and a full
round that confirms a pass is held 0.95% below the fail whenever the pass lies
within 0.3% of it. Slopes of the margin are taken only from reads at least
0.3% apart, which also removes a division by zero when a row was read twice
at one hold.
