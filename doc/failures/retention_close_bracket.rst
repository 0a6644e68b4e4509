.. ===========================================================================
.. retention_close_bracket.rst : bracket ends too close to be repeatable
.. ===========================================================================

Bracket ends too close to repeat
================================

At ff_hot five rows passed a hold of 646.153 us in one trial and failed at
646.678 us in the next. A full round at 646.153 us in a later trial then
failed at its third read, and the search ran out of trials with no 1%
bracket. Another trial stopped with a division by zero in the margin slope.

Cause. The trial after the pass had started 0.05% above it. So close to the
fail a read does not repeat from trial to trial, because each trial writes
the rows in another order and the sense decision depends on the history of
RBL and WBL. A row read twice at one hold gave the slope a zero step.

Fix. Every lower end of the bracket is a full round of 16 reads. Once a pass
and a fail lie within 5.1%, the next trial splits that ratio into equal parts
below 1%, so its rounds keep at least 0.5% from both ends and the trial ends
the search. Margin slopes are taken only from reads at least 0.3% apart.
