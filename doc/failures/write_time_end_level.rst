.. ===========================================================================
.. write_time_end_level.rst : write time measured through the WWL fall
.. ===========================================================================

Write time read through the wordline's fall
===========================================

The first column_access run at tt (schematic, nominal and eight mismatch
samples) gave a write time of 4.3 ns for a zero against a 3 ns limit, with the
storage node's end level at -0.30 V.

Cause. The end level was taken where WWL fell through half supply. By then
T1's large gate had already pushed the storage node down, so the 90% target
lay below any level reached during the pulse, and the target was met only on
the WWL fall.

Fix. The end of the write pulse is taken where WWL has fallen to 95% of the
supply, before T1's gate coupling acts, and the start level where WWL leaves
5% on its rise. The kick itself is a separate failure, described in the note
Stored zero pushed below ground.
