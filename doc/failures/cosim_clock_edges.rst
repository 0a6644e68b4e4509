.. ===========================================================================
.. cosim_clock_edges.rst : calibrator clock fed into d_cosim loses edges
.. ===========================================================================

Calibrator clock fed into d_cosim loses edges
=============================================

The transistor calibration run at ff_hot was first built with the
calibrator's clock as a d_osc in ngspice's event domain, fed into the
calibrator in d_cosim and gated into the replica path's CLK by REP_CE. The
run reached CAL_DONE after 5.43 ms with code 8,19 (131 us), while its own
reads showed the replica passing holds of 652 us and failing 667 us.

Cause. d_cosim hands Icarus at most one change of an input between two
analog time points. Through a hold the analog step grows to microseconds,
so most clock edges never reached the calibrator: the doubling phase's
holds came out 1.3 times longer than their cycle counts at 2.5 us and 3.1
times longer from 80 us on. A counter in d_cosim on the same d_osc counted
10,000 edges in 100 us only where its own output changed every cycle and so
set an analog time point, and fewer than 10,000 in 120 us where it did not.

Fix. The clock runs inside Icarus (calibrator_clocked in
benches/calibrator_cosim.sv), which keeps every edge of its own without an
analog time point, and the wrapper puts out the macro's CLK gated by
REP_CE. Icarus then runs ahead to its next edge, and where ngspice rejects
a step the shim hands an input over up to a step late, which it reports as
a time reversal. The run counts those reports and fails if one exceeds
1 ns, because REP_Q settles about 3 ns before the calibrator samples it.
