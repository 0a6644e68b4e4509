.. ===========================================================================
.. crossings.rst : corner crossings of the short benches
.. ===========================================================================

Corner crossings
================

1 Crossings
-----------

sessionbuffer is signed off at five corners: tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C, resistors and capacitors high), ff_hot (1.62 V, 100 C,
resistors and capacitors low), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V,
100 C). The specified ranges of 1.62 to 1.98 V and -40 to 100 C allow other
combinations, which these corners leave out. Each crossing takes a sign-off
corner and moves one axis, or two, to the other end of its range, keeping the
passives of that corner unless they are the axis moved. The crossings are run
once, outside CI, from benches/crossings.toml, which includes the sign-off
configuration and adds only the corners of the following table. Their full
conditions, as the run decks state them, are given in Section 5.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 18 12 30 40

   * - Crossing
     - From
     - Moved
     - Reason
   * - ss_cold_rc_low
     - ss_cold
     - res and cap to low
     - Passives against slow transistors: the smallest VREF capacitor
       with the slowest cells and sense amplifier
   * - ff_hot_rc_high
     - ff_hot
     - res and cap to high
     - Passives against fast transistors: the largest VREF capacitor with
       the strongest kickback and leakage
   * - ss_cold_hv
     - ss_cold
     - supply to 1.98 V
     - High supply at the cold end, with slow transistors
   * - ff_hot_hv
     - ff_hot
     - supply to 1.98 V
     - High supply at the hot end: the most leakage and switching energy
   * - ff_cold_hv
     - ff_hot
     - supply to 1.98 V, to -40 C
     - The fastest transistors in the ranges, with the sharpest wordline
       edges and the shortest strobe delays
   * - ss_hot
     - ss_cold
     - to 100 C
     - Slow and hot: the slowest read at low supply, with hot leakage on
       the bitlines
   * - sf_hot
     - sf_cold
     - to 100 C
     - Skewed process at the hot end, where the sf nfet_01v8 leaks more
       than ff
   * - fs_cold
     - fs_hot
     - to -40 C
     - Skewed process at the cold end, at high supply

The five sign-off corners are run by the same target, so that every crossing
can be compared with its own corner from the same design and netlists.

2 Passives
----------

The only kit passive in the design is the MIM capacitor that decouples VREF
(sky130_fd_pr__cap_mim_m3_1, W 25 L 25), in the macro and in the
column_access, sense_offset, retention and column_read testbenches. No kit resistor is used. The 1 kohm in series with the VREF
source stands for the reference's source impedance and is a plain resistor
of the testbench, so the resistor corner reaches nothing.

The cap corner sets the MIM capacitance through the kit's area capacitance
and edge bias. With the combined models that signoff loads, the capacitor is
about 1.12 pF at cap low, 1.27 pF typical and 1.42 pF at cap high. Magic's
extraction of the drawn column has no corner, and the estimated wire loads of
the SPICE levels and the testbench loads are fixed capacitors, so none of
them moves with the cap corner. The passive crossings therefore vary VREF's
decoupling alone, and through it how far VREF moves under the seventeen
sense amplifiers' kickback. ss_cold_rc_low and ff_hot_rc_high set it against
their transistors. The other crossings keep the passives of the corner they
come from, and sf_hot and fs_cold take the typical values as sf_cold and
fs_hot do.

3 Benches and blocks
--------------------

Each block is exercised by the shortest bench that contains it, as given in
the following table. Every bench runs at its nominal sample (--samples 0),
without mismatch.

.. list-table:: Benches
   :header-rows: 1
   :widths: 16 40 44

   * - Bench
     - Blocks
     - Figures and netlist
   * - column_access
     - One column (16 bit cells, precharge, write driver, sense amplifier
       and output latch) with the decoder, row drivers, timing block,
       input flops and DIN flop. The other fifteen columns are lumped on
       the wordlines and strobes.
     - Read access and write time of row 15, zero-read margin, largest
       device voltage, bit errors after cycles with WE and RE both high.
       Extracted column (parasitics "c"), other blocks from their
       schematics.
   * - read_energy
     - Whole macro: 16 columns, decoder, timing block, replica column with
       its decoder, VREF capacitor. Row 5 is written with ones and read
       three times.
     - Supply energy of the second read, and bit errors of the three
       reads. Extracted columns, other blocks from their schematics.
   * - sense_offset
     - One column with every row idle, its RBL precharged to VDD, by
       bisection of VREF around RBL. SAE comes from a buf_12 into the
       fifteen other columns' load.
     - Offset (RBL minus VREF at the SAE rise) at the nominal sample.
       Extracted column. Its limit is the zero-read margin's, which holds
       the offset's mean plus three sigma over mismatch.

