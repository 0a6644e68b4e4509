.. ===========================================================================
.. datasheet.rst : sessionbuffer macro datasheet
.. ===========================================================================

sessionbuffer datasheet
=======================

1 Description
-------------

sessionbuffer is a 256-bit gain-cell eDRAM macro in SKY130, organised as 16
words of 16 bits, with a clock of 100 MHz and a supply of 1.62 to 1.98 V over
-40 to 100 C. Every bit is a 3T1D cell with a write device T1 of 1 um by
1 um, whose large gate area keeps the spread of retention small. A replica
column of eight cells with its own port lets the calibrator measure retention
after reset and output a refresh-interval code for the chip's refresh
controller. The calibrator is a separate synthesised block.

Every figure below names the run that gave it and the netlist it comes from.
"Extracted column" means the drawn column extracted with capacitance, with
every other block from its schematic. "Model" means the real-number model of
the macro, whose tables come from a characterisation of the extracted column
(calibration document, Section 5). Unless a table says otherwise, figures of
the sign-off rows come from the clean-clone CI run of commit 21376bf.

2 Function and ports
--------------------

2.1 Macro
~~~~~~~~~

The macro works in one clock cycle. ADDR, WE, RE, DIN and the replica inputs
are captured by flip-flops on CLK rise, so they are launched at CLK fall.
Clock gates, whose latches are open while CLK is low, keep idle flip-flops
still. The DIN flip-flops take a clock only in cycles with WE high, and the
replica port only in cycles with REP_WE or REP_RE high and in the cycle after
a replica write. In the high half of the cycle the selected row is written
or read, and in the low half the wordlines fall, RBL precharges and the sense
amplifiers reset. After a write, WBL returns low once the write wordline is
off, when CLK_SAE of the timing block falls (WEN falls 3.2 ns after CLK fall
at ff_hot and 3.7 ns at ss_cold, column_access, nominal). DOUT holds the
last read. The replica column is the array's column block with
rows 8 to 15 tied off, strobed only by its own port, so array traffic never
disturbs a replica hold. The macro's ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - CLK
     - in
     - 100 MHz, 50% duty
   * - ADDR[3:0]
     - in
     - row address
   * - WE, RE
     - in
     - write and read enables, a cycle with both high does nothing
   * - DIN[15:0]
     - in
     - write data
   * - DOUT[15:0]
     - out
     - read data, held until the next read
   * - VREF
     - in
     - sense reference, VDD - 0.2 V, from a source of at least 1 kohm,
       decoupled inside by a 1.27 pF MIM capacitor (typical)
   * - REP_ADDR[2:0], REP_WE, REP_RE, REP_D
     - in
     - replica port, independent of the array
   * - REP_Q
     - out
     - replica read data

The operations of one cycle are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Operation
     - WE
     - RE
     - Action
   * - Write
     - 1
     - 0
     - WWL of ADDR rises, WBL carries DIN, the row stores DIN
   * - Read
     - 0
     - 1
     - RWL of ADDR rises, the sense amplifiers compare RBL with VREF at SAE,
       DOUT takes the row
   * - Idle
     - 0
     - 0
     - WBL low, precharge on, DOUT unchanged
   * - Both
     - 1
     - 1
     - nothing is written or read, DOUT unchanged

2.2 Calibrator
~~~~~~~~~~~~~~

The calibrator (rtl/calibrator.sv) runs on CLK inverted and drives the replica
port. After rst_n it writes ones into the eight replica cells, waits, reads
them back, and searches the longest passing wait T_rep. Its output code is
5/8 of T_rep. Until CAL_DONE the code is the minimum (320 ns), which is safe
at every corner. After CAL_DONE it polls the replica and restarts the search
from the minimum code on the first failing poll (calibration document,
Sections 3 and 4). The tracking follows a leakage that rises after
CAL_DONE, but not a fall of the supply, so the calibrator must be reset
after the supply falls. Its ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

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
     - high in every cycle that launches a replica access and in the WBL-low
       cycle after each write phase, so the replica's clock may stop while it
       is low
   * - REFRESH_CODE[9:0]
     - out
     - refresh interval {E[4:0], M[4:0]}
   * - CAL_DONE
     - out
     - high from the end of the first search
   * - CODE_TOP
     - out
     - the replica passed at the top of the range, and the code is 5/8 of
       that top

