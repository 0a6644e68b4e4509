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

1. The scout trial reads all rows after a hold, first 0.95 of the corner's
   guess. Below 0 C, where the guess can be 13 times too long, it also reads
   row 0 after 0.03, 0.1 and 0.3 of that hold. At 27 C and above the guess
   lies within 20% of the figure or below it, where those early reads find
   nothing. Where the weakest margin is above 0.45 V, RBL is still discharged
   too far to predict from, and where it is below -0.15 V the cells have
   failed too far. The scout is then repeated at twice or half the hold until
   a pass and a fail bracket it. Where row 0 already failed in an early
   round, the next hold goes below that round instead.
2. Each row's fail is predicted from its last margin, extended to the
   threshold on its own slope where its last two margins lie in the linear
   range, and on 1.8 V per unit of ln(hold) otherwise, by at most a factor
   of two. The threshold is -30 mV, kept 5 mV above the highest margin that
   failed and 5 mV below the lowest that passed, and their midpoint once
   those lie within 60 mV.
3. A ladder trial reads the rows predicted to fail first (two, and up to four
   where they are predicted to fail below its last round) after five holds
   0.99% apart, the fourth of them at the earliest predicted fail, all kept
   beyond a known pass and below a known fail. Once a pass and a fail lie
   within 6%, or the weakest row's margin lies outside the linear range, the
   five holds split the bracket instead at equal ratios. The trial then
   reads all 16 rows once, 0.2% after the last of the five. Once such a read
   of all rows has caught a row outside the ladder's candidates, every later
   ladder also puts on its rungs each row not yet seen to pass within 1%
   below the shortest fail. Without mismatch the 16 cells fail within about
   1% of each other, so at a nominal cold corner that is every row.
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
and sets gmin (in S) and abstol to 1/100 of that. ngspice's truncation test
uses reltol times chgtol as its floor of charge, so chgtol is set to the
charge that this floor current moves over the corner's guess, divided by
reltol (1e-3). The guess is 0.57 ms at 100 C, the worst of 16 cells of the
extracted column in the clean-clone CI run, scaled by the same leakage
elsewhere. The values are given in the following table.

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

The largest step is the first hold over 200 (in a scout trial the hold of
its read of all rows), capped at 5 ms. A source that changes nothing sets
breakpoints at a tenth, a hundredth and so on down to 1e-6 of the hold
before each round, so the step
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

Most of a trial's CPU goes to its accepted time points, and the points of
each phase show where. They were counted from the time vector of each trial
(wrdata) beside ngspice's rusage, on mismatch samples 1 and 3 at ff_hot with
the search of commit c85bc77. A write phase takes about 1,900 points, a read
with the fine step about 175, and a slot that a round spans without reading
it about 46. The CLK and input sources still have points in an unread slot,
so ngspice stops at each of its edges and grows the step again from 10 ps.
A round of two reads thus takes about 1,000 points and a read of all 16 rows
about 2,800. The three early reads of row 0 in a scout took about 2,600
points between them, as much as its read of all rows, while at ff_hot they
never failed. By ngspice's count, which takes in rejected steps, sample 1
took 9,563 points and 165 CPU s for its scout and 15,543 points and 215 s
for one ladder of seven rounds of two reads, and sample 3 needed a second
ladder of four rows, 593 CPU s in all.

The search of Section 2 therefore leaves the early reads out at 27 C and
above, starts the scout at 0.95 of the guess so that the weakest margin lies
nearer the threshold, and puts five rounds on a ladder rather than seven,
which brings its read of all rows to 1.2% above the prediction. The
following table gives the first four samples at ff_hot before and after.
The CPU before is that of each sample in one signoff sim run with two
samples at a time. The CPU after is that of ngspice run directly, one sample
a core, on the deck that signoff sim wrote with the new control section put
in. The machine carried four to eight other simulations throughout, and the
same deck took 384 s on sample 1 and 593 s on sample 3 when run again under
that load, so CPU times here differ by up to 45% with load alone.

.. list-table::
   :header-rows: 1
   :widths: 8 22 12 10 22 12 10

   * - Sample
     - Before, figure (fail)
     - Trials, reads
     - CPU
     - After, figure (fail)
     - Trials, reads
     - CPU
   * - 1
     - 562.881 us (568.452)
     - 2, 49
     - 263 s
     - 566.210 us (567.342)
     - 2, 42
     - 250 s
   * - 2
     - 561.411 us (566.967)
     - 2, 49
     - 256 s
     - 560.661 us (566.210)
     - 2, 42
     - 225 s
   * - 3
     - 590.818 us (592.000)
     - 3, 93
     - 545 s
     - 587.957 us (593.776)
     - 2, 42
     - 248 s
   * - 4
     - 587.422 us (588.597)
     - 3, 93
     - 561 s
     - 581.695 us (587.452)
     - 2, 47
     - 306 s

