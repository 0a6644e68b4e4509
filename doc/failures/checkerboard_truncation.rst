.. ===========================================================================
.. checkerboard_truncation.rst : looser truncation test in the checkerboard
.. ===========================================================================

Zeros read as ones under a looser truncation test
=================================================

The checkerboard at tt with trtol 14 instead of ngspice's 7, every other
setting as in the deck, took 695 CPU s against 934 s. It needed 4,981
accepted and 753 rejected time points against 7,200 and about 2,060. It read
11 words as ffff, all of them words that held zeros, in cycles 17, 19, 20, 21,
23, 28, 51, 53, 55, 57 and 62, so bit_errors rose from 0 to 88.
peak_device_v rose from 2.1835 V to 2.2424 V. Against the reltol 1e-4
reference, the replica's stored zero drifted 17.1 mV further over the last
16 reads and that of column 7 row 8 8.1 mV further over the first, where the
deck stays within 3.9 mV (build/exp/checkerboard_cpu/trtol14_tt, deck_tt and
reference_tt).

Cause. The step through the zero reads sets the decision, as in the
retention bench (Weak reads decided by the time step). A looser truncation
test lets the step grow through RBL's fall and the sense amplifier's
regeneration.

Result. trtol stays at ngspice's default.