The code {E, M} stands for (32 + M) * 2^E cycles of the 100 MHz clock, from
320 ns (0, 0) to 1,353 s (31, 31), in steps of 1/63 to 1/32 of the interval.
The chip's refresh controller must read and write back each of the 16 rows
once per interval.

3 Timing
--------

Timing is given in the following table. Read access runs from RWL at half
supply to DOUT at half supply, and write time from WWL at half supply until
the storage node reaches 90% of its written level. Both come from
column_access on the extracted column, row 15, the cell farthest from the
sense amplifier.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - Parameter
     - Value
     - Limit
     - Condition and run
   * - Clock frequency
     - 100 MHz
     - specified
     - every bench
   * - Read access
     - 1.98 ns
     - 4 ns (stretch 2 ns)
     - ss_cold, worst of 8 mismatch samples (1.93 ns nominal), column_access
   * - Read access, slowest crossing
     - 2.54 ns
     - 4 ns
     - ss, 1.62 V, 100 C, nominal, make record-crossings (tables of
       commit de8b770, crossings document, Section 5)
   * - Write time
     - 0.51 ns
     - 3 ns
     - ss_cold, worst of 8 mismatch samples, column_access
   * - Input setup and hold to CLK rise
     - 5 ns, 5 ns
     - none
     - as driven by every bench (inputs launched at CLK fall through kit
       buffers), not characterised further
   * - REP_Q to the calibrator
     - 5 ns
     - none
     - registered at the clk rise after the read's CLK rise

The input flip-flops' own setup and hold times were not measured. The
calibrator meets setup and hold on sky130hd with a 5% derate, with slacks of
0.328 and 0.135 ns at ss, 1.60 V, -40 C and 0.803 and 0.113 ns at ff, 1.95 V,
-40 C (logic_flow).

4 Electrical characteristics
----------------------------

4.1 Corners
~~~~~~~~~~~

The five sign-off corners are given in the following table. They reach both
ends of the temperature and supply ranges.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.62 V
     - 100 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V
     - 100 C
     - typical

