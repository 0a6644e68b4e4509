.. ===========================================================================
.. agreement_cold_order.rst : model's weakest rows wrong at ss_cold
.. ===========================================================================

Model's weakest rows wrong at ss_cold
=====================================

The first model_agreement runs at ss_cold gave no figure. In sample 2 the
model put rows 3 and 11 weakest at 29.5 and 31.8 s, while the transistor
trial read row 3 with a margin of 0.49 V after 34.2 s and row 2, which the
model put at 39.6 s, with the smallest margin of all after 28.1 s. No
candidate failed on the rungs. In sample 1 the weakest transistor row was
one that the model put at 44.0 s.

Cause. At ss_cold a one is written at 0.73 V and fails near 0.59 V, so a
shift of 10 mV in either level moves a cell's retention by about 7%. Two
such shifts were lost. The characterisation read each cell once at levels
from 150 mV below to 150 mV above a guess of the fail from the temperature
alone, which lay 57 to 64 mV below the fail, so five rows were read where
the margin no longer moves with the level and kept the column's fail level.
The model also wrote every cell to the mean written one, while a cell whose
T1 leaks more writes higher (0.726 to 0.742 V in sample 1), which offsets
part of its leak.

Fix. The reads now run from 40 mV below to 80 mV above the fail level of
the corner's nominal table, 8 mV apart, and each cell line carries the
cell's own written one, which the model writes. The same two seeds at
ss_cold then gave 9.38% and 5.03%, the model's weakest row being the first
to fail on the rungs in both.
