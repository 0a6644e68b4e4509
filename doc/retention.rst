.. ===========================================================================
.. retention.rst : retention bench, its search and its recorded runs
.. ===========================================================================

Retention
=========

1 Bench
-------

The retention bench (benches/retention.sp) simulates one column with its
decoder, input flops, timing block and DIN flop, with the other fifteen
columns lumped onto the wordlines and strobes. Every input reaches the macro
through a sky130_fd_sc_hd buffer, and VREF comes through 1 kohm onto the
kit's MIM capacitor. Its figure is the retention of the worst of the 16 cells
of one mismatch sample, from the WWL fall of a write of one to the RWL rise
of the first read that gives zero on DOUT.

A trial writes ones into the 16 rows in 16 cycles. Cycle 16 reads the row
written last, which drops WBL and leaves DOUT at one, and the clock then stops
low with precharge on and WWL, RWL and WBL at 0 V. Up to four rounds of reads
follow, each after its own hold. A round reads the rows in the order in which
they were written, one a cycle, so that every cell of a round waits exactly
its hold plus 165 ns from its WWL fall to its RWL rise. The trial's
parameters are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Meaning
   * - row0 to row15
     - Row written and read in each slot, set so that the weakest predicted
       row comes first
   * - hold1 to hold4
     - Hold of each round, from the end of the write phase
   * - slots1 to slots4
     - Number of slots of a round that pulse the clock
   * - fine1 to fine4
     - 1 where a round's reads run with the fine step
   * - written, prime_write
     - Level written, and a write in cycle 16 that keeps WBL high; both are
       for the stored-zero record only
   * - first_hold
     - First guess of the hold; 0 takes the corner's own estimate
   * - tolerance_scale
     - Factor on gmin, abstol and chgtol, for the tolerance record

A read passes when DOUT is one at the fall of its SAE, and fails on zero.
Nothing but DOUT decides it, so every fail goes through the real precharge,
SAE timing and sense amplifier.

2 Search
--------

The whole search runs in one ngspice run, with alterparam and reset between
trials, so every trial sees the same mismatch sample. A round passes when all
16 rows read one, and a trial stops at its first zero. Each read also gives
the margin VREF - RBL at the SAE rise, which falls almost linearly with the
hold near the fail (about 2.7 mV/us at ff_hot). The steps are the
following.

1. The first trial reads at 0.84, 0.92, 1.00 and 1.08 of the corner's guess
   (0.49 ms at 100 C, scaled by the leakage of Section 3 elsewhere, or
   first_hold).
2. Each later trial predicts the fail hold of every row by extending its last
   two margins to a threshold. The threshold is -30 mV where that lies
   between the highest margin that failed and the lowest that passed, and
   their midpoint otherwise.
3. Its rounds start 0.47% below the earliest predicted fail, never below the
   longest pass, and step by 0.95%, with the weakest predicted row written
   and read first. Rounds past a known fail are left out.
4. Without any slope yet, the rounds widen to 1.04 to 1.19 of the longest
   pass, to 0.90 to 0.99 of a fail that some rows passed, or to 0.55 to 0.85
   of a fail at the first read.
5. The search ends when a failing round lies within 1% of the longest passing
   round below it, after at most six trials.

The bench prints the figures given in the following table. Without a 1%
bracket it prints none of them, so the row fails rather than take a bound.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - worst_retention_us
     - Longest passing hold plus 165 ns, in us
   * - retention_fail_us
     - Shortest failing hold plus 165 ns, in us, at most 1% above
   * - retention_trials
     - Trials (write phases) that the search took
   * - retention_passes_above_fail
     - Passing rounds above the failing hold, 0 where the reads are monotonic

3 Numerics
----------

gmin, abstol and chgtol follow the corner. T1 alone with 1 V across it leaks
at least 1.2e-17 A at -40 C, 1.4e-14 A at 27 C and 2.7e-12 A at 100 C over
the five process corners (tool notes, ngspice trap 8). The deck reads the
circuit's temperature, interpolates ln(leakage) in 1/T between those points,
takes a third of it for the end of a hold and sets gmin (in S) and abstol to
1/100 of that. ngspice's truncation test uses reltol times chgtol as its floor
of charge, so chgtol is set to the charge that this floor current moves over
the first guess, divided by reltol (1e-3). The values are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature
     - gmin (S)
     - abstol (A)
     - chgtol (C)
     - First guess
   * - 100 C
     - 9e-15
     - 9e-15
     - 4.41e-15
     - 0.49 ms
   * - 27 C
     - 4.67e-17
     - 4.67e-17
     - 4.41e-15
     - 94.5 ms
   * - -40 C
     - 4e-20
     - 4e-20
     - 4.41e-15
     - 110 s

