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
       its decoder, VREF capacitor. Row 5 holds ones and row 6 zeros, and
       row 5 is read after a read of row 6, after two idle cycles and after
       a write.
     - Supply energy of the costliest of the three reads of row 5, and bit
       errors of every read. Extracted columns, other blocks from their
       schematics.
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

The 24 crossing runs took 4,447 CPU seconds (column_access 410,
read_energy 3,917, sense_offset 120) and the 15 runs at the sign-off corners
2,557. They ran up to eight at a time, with other simulations on the
machine, and a run's CPU time depends on that load.

5 Results
---------

The following tables were generated by sessionbuffer.crossings from the
runs of ``make record-crossings`` on commit de8b770.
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
     - 1.926
     - 0.509
     - 161.3
     - 1.874
     - 0
     - extracted column
     - ``ss_cold_rc_low/column_access``
     - 43
   * - ff_hot_rc_high
     - 1.905
     - 0.839
     - 160.0
     - 1.869
     - 0
     - extracted column
     - ``ff_hot_rc_high/column_access``
     - 45
   * - ss_cold_hv
     - 1.451
     - 0.496
     - 131.3
     - 2.288 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/column_access``
     - 47
   * - ff_hot_hv
     - 1.475
     - 0.658
     - 142.2
     - 2.235 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/column_access``
     - 47
   * - ff_cold_hv
     - 1.049
     - 0.435
     - 156.0
     - 2.268 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/column_access``
     - 75
   * - ss_hot
     - 2.537
     - 0.945
     - 148.6
     - 1.878
     - 0
     - extracted column
     - ``ss_hot/column_access``
     - 54
   * - sf_hot
     - 2.172
     - 0.845
     - 157.7
     - 1.866
     - 0
     - extracted column
     - ``sf_hot/column_access``
     - 45
   * - fs_cold
     - 1.214
     - 0.486
     - 136.7
     - 2.300 (missed)
     - 0
     - extracted column
     - ``fs_cold/column_access``
     - 54
   * - tt
     - 1.618
     - 0.666
     - 143.2
     - 2.090 (missed)
     - 0
     - extracted column
     - ``tt/column_access``
     - 41
   * - ss_cold
     - 1.926
     - 0.509
     - 161.4
     - 1.874
     - 0
     - extracted column
     - ``ss_cold/column_access``
     - 39
   * - ff_hot
     - 1.905
     - 0.839
     - 159.9
     - 1.869
     - 0
     - extracted column
     - ``ff_hot/column_access``
     - 40
   * - sf_cold
     - 1.683
     - 0.674
     - 160.8
     - 1.932
     - 0
     - extracted column
     - ``sf_cold/column_access``
     - 49
   * - fs_hot
     - 1.716
     - 0.711
     - 129.6
     - 2.249 (missed)
     - 0
     - extracted column
     - ``fs_hot/column_access``
     - 46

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
     - 6.96
     - 0
     - extracted column
     - ``ss_cold_rc_low/read_energy``
     - 494
   * - ff_hot_rc_high
     - 8.75
     - 0
     - extracted column
     - ``ff_hot_rc_high/read_energy``
     - 501
   * - ss_cold_hv
     - 10.82 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/read_energy``
     - 498
   * - ff_hot_hv
     - 14.79 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/read_energy``
     - 490
   * - ff_cold_hv
     - 10.84 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/read_energy``
     - 519
   * - ss_hot
     - 7.42
     - 0
     - extracted column
     - ``ss_hot/read_energy``
     - 491
   * - sf_hot
     - 7.24
     - 0
     - extracted column
     - ``sf_hot/read_energy``
     - 450
   * - fs_cold
     - 11.12 (missed)
     - 0
     - extracted column
     - ``fs_cold/read_energy``
     - 474
   * - tt
     - 9.03
     - 0
     - extracted column
     - ``tt/read_energy``
     - 461
   * - ss_cold
     - 6.96
     - 0
     - extracted column
     - ``ss_cold/read_energy``
     - 460
   * - ff_hot
     - 8.75
     - 0
     - extracted column
     - ``ff_hot/read_energy``
     - 451
   * - sf_cold
     - 6.78
     - 0
     - extracted column
     - ``sf_cold/read_energy``
     - 459
   * - fs_hot
     - 12.94 (missed)
     - 0
     - extracted column
     - ``fs_hot/read_energy``
     - 444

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
     - 14
   * - ff_hot_rc_high
     - 37.3
     - extracted column
     - ``ff_hot_rc_high/sense_offset``
     - 13
   * - ss_cold_hv
     - 35.0
     - extracted column
     - ``ss_cold_hv/sense_offset``
     - 15
   * - ff_hot_hv
     - 39.9
     - extracted column
     - ``ff_hot_hv/sense_offset``
     - 18
   * - ff_cold_hv
     - 36.4
     - extracted column
     - ``ff_cold_hv/sense_offset``
     - 19
   * - ss_hot
     - 27.3
     - extracted column
     - ``ss_hot/sense_offset``
     - 14
   * - sf_hot
     - 37.9
     - extracted column
     - ``sf_hot/sense_offset``
     - 13
   * - fs_cold
     - 35.6
     - extracted column
     - ``fs_cold/sense_offset``
     - 16
   * - tt
     - 37.2
     - extracted column
     - ``tt/sense_offset``
     - 12
   * - ss_cold
     - 15.8
     - extracted column
     - ``ss_cold/sense_offset``
     - 12
   * - ff_hot
     - 37.2
     - extracted column
     - ``ff_hot/sense_offset``
     - 13
   * - sf_cold
     - 36.4
     - extracted column
     - ``sf_cold/sense_offset``
     - 15
   * - fs_hot
     - 39.0
     - extracted column
     - ``fs_hot/sense_offset``
     - 13