4.2 Characteristics over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characteristics at every corner are given in the following table. The
last column names the run and the netlist. Figures marked (missed) lie
outside their limit, and stand on the pending list with their cause in
Section 9.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 30

   * - Figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Run and netlist
   * - Checkerboard bit errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - checkerboard, whole macro with extracted columns, nominal
   * - Replica read errors, array busy (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - checkerboard, as above
   * - Read access, ns (4)
     - 1.61
     - 1.93
     - 1.91
     - 1.69
     - 1.71
     - column_access, extracted column, nominal, CI run of commit 21376bf
   * - Write time, ns (3)
     - 0.66
     - 0.51
     - 0.84
     - 0.68
     - 0.71
     - as above
   * - Zero-read margin, mV (78)
     - 140
     - 162
     - 156
     - 161
     - 126
     - column_access, extracted column, nominal
   * - Device voltage, column, V (1.98)
     - 2.10 (missed)
     - 1.87
     - 1.87
     - 1.95
     - 2.25 (missed)
     - column_access, extracted column, nominal
   * - Device voltage, macro, V (1.98)
     - 2.19 (missed)
     - 2.02 (missed)
     - 1.94
     - 2.01 (missed)
     - 2.35 (missed)
     - checkerboard, whole macro, nominal
   * - Read energy, pJ (10 at tt)
     - 9.25
     - 7.13
     - 8.86
     - 6.93
     - 13.20
     - read_energy, whole macro with extracted columns, nominal, with each
       DOUT loaded by one sky130_fd_sc_hd__inv_1 and no wire, the tt figure
       from CI and the others from signoff sim read_energy at each corner on
       commit 21376bf
   * - Nominal retention
     - 126.3 ms
     - 48.05 s
     - 633.7 us
     - 10.09 s
     - 1,830 us
     - retention, extracted column, nominal, Section 5.1
   * - Model retention
     - 127.1 ms
     - 48.05 s
     - 637.1 us
     - 10.06 s
     - 1,831 us
     - model of the corner's nominal table, Section 5.1
   * - Model against transistors, % (15)
     - 5.03
     - 5.24
     - 5.03
     - 5.03
     - 5.03
     - model_agreement, worst of 3 samples, model against one trial on the
       extracted column
   * - Refresh ratio (0.5 to 0.9)
     - 0.715, 0.782
     - 0.757, 0.847
     - 0.671, 0.700
     - 0.766, 0.850
     - 0.637, 0.664
     - calibration, 2 samples, model with cells drawn from each sample's
       characterised extracted column

The headline figure is the worst-sample retention at ff_hot, 523.3 us over 16
mismatch samples (523.3 to 605.8 us, each bracketed by a fail less than 1%
above) against a limit of 1.5 us and a stretch of 10 us (retention, extracted
column). The sense amplifier's offset on the drawn column is 48 to 77 mV as
mean plus three sigma over 30 samples a corner, and the zero-read margin's
limit of 78 mV holds all of it (make record-offset). The read energy at
1.98 V is 13.20 pJ at fs_hot, and was 10.8 to 14.8 pJ at the crossings on
commit de8b770, before the DIN gate, the smaller write driver, the input
flip-flops with clocked feedback and the WEN gate, above the
10 pJ that binds at tt alone (crossings document, Section 6).

5 Retention
-----------

5.1 Retention against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A stored one decays by T1's subthreshold leakage to WBL and by the storage
node's junction leakage. At tt their sum at 1 V rises from 5.5e-17 A at -40
C to 4.0e-12 A at 100 C, so retention spans more than four decades over the
temperature range. The figure gives the worst-cell retention without
mismatch against temperature. The line is the model at tt and 1.80 V, from
tables that make record-temperatures characterised on the extracted column
at five temperatures. The open squares are the model of each sign-off
corner's own table, the crosses the transistor retention of the retention
bench on the extracted column at the same corner, and the diamond the model
at fs, 1.98 V, -40 C, where the cells hold longest.

.. image:: datasheet_retention.png
   :alt: worst-cell retention against temperature, model and transistors

The figure was made by make datasheet-plots from make record-temperatures
(commit 64467f2, run twice with the same figures, 845 and 1,004 CPU s for
the six characterisations and about 50 s for the model runs) and the nominal
retention records. The records are given in the
following table with the model of the same corner. A record gives the
hold at which every row passed and the shortest failing hold, less than 1%
above it.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 14 8 30

   * - Corner
     - Transistors (fail)
     - Model
     - Difference
     - CPU
     - Record
   * - tt
     - 126.28 ms (127.23 ms)
     - 127.14 ms
     - +0.7%
     - 799 s
     - make record-nominal_tt, commit 64467f2
   * - ss_cold
     - 48.05 s (48.46 s)
     - 48.05 s
     - 0.0%
     - 1,419 s
     - make record-nominal_ss_cold, commit a21287f
   * - ff_hot
     - 633.69 us (636.82 us)
     - 637.12 us
     - +0.5%
     - 493 s
     - make record-nominal_ff_hot, commit 64467f2
   * - sf_cold
     - 10.09 s (10.19 s)
     - 10.06 s
     - -0.3%
     - 907 s
     - make record-nominal_sf_cold, commit a21287f
   * - fs_hot
     - 1,829.85 us (1,847.96 us)
     - 1,830.9 us
     - +0.1%
     - 740 s
     - make record-nominal_fs_hot, commit 64467f2

The model's curve at tt is given in the following table, with the corner of
the longest retention in the specified ranges (fs, 1.98 V, -40 C), which the
same record characterised.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Condition
     - I at 1 V
     - Written one
     - Fail level
     - Model retention
     - Record corner
   * - tt, 1.80 V, -40 C
     - 5.53e-17 A
     - 0.910 V
     - 0.543 V
     - 54.45 s
     - tt_minus40
   * - tt, 1.80 V, 0 C
     - 3.38e-15 A
     - 0.935 V
     - 0.503 V
     - 1.038 s
     - tt_0
   * - tt, 1.80 V, 27 C
     - 2.99e-14 A
     - 0.950 V
     - 0.475 V
     - 127.7 ms
     - tt_27
   * - tt, 1.80 V, 60 C
     - 2.97e-13 A
     - 0.966 V
     - 0.451 V
     - 13.73 ms
     - tt_60
   * - tt, 1.80 V, 100 C
     - 3.96e-12 A
     - 0.983 V
     - 0.409 V
     - 1.121 ms
     - tt_100
   * - fs, 1.98 V, -40 C
     - 1.40e-17 A
     - 1.031 V
     - 0.575 V
     - 263.6 s
     - fs_cold

The table at 27 C repeats the committed tt table to within 0.5% of the
model's retention (127.7 ms against 127.1 ms), because its reads are centred
on a guess of the fail level rather than on the table's. At -40 C the
characterisation prints a settled change of 1.29 (tt) and 2.59 (fs), but in
the record's hold waveforms these changes lie at the 0.05 V and 0.10 V steps,
below the fail level. Between the fail level and the written one the current
moves by at most 2.2% (tt) and 7.7% (fs) over the last quarter of a step.

5.2 Retention distribution against a minimum-area T1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figure gives the model retention of every characterised cell at ff_hot,
for the drawn T1 and for a T1 of the kit's minimum size (W 0.42 um, L
0.15 um) as in the usual 3T1D cell. make record-t1_area runs the calibration
bench at ff_hot with two mismatch samples, in the project and in a copy whose
bit cell schematic and layout script carry the planted fault
tests/faults/t1_minimum_area.patch. Each of the 32 characterised cells of the
extracted column then gets its retention from the model, as model_agreement
gives it for one sample.

