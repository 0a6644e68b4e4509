.. ===========================================================================
.. retention_read_times.rst : read times rounded at long holds
.. ===========================================================================

Read times rounded at long holds
================================

At tt the search flagged the second read of a round as outside its cycle, and
at ss_cold every read was, by exactly the 185 ns between a write and its
read.

Cause. ngspice returns the time of a meas WHEN to seven digits and passes
numbers into commands with $& at six, so at a hold of 97 s a time is known to
about 10 us. The times of the PWL sources, evaluated by the parameter
expressions, keep full precision.

Fix. Every read is found by counting SAE rises (rise=N) and its level, VREF
and RBL are taken at that rise, so no time is passed into a measure. The
holds are rounded to six digits before alterparam and the search uses the
rounded values, and a read is only checked to fall within its own round.
