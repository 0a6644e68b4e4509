.. ===========================================================================
.. retention.rst : retention bench, its search and its recorded runs
.. ===========================================================================

Retention
=========

1 Bench
-------

The retention bench (benches/retention.sp) simulates one column with its
decoder, input flops, timing block and DIN flop, with the other fifteen
columns lumped onto the wordlines and strobes. The column is the drawn
layout, extracted with capacitance, unless the run asks for the schematic.
Every input reaches the macro through a sky130_fd_sc_hd buffer, and VREF
comes through 1 kohm onto the kit's MIM capacitor. Its figure is the
retention of the worst of the 16 cells of one mismatch sample, from the WWL
fall of a write of one to the RWL rise of the first read that gives zero on
DOUT.

A trial writes ones into rows 0 to 15 in 16 cycles. Cycle 16 reads row 15
back, which drops WBL and leaves DOUT at one, and the clock then stops low
with precharge on and WWL, RWL and WBL at 0 V. Up to eight rounds of reads
follow, each after its own hold. A round reads the chosen rows in the order
in which they were written, one a cycle, so that every cell of a round waits
exactly its hold plus 165 ns from its WWL fall to its RWL rise. The read-back
right after its write costs row 15 about 25 mV of read margin, or about 1.5%
of retention (sample 1 at ff_hot, read at five holds with the write order
reversed and not), so the figure covers a read-back after a write. The write
order is fixed, so no choice of the search moves a cell's figure. The trial's
parameters are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Meaning
   * - hold1 to hold8
     - Hold of each round, from the end of the write phase
   * - slots1 to slots8
     - Number of slots that a round spans
   * - mask1 to mask8
     - Rows read in a round, one bit a row (65535 reads all)
   * - fine1 to fine8
     - 1 where a round's reads run with the fine step
   * - row0 to row15
     - Row written and read in each slot, 0 to 15 in every trial
   * - written, prime_write
     - Level written, and a write in cycle 16 that keeps WBL high; both are
       for the stored-zero record only
   * - first_hold
     - Corner's guess of the hold; 0 takes the deck's own estimate
   * - tolerance_scale
     - Factor on gmin, abstol and chgtol, for the tolerance record

A read passes when DOUT is one at the fall of its SAE, and fails on zero.
Nothing but DOUT decides it, so every fail goes through the real precharge,
SAE timing and sense amplifier.

2 Search
--------

The whole search runs in one ngspice run, with alterparam and reset between
trials, so every trial sees the same mismatch sample. A trial always runs to
the end of its last round. A stored level only falls, so a row that reads one
after a hold also reads one after any shorter hold. All 16 rows therefore
pass at the shortest of the rows' longest passing holds, and the worst cell's
retention lies between that hold and the shortest hold at which any row read
zero. Each read also gives the margin VREF - RBL at the SAE rise, which falls
almost linearly with ln(hold) near the fail, by about 1.8 V per unit of
ln(hold) at ff_hot. The steps are the following.

1. The scout trial reads row 0 after 0.03, 0.1 and 0.3 of a hold, and all
   rows after the hold itself, first 0.9 of the corner's guess. Where the
   weakest margin is above 0.45 V, RBL is still discharged too far to predict
   from, and where it is below -0.15 V the cells have failed too far. The
   scout is then repeated at twice or half the hold until a pass and a fail
   bracket it. Where row 0 already failed in an early round, the next hold
   goes below that round instead.
2. Each row's fail is predicted from its last margin, extended to the
   threshold on its own slope where its last two margins lie in the linear
   range, and on 1.8 V per unit of ln(hold) otherwise, by at most a factor
   of two. The threshold is -30 mV, kept 5 mV above the highest margin that
   failed and 5 mV below the lowest that passed, and their midpoint once
   those lie within 60 mV.
