.. ===========================================================================
.. agreement_no_upper_bound.rst : agreement trial with no failing read
.. ===========================================================================

Agreement trial with no failing read
====================================

In the clean-clone CI run of commit c72692b, model_agreement at ss_cold
sample 1 printed no figure: its candidates, rows 11 and 15, read one on
every rung up to 37.73 s, 1.16 of the model's 32.53 s, so the trial gave
no upper bound. In the run of commit 5bd820c the same sample had failed on
the top rung and given 13.79%.

Cause. Row 15, the row read back right after its write, holds longer in
the transistor trial than the model says: its margin fell to -26 mV at
37.73 s and it still read one, against a sense threshold near -27 mV. The
nominal tables of commit 93ea453 moved the read centre of the
characterisation by 2 mV, which lowered the model's figure for the sample
from 33.96 s to 32.53 s, below the top rung's reach. The same row is the
one that moves the ss_cold tolerance record by -10.9% (design failure
note, Cold tolerance record moved by the read-back row).

Fix. A trial in which every read passed is followed by a second trial one
ladder's span higher (1.22 to 1.64 of the model), and one in which a row
never passed by a second trial one span lower, as the plan's first case
asks for a search that does not straddle the fail. The error is still
judged at the end of the combined bracket farther from the model.
