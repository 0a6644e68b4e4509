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
     - Sense amplifier and precharge on an RBL of 16 bit cells, by
       bisection of RBL against VREF.
     - Offset at the nominal sample. Schematic only. RBL carries the
       estimated wire of 1.5 fF for each cell, about twice the drawn
       column's, so the figure shows a systematic offset from the
       kickback mismatch and only its change across corners is read here.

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

The 24 crossing runs took 3,127 CPU seconds (column_access 479,
read_energy 2,580, sense_offset 68) and the 15 runs at the sign-off corners
1,833. They ran two at a time, with other simulations on the machine, and a
run's CPU time depends on that load.

5 Results
---------

The following tables were generated by sessionbuffer.crossings from one run
of ``make record-crossings`` on the design as committed with this document.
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
     - >= 40
     - <= 1.98
     - <= 0
     -
     -
     -
   * - ss_cold_rc_low
     - 1.924
     - 0.511
     - 160.7
     - 1.875
     - 0
     - extracted column
     - ``ss_cold_rc_low/column_access``
     - 46
   * - ff_hot_rc_high
     - 1.874
     - 0.838
     - 154.6
     - 1.869
     - 0
     - extracted column
     - ``ff_hot_rc_high/column_access``
     - 47
   * - ss_cold_hv
     - 1.423
     - 0.495
     - 130.5
     - 2.290 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/column_access``
     - 43
   * - ff_hot_hv
     - 1.471
     - 0.658
     - 133.6
     - 2.235 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/column_access``
     - 75
   * - ff_cold_hv
     - 1.043
     - 0.433
     - 152.2
     - 2.297 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/column_access``
     - 95
   * - ss_hot
     - 2.539
     - 0.945
     - 151.3
     - 1.879
     - 0
     - extracted column
     - ``ss_hot/column_access``
     - 49
   * - sf_hot
     - 2.168
     - 0.845
     - 162.4
     - 1.866
     - 0
     - extracted column
     - ``sf_hot/column_access``
     - 56
   * - fs_cold
     - 1.200
     - 0.485
     - 136.3
     - 2.277 (missed)
     - 0
     - extracted column
     - ``fs_cold/column_access``
     - 68
   * - tt
     - 1.608
     - 0.665
     - 144.2
     - 2.087 (missed)
     - 0
     - extracted column
     - ``tt/column_access``
     - 59
   * - ss_cold
     - 1.924
     - 0.511
     - 160.9
     - 1.875
     - 0
     - extracted column
     - ``ss_cold/column_access``
     - 65
   * - ff_hot
     - 1.874
     - 0.838
     - 154.4
     - 1.869
     - 0
     - extracted column
     - ``ff_hot/column_access``
     - 51
   * - sf_cold
     - 1.677
     - 0.674
     - 158.7
     - 1.948
     - 0
     - extracted column
     - ``sf_cold/column_access``
     - 65
   * - fs_hot
     - 1.706
     - 0.708
     - 125.1
     - 2.253 (missed)
     - 0
     - extracted column
     - ``fs_hot/column_access``
     - 51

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
     - 7.17
     - 0
     - extracted column
     - ``ss_cold_rc_low/read_energy``
     - 269
   * - ff_hot_rc_high
     - 9.01
     - 0
     - extracted column
     - ``ff_hot_rc_high/read_energy``
     - 277
   * - ss_cold_hv
     - 11.22 (missed)
     - 0
     - extracted column
     - ``ss_cold_hv/read_energy``
     - 349
   * - ff_hot_hv
     - 15.37 (missed)
     - 0
     - extracted column
     - ``ff_hot_hv/read_energy``
     - 356
   * - ff_cold_hv
     - 11.30 (missed)
     - 0
     - extracted column
     - ``ff_cold_hv/read_energy``
     - 350
   * - ss_hot
     - 7.66
     - 0
     - extracted column
     - ``ss_hot/read_energy``
     - 321
   * - sf_hot
     - 7.52
     - 0
     - extracted column
     - ``sf_hot/read_energy``
     - 315
   * - fs_cold
     - 11.54 (missed)
     - 0
     - extracted column
     - ``fs_cold/read_energy``
     - 343
   * - tt
     - 9.38
     - 0
     - extracted column
     - ``tt/read_energy``
     - 309
   * - ss_cold
     - 7.18
     - 0
     - extracted column
     - ``ss_cold/read_energy``
     - 296
   * - ff_hot
     - 9.01
     - 0
     - extracted column
     - ``ff_hot/read_energy``
     - 314
   * - sf_cold
     - 7.04
     - 0
     - extracted column
     - ``sf_cold/read_energy``
     - 313
   * - fs_hot
     - 13.38 (missed)
     - 0
     - extracted column
     - ``fs_hot/read_energy``
     - 263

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
     - -57.0
     - schematic
     - ``ss_cold_rc_low/sense_offset``
     - 7
   * - ff_hot_rc_high
     - -62.4
     - schematic
     - ``ff_hot_rc_high/sense_offset``
     - 8
   * - ss_cold_hv
     - -61.0
     - schematic
     - ``ss_cold_hv/sense_offset``
     - 9
   * - ff_hot_hv
     - -69.7
     - schematic
     - ``ff_hot_hv/sense_offset``
     - 9
   * - ff_cold_hv
     - -60.4
     - schematic
     - ``ff_cold_hv/sense_offset``
     - 8
   * - ss_hot
     - -65.5
     - schematic
     - ``ss_hot/sense_offset``
     - 8
   * - sf_hot
     - -62.7
     - schematic
     - ``sf_hot/sense_offset``
     - 9
   * - fs_cold
     - -61.7
     - schematic
     - ``fs_cold/sense_offset``
     - 9
   * - tt
     - -63.5
     - schematic
     - ``tt/sense_offset``
     - 11
   * - ss_cold
     - -57.0
     - schematic
     - ``ss_cold/sense_offset``
     - 8
   * - ff_hot
     - -62.4
     - schematic
     - ``ff_hot/sense_offset``
     - 12
   * - sf_cold
     - -53.7
     - schematic
     - ``sf_cold/sense_offset``
     - 8
   * - fs_hot
     - -71.6
     - schematic
     - ``fs_hot/sense_offset``
     - 9