3. A ladder trial reads the rows predicted to fail first (two, and up to four
   where they are predicted to fail below its last round) after seven holds
   0.99% apart, the fifth of them at the earliest predicted fail, all kept
   beyond a known pass and below a known fail. Once a pass and a fail lie
   within 8%, or the weakest row's margin lies outside the linear range, the
   seven holds split the bracket instead at equal ratios. The trial then
   reads all 16 rows once, 0.2% after the last of the seven.
4. The search ends when the shortest fail lies within 1% of the hold at which
   all rows pass, after at most ten trials.

The bench prints the figures given in the following table. Without a 1%
bracket it prints none of them, so the row fails rather than take a bound.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - worst_retention_us
     - Hold at which all rows pass plus 165 ns, in us
   * - retention_fail_us
     - Shortest failing hold plus 165 ns, in us, at most 1% above
   * - retention_trials
     - Trials (write phases) that the search took
   * - retention_reads
     - Reads over all trials, which set most of the cost

3 Numerics
----------

gmin, abstol and chgtol follow the corner. T1 alone with 1 V across it leaks
at least 1.2e-17 A at -40 C, 1.4e-14 A at 27 C and 2.7e-12 A at 100 C over
the five process corners (tool notes, ngspice trap 8). The deck reads the
circuit's temperature, interpolates ln(leakage) in 1/T between those points,
takes a third of it for the end of a hold and sets gmin (in S) and abstol to
1/100 of that. ngspice's truncation test uses reltol times chgtol as its floor
of charge, so chgtol is set to the charge that this floor current moves over
the corner's guess, divided by reltol (1e-3). The guess is 0.57 ms at 100 C,
the worst of 16 cells of the extracted column in the clean-clone CI run,
scaled by the same leakage elsewhere. The values are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature
     - gmin (S)
     - abstol (A)
     - chgtol (C)
     - Corner's guess
   * - 100 C
     - 9e-15
     - 9e-15
     - 5.13e-15
     - 0.57 ms
   * - 27 C
     - 4.67e-17
     - 4.67e-17
     - 5.13e-15
     - 110 ms
   * - -40 C
     - 4e-20
     - 4e-20
     - 5.13e-15
     - 128 s

Every trial starts from a 2 ns supply ramp with uic, so no operating point is
solved at any corner. With gmin at 4e-20 S the operating point at ss_cold
fails even with source stepping, while the ramp costs 2 ns of transient.

The largest step is the first hold over 200 (the scout's second in a scout
trial), capped at 5 ms. A source that changes nothing sets breakpoints at a tenth, a
hundredth and so on down to 1e-6 of the hold before each round, so the step
comes down in decades rather than in one cut at the round's first edge. Each
ideal input source also feeds 1 Mohm to -1 V, so that its branch current
never passes through zero, where ngspice's convergence test falls back to
abstol (design failure note, Transient aborted on an input source's
current). Two
pairs of sines on capacitors that touch nothing else hold the step near a
tenth of their period where the column works: 5 ns through the active cycles
and 0.25 ns through the access half of each read. A sense decision on a weak
one follows the step otherwise (design failure note, Weak reads decided by
the time step). The options are set after every reset, which would otherwise
restore the netlist's gmin (Corner tolerances lost at reset), and no time is
passed into a measure that decides a read (Read times rounded at long holds).

The only inner net of the column that the search reads is RBL at the sense
amplifier, named once at the top of the control section.

4 Cost
------

