.. ===========================================================================
.. checkerboard_cosim_points.rst : calibrator in d_cosim doubles the run
.. ===========================================================================

Calibrator in d_cosim doubles the checkerboard
==============================================

The checkerboard was built with its replica port driven by the calibrator
in Icarus through d_cosim, the calibrator's clock taken from CLK by an
adc_bridge and its outputs brought back through dac_bridges and kit
buffers. At tt the run had passed 25 CPU minutes, against about 15 for the
deck as it stands, when it was stopped.

Cause. Not found. The first 100 ns of the deck at tt were run on their own
in five forms. The deck as it stands took 960 time points and 111 CPU s.
With the calibrator it took 2,229 points and 227 CPU s, and about as many
with the calibrator held in reset (2,081), with d_cosim's irreversible
flag cleared (2,100), with the calibrator's clock and reset given as
d_source events on the first corner of each CLK edge instead of an
adc_bridge (2,199), with d_cosim left out and only a d_source driving two
dac_bridges on unloaded nodes (2,081), and with the print step raised from
100 ps to 1 ns (2,196). Any event-driven element in this deck therefore
doubles its time points, whatever the calibrator does.

Fix. None yet. The checkerboard keeps its own replica stimulus, and the
calibrator in the checkerboard stands in signoff/pending.
