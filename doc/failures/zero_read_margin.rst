.. ===========================================================================
.. zero_read_margin.rst : RBL drawn down by node X before SAE
.. ===========================================================================

Zero read drawn down by node X
==============================

A read of a stored zero depends on RBL staying above VREF until SAE. In the
tt checkerboard (schematic, first timing) RBL was released while RWL was
still low, so node X of the read cell, left near -0.25 V by the stored zero's
undershoot, charged to about 1.1 V through T3 from the floating RBL. That took
45 to 55 mV off RBL before SAE. The zero still read correctly, with RBL 146 to
160 mV above VREF at the SAE rise (column_access, 157 mV at tt, 170 mV at
ss_cold, 152 mV at fs_hot). RBL then fell to about 1.52 V, which is the sense
amplifier's own kickback after SAE and is shared by the sampled VREF. A run of
the same deck with a 1 ns largest step read two zeros as ones, which is why
the margin is now a printed figure (design review, finding 14).

Cause. PRE_B rose two inverters before the wordline tap, so the precharge was
off for the whole charge of node X.

Fix. PRE_B first rose two SAE stages after CLK_WL, when RWL was up and node
X had charged with the precharge still on, and two shorter stages were added
to the SAE chain so that the bitline kept about 0.9 ns after the release at
ss_cold. That gave 190 to 196 mV of margin at the five corners, but the
precharge then fought every cell holding a one for about half a nanosecond,
and the read energy at tt rose from 9.20 to 10.72 pJ against the 10 pJ limit
(read_energy, extracted column). PRE_B is now taken from CLK_WL through as
many gates as RWL, so it rises together with RWL and node X starts to charge
while the precharge is still on. column_access prints zero_read_margin_mv,
RBL minus VREF at the SAE rise for every read of a stored zero. On the
extracted column it is 144 mV at tt, 161 mV at ss_cold and 125 mV at fs_hot
(nominal runs), against a limit of 40 mV taken from the sense amplifier's
measured offset (mean plus three sigma, 39.3 mV at tt). The read energy is
9.38 pJ, read access is 1.61 ns at tt and 1.92 ns at ss_cold, and the tt
checkerboard reads with no error with a largest step of 1 ns.

The clean-clone CI run then read some zeros of the inverse pattern as ones
at ss_cold and sf_cold in the whole macro. Their margin at SAE was the same
as in the reads that passed, and the cause was the SAE edge rather than the
release of PRE_B (design failure note, Zeros read as ones on a slow SAE
edge).

The limit was first taken from an offset bench that modelled RBL with the
schematic's cells and an estimated wire, at VREF's level (39.3 mV, mean plus
three sigma at tt). The bench now reads the drawn column at the zero read's
own RBL level with the macro's SAE edge, and its worst mean plus three sigma
is 77.2 mV at fs_hot (make record-offset, 30 samples at each corner), so the
limit is 78 mV. The margins of column_access clear it at every corner.