The CPU time was measured as the user time of each make target below. On the
extracted column at ff_hot a write phase costs about 30 s (1,943 time
points) and a round of 16 reads with the fine step about 54 s, so a read
costs about 3.4 s. These parts were timed once on a copy of the deck of make
record-nominal_ff_hot, cut after the write phase, after a 600 us hold and
after one round. A trial that fails at its first read thus costs about 34 s,
and every full round that passes costs 54 s more. The following table gives
the CPU time of the records.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 12 18

   * - Target
     - Column and corner
     - Trials
     - Reads
     - CPU
   * - make record-nominal_tt
     - extracted, tt
     - 5
     - 110
     - 1,143 s
   * - make record-nominal_ss_cold
     - extracted, ss_cold
     - 3
     - 74
     - 696 s
   * - make record-nominal_ff_hot
     - extracted, ff_hot
     - 5
     - 42
     - 344 s
   * - make record-nominal_sf_cold
     - extracted, sf_cold
     - 4
     - 157
     - 1,261 s, run voided
   * - make record-nominal_fs_hot
     - extracted, fs_hot
     - 6
     - 176
     - 804 s
   * - make record-gmin_ff_hot
     - extracted, ff_hot
     - 5
     - 48
     - 695 s
   * - make record-gmin_ss_cold
     - extracted, ss_cold
     - 3
     - 97
     - 1,073 s
   * - make record-spread_t1_min
     - schematic, ff_hot, 16 samples
     - 3 to 6
     - 69 to 212 in the 6 that bracketed
     - not measured, stopped after 35 min on 2 cores
   * - make record-spread_t1_1um (previous revision)
     - schematic, ff_hot, 16 samples
     - 2 in 15 samples, 3 in one
     - not counted
     - 2,874 s

The budget of 180 s a sample at ff_hot (architecture, Section 5) is not met
on the extracted column. The nominal ff_hot record took 344 s in five trials,
about 150 s of them in write phases, because the probe extrapolated its guess
17% long. A bracket needs at least one full round that passes and one read
that fails, about 20 reads with the probe, so most of the excess lies in the
write phases. The remaining cuts are fewer trials and a shorter write phase,
which is generated with the stimulus. The step through the reads and reltol
were left as they are.

5 Recorded runs
---------------

The records below are simulated outside CI by the make targets named, each
into build/record/NAME/. Unless a table says otherwise they simulate the
drawn column extracted with capacitance (build/layout/column.gds) with the
search of this revision. All but make record-gmin_ss_cold and make
record-spread_t1_min ran before the input sources were biased, which moves no
node of the circuit, and those at tt and ff_hot also before the 5 ms cap on
the step, which does not bind there.

5.1 Nominal retention at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the worst-cell retention without mismatch on the
extracted column, with the failing end of its bracket. These records ran
with the SAE driver that preceded the present one, whose SAE edge is faster
at the cold corners. Only the ff_hot record was run again after that change,
as the first step of make record-zero_wbl, and gave 634.48 us with a fail at
640.51 us (Section 5.4).

.. list-table::
   :header-rows: 1
   :widths: 14 18 15 15 8 8 22

   * - Corner
     - Condition
     - Retention (pass)
     - Fail
     - Trials
     - Reads
     - Target
   * - tt
     - tt, 1.80 V, 27 C
     - 127.046 ms
     - 128.253 ms
     - 5
     - 110
     - make record-nominal_tt
   * - ss_cold
     - ss, 1.62 V, -40 C
     - 47.671 s
     - 48.138 s
     - 3
     - 74
     - make record-nominal_ss_cold
   * - ff_hot
     - ff, 1.62 V, 100 C
     - 636.514 us
     - 642.559 us
     - 5
     - 42
     - make record-nominal_ff_hot
   * - sf_cold
     - sf, 1.62 V, -40 C
     - 10.213 s (run voided)
     - 10.310 s
     - 4
     - 157
     - make record-nominal_sf_cold
   * - fs_hot
     - fs, 1.98 V, 100 C
     - 1,837.99 us
     - 1,855.45 us
     - 6
     - 176
     - make record-nominal_fs_hot