6 Misses at the crossings
-------------------------

Every crossing wrote and read the column without a bit error, and read the
macro's ones without one. Two figures miss at a crossing, both at 1.98 V.
Read access is slowest at a corner other than the one its row is judged at,
and the passive crossings change nothing measurable.

**Device voltage at 1.98 V.** column_access misses the 1.98 V limit at every
crossing on the high supply: 2.288 V at ss_cold_hv, 2.235 V at ff_hot_hv,
2.268 V at ff_cold_hv and 2.300 V at fs_cold (extracted column). In every run
the peak is across T3 of row 15, from RBL to node X, after a zero is
written into row 15 in cycle 4 and before it is read in cycle 5. This is the device and the
moment of the fs_hot (2.249 V) and tt (2.090 V) misses, which stand on the
pending list. The waveforms of the same runs give the following levels at
that instant: RBL at 1.980 to 2.004 V, node X at -0.255 to -0.299 V and the
storage node at -0.257 to -0.287 V. The stored zero is pushed below ground
when WWL15 falls (design failure note, Stored zero pushed below ground), and
node X follows it. At 1.62 V the undershoot is -0.24 to -0.25 V and the peak
stays within the limit (1.866 to 1.878 V at ss_hot, sf_hot and both passive
crossings). At 1.98 V RBL is precharged to the supply and stands up to 24 mV
above it, so any undershoot of node X breaks the limit. A mend must hold
node X at or above ground before the read, and a smaller undershoot is not
enough. The same runs show a second cause that no cell undershoot touches.
RBL rises to 2.081 to 2.093 V at about 110.7 ns, while the precharge
restores it after the read of cycle 9, and that alone puts more than 1.98 V
across T3 of any cell whose node X is at ground.

**Read energy at 1.98 V.** read_energy gives 10.82 pJ at ss_cold_hv,
14.79 pJ at ff_hot_hv, 10.84 pJ at ff_cold_hv and 11.12 pJ at fs_cold, and
12.94 pJ at the sign-off corner fs_hot, against 10 pJ specified at tt, where
it was 9.03 pJ. These runs precede the DIN gate and the smaller write
driver of commit a6e464c, the input flip-flops with clocked feedback and the
WEN gate of commit 21376bf, and the testbench's fourth to sixth reads, which
give 9.25 pJ at tt and 13.20 pJ at fs_hot (datasheet Section 4.2). The row binds
at tt alone, so these are not misses of the row, but the datasheet must
give the read energy over the supply range. The
energy follows the square of the supply: the 6.96 pJ of ss_cold at 1.62 V
scales to 10.40 pJ at 1.98 V, against 10.82 pJ at ss_cold_hv. The hot excess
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
     - 14.79
     - 4.72
     - 3.22
     - 517
   * - ff_cold_hv
     - 10.84
     - 1.37
     - 0.005
     - 531

The idle cycle is cycle 6, after another idle cycle, with the clock running
and no access. The read itself adds 9.5 to 10.1 pJ over an idle cycle at
both temperatures. At 100 C about 3.2 pJ of every 10 ns cycle is static
leakage (0.16 mA), and the clocked periphery spends about 1.4 pJ a cycle at
1.98 V when nothing is accessed.

**Read access at the hot end.** Read access is specified at ss_cold, where it
is 1.926 ns, but ss_hot takes 2.537 ns and sf_hot 2.172 ns. Both meet the
4 ns limit and miss the 2 ns stretch row, which is judged at ss_cold only.
Of the points run, the slowest read is slow and hot at 1.62 V, not slow and
cold, so the datasheet's read access should be taken at ss_hot.

**Passives.** ss_cold_rc_low and ss_cold give the same read access
(1.926 ns) and read energy (6.96 pJ), and zero-read margins of 161.3 and
161.4 mV. ff_hot_rc_high and ff_hot give 160.0 and 159.9 mV. The MIM
capacitor's 12% either way leaves VREF's kickback small against the margins.

**Sense amplifier offset.** The offset at the nominal sample lies between
15.7 and 39.9 mV at the crossings and between 15.8 and 39.0 mV at the
sign-off corners (extracted column). The smallest values come with the
slowest SAE edge, at ss_cold and ss_cold_rc_low (0.36 ns), and the passives
do not move it. No crossing leaves the sign-off corners' spread, so the
zero-read margin's limit of 78 mV, the worst mean plus three sigma over 30
samples at the sign-off corners (make record-offset), also covers the
crossings, where the margins are 131.3 mV and more.

7 Not run
---------

The crossings were not run with mismatch samples, and the checkerboard,
retention and column_read benches were not run at any crossing. The
checkerboard costs about 13 CPU minutes a corner and a retention sample
about 4.5 (signoff/pending).
