.. ===========================================================================
.. characterisation_edge_reads.rst : characterisation stopped on edge cases
.. ===========================================================================

Characterisation stopped on edge cases
======================================

Two characterisations under mismatch stopped before giving the model a
table. At fs_hot sample 2 a read gave zero at a margin of -37.3 mV, 0.2 mV
above a read that gave one. In the CI run of commit 4998b96, at ss_cold
sample 3, a cell drew 2e-17 A into its node at 1.20 V, the top of the
staircase.

Cause. The reads now sit 8 mV apart close to the fail level, so two of them
can fall within the sense amplifier's own spread of decision, which does not
follow the margin at the SAE rise alone. The check on the direction of the
storage current looked at every level of the staircase, although the table
uses only those up to one level above the highest written one.

Fix. Reads deciding against their order within 2 mV of the threshold are
accepted, the threshold taken in the middle of their overlap, and a larger
overlap still stops the run. The current's direction is judged only on the
table's own levels. The same two samples then gave 0.645 (calibration) and
9.38% (model_agreement) in the CI run of commit 5bd820c.