.. image:: datasheet_t1.png
   :alt: cell retention at ff_hot for the drawn and the minimum-area T1

The figure was made by make datasheet-plots from make record-t1_area (commit
64467f2 with the patch, 403 CPU s for the drawn T1 and 273 s for the
minimum-area one, each for two characterisations). Its figures are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 26

   * - T1
     - Cells
     - Lowest
     - Mean
     - Sigma of ln(retention)
   * - 1 um x 1 um (drawn)
     - 32
     - 545 us
     - 626 us
     - 0.068
   * - 0.42 um x 0.15 um (kit minimum)
     - 32
     - 32 us
     - 576 us
     - 1.09

The minimum-area T1 spreads the cells' retention 16 times wider, and its
weakest of 32 cells holds a one 17 times shorter than the drawn T1's. The
drawn T1 stays within the sigma of 0.1 of architecture, Section 5. The
replica's worst of 8 then no longer tracks the array's worst of 256. The
die drawn from the second minimum-area sample calibrated to a refresh ratio
of 4.16 (replica 187 us against an array worst of 27.7 us), and the die of
the first sample could not be loaded, because a drawn cell's written one lay
above the top of the characterised table. Note that model_agreement was never
run on the minimum-area T1, so the model's error there is not known.

The spread was also recorded on the column's schematic with a minimum-area
T1 of the same W/L as the drawn one, with the transistor retention bench
(retention document, Section 5.3). The worst-cell retention over 16 mismatch
samples at ff_hot is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - T1
     - Mean
     - Lowest
     - Sigma/mean
     - Record
   * - 1 um x 1 um (drawn)
     - 548.2 us
     - 513.2 us
     - 0.040
     - make record-spread_t1_1um, schematic, 4,685 CPU s
   * - 0.42 um x 0.42 um
     - 181.6 us
     - 133.1 us
     - 0.20
     - make record-spread_t1_min, schematic, 6,453 CPU s

