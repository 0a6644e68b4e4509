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

Fix. PRE_B now rises two SAE stages after CLK_WL, when RWL is up and node X
has charged with the precharge still on, and two shorter stages were added to
the SAE chain so that the bitline still has about 0.9 ns after the release at
ss_cold. column_access prints zero_read_margin_mv, RBL minus VREF at the SAE
rise for every read of a stored zero. It is now 190 to 196 mV at the five
corners, against a limit of 40 mV taken from the sense amplifier's measured
offset (mean plus three sigma, 39.3 mV at tt). Read access at ss_cold rose
from 1.45 to 1.82 ns (1.88 ns in the worst of eight samples).
