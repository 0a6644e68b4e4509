.. ===========================================================================
.. stored_zero_undershoot.rst : storage node driven below VSS by T1
.. ===========================================================================

Stored zero pushed below ground
===============================

The first column_access run at tt (schematic) printed peak_device_v = 2.15 V
against the 1.98 V limit. The largest voltages were across T3 (RBL at 1.80 V,
node X at -0.35 V), across T1 (WBL at 1.83 V, the storage node at -0.32 V) and
across D1 (RWL at 1.83 V, the storage node at -0.26 V).

Cause. When WWL falls after a zero is written, the inversion charge of T1's
1 um by 1 um channel and its gate overlap split between WBL and the storage
node. A storage node at 0 V has little capacitance, because T2 is off and D1
is depleted, so it is pushed to -0.3 to -0.5 V. Node X, which floats between
T2 and T3, follows through T2's gate to drain overlap. A transient of one cell at tt,
with WBL held at 0 V, gave a minimum storage node of -0.50 V with a 0.15 ns
WWL fall, -0.30 V with 1 ns and -0.23 V with 3 ns.

Fix so far. The WWL pull-down of the row driver was cut from 20 um to 2 um so
that the channel charge drains to WBL on a slower fall, which brought the
column's peak at tt from 2.15 V to 2.09 V. It cannot remove the part coupled
below T1's threshold. In the whole macro, where a wordline carries less than
the 0.45 pF budgeted, the stored zero still reaches -0.39 V, and the
checkerboard's peak is 2.20 V at tt and 2.35 V at fs_hot. The device voltage
rows stay on the pending list with these figures.

Next steps are a storage node with more capacitance at 0 V, or a write
bitline whose high level sits one threshold below VDD, each to be weighed
against retention and write time. Neither has been simulated yet.
