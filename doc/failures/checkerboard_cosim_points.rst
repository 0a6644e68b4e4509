.. ===========================================================================
.. checkerboard_cosim_points.rst : calibrator in d_cosim doubles the run
.. ===========================================================================

Calibrator in d_cosim doubles the checkerboard
==============================================

The checkerboard was built with its replica port driven by the calibrator
in Icarus through d_cosim, the calibrator's clock taken from CLK by an
adc_bridge and its outputs brought back through dac_bridges and kit
buffers. At tt the run had passed 25 CPU minutes, against about 15 for the
deck without it, when it was stopped.

The first 100 ns of the deck at tt were run on their own in five forms.
The deck without the calibrator took 960 time points and 111 CPU s. With
the calibrator it took 2,229 points and 227 CPU s, and about as many with
the calibrator held in reset (2,081), with d_cosim's irreversible flag
cleared (2,100), with the calibrator's clock and reset given as d_source
events on the first corner of each CLK edge instead of an adc_bridge
(2,199), with d_cosim left out and only a d_source driving two dac_bridges
on unloaded nodes (2,081), and with the print step raised from 100 ps to
1 ns (2,196). Any event-driven element therefore doubled the time points,
whatever the calibrator did, and the calibrator was taken out again.

Cause. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as
it holds an XSPICE element, and says so in one log line ("Reducing trtol to
1 for xspice 'A' devices"), which was read only when the transistor
calibration run was built. A truncation test seven times tighter doubles
the macro's time points.

Fix. The deck sets the control variable xtrtol to 7, which keeps the trtol
of every other bench, and the calibrator drives the replica port again. At
tt (extracted column, nominal) the checkerboard took 1,052 CPU s on a
loaded machine, with 0 bit errors, 0 DOUT hold errors and 16 replica reads
of the calibrator without an error.