6 Misses at the crossings
-------------------------

Every crossing wrote and read the column without a bit error, and read the
macro's ones without one. Two figures miss at a crossing, both at 1.98 V.
Read access is slowest at a corner other than the one its row is judged at,
and the passive crossings change nothing measurable.

**Device voltage at 1.98 V.** column_access misses the 1.98 V limit at every
crossing on the high supply: 2.290 V at ss_cold_hv, 2.235 V at ff_hot_hv,
2.297 V at ff_cold_hv and 2.277 V at fs_cold (extracted column). In every run
the peak is across T3 of row 15, from RBL to node X, just before RWL15 rises
for the read of the zero written in cycle 4. This is the device and the
moment of the fs_hot (2.253 V) and tt (2.088 V) misses, which stand on the
pending list. The waveforms of the same runs give the following levels at
that instant: RBL at 1.980 to 2.003 V, node X at -0.255 to -0.293 V and the
storage node at -0.258 to -0.287 V. The stored zero is pushed below ground
when WWL15 falls (design failure note, Stored zero pushed below ground), and
node X follows it. At 1.62 V the undershoot is -0.24 to -0.25 V and the peak
stays within the limit (1.866 to 1.879 V at ss_hot, sf_hot and both passive
crossings). At 1.98 V RBL is precharged to the supply and stands up to 23 mV
above it, so any undershoot of node X breaks the limit. A mend must hold
node X at or above ground before the read, and a smaller undershoot is not
enough.

**Read energy at 1.98 V.** read_energy gives 11.22 pJ at ss_cold_hv,
15.37 pJ at ff_hot_hv, 11.30 pJ at ff_cold_hv and 11.54 pJ at fs_cold, and
13.38 pJ at the sign-off corner fs_hot, against 10 pJ specified at tt, where
it is 9.38 pJ. The row binds at tt alone, so these are not misses of the row,
but the datasheet must give the read energy over the supply range. The
energy follows the square of the supply: the 7.18 pJ of ss_cold at 1.62 V
scales to 10.72 pJ at 1.98 V, against 11.22 pJ at ss_cold_hv. The hot excess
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
     - 15.37
     - 10.68
     - 3.16
     - 302
   * - ff_cold_hv
     - 11.30
     - 6.78
     - 0.005
     - 328

The idle cycle is cycle 1, after the write, with the clock running and no
access. The read itself adds 4.5 to 4.7 pJ over an idle cycle at both
temperatures. At 100 C about 3.2 pJ of every 10 ns cycle is static leakage
(0.16 mA), and the clocked periphery spends 6.8 to 7.5 pJ a cycle at
1.98 V, read or not.

**Read access at the hot end.** Read access is specified at ss_cold, where it
is 1.924 ns, but ss_hot takes 2.539 ns and sf_hot 2.168 ns. Both meet the
4 ns limit and miss the 2 ns stretch row, which is judged at ss_cold only.
Of the points run, the slowest read is slow and hot at 1.62 V, not slow and
cold, so the datasheet's read access should be taken at ss_hot.

**Passives.** ss_cold_rc_low and ss_cold differ by less than 0.1 ps in read
access and by 0.2 mV in zero-read margin (160.7 against 160.9 mV), and
ff_hot_rc_high and ff_hot by 0.2 mV (154.6 against 154.4 mV). The MIM
capacitor's 12% either way leaves VREF's kickback small against the margins.

**Sense amplifier offset.** The offset at the nominal sample lies between
-57.0 and -69.7 mV at the crossings and between -53.7 and -71.6 mV at the
sign-off corners, so no crossing moves it outside the sign-off corners'
spread. The figure carries the estimated RBL wire of its deck (Section 3)
and has no row.

7 Not run
---------

The crossings were not run with mismatch samples, and the checkerboard,
retention and column_read benches were not run at any crossing. The
checkerboard costs about 13 CPU minutes a corner and a retention sample
about 4.5 (signoff/pending), and the checkerboard still misses at ss_cold and
sf_cold. Both are to be run at the crossings once those items are mended.