On the extracted column the drawn T1 gives a sigma/mean of 0.030 over the 16
samples of the retention row. The transistor retention of a minimum-area T1
on the extracted column was not run, because 16 samples cost about 60 to 70
CPU minutes.

6 Calibration
-------------

6.1 Refresh code and calibration time against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A search takes about eight replica retention times, because the doubling
phase waits about three of them and the five mantissa trials about five.
The figure gives the refresh
interval and the calibration time against temperature. The line is the
calibrator on the model at tt and 1.80 V, the squares the calibrator on each
sign-off corner's nominal table, the diamond that at fs, 1.98 V, -40 C, and
the bars the lowest to the highest of 1,000 model dies a corner from make
record-dies (Section 6.2).

.. image:: datasheet_calibration.png
   :alt: refresh interval and calibration time against temperature

The figure was made by make datasheet-plots from make record-temperatures
(commit 64467f2) and make record-dies (commit 0c52e16, before the record of
Section 6.2 was run again on commit 858f6a7, whose dies calibrate within
the same ranges). The calibrator runs
in Icarus on the nominal tables, as
the calibration bench runs it, with its clock slowed by a power of two where
the retention is long. The code given is the one that it outputs at 100 MHz,
with the exponent raised by that power. The codes on the nominal tables are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 18 16 14

   * - Condition
     - Code {E, M}
     - Interval
     - Calibration time
     - Time over retention
     - Ratio
   * - tt, 1.80 V, -40 C
     - 26, 18
     - 33.55 s
     - 460.8 s
     - 8.5
     - 0.616
   * - tt, 1.80 V, 0 C
     - 20, 29
     - 0.640 s
     - 8.04 s
     - 7.7
     - 0.616
   * - tt, 1.80 V, 27 C
     - 17, 28
     - 78.64 ms
     - 1.005 s
     - 7.9
     - 0.616
   * - tt, 1.80 V, 60 C
     - 14, 19
     - 8.356 ms
     - 112.5 ms
     - 8.2
     - 0.609
   * - tt, 1.80 V, 100 C
     - 11, 1
     - 675.8 us
     - 8.05 ms
     - 7.2
     - 0.603
   * - fs, 1.98 V, -40 C
     - 28, 29
     - 163.7 s
     - 2,058 s
     - 7.8
     - 0.621
   * - ss_cold
     - 26, 11
     - 28.86 s
     - 431.2 s
     - 9.0
     - 0.601
   * - ff_hot
     - 10, 6
     - 389.1 us
     - 4.27 ms
     - 6.7
     - 0.611
   * - sf_cold
     - 24, 4
     - 6.040 s
     - 68.67 s
     - 6.8
     - 0.600
   * - fs_hot
     - 11, 23
     - 1.126 ms
     - 14.39 ms
     - 7.9
     - 0.615

Time over retention is the calibration time, and ratio the interval, over
the model's worst-cell retention. Without
mismatch the replica and the array hold alike, so these ratios show only the
derating of 5/8 less the code's step. Calibration takes milliseconds at
100 C, about a second at 27 C, and minutes at -40 C. At fs, 1.98 V, -40 C,
where the written one is highest and T1 leaks least, it takes 34 minutes,
and it grows in proportion to the replica's retention. The refresh
controller must run on the minimum code until CAL_DONE.

One calibration was run on transistors at ff_hot, nominal, with the
calibrator in Icarus through d_cosim on the replica decoder and the
extracted replica column, whose CLK runs only while REP_CE is high (make
record-calibration, calibration document, Section 8). It gave code 10, 8
(409.6 us) after 6.53 ms, about ten replica retention times, with the
replica passing a hold of 652 us and failing 667 us, so the interval is
0.63 of the replica's retention, against 0.61 in the model.

