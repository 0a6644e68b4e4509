.. ===========================================================================
.. retention_cold_tolerance.rst : cold tolerance record moved by one row
.. ===========================================================================

Cold tolerance record moved by the read-back row
================================================

With gmin, abstol and chgtol at 1/100 of T1's leakage (4e-20 S and A at
-40 C), the nominal retention at ss_cold is 48.046 s (fail 48.457 s, make
record-nominal_ss_cold, commit a21287f). The tolerance record, with all three
100 times lower, gave 42.793 s (fail 43.216 s, make record-gmin_ss_cold,
2,471 CPU s), 10.9% shorter, where the architecture allows 2%.

Cause, as far as it was traced. One trial with a 43.5 s hold and all 16
rows read, run once at each of the two tolerances on the nominal ss_cold
deck, read every row as one at the corner tolerances and row 15 as zero at
the lower ones (margin +58 mV against -48 mV). Row 15 is the row read back
right after its write. Its storage node was the same 300 ns into the trial
(0.7309 V and 0.7311 V) but 26 mV lower after 43.4 s at the lower
tolerances (0.5774 V against 0.6035 V), while rows 0, 7 and 14 moved by less
than 1 mV. Which current carries that loss was not traced.

Attempt. The floor was made to fall from 1/100 of T1's leakage at 100 C to
1/10,000 at -40 C, and the nominal records were run again with it: ss_cold
42.793 s, sf_cold 9.930 s (1.6% below 10.088 s) and tt 126.845 ms (0.25%
below 127.157 ms). Its own tolerance record, 10,000 times below the first
floor (4e-24 S and A, make record-gmin4_ss_cold, 4,911 CPU s), then gave
47.944 s (fail 48.417 s), within 0.2% of the first floor's figure. The
read-back row's figure therefore does not converge as the tolerances fall,
and the middle setting is the outlier. The floor went back to 1/100 at
every temperature, where the CI row at ff_hot and the records of the
retention document stand. The ss_cold tolerance record stays open on the
pending list.
