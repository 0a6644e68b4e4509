.. ===========================================================================
.. calibration.rst : calibrator, macro model and their benches
.. ===========================================================================

Calibration
===========

1 Function
----------

The calibrator (rtl/calibrator.sv) measures the retention of the replica
column after reset and outputs a refresh interval for the chip's refresh
controller. It repeats a trial: eight writes of one into the replica
cells, a hold, and eight reads. A trial passes when all eight cells read
one. The hold first doubles from 32 cycles until a trial fails, and a
binary search on the five mantissa bits then finds the longest passing
hold T_rep. The refresh code is 5/8 of T_rep, rounded down onto the code
grid. Until the first search ends, REFRESH_CODE is the minimum (320 ns) and
CAL_DONE is low.

Codes are {E[4:0], M[4:0]} for (32 + M) * 2^E cycles of the 100 MHz clock,
from 320 ns to 1,353 s in steps of 1/32 to 1/63. A trial holds every
replica cell exactly its code, from the CLK rise that captures its write to
the one that captures its read, so the trial's other writes and its WBL-low
cycle are counted in T_rep.

2 Ports
-------

The calibrator's ports are listed below. clk is the macro's CLK inverted, so
every replica input is launched at CLK fall and captured at the next CLK
rise. REP_Q is registered at the clk rise after the read's capture, 5 ns
after the CLK rise that launched the read.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Description
   * - clk
     - in
     - CLK inverted
   * - rst_n
     - in
     - asserts at once, released through a two-flop synchroniser
   * - REP_Q
     - in
     - replica read data
   * - REP_ADDR[2:0], REP_WE, REP_RE, REP_D
     - out
     - replica port of the macro
   * - REP_CE
     - out
     - high in every cycle that launches a replica access and in the
       WBL-low cycle after each write phase; the replica's clock may stop
       while it is low
   * - REFRESH_CODE[9:0]
     - out
     - refresh interval {E, M}, the minimum until CAL_DONE and from a
       failing poll until a new search ends
   * - CAL_DONE
     - out
     - high from the end of the first search
   * - CODE_TOP
     - out
     - the replica passed at the top of the range, and the code is 5/8 of
       that top

3 Search
--------

Each search starts with a check: zeros are written into the eight cells and
read back at once. A replica that reads a one there, or that fails its
first trial of 32 cycles, is taken as faulty, and the search starts again
with the code left at the minimum, so a REP_Q stuck at either level never
raises CAL_DONE. The doubling phase then runs trials at 32 * 2^E cycles.
After the first fail at E, the mantissa is searched at E - 1 from its top
bit down, five trials. A replica that still passes at E = 31, M = 31
outputs 5/8 of the top of the range with CODE_TOP high. A search takes
about eight replica retention times, a few milliseconds at ff_hot, about a
second at tt and several minutes at -40 C (Section 6 gives each corner's
code).

4 Tracking
----------

After a search the calibrator tracks the die. A poll comes every 1/32 of
T_rep and reads the replica cell that is rewritten next, and every fourth
poll writes one cell again, so each cell is rewritten once every T_rep and
is read at 28/32 to 31/32 of it. A cell therefore always nears the end of
its hold, and the polls never judge a cell older than the searches did,
which keeps the few polls' read loss from failing a cell that the search
passed. A cell not yet rewritten since tracking began is read but not
judged.

The first failing poll sets REFRESH_CODE to the minimum and starts a new
search. A result no longer than the code in force before the fail is
applied at once. A longer one is applied only when the next search gives
the same code, and the code stays the minimum until then. The tracking
follows a leakage that rises after CAL_DONE, but not a fall of the supply,
so the calibrator must be reset after the supply falls.

5 Model
-------

The macro model (rtl/sessionbuffer_model.sv) has the macro's logic ports.
Each of its 256 array and 8 replica cells holds a storage voltage that
decays between accesses as dV/dt = -s * m * I(V) / C(V), evaluated when the
cell is accessed with the exact solution of the table (ln I and C linear in
V between points). I(V) is the total current out of the storage node, C(V)
its capacitance, s a leakage scale and m the cell's own factor. A write of
one sets the cell's own written level, or the table's where the file gives
none. A cell reads one above its own fail level, and each read of a one
lowers it by the read loss. On a change of s or of the table, every cell
is first brought up to that instant.