Every trial starts from a 2 ns supply ramp with uic, so no operating point is
solved at any corner. With gmin at 4e-20 S the operating point at ss_cold
fails even with source stepping, while the ramp costs 2 ns of transient.

The largest step is the first hold over 200, capped at 50 ms. Two pairs of
sines on capacitors that touch nothing else hold the step near a tenth of
their period where the column works: 5 ns through the active cycles and
0.25 ns through the access half of each read. A sense decision on a weak one
follows the step otherwise (design failure note, Weak reads decided by the
time step). The options are set after every reset, which would otherwise
restore the netlist's gmin (Corner tolerances lost at reset), and no time is
passed into a measure (Read times rounded at long holds).

The only inner net of the column that the search reads is RBL at the sense
amplifier, named once as xcolumn.rbl0 at the top of the control section.

4 Cost
------

The CPU time per sample at ff_hot was measured on the 16-sample run,
``signoff sim signoff/sessionbuffer.toml retention --corner ff_hot -j 2``
(make record-spread_t1_1um), as the user time of the whole command over 16.
The following table gives it with the counts behind it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value (schematic, ff_hot, 16 samples)
   * - CPU time per sample
     - 179.6 s (2,874 s in all), against 180 s budgeted
   * - Trials per sample
     - 2 in 15 samples, 3 in one
   * - Write phase of a trial
     - about 15 s
   * - Round of 16 reads with the fine step
     - about 27 s
   * - Round of 16 reads with the coarse step alone
     - about 13 s
   * - Hold of 0.45 ms
     - about 1 s

A typical sample takes two write phases, three or four full rounds and two
rounds cut short at their first zero. The budget is met only just, and the
extracted column will make each round dearer, so the aim of 120 s is not met.
The fine step through every read of a round is the largest single cost, and
a full pass at the lower end of the bracket needs all 16 reads with it.

5 Recorded runs
---------------

All records below are schematic figures, simulated outside CI by the make
targets named, each into build/record/NAME/. CPU seconds are user time of the
whole target.

5.1 Nominal retention at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the worst-cell retention without mismatch, with
the failing end of its bracket.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 8 10 22

   * - Corner
     - Condition
     - Retention (pass)
     - Fail
     - Trials
     - CPU
     - Target
   * - tt
     - tt, 1.80 V, 27 C
     - 100.886 ms
     - 101.845 ms
     - 2
     - 281 s
     - make record-nominal_tt
   * - ss_cold
     - ss, 1.62 V, -40 C
     - not reached
     - below 50.94 s
     - stopped in trial 3
     - -
     - make record-nominal_ss_cold
   * - ff_hot
     - ff, 1.62 V, 100 C
     - 504.078 us
     - 508.865 us
     - 2
     - 199 s
     - make record-nominal_ff_hot
   * - sf_cold
     - sf, 1.62 V, -40 C
     - not reached
     - below 8.47 s
     - stopped in trial 6
     - -
     - make record-nominal_sf_cold
   * - fs_hot
     - fs, 1.98 V, 100 C
     - 1,479.08 us
     - 1,493.1 us
     - 6
     - 715 s
     - make record-nominal_fs_hot

At fs_hot the higher supply writes a higher one, so the retention is three
times the guess and the search widened for four trials before it saw a fail.
At -40 C the search did not bracket. At ss_cold the first read failed at
92.6 s and at 50.9 s, and the run then ended on a termination signal (exit
-15) after 273 CPU seconds, whose cause was not found. At sf_cold the first
read failed at every hold from 92.6 s down to 8.47 s, and the run was stopped
in its sixth trial when this revision was closed. The guess at -40 C follows
the leakage of the least leaky process and is ten times too long for sf, and
a widening trial that fails at its first read only tries 0.55 of the last
fail, so six trials cannot reach the answer there.