Every new bracket agrees with the old one, as each pass end lies below the
other run's fail end. The new figures lie 0.1% to 1.0% from the old, because
a bracket one rung wide may sit anywhere within 1% below the fail, while the
old third trials of samples 3 and 4 happened to close within 0.2%. On sample
4 the old search saw all rows pass at 587.257 us and the new one saw a row
fail at 587.287 us. The time points fell from 25,106 to 20,074 on sample 1
and from 42,920 to 19,777 on sample 3.

Later, with the machine less loaded, the old and the new deck were run
again side by side on the same samples, with the same figures as in the
table. Samples 1 and 2 took 428 CPU s before and 360 s after in one signoff
sim run each, and samples 3 and 4, run directly, took 398 s and 443 s
before and 168 s and 215 s after. The four samples thus took 1,269 s before
and 743 s after, 186 s a sample.

Samples 5 to 16 were run the same way as those of the table, two at a time, on decks that differ
from that of sample 1 only in the seed of the mismatch draw, as signoff
writes them. All 16 samples took 2 trials and 42 to 47 reads, and 165 to
306 CPU s each, 220 s on average and 3,522 s in all, against 355 s and
5,675 s in the clean-clone CI run of commit bb3290a on another machine.
The CPU of a sample fell from about 250 s to 165 s as the machine's load
eased during the run, with the same reads. The figures ran from 540.1 to
596.4 us, with sigma/mean 0.030 as in that CI run. The first fail came at
the lowest round but one on sample 8, 2% below the prediction, so a ladder
needs the round below it.

The slots that a round does not read are now the largest cost that no read
buys. A ladder's round reads two to four rows, and the other 12 to 14 slots
still cost about 46 points each inside the round's span and about 32 after
it, so its five rounds carry some 3,000 points, near a third of the ladder.
Leaving them out needs a stimulus whose unread slots set no breakpoint. A
PWL point at the same time as the one before it draws a warning for each
such point whenever the circuit is parsed, and one a femtosecond after it is
taken as a breakpoint of its own (both tried on a deck of one resistor and
one capacitor), so the unread
slots would have to be moved into the hold before the next round.

5 Recorded runs
---------------

The records below are simulated outside CI by the make targets named, each
into build/record/NAME/, with the searches of commit 120e20b and, for the
cold corners, commit a21287f, whose ladders had seven rounds and whose
scouts read row 0 early at every corner. Unless a table says otherwise they simulate the drawn column extracted with
capacitance (build/layout/column.gds). The CPU times are the user time of
each make target while up to eight simulations shared the machine.

5.1 Nominal retention at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the worst-cell retention without mismatch on the
extracted column, with the failing end of its bracket.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 16 8 8 22

   * - Corner
     - Condition
     - Retention (pass)
     - Fail
     - Trials
     - CPU
     - Target
   * - tt
     - tt, 1.80 V, 27 C
     - 127.157 ms
     - 127.614 ms
     - 6
     - 832 s
     - make record-nominal_tt
   * - ss_cold
     - ss, 1.62 V, -40 C
     - 48.046 s
     - 48.457 s
     - 5
     - 1,419 s
     - make record-nominal_ss_cold
   * - ff_hot
     - ff, 1.62 V, 100 C
     - 637.863 us
     - 639.139 us
     - 6
     - 723 s
     - make record-nominal_ff_hot
   * - sf_cold
     - sf, 1.62 V, -40 C
     - 10.088 s
     - 10.188 s
     - 4
     - 907 s
     - make record-nominal_sf_cold
   * - fs_hot
     - fs, 1.98 V, 100 C
     - 1,839.87 us
     - 1,841.50 us
     - 8
     - 1,079 s
     - make record-nominal_fs_hot

The ss_cold and sf_cold rows come from commit a21287f and the others from
commit 120e20b, with the same tolerances. A floor falling to 1/10,000 of
T1's leakage at -40 C was tried and taken back (Section 5.2). With it tt gave
126.845 ms, sf_cold 9.930 s and ss_cold 42.793 s.

The ss_cold and sf_cold figures need the rule of Section 2, step 3, that
puts every row not yet proven on the rungs once a read of all rows has
caught a row outside the candidates (design failure note, Nominal cold
search without a figure). Before it, ten trials at each cold corner printed
no figure, because the 16 cells fail within about 1% of each other and
every ladder's read of all rows caught rows that had not been read on its
rungs (ss_cold ended with all rows passing at 47.234 s and a fail at
48.175 s, 2,151 CPU s). With the rule the next ladder read 15 or 16 rows on
every rung and the search ended one or two trials later.