column_read belongs to the column's own configuration (signoff/column.toml)
and was not run at the crossings. It measures read access as column_access
does, on the same extracted column.

4 Running
---------

``make record-crossings`` runs every bench at the eight crossings and the
five sign-off corners, two runs at a time, each with ``signoff sim
benches/crossings.toml BENCH --corner CORNER -j 2 --samples 0``. Run CORNER
of bench BENCH is kept in build/record/crossings/CORNER/BENCH, with its
signoff log and CPU time in build/record/crossings/CORNER/BENCH.log. The
target prints every figure of every run and then writes the tables of
Section 5 to build/record/crossings/table.rst with

.. code-block:: sh

   python3 -m sessionbuffer.crossings build/record/crossings CORNER ...

which reads each figure from the run's own logs and its netlist from the
run's cells file, marks each figure outside its row's limit, and fails on any
missing, repeated or unreadable figure. signoff exits 1 on a missed row,
which is a result here, so the target fails only where a figure is missing.
After a design change, the tables are rebuilt by running the target again
and copying table.rst into Section 5. ``make record-crossings-idle`` then
splits the read energy at two of the crossings (Section 6).

The 24 crossing runs took 2,917 CPU seconds (column_access 406,
read_energy 2,422, sense_offset 89 in its run on the drawn column) and the
15 runs at the sign-off corners 1,770. They ran two at a time, with other simulations on the machine, and a
run's CPU time depends on that load.

5 Results
---------

The following tables were generated by sessionbuffer.crossings from one run
of ``make record-crossings``. The sense_offset runs were made again after
the offset bench moved onto the drawn column, and the circuits and layout
did not change in between.
Each row names its run (build/record/crossings/CORNER/BENCH) and its
netlist. The Limit row holds the rows' limits. Read access and write time
are specified at ss_cold, read energy at tt and the rest at every corner,
and each limit is applied here at every crossing. The macro's read errors
have no row in read_energy and take the checkerboard's limit of none.
"(missed)" marks a figure outside its limit.

Each run's deck states its corner as given in the following table.

.. list-table:: Corners as simulated
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - res low, cap low
   * - ff_hot_rc_high
     - ff
     - 1.62
     - 100
     - res high, cap high
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - res high, cap high
   * - ff_hot_hv
     - ff
     - 1.98
     - 100
     - res low, cap low
   * - ff_cold_hv
     - ff
     - 1.98
     - -40
     - res low, cap low
   * - ss_hot
     - ss
     - 1.62
     - 100
     - res high, cap high
   * - sf_hot
     - sf
     - 1.62
     - 100
     - typical
   * - fs_cold
     - fs
     - 1.98
     - -40
     - typical
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - res high, cap high
   * - ff_hot
     - ff
     - 1.62
     - 100
     - res low, cap low
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.98
     - 100
     - typical

The figures of column_access are given in the following table.

.. list-table:: column_access
   :header-rows: 1

   * - Corner
     - Read access (ns)
     - Write time (ns)
     - Zero-read margin (mV)
     - Device voltage (V)
     - Bit errors
     - Netlist
     - Run
     - CPU (s)
   * - Limit
     - <= 4
     - <= 3
     - >= 78
     - <= 1.98
     - <= 0
     -
     -
     -
   * - ss_cold_rc_low
     - 1.924
     - 0.511
     - 161.3
     - 1.873
     - 0
     - extracted column
     - ``ss_cold_rc_low/column_access``
     - 37
   * - ff_hot_rc_high
     - 1.899
     - 0.838
     - 161.9
     - 1.869
     - 0
     - extracted column
     - ``ff_hot_rc_high/column_access``
     - 49
   * - ss_cold_hv
     - 1.427
     - 0.494
     - 140.0
     - 2.288 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/column_access``
     - 58
   * - ff_hot_hv
     - 1.488
     - 0.658
     - 131.5
     - 2.235 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/column_access``
     - 56
   * - ff_cold_hv
     - 1.055
     - 0.431
     - 140.9
     - 2.298 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/column_access``
     - 48
   * - ss_hot
     - 2.538
     - 0.943
     - 148.7
     - 1.878
     - 0
     - extracted column
     - ``ss_hot/column_access``
     - 47
   * - sf_hot
     - 2.172
     - 0.845
     - 156.3
     - 1.866
     - 0
     - extracted column
     - ``sf_hot/column_access``
     - 49
   * - fs_cold
     - 1.211
     - 0.485
     - 135.4
     - 2.297 (missed)
     - 0
     - extracted column
     - ``fs_cold/column_access``
     - 62
   * - tt
     - 1.620
     - 0.664
     - 141.2
     - 2.093 (missed)
     - 0
     - extracted column
     - ``tt/column_access``
     - 42
   * - ss_cold
     - 1.924
     - 0.511
     - 161.4
     - 1.873
     - 0
     - extracted column
     - ``ss_cold/column_access``
     - 62
   * - ff_hot
     - 1.899
     - 0.838
     - 161.7
     - 1.869
     - 0
     - extracted column
     - ``ff_hot/column_access``
     - 49
   * - sf_cold
     - 1.677
     - 0.675
     - 163.7
     - 1.932
     - 0
     - extracted column
     - ``sf_cold/column_access``
     - 46
   * - fs_hot
     - 1.709
     - 0.711
     - 126.7
     - 2.250 (missed)
     - 0
     - extracted column
     - ``fs_hot/column_access``
     - 50