6.2 Refresh ratio and array yield over 1,000 dies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make record-dies runs the calibration bench at every corner with two
mismatch samples, pools each corner's 32 characterised rows of the extracted
column, and calibrates 1,000 model dies drawn from them, each with 256 array
and 8 replica cells (calibration document, Section 6). The record is of
commit 858f6a7 and took 1,332 CPU s for the characterisations and 625 s for
the dies. The figure gives the distribution of the refresh ratio, the
interval over the array's worst retention.

.. image:: datasheet_dies.png
   :alt: refresh ratio over 1,000 model dies at each corner

The figure was made by make datasheet-plots from make record-dies. Its
result is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 24 14 24 26

   * - Corner
     - Refresh ratio, lowest to highest
     - Outside 0.5 to 0.9
     - Array worst retention
     - Calibration time
   * - tt
     - 0.513 to 1.051
     - 18
     - 63.6 to 93.5 ms
     - 0.53 to 1.01 s
   * - ss_cold
     - 0.505 to 1.152
     - 135
     - 20.2 to 32.7 s
     - 214 to 431 s
   * - ff_hot
     - 0.562 to 0.795
     - 0
     - 451.0 to 550.1 us
     - 3.6 to 4.3 ms
   * - sf_cold
     - 0.492 to 1.258
     - 165
     - 4.07 to 6.81 s
     - 35 to 70 s
   * - fs_hot
     - 0.578 to 0.699
     - 0
     - 1.58 to 1.72 ms
     - 13.5 to 14.4 ms

The model's array yield against the 1.5 us floor is 1,000 of 1,000 dies at
every corner. At ff_hot, where the floor is specified, the array's worst cell
holds a one for at least 451.0 us, 300 times the floor.

The refresh ratio is not held over the dies at the cold corners and at tt.
At sf_cold 165 dies, at ss_cold 135 and at tt 18 of 1,000 lie outside 0.5 to
0.9, and a ratio above 1 refreshes after the array's worst cell has failed.
At ss_cold a one is written only 0.15 V above its fail level (0.28 V at
sf_cold, 0.45 V at ff_hot), so the cells' fail levels and T1's threshold
spread the retention with a sigma of ln(retention) of about 0.15 (calibration
document, Section 6). That is above the 0.1 for which the derating of 5/8
was chosen, and the replica's worst of 8 cells then stands well above the
array's worst of 256. The refresh_ratio row itself, with two samples a
corner, is met.

7 Energy and power
------------------

A refresh of one row is a read and a write of the same word in two cycles.
The energy of a write was measured on the read_energy deck at tt by make
record-write_energy, which runs the deck that signoff writes again with
measures on its cycle 12, a write of ones into row 7 after a read, and on
cycle 6, an idle cycle after another. The read is the costliest of the
deck's six reads of ones while DOUT shows zeros. The energies at tt are
given in the following table (whole macro with extracted columns, nominal,
with each DOUT loaded by one sky130_fd_sc_hd__inv_1 and no wire, commit
21376bf).

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Cycle
     - Energy
     - Run
   * - Read of a word of ones
     - 9.25 pJ
     - make record-write_energy, cycle 16, a read between two writes of ones
   * - Write of a word of ones
     - 7.17 pJ
     - make record-write_energy, cycle 12, WBL's return to low included
   * - Idle cycle
     - 0.99 pJ
     - make record-write_energy, cycle 6
   * - Refresh of one row
     - 16.42 pJ
     - read and write

The write is measured away from the start of the run, because the replica
port's clock gate can start from the operating point enabled and clock the
port once in cycle 0. Charging the 16 storage nodes by about 1 V draws only
about 0.2 pJ of a write, so the cells' state before it moves the figure
little. While the clock runs, an idle cycle costs 0.99 pJ at tt, 0.10 mW at
100 MHz, because the clock gates hold the data flip-flops and the replica
port still.

The refresh power, 16 times the row's energy per refresh interval, is given
in the following table. It uses the tt energy at every corner. At fs_hot the
read costs 13.20 pJ, 43% more than at tt, and the write was not measured
there. The macro's leakage with the clock stopped is not included, and was
measured only at two 1.98 V crossings (crossings document, Section 6).

