.. ===========================================================================
.. retention_packed_rows.rst : nominal cold search with no bracket
.. ===========================================================================

Nominal cold search without a figure
====================================

Without mismatch the retention search printed no figure at ss_cold and
sf_cold in ten trials (make record-nominal_ss_cold, 2,151 CPU s, and
make record-nominal_sf_cold, 1,819 CPU s). At ss_cold every row passed at
47.23 s and a row failed at 48.18 s, a 2% bracket.

Cause. Each ladder reads only its two to four candidate rows on its seven
rungs and then all 16 rows once. Without mismatch the 16 cells fail within
about 1% of each other, so the read of all rows at the top of every ladder
caught rows that had not been on the rungs. Those rows kept their longest
pass from an earlier trial far below the fail, and the hold at which all
rows pass never came within 1% of a fail.

Fix. Once the read of all rows has caught a row outside the candidates,
every later ladder also puts on its rungs each row not yet seen to pass
within 1% below the shortest fail. Without mismatch that is every row. Both
cold corners then bracketed in four and five trials (10.088 s at sf_cold in
907 CPU s, 48.046 s at ss_cold in 1,419 CPU s, commit a21287f). Under
mismatch the rule adds only the rows that the read of all rows caught, so a
sample at ff_hot costs about what it did.