The figures of read_energy are given in the following table.

.. list-table:: read_energy
   :header-rows: 1

   * - Corner
     - Read energy (pJ)
     - Bit errors
     - Netlist
     - Run
     - CPU (s)
   * - Limit
     - <= 10
     - <= 0
     -
     -
     -
   * - ss_cold_rc_low
     - 7.29
     - 0
     - extracted column
     - ``ss_cold_rc_low/read_energy``
     - 296
   * - ff_hot_rc_high
     - 9.15
     - 0
     - extracted column
     - ``ff_hot_rc_high/read_energy``
     - 306
   * - ss_cold_hv
     - 11.37 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/read_energy``
     - 295
   * - ff_hot_hv
     - 15.55 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/read_energy``
     - 286
   * - ff_cold_hv
     - 11.49 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/read_energy``
     - 315
   * - ss_hot
     - 7.78
     - 0
     - extracted column
     - ``ss_hot/read_energy``
     - 312
   * - sf_hot
     - 7.63
     - 0
     - extracted column
     - ``sf_hot/read_energy``
     - 302
   * - fs_cold
     - 11.70 (missed)
     - 0
     - extracted column
     - ``fs_cold/read_energy``
     - 308
   * - tt
     - 9.51
     - 0
     - extracted column
     - ``tt/read_energy``
     - 271
   * - ss_cold
     - 7.29
     - 0
     - extracted column
     - ``ss_cold/read_energy``
     - 282
   * - ff_hot
     - 9.15
     - 0
     - extracted column
     - ``ff_hot/read_energy``
     - 331
   * - sf_cold
     - 7.14
     - 0
     - extracted column
     - ``sf_cold/read_energy``
     - 305
   * - fs_hot
     - 13.57 (missed)
     - 0
     - extracted column
     - ``fs_hot/read_energy``
     - 276

The figures of sense_offset are given in the following table.

.. list-table:: sense_offset
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Netlist
     - Run
     - CPU (s)
   * - Limit
     - none
     -
     -
     -
   * - ss_cold_rc_low
     - 15.7
     - extracted column
     - ``ss_cold_rc_low/sense_offset``
     - 12
   * - ff_hot_rc_high
     - 37.3
     - extracted column
     - ``ff_hot_rc_high/sense_offset``
     - 11
   * - ss_cold_hv
     - 35.0
     - extracted column
     - ``ss_cold_hv/sense_offset``
     - 11
   * - ff_hot_hv
     - 39.9
     - extracted column
     - ``ff_hot_hv/sense_offset``
     - 11
   * - ff_cold_hv
     - 36.4
     - extracted column
     - ``ff_cold_hv/sense_offset``
     - 11
   * - ss_hot
     - 27.3
     - extracted column
     - ``ss_hot/sense_offset``
     - 11
   * - sf_hot
     - 37.9
     - extracted column
     - ``sf_hot/sense_offset``
     - 12
   * - fs_cold
     - 35.6
     - extracted column
     - ``fs_cold/sense_offset``
     - 11
   * - tt
     - 37.2
     - extracted column
     - ``tt/sense_offset``
     - 11
   * - ss_cold
     - 15.8
     - extracted column
     - ``ss_cold/sense_offset``
     - 11
   * - ff_hot
     - 37.2
     - extracted column
     - ``ff_hot/sense_offset``
     - 11
   * - sf_cold
     - 36.4
     - extracted column
     - ``sf_cold/sense_offset``
     - 12
   * - fs_hot
     - 39.0
     - extracted column
     - ``fs_hot/sense_offset``
     - 11

6 Misses at the crossings
-------------------------

Every crossing wrote and read the column without a bit error, and read the
macro's ones without one. Two figures miss at a crossing, both at 1.98 V.
Read access is slowest at a corner other than the one its row is judged at,
and the passive crossings change nothing measurable.