The table of each corner comes from the characterisation bench
(sessionbuffer/characterise.py), run on exactly the retention transient's
instance list with the storage nodes of the extracted column held by
forcing sources on a falling staircase, from the retention deck's supply
ramp with uic. It prints one T1's threshold shift from its own deck and from
the retention deck, which must agree. benches/model/ holds the five corner
tables without mismatch, generated by make model-parameters, and the model
reads them as they are. The following table gives what the
characterisation printed (extracted column, nominal, make model-parameters,
673 CPU s for the five corners), beside the retention that the model gives
with that table and the transistor retention of the nominal records.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - Corner
     - I at 1 V
     - C near the written one
     - Written one
     - Fail level
     - Model retention
     - Transistor retention
   * - tt
     - 2.99e-14 A
     - 8.24 fF
     - 0.950 V
     - 0.478 V
     - 127.2 ms
     - 127.2 ms
   * - ss_cold
     - 2.42e-17 A
     - 7.64 fF
     - 0.734 V
     - 0.584 V
     - 48.10 s
     - 48.05 s
   * - ff_hot
     - 5.40e-12 A
     - 8.03 fF
     - 0.853 V
     - 0.404 V
     - 637.2 us
     - 637.9 us
   * - sf_cold
     - 2.15e-16 A
     - 8.01 fF
     - 0.788 V
     - 0.512 V
     - 10.06 s
     - 10.09 s
   * - fs_hot
     - 2.80e-12 A
     - 8.37 fF
     - 1.103 V
     - 0.444 V
     - 1,831 us
     - 1,840 us

The transistor figures are the nominal records of the retention document,
Section 5.1, and the model lies within 0.5% of them. This is not the
model_agreement row, which compares each mismatch sample with its own
transistor trial (Section 6).

6 Model against transistors
---------------------------

Two benches judge the model under mismatch at every corner. Each is a
command bench that first characterises its own mismatch sample on the
retention deck's instance list, as in Section 5, and both print I at 1 V
beside the leakage floor that sets gmin and abstol. A cell line of the
characterisation gives the cell's leak factor m (its current over the
table's, a geometric mean between its fail level and its written level),
its fail level and its written one. Each cell's fail level comes from one
read at a set level. The reads run from 40 mV below the fail level of the
corner's nominal table to 80 mV above it, 8 mV apart, because far below its
fail a cell's read margin no longer moves with its level, so it shows
nothing of the cell's own fail level.

