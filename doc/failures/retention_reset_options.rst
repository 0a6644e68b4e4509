.. ===========================================================================
.. retention_reset_options.rst : tolerances lost at reset
.. ===========================================================================

Corner tolerances lost at reset
===============================

At ss_cold a stored one fell from 0.74 V to 0 V within 35 ms of hold, about
7e-13 A out of the storage node, where the kit's devices leak near 2e-17 A.

Cause. The tolerances were set with option before reset, and reset reloads
the circuit with the options of the netlist, so gmin returned to 1e-12 S and
drained the node.

Fix. The deck sets gmin, abstol and chgtol with option after every reset, just
before its transient. The node then loses 3.4 mV/s at ss_cold, which agrees
with one bit cell alone.