With the search of Section 2, whose ladders have five rounds, two records
were run again while the machine carried other simulations.
make record-nominal_sf_cold gave 10.156 s with a fail at 10.256 s, inside
the bracket of the table, in five trials, 266 reads and 1,572 CPU s against
four trials and 907 s before. Its first ladder split a bracket of 6.67 s to
12.18 s into rounds 10.6% apart, and its second read every row on rounds up
to 10.007 s that all passed, so the fail came in the third.
make record-nominal_fs_hot gave 1,829.85 us with a fail at 1,847.96 us,
around the bracket of the table, in five trials, 170 reads and 893 CPU s
against eight trials and 1,079 s before.

5.2 Tolerances 100 times lower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table repeats a nominal run with gmin, abstol and chgtol all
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
     - 637.863 us
     - 639.138 us
     - +0.20%
     - make record-gmin_ff_hot (1,165 CPU s)
   * - ss_cold
     - 48.046 s
     - 42.793 s
     - -10.9%
     - make record-gmin_ss_cold (2,471 CPU s)
   * - ss_cold, 10,000 times lower
     - 48.046 s
     - 47.944 s
     - -0.2%
     - make record-gmin4_ss_cold (4,911 CPU s)

At ss_cold the record 100 times lower misses the 2% by one row, row 15,
which is read back right after its write. A trial with a 43.5 s hold read
it as one at the corner tolerances and as zero 100 times lower, its storage
node 26 mV lower after the hold, while every other row moved by less than
1 mV. 10,000 times lower the search gave 47.944 s, within 0.2% of the
corner tolerances, so the read-back row's figure does not converge as the
tolerances fall. A floor falling to 1/10,000 at -40 C was tried and taken
back for that reason (design failure note, Cold tolerance record moved by
the read-back row). The record stays open on the pending list. The earlier
search's pair at ss_cold, 47.671 s and 48.401 s (+1.53%), read its rows in
another order.

5.3 Spread of the technique
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn column has room for only the chosen T1, because its cell places
T1's gate contact, its drain strap and the storage node's metal at fixed
positions for a 1 um by 1 um device. A T1 of minimum area at the same W/L
(0.42 um by 0.42 um) would need a second layout, so both spreads are
recorded on the column's schematic (signoff sim --schematic) with the same
deck, the minimum-area one on a copy of the project whose bit cell netlist is
patched in build/ and whose search starts from 200 us. The following table
gives the worst-cell retention over 16 mismatch samples at ff_hot.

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
     - 16 of 16
     - 548.2 us
     - 513.2 us
     - 0.040
     - 4,685 s
     - make record-spread_t1_1um
   * - 0.42 um x 0.42 um
     - 16 of 16
     - 181.6 us
     - 133.1 us
     - 0.20
     - 6,453 s
     - make record-spread_t1_min

The samples gave, in sample order, 569.4, 526.0, 513.2, 547.1, 547.1, 547.1,
526.0, 588.4, 541.7, 566.4, 526.0, 579.2, 547.1, 526.0, 550.9 and 569.0 us
for the chosen T1, and 213.8, 152.0, 133.1, 181.1, 186.5, 171.8, 149.1,
259.8, 169.7, 205.1, 138.2, 225.2, 172.5, 140.9, 176.9 and 229.4 us for the
minimum-area T1. Every figure is bracketed to 1%, and samples whose fails lie
in the same 1% step of the same holds print the same figure, which is why
547.1 and 526.0 us repeat. The minimum-area T1 spreads five times wider and
keeps a one a third as long, because its gate is 5.7 times smaller and its
short channel leaks more at the same W/L.

5.4 Stored zero under a high write bitline
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This record was run with the deck and search of commit 72cfc5e and not
repeated since, because it replaces the search with its own holds.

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

* The CPU time per sample at ff_hot, 220 s on average over 16 samples on a
  shared machine, is above the 180 s of architecture, Section 5. The slots
  that the ladder's rounds do not read take about a third of a ladder
  (Section 4).
* At ss_cold the record with tolerances 100 times lower moves the figure by
  -10.9%, against the 2% allowed, through the read-back row alone, while
  10,000 times lower moves it by -0.2% (Section 5.2).
* A minimum-area T1 on the extracted column needs a second layout of the
  bit cell, which was not drawn, so both spreads are on the schematic.