model_agreement (sessionbuffer/agreement.py) puts the sample's rows on
column 0 of the model and runs benches/model_retention.sv in Icarus, which
writes the rows in order, reads row 15 back as the transistor trial does
and prints each row's retention, the time from its write to its first read
of zero. One transistor trial is then written as a plain deck on the
retention deck's circuit, every hold and row written in, with a stimulus of
its own (sessionbuffer/stimulus.py, written into the run's folder) whose
rounds carry only the slots that they read. Every point of a source is a
breakpoint, so the retention stimulus's unread slots cost the transient
about a fifth of its time points with nothing read in them. Seven rungs from
0.86 to 1.16 of the model's weakest retention, 5.1% apart, read the two to
four rows that the model puts within 8% of its weakest, and one round just
after the third rung, at 0.952 of the prediction, reads every row. The
worst cell lies between the shortest of the rows' longest passing holds and
the shortest hold at which any row read zero, each plus the write-to-read
offset. The error is the model against the end of this bracket farther from
it, in percent of that end. A trial in which every read passed is followed
by a second one whose ladder lies one ladder's span higher, 1.22 to 1.64 of
the prediction, and one in which a row never passed by a second one a span
lower, and the bracket is taken over both (design failure note, Agreement
trial with no failing read). A row never seen to pass, or no fail after the
second trial, gives no figure and fails the row.

The round of every row sits below the prediction because the model has
every row pass there, so every row has a passing read and the bracket holds
whichever row is truly the worst. A round of every row at the top rung, as
first planned, failed rows that the model rightly puts 8% to 16% above its
weakest and left them with no passing read (design failure note, Agreement
round of every row at the top rung). The bracket's lower end is therefore at
most 0.952 of the model, and a model that is exact reads about 5%.

calibration and model_agreement characterise the same corner and sample
with the same mismatch draw, so the first of them to start keeps its
characterisation in build/characterisation under a digest of every input
(the retention deck, the corner's nominal table, signoff's header and
netlist without their comment lines, the characterisation's own source and
the corner's settings), and the other waits for it and copies it. At tt both
benches gave the figures of the CI run of commit de14027 this way.

calibration (sessionbuffer/calibration.py) draws one die from the sample: 256
array and 8 replica cells whose ln(m), fail level and written one follow the
normal distribution of the 16 characterised rows, mean and covariance
alike, seeded by the sample's seed. Sixteen rows can't show the tail of 256,
so the cells are drawn from their distribution rather than resampled. The
covariance keeps the written level's rise with the leak, which both follow
T1's threshold. The characterisation's table reaches four staircase
levels (150 to 200 mV) above the highest written one of the rows, because
the model refuses a cell whose written one lies above its table, and a
drawn cell's written one can lie above every row's. benches/calibration.sv
runs the calibrator on that die in Icarus, with the clock scaled as in
logic_bench, and refresh_ratio is the interval of the code over the
array's worst retention in the model.

The following table gives both rows at every corner (extracted column,
clean-clone CI run of commit 21376bf). Model and transistor retention are the
model's weakest row and the trial's bracket, for the sample with the
largest error.

.. list-table::
   :header-rows: 1
   :widths: 12 22 36 30

   * - Corner
     - model_agreement
     - Model and transistor bracket
     - refresh_ratio
   * - tt
     - 5.03% in all 3
     - 107.5 ms, 102.4 to 112.9 ms
     - 0.715, 0.782
   * - ss_cold
     - 5.24%, 5.03%, 5.03%
     - 40.88 s, 38.84 to 38.92 s
     - 0.757, 0.847
   * - ff_hot
     - 5.03% in all 3
     - 587.2 us, 559.1 to 586.5 us
     - 0.671, 0.700
   * - sf_cold
     - 5.03% in all 3
     - 7.983 s, 7.600 to 8.381 s
     - 0.766, 0.850
   * - fs_hot
     - 5.03% in all 3
     - 1,728 us, 1,645 to 1,814 us
     - 0.637, 0.664

At ss_cold sample 1 the model puts row 1 weakest at 40.88 s, and the
transistor trial reads it as one at 38.84 s and as zero at 38.92 s, so the
model is 5.24% long. Row 15, read back right after its write, stands at
54.26 s in the model. Before the write driver's output stage was halved
(commit a6e464c) the model put it weakest at 32.53 s while the trial read it
as one up to 37.73 s, and the error there was 17.99%. The same row moves the
ss_cold tolerance record by -10.9%, a record that was not run again on the
smaller driver, so it stands in signoff/pending with that record.

Where the figure is 5.03%, the candidates failed on the rung just above the
prediction and the lower end is the round of every row, so the model lies
within the 5% step of the rungs. The refresh ratio rises at the cold corners
because the cells spread far more there.

The many-die record (make record-dies) runs the calibration bench at every
corner with two samples, pools each corner's 32 characterised rows and
calibrates 1,000 dies drawn from them in Verilator. The following table
gives its result (extracted column, model, run of commit 858f6a7, 1,332 CPU
s for the characterisations and 625 s for the dies).

.. list-table::
   :header-rows: 1
   :widths: 12 22 16 22 28

   * - Corner
     - Refresh ratio, 1st to 99th percentile
     - Dies outside 0.5 to 0.9
     - Array worst retention
     - Calibration time
   * - tt
     - 0.579 to 0.923 (0.513 to 1.051)
     - 18
     - 63.6 to 93.5 ms
     - 0.53 to 1.01 s
   * - ss_cold
     - 0.575 to 1.053 (0.505 to 1.152)
     - 135
     - 20.2 to 32.7 s
     - 214 to 431 s
   * - ff_hot
     - 0.598 to 0.759 (0.562 to 0.795)
     - 0
     - 451 to 550 us
     - 3.6 to 4.3 ms
   * - sf_cold
     - 0.566 to 1.080 (0.492 to 1.258)
     - 165
     - 4.07 to 6.81 s
     - 35 to 70 s
   * - fs_hot
     - 0.608 to 0.682 (0.578 to 0.699)
     - 0
     - 1.58 to 1.72 ms
     - 13.5 to 14.4 ms

Every die's array holds a one for at least 1.5 us at every corner, so the
array yield against that floor is 1,000 of 1,000. The refresh ratio is not
held at the cold corners. There a one is written only 0.15 V above its
fail level, so the spread of the cells' fail levels and of T1's threshold
give a sigma of ln(retention) of about 0.15 (from the mean ratio of 0.79 at
ss_cold, against 0.67 at ff_hot), above the 0.1 that the derating of 5/8
was set for, and the replica's worst of 8 stands well above the array's
worst of 256. A ratio above 1 refreshes after the array's worst cell has
failed. This stands in signoff/pending (refresh_ratio_dies).

The planted fault tests/faults/t1_minimum_area.patch draws T1 at the kit's
minimum nfet_01v8 size (W 0.42 um, L 0.15 um), as in the usual 3T1D cell,
in the bit cell schematic and in the column layout, which stays clean under
DRC and LVS. At tt the characterised rows then spread with a sigma of
ln(m) of 1.6 and a sigma of the written one of 54 to 58 mV, against 0.14
to 0.15 and 4.4 mV with the chosen T1 in the same two samples. The following
table gives refresh_ratio for the two samples of each corner without and
with the fault (calibration bench, model, cells drawn from the sample's
characterised extracted column). The figures without it are those of the
clean-clone CI run of commit 5bd820c, which signoff sim repeated at tt on
commit 7b3d94a. The figures with it come from signoff sim on a copy of
commit 7b3d94a with the patch applied.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Without the fault
     - With the fault
     - CPU s with the fault, two samples
   * - tt
     - 0.756, 0.775
     - 5.08, 8.56
     - 267
   * - ss_cold
     - 0.810, 0.898
     - no figure, the characterisation stops
     - 242
   * - ff_hot
     - 0.685, 0.708
     - 2.74, 4.16
     - 183
   * - sf_cold
     - 0.809, 0.867
     - 10.0, 22.6
     - 281
   * - fs_hot
     - 0.652, 0.645
     - 0.858, 0.990
     - 236

At ss_cold many of the minimum-area cells draw less than about 1e-18 A at
every level of the staircase, which is below what the characterisation
resolves at that corner's tolerances, so their measured current takes
either sign and the table can't be built. At fs_hot the sigma of ln(m)
with the fault is only 0.26 to 0.33, against 1.2 at ff_hot and 2.2 to 2.3
at sf_cold, and one sample of two stays inside the window. The cause of
the narrow spread at fs_hot is not traced. The fault's entry in signoff/sessionbuffer.toml therefore runs the
calibration bench at tt alone with both samples, and counts as caught only
when signoff sim reports the row as missed, so a run that stops is no catch.

7 Verification
--------------

The calibrator has three benches, each a command bench of signoff with no
corners. Their figures, from runs of signoff sim on this revision, are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 36 48

   * - Bench
     - Run
     - Figures
   * - logic_bench
     - Verilator, calibrator and model, about 60 CPU s with the build
     - failures 0, lost_bits 0
   * - logic_reset
     - Icarus, calibrator and a replica stand-in, about 2 CPU s
     - unknown_outputs 0 over 80,000 checks
   * - logic_flow
     - ORFS on sky130hd, slow ss_n40C_1v60, fast ff_n40C_1v95, 5% derate
     - route_violations 0, setup and hold slack 0.328 and 0.135 ns slow,
       0.803 and 0.113 ns fast, 908 cells of 8,597 um2 (clean-clone CI run
       of commit 4d09d71)

logic_bench runs the calibrator around the model at each corner's table,
with its clock period scaled by a power of two so that the replica's
retention is near 16,384 cycles, and prints the scale. Its refresh
controller reads and writes back one row every 1/16 of the output interval
and checks every read against the pattern. Its cases are the following.

* Calibration at each corner. The code must equal the one computed in the
  bench from the model's own retention, and three codes of tracking follow
  with no code change and no bit lost.
* Retention half a cycle above and half a cycle below a code, set by the
  leakage scale, which must give the two codes either side (design failure
  note, Replica trial one cycle too long).
* Leakage raised fourfold after CAL_DONE at fs_hot and at tt, with no array
  bit lost and the code of the fourfold leakage at the end.
* Reset in the middle of a search, which must restart it and give the same
  code.
* REP_Q stuck at zero and at one for 60,000 cycles, with CAL_DONE low and
  the minimum code throughout.
* A retention beyond the range, on a second calibrator whose range ends at
  E = 4, because the full range takes about 1e11 cycles to reach. It must
  give 5/8 of the top with CODE_TOP high.

Throughout, the bench fails if REP_CE is low while the last REP_WE captured
with REP_CE high was high, if REP_WE and REP_RE are high together, or if a
code other than the minimum comes before CAL_DONE. The planted fault
tests/faults/tracking_never_judged.patch drops the line that marks a
rewritten cell as tracked, so no poll is judged, and logic_bench must fail.

The codes of the corner cases were, at tt 8,28 (interval 78.6 ms, ratio to
the model's array retention 0.616), ss_cold 8,10 (28.2 s, 0.606), ff_hot 9,6
(389 us, 0.608), sf_cold 9,5 (6.21 s, 0.612) and fs_hot 8,23 (1.13 ms,
0.613), with the corner tables of commit 93ea453. The tables carry no mismatch, so array and replica keep the same
retention and these ratios are not the refresh_ratio row, which needs the
calibration bench with cells drawn from a sample's characterisation.

8 Transistor calibration run
----------------------------

make record-calibration (sessionbuffer/calibration_run.py, run by signoff
sim from benches/calibration_run.toml) calibrates the replica path from
reset on transistors at ff_hot, nominal, with the extracted column. The
calibrator runs in Icarus through ngspice's d_cosim, on a 100 MHz clock of
its own (calibrator_clocked in benches/calibrator_cosim.sv), and the
replica decoder and replica column see that clock only while REP_CE is
high, through one dac_bridge and a kit clock buffer. The replica pins reach
the macro through kit buffers, REP_Q comes back through an adc_bridge, and
pacing sines hold the step near 0.5 ns while REP_CE is high and near 25 ps
through every read. The run takes the retention deck's lines for gmin,
abstol and chgtol, sets xtrtol to 7 as the checkerboard does, and stops
when CAL_DONE has risen. The array is left out: it shares only VDD and
VREF with the replica path, and idle it draws leakage only.

A clock in ngspice's event domain fed into d_cosim lost its edges through
the holds (design failure note, Calibrator clock fed into d_cosim loses
edges), so the clock lives in Icarus. Icarus then runs ahead to its next
edge, and where ngspice rejects a step the shim reports a time reversal and
hands any changed input over late. The run fails if REP_Q changed within
1 ns before such a report by more than 1 ns, because REP_Q settles about
3 ns before the calibrator samples it.

The following table gives the run's figures, from the model's nominal
ff_hot table and from the retention record of the extracted column beside
them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Transistors (make record-calibration)
     - Model or record
   * - Refresh code E,M
     - 10,8
     - 9,6 at a clock scaled by 2 in logic_bench, the same interval
       within one mantissa step
   * - Refresh interval
     - 409.6 us
     - 389.1 us (logic_bench)
   * - Replica retention
     - passes a hold of 652 us and fails 667 us (its own trials)
     - 639.7 us (model's nominal table), 637.9 us (make
       record-nominal_ff_hot, array column)
   * - Interval over replica retention
     - 0.63
     - 0.61
   * - CAL_DONE after reset
     - 6.53 ms, about 10 replica retention times
     - about 8 retention times (architecture, Section 6)
   * - Active cycles on transistors
     - 323 of about 653,000
     -
   * - Time reversals in the shim, REP_Q handed over late
     - 320, none within 1 ns of a change of REP_Q
     -

The run of commit 44e2cb6 took 715 CPU s (ngspice and the shim on one thread).

9 Not built yet
---------------

The calibration bench draws the replica's cells from the array column's
characterisation, because the replica is the same column subcircuit, so a
fault in the replica's circuit alone would not move refresh_ratio until the
bench characterises the replica column itself. The calibrator routes to
908 cells against the 400 of the architecture.
