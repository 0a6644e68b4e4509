.. ===========================================================================
.. sense_decision_cold.rst : zeros read as ones on a slow SAE edge
.. ===========================================================================

Zeros read as ones on a slow SAE edge
=====================================

The clean-clone CI checkerboard (extracted column, nominal) read zeros as
ones in all 16 columns at once, in cycles 28, 59, 60 and 62 at ss_cold
(32 bits) and in cycle 62 at sf_cold (8 bits). tt, ff_hot and fs_hot read
with no error, and column_access read its zeros at ss_cold and sf_cold with
about 160 mV of margin.

A rerun of the ss_cold deck to cycle 28, with the nodes of column 7's sense
amplifier saved, showed RBL 180 mV above VREF when SAE started to rise, the
same in the failing cycle 28 as in the passing cycle 26. SAE took about
0.6 ns from 10% to 90%. The input pair resolved the right way (DIFF_N at
0.78 V against DIFF_P at 1.39 V), but OUT_N and OUT_P were still held near
VDD by the reset devices M10 and M11, which stay on until SAE is within a
threshold of VDD. While they held, DIFF_N's fall coupled OUT_P down through
M6's gate to source capacitance, both DIFF nodes reached ground, and the
latch regenerated from that coupled imbalance, the wrong way in cycle 28.

Cause. The macro's SAE driver (a NAND3 with a W 2.5 stack into a W 5 PMOS)
carries sixteen sense amplifiers and their wire. At -40 C and 1.62 V its
edge leaves about 0.13 ns in which the tail conducts while the outputs are
still reset. The column bench loaded SAE with 45 fF for the other fifteen
columns, against about 150 fF in the drawn array. With 150 fF and the former
driver it still read its zeros at ss_cold and sf_cold (161.5 and 158.5 mV of
margin, read access 2.22 ns at ss_cold), so only the whole macro shows the
failure.

Fix. The SAE stack is W 5, its final PMOS W 12 and the CLK_SAE inverter
twice its former width, which brings the SAE rise at ss_cold to about
0.25 ns. The same ss_cold deck to cycle 28 then read both zeros correctly,
and the whole checkerboard read with no error at ss_cold and sf_cold
(peak_device_v 2.027 and 2.028 V, 2,236 CPU seconds for both on a loaded
machine). The column bench's SAE load is now 150 fF.
A second remedy, reset devices of the high-threshold PMOS that release the
outputs before the tail conducts, also read correctly in that run, but it
changes the drawn column and was not taken.

The sense amplifier alone shows the same dependence. In the offset bench on
the drawn column at ss_cold with SAE from a buf_4 (0.66 ns from 10% to 90%),
8 of 30 mismatch samples gave the wrong decision at one end of a 200 mV input
range, so their offset could not be bracketed. With SAE from a buf_12 and the
fifteen columns' 150 fF (0.36 ns, near the macro's 0.33 ns at ss_cold) four
of those samples bracketed at 5 to 23 mV. The offset bench now drives SAE
that way, so its figure belongs to the macro's own edge, and a SAE driver
that slows the edge towards 0.6 ns at ss_cold must be expected to misread.