5.2 Tolerances 100 times lower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table repeats the nominal runs with gmin, abstol and chgtol
all 100 times lower (tolerance_scale = 0.01), which must move the retention
by less than 2%.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 10 18

   * - Corner
     - Retention, corner tolerances
     - Retention, 100 times lower
     - Change
     - CPU
     - Target
   * - ff_hot
     - 504.078 us
     - 504.552 us
     - +0.09%
     - 464 s
     - make record-gmin_ff_hot
   * - ss_cold
     - not reached
     - not reached
     - -
     - -
     - make record-gmin_ss_cold

5.3 Spread of the technique
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the worst-cell retention over the mismatch samples
at ff_hot for the chosen T1 (1 um by 1 um) and for a T1 of minimum area at
the same W/L (0.42 um by 0.42 um), the latter on a copy of the project whose
bit cell netlist is patched in build/.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 14 14 12 18

   * - T1
     - Samples
     - Mean
     - Lowest
     - Sigma/mean
     - CPU
     - Target
   * - 1 um x 1 um
     - 16
     - 447.2 us
     - 405.1 us
     - 0.0448
     - 2,874 s
     - make record-spread_t1_1um
   * - 0.42 um x 0.42 um
     - 4 of 6 run
     - 150.6 us
     - 117.3 us
     - 0.175
     - not measured
     - make record-spread_t1_min

The minimum-area record is incomplete. It ran on one core from the corner's
guess of 0.49 ms, about three times its retention, so the search spent most
of its six trials widening down. Samples 1, 2, 4 and 5 bracketed (153.7,
149.8, 117.3 and 181.6 us), sample 3 ended with a pass at 137.2 us and a fail
at 155.4 us, 13% apart, and sample 6 failed down to 114.0 us without a pass,
so both print no figure. The run was stopped in sample 7 for lack of time,
and its sigma/mean of 0.175 over four samples is an estimate only. Even so
it is about four times that of the chosen T1, whose gate is 5.7 times larger
(2.4 times from the area alone), and the mean is three times shorter, because the
short channel of the 0.42 um device leaks more at the same W/L. A rerun
should pass first_hold = 150u (make record-spread_t1_min with the
parameter added to its arguments).

5.4 Stored zero under a high write bitline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows 0 to 14 store zeros and row 15 a one, written last so that WBL stays at
1.62 V through the hold at ff_hot. The following table gives the storage node
of the zero held longest and the reads of the 15 zeros after each hold.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - Hold
     - Storage node of the zero
     - WBL
     - Zeros read as one (of 15)
   * - 100 us
     - 28.3 mV
     - 1.62 V
     - 0
   * - 200 us
     - 36.4 mV
     - 1.62 V
     - 0
   * - 300 us
     - 38.3 mV
     - 1.62 V
     - 0

The zero settles near 38 mV, where the storage node's junction sinks what T1
leaks from the high WBL, and every zero reads correctly. The record took
215 s of CPU (make record-zero_wbl, on the deck of the nominal ff_hot
record).

6 Not met or not run
--------------------

The items below were not met or not run, each with its reason.

* The CPU time per sample at ff_hot is 179.6 s, within the 180 s budget but
  not within the aim of 120 s. A full round with the fine step costs about
  27 s, and the extracted column will cost more.
* Where a trial's first round starts above the longest pass predicted, its
  rounds are placed from the longest pass of the first trial, which sits on
  the first trial's fixed fractions of the guess. Two samples can then share
  a hold, as samples 1 and 5 did at 459.8 us (one failing there, one
  passing). Placing those rounds from the margins alone would remove it.
* The search gives no figure when six trials do not reach a 1% bracket, as
  for two minimum-area samples that started three times too long. The guess
  follows temperature alone, not process or supply, so at fs_hot and with the
  minimum-area T1 the search widens for several trials.
* No retention was bracketed at ss_cold or sf_cold, and the tolerance record
  at ss_cold ended on the same termination signal after 5 CPU seconds, so the
  2% check at a cold corner is not shown. Both cold searches need a first
  guess per process and a widening that steps down by a decade when the first
  read fails (Section 5.1).
* A sense decision on a weak one needs a step near 17 ps (Section 3). With a
  coarser step DOUT alternates from row to row near the fail, so any bench
  that reads weak ones must keep a step of that size through the read.
