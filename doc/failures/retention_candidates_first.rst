.. ===========================================================================
.. retention_candidates_first.rst : ladder candidates moved to the first slots
.. ===========================================================================

Ladder candidates moved to the first slots
==========================================

The retention search's ladders were given a write order with their
candidate rows in the first slots (alterparam row0 to row15 between
trials), so that each rung's round would span only its candidates' slots
instead of every slot up to the highest candidate row. The same order was
tried in the model_agreement trial, with the model writing the rows in the
trial's order and reading back the last one written.

Cause. A row's retention depends on its slot. The row written last is read
back in the next cycle, and the rows written early see the later writes on
WBL before their hold. At ff_hot samples 1 and 2 (extracted column) both
samples gave 567.342 us, against 566.21 and 560.66 us in the clean-clone CI
run of commit 5bd820c with rows in order: the weakest rows had left row 15's
read-back slot and its neighbours for the first ones, so the search measured
them where they hold best. The model_agreement figures at tt did not move,
because its rungs are 5% apart.

Fix. Rows keep their order in both benches. The model_agreement trial
instead writes a stimulus of its own whose rounds carry only the slots that
they read, which cut its time points by a fifth at tt with the same
figures. The retention bench keeps the shared stimulus, because its search
picks the candidates inside the ngspice run.