**Device voltage at 1.98 V.** column_access misses the 1.98 V limit at every
crossing on the high supply: 2.288 V at ss_cold_hv, 2.235 V at ff_hot_hv,
2.298 V at ff_cold_hv and 2.297 V at fs_cold (extracted column). In every run
the peak is across T3 of row 15, from RBL to node X, after a zero is
written into row 15 in cycle 4 and before it is read in cycle 5. This is the device and the
moment of the fs_hot (2.250 V) and tt (2.093 V) misses, which stand on the
pending list. The waveforms of the same runs give the following levels at
that instant: RBL at 1.980 to 2.003 V, node X at -0.255 to -0.296 V and the
storage node at -0.258 to -0.287 V. The stored zero is pushed below ground
when WWL15 falls (design failure note, Stored zero pushed below ground), and
node X follows it. At 1.62 V the undershoot is -0.24 to -0.25 V and the peak
stays within the limit (1.866 to 1.878 V at ss_hot, sf_hot and both passive
crossings). At 1.98 V RBL is precharged to the supply and stands up to 23 mV
above it, so any undershoot of node X breaks the limit. A mend must hold
node X at or above ground before the read, and a smaller undershoot is not
enough. The same runs show a second cause that no cell undershoot touches.
RBL rises to 2.082 to 2.095 V at about 110.6 ns, while the precharge
restores it after the read of cycle 9, and that alone puts more than 1.98 V
across T3 of any cell whose node X is at ground.

**Read energy at 1.98 V.** read_energy gives 11.37 pJ at ss_cold_hv,
15.55 pJ at ff_hot_hv, 11.49 pJ at ff_cold_hv and 11.70 pJ at fs_cold, and
13.57 pJ at the sign-off corner fs_hot, against 10 pJ specified at tt, where
it is 9.51 pJ. The row binds at tt alone, so these are not misses of the row,
but the datasheet must give the read energy over the supply range. The
energy follows the square of the supply: the 7.29 pJ of ss_cold at 1.62 V
scales to 10.88 pJ at 1.98 V, against 11.37 pJ at ss_cold_hv. The hot excess
was split on copies of the ff_hot_hv and ff_cold_hv decks with two more
measures (``make record-crossings-idle``, run after the crossings), as given
in the following table.

.. list-table:: Read energy split at 1.98 V (macro, extracted columns)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Read cycle (pJ)
     - Idle cycle (pJ)
     - Clock stopped, 10 ns (pJ)
     - CPU (s)
   * - ff_hot_hv
     - 15.55
     - 10.78
     - 3.20
     - 296
   * - ff_cold_hv
     - 11.49
     - 6.88
     - 0.005
     - 312

The idle cycle is cycle 1, after the write, with the clock running and no
access. The read itself adds 4.6 to 4.8 pJ over an idle cycle at both
temperatures. At 100 C about 3.2 pJ of every 10 ns cycle is static leakage
(0.16 mA), and the clocked periphery spends 6.9 to 7.6 pJ a cycle at
1.98 V, read or not.

**Read access at the hot end.** Read access is specified at ss_cold, where it
is 1.924 ns, but ss_hot takes 2.538 ns and sf_hot 2.172 ns. Both meet the
4 ns limit and miss the 2 ns stretch row, which is judged at ss_cold only.
Of the points run, the slowest read is slow and hot at 1.62 V, not slow and
cold, so the datasheet's read access should be taken at ss_hot.

**Passives.** ss_cold_rc_low and ss_cold give the same read access
(1.924 ns) and read energy (7.29 pJ), and zero-read margins of 161.3 and
161.4 mV. ff_hot_rc_high and ff_hot give 161.9 and 161.7 mV. The MIM
capacitor's 12% either way leaves VREF's kickback small against the margins.

**Sense amplifier offset.** The offset at the nominal sample lies between
15.7 and 39.9 mV at the crossings and between 15.8 and 39.0 mV at the
sign-off corners (extracted column). The smallest values come with the
slowest SAE edge, at ss_cold and ss_cold_rc_low (0.36 ns), and the passives
do not move it. No crossing leaves the sign-off corners' spread, so the
zero-read margin's limit of 78 mV, the worst mean plus three sigma over 30
samples at the sign-off corners (make record-offset), also covers the
crossings, where the margins are 131.5 mV and more.

7 Not run
---------

The crossings were not run with mismatch samples, and the checkerboard,
retention and column_read benches were not run at any crossing. The
checkerboard costs about 13 CPU minutes a corner and a retention sample
about 4.5 (signoff/pending).