.. list-table::
   :header-rows: 1
   :widths: 22 24 24 30

   * - Condition
     - Refresh interval
     - Refresh power
     - Source of the interval
   * - tt, 27 C
     - 78.64 ms
     - 3.3 nW
     - code on the nominal table
   * - tt, 27 C, 1,000 dies
     - 45.9 to 78.6 ms
     - 3.3 to 5.7 nW
     - record-dies
   * - tt, 100 C
     - 675.8 us
     - 0.39 uW
     - code on the nominal table
   * - ff_hot
     - 389.1 us
     - 0.68 uW
     - code on the nominal table
   * - ff_hot, 1,000 dies
     - 297 to 389 us
     - 0.68 to 0.88 uW
     - record-dies
   * - fs_hot
     - 1.126 ms
     - 0.23 uW
     - code on the nominal table
   * - ss_cold, sf_cold
     - 28.86 s, 6.040 s
     - 9.1 pW, 44 pW
     - code on the nominal table

8 Layout and area
-----------------

The drawn core is one bit column, sixteen cells with the precharge, the
write driver and the StrongARM sense amplifier, drawn in Magic and signed off
with zero DRC errors and an LVS match (layout document, Section 6). Its
dimensions are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Item
     - Size
     - Area
     - State
   * - Bit cell
     - 5.68 um x 3.30 um
     - 18.7 um2
     - drawn, budget 20 um2
   * - Column (16 cells and periphery)
     - 5.68 um x 101.15 um
     - 574.5 um2
     - drawn
   * - Array of 16 columns
     - 90.88 um x 101.15 um
     - 9,192 um2
     - columns abut by design, not drawn as an array
   * - VREF capacitor
     - 25 um x 25 um
     - 625 um2
     - kit MIM capacitor, not drawn
   * - Calibrator
     - 908 cells
     - 8,597 um2 of cells
     - placed and routed on sky130hd (logic_flow)

The decoder, the replica column with its decoder and the macro's outline are
not drawn, so the macro's area is not known yet. The column's floorplan from
bottom to top is the write driver, the output latch, the sense amplifier, the
cells with row 0 next to the sense amplifier, and the precharge (layout
document, Section 1).

9 Limits not met and items not built
------------------------------------

The pending list holds every item below, with its cause.

* The device voltage rows are missed at tt and fs_hot on the column and at
  every corner but ff_hot on the macro. A stored zero is pushed below ground
  when its WWL falls, which puts the supply plus that undershoot across T1
  and T3, and at 1.98 V wordlines and bitlines also overshoot the supply by
  up to 0.1 V. Four recorded attempts did not mend it without breaking the
  cold reads or the write time (design failure note, Stored zero pushed below
  ground).
* The refresh ratio over 1,000 model dies lies outside 0.5 to 0.9 in 17%,
  14% and 1.8% of the dies at sf_cold, ss_cold and tt (Section 6.2). A
  derating that falls with temperature, more replica cells or a larger T1
  are not tried yet.
* The ss_cold retention moves by -10.9% with gmin, abstol and chgtol 100
  times lower, against 2%, through the row read back right after its write
  (retention document, Section 5.2).
* The calibrator routes to 908 cells against a budget of 400.
* The sense amplifier's offset is 29 to 37 mV at three sigma against a
  budget of 30 mV. The zero-read margin holds it at every corner.
* CI took 294 CPU minutes against 190 in the clean-clone run of commit
  21376bf, on a machine that took 42% to 63% more CPU time for the same
  decks than the machine of the run of 02736bd (191 CPU minutes). The
  checkerboard, retention, model_agreement, calibration and read_energy runs
  each exceed their CPU budget there (README Section 2).
* The characterisation can't resolve a minimum-area T1 at ss_cold, so the
  planted fault of that T1 is judged at tt alone, and the settling of its
  staircase currents is printed but not judged.
