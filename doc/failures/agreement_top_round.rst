.. ===========================================================================
.. agreement_top_round.rst : agreement round of every row at the top rung
.. ===========================================================================

Agreement round of every row at the top rung
============================================

The first model_agreement trial at tt read the model's weakest rows on seven
rungs from 0.86 to 1.16 of its prediction and then every row once, just
above the top rung. Both mismatch samples gave no figure. In sample 1 the
model put rows 4 and 8 at 1.14 and 1.15 of its weakest, and both read zero
in the last round, which was their only read.

Cause. A row read for the first time at 1.16 of the prediction can fail
there exactly as the model says, and a row with no passing read leaves the
worst cell with no lower bound, because it might have failed below the
candidates' bracket.

Fix. The round of every row now comes just after the third rung, at 0.952
of the prediction, where the model has every row pass. Every row then has a
passing read and the bracket holds whichever row is worst. Its lower end is
at most 0.952 of the model, so an exact model reads about 5%. The same two
samples then gave 5.03% each.
