.. ===========================================================================
.. checkerboard_bypass.rst : device bypass at a tighter reltol
.. ===========================================================================

Device bypass at half the reltol
================================

Device bypass alone cut the tt checkerboard to 495 CPU s, but a stored zero
then moved 5.8 mV away from the reltol 1e-4 reference over 16 reads (pending
item checkerboard_cpu). Bypass
skips a device whose terminal voltages moved less than reltol times the
voltage, so a tighter reltol was tried to hold that error down. The
truncation test multiplies reltol by trtol, so reltol 5e-4 with trtol 14
keeps the same test and the same time points.

Result. At tt the run took 837 CPU s against 934 s, with 7,203 accepted and
2,081 rejected time points and 46,525 iterations. bit_errors,
replica_bit_errors and dout_hold_errors stayed 0 and peak_device_v read
2.1837 V against 2.1835 V. The stored zeros moved further from the reference
than in the deck, though. The zero of row 15 in column 15 differed by
8.3 mV over the last 16 reads and that of column 0 by 7.9 mV over the first
16, against 3.9 and 3.7 mV for the deck (build/exp/checkerboard_cpu/bypass_tt,
deck_tt and reference_tt).

Cause. A bypassed device keeps the charges of its last evaluation, so a
floating storage node takes up the difference at each time point. Halving
the threshold did not halve the error, and it cost most of the time that
bypass had saved.