Every corner brackets within six trials. At ss_cold the probe put the first
full rounds within 1% of the answer, and at sf_cold 14% short, where the
guess from temperature alone is 2.7 and 12.5 times too long. At tt and
ff_hot the full round at the corner's guess passed, the probe extrapolated
from two passes of the first row and came out 28% and 17% long, and the
search walked down to the fail in five trials. At fs_hot the reads at 1.98 V
still discharge RBL fully at the guess, the extrapolation gave no level, and
the search widened from twice the guess and needed all six trials. The
extracted column keeps a one longer than the schematic column of the
previous revision did (tt 127.0 ms against 100.9 ms, ff_hot 636.5 us against
504.1 us, fs_hot 1,838 us against 1,479 us).

The sf_cold figure comes from a run that signoff voided on an ngspice error,
Timestep too small at 9.2 s on the DIN source's branch current, after which
the deck resumed the transient and finished its reads (design failure note,
Transient aborted on an input source's current). The input sources are biased
since. A first repeat of make record-nominal_sf_cold with them was stopped
in its second trial after 17 minutes to leave the machine to the spread. A
second repeat, with the present SAE driver, finished its probe (fail level
0.545 V, earliest predicted fail 8.83 s) and then ran out of the bench's 60
minutes in the transient of its second trial (3,441 CPU s), so signoff gave
it no figure and no clean sf_cold record exists yet. Why that trial is so
slow with the biased sources was not found. The ss_cold record ran before the bias was
added and without any error.

The ss_cold records of the previous revision ended with exit -15, the
nominal one after about two minutes of wall time and 273 s of CPU, the
tolerance one 4 s after it started. signoff's time-out for this bench is 60
minutes and is reported as a time-out, not as an exit code, so both runs
were ended by a termination signal from outside the run, not by the bench.
Both ss_cold records of this revision ran to the end.

5.2 Tolerances 100 times lower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table repeats two nominal runs with gmin, abstol and chgtol all
100 times lower (tolerance_scale = 0.01), which must move the retention by
less than 2%.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 14 28

   * - Corner
     - Retention, corner tolerances
     - Retention, 100 times lower
     - Change
     - Target
   * - ff_hot
     - 636.514 us
     - 634.920 us
     - -0.25%
     - make record-gmin_ff_hot
   * - ss_cold
     - 47.671 s
     - 48.401 s
     - +1.53%
     - make record-gmin_ss_cold

Both records move the retention by less than 2%, so the corner's tolerances
do not set the figure. At ss_cold the margin is small: the two brackets do
not overlap, and the lower tolerances add 1.5% to a cell that leaks about
1e-17 A.

5.3 Spread of the technique
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn column has room for only the chosen T1, because its cell places
T1's gate contact, its drain strap and the storage node's metal at fixed
positions for a 1 um by 1 um device. A T1 of minimum area at the same W/L
(0.42 um by 0.42 um) would need a second layout, so both spreads are
recorded on the column's schematic (signoff sim --schematic, extracted = 0),
the minimum-area one on a copy of the project whose bit cell netlist is
patched in build/. The following table gives the worst-cell retention over
16 mismatch samples at ff_hot.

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
     - make record-spread_t1_1um, previous revision
   * - 1 um x 1 um, extracted column
     - 16
     - 576.3 us
     - 547.6 us
     - 0.0296
     - 6,437 s
     - signoff sim retention -j 6, this revision (the run of make
       record-spread_t1_1um_extracted)
   * - 0.42 um x 0.42 um
     - 6 of 9 run
     - 187.0 us
     - 136.1 us
     - 0.244, 6 samples
     - not measured, stopped after 35 min on 2 cores
     - make record-spread_t1_min

The minimum-area record is incomplete. It was stopped in its tenth and
eleventh samples for lack of time, and of the nine samples that ended, six
bracketed (214.3, 136.1, 188.9, 151.8, 261.2 and 169.5 us, samples 1, 3, 5,
7, 8 and 9). Samples 2, 4 and 6 gave no figure after six trials, with their
longest pass and shortest fail at 103.2 and 392.7 us, 174.3 and 195.4 us,
and 166.4 and 190.9 us. In each of them the probe's guess was short, the
full rounds near it all passed, and the margins read there extended to a
fail far above, so the remaining trials walked down from it one fail at a
time. make record-spread_t1_min therefore prints no spread, and its
sigma/mean of 0.244 over six samples is an estimate only. Even so it is
about five times that of the chosen T1 (0.0448 over 16 samples of the
previous revision's deck on the schematic column of that revision, whose
values were 455.5, 444.9, 434.6, 422.6, 459.8, 405.1, 415.9, 458.7, 481.8,
465.2, 443.5, 459.1, 461.5, 460.7, 447.0 and 438.8 us). The chosen gate is
5.7 times larger, and the short channel of the 0.42 um device leaks more at
the same W/L, so its mean is 2.4 times shorter.

On the extracted column with this revision's deck, the chosen T1 gives
547.6, 550.6, 558.2, 561.7, 565.7, 565.7, 566.3, 580.2, 581.6, 582.9, 587.2,
588.5, 591.4, 593.4, 596.7 and 603.2 us over the 16 samples, every one
bracketed to 1% (``signoff sim signoff/sessionbuffer.toml retention -j 6``,
the command of make record-spread_t1_1um_extracted with more cores, 6,437 CPU
seconds with seven simulations on eight cores). This is the figure that CI
judges. Its sigma/mean of 0.030 is lower than on the schematic and its mean
higher. The deck differs from the schematic record's as well, so the share
of the drawn column in that change was not separated.

5.4 Stored zero under a high write bitline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows 0 to 14 store zeros and row 15 a one, written last so that WBL stays at
1.62 V through the hold at ff_hot. The record runs on the deck of the nominal
ff_hot record. The following table gives the storage node of the zero held
longest and the reads of the 15 zeros after each hold, on the extracted
column with this revision's deck and SAE driver, beside the earlier record
on the schematic column.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 12 24

   * - Hold
     - Storage node, extracted
     - Storage node, schematic
     - WBL
     - Zeros read as one (of 15)
   * - 100 us
     - 23.5 mV
     - 28.3 mV
     - 1.62 V
     - 0 in both
   * - 200 us
     - 34.1 mV
     - 36.4 mV
     - 1.62 V
     - 0 in both
   * - 300 us
     - 37.3 mV
     - 38.3 mV
     - 1.62 V
     - 0 in both

The zero settles near 38 mV, where the storage node's junction sinks what T1
leaks from the high WBL, and every zero reads correctly. make record-zero_wbl
took 149 CPU seconds on the extracted column (215 s on the schematic), after
make record-nominal_ff_hot, which it runs first, gave 634.48 us with a fail
at 640.51 us in five trials and 214 CPU seconds with the present SAE driver
(636.51 us with the former one, Section 5.1).

6 Not met or not run
--------------------

The items below were not met or not run, each with its reason.

* The CPU time per sample at ff_hot is 344 s on the extracted column
  (make record-nominal_ff_hot), against 180 s. Five write phases cost about
  150 s of it, because the probe's guess extrapolated from two passes came
  out 17% long.
* No clean sf_cold record exists. Its figure comes from a run voided by a
  time-step abort, and the repeat with the biased sources timed out after 60
  minutes in its second trial (Section 5.1).
* The 1 um spread on the schematic was not repeated with this revision's
  deck (make record-spread_t1_1um was not run), so the schematic spreads of
  Section 5.3 come from different decks. The extracted one was run with this
  deck through signoff sim directly, not through its make target.
* The minimum-area spread is incomplete (6 of 16 samples bracketed, 3 gave
  no figure, 7 were not run), so it prints no sigma/mean. Where the probe's
  guess is short, the margins read far below the fail extend to a fail far
  above, and six trials then do not always reach 1%.
* A minimum-area T1 on the extracted column needs a second layout of the
  bit cell, which was not drawn.
* fs_hot needed all six trials, so a corner whose reads still discharge RBL
  fully at the guess is one trial from printing no figure. A guess that
  follows the supply as well would remove it.
