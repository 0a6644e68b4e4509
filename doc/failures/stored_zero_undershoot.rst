.. ===========================================================================
.. stored_zero_undershoot.rst : storage node driven below VSS by T1
.. ===========================================================================

Stored zero pushed below ground
===============================

The first column_access run at tt (schematic) printed peak_device_v = 2.15 V
against the 1.98 V limit. The largest voltages were across T3 (RBL at 1.80 V,
node X at -0.35 V), across T1 (WBL at 1.83 V, the storage node at -0.32 V) and
across D1 (RWL at 1.83 V, the storage node at -0.26 V). The whole macro was
worse: the checkerboard printed 2.20 V at tt, 2.06 V at ss_cold, 1.95 V at
ff_hot, 2.03 V at sf_cold and 2.35 V at fs_hot, with a stored zero near
-0.45 V in the array and -0.6 V in the replica column.

Cause. When WWL falls after a zero is written, the inversion charge of T1's
1 um by 1 um channel and its gate overlap split between WBL and the storage
node. A storage node at 0 V has little capacitance, because T2 is off and D1
is depleted, so it is pushed to -0.3 to -0.5 V. The array's WWL carries about
0.15 pF, not the 0.45 pF of the budget, and fell in 0.2 ns, and a replica row
drives one column and fell four times faster still. Node X floats between T2
and T3 once a falling storage node turns T2 off, so it is coupled down with
the storage node, by about 0.2 V during the write of a zero and by the kick
after it.

A single cell at fs_hot with WBL held at 0 V through 1 kohm shows how little
a slower fall alone can do. A linear WWL fall of 0.15 ns, 1 ns, 3 ns and
20 ns left the storage node at -0.31, -0.29, -0.23 and -0.15 V. T1 drains the
channel charge only while it conducts, so the part coupled below its
threshold stays. WWL that waited 1 to 2 ns near 0.5 to 0.6 V before the last
step ended at -0.18 V.

Attempts. The four recorded attempts are given in the table below. Attempts
1 to 3 changed the periphery and are judged by the checkerboard's
peak_device_v (whole macro, 66 cycles, nominal). Attempt 1 ran on the
schematic column with estimated wires, and attempts 2 and 3 on the extracted
column, capacitance only, after the precharge had been moved to rise with
RWL. Attempt 4 changed the write driver and is judged by column_access
(extracted column, nominal). Each result names the device and terminals that
set the peak.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Result (run)
   * - 1
     - Replica rows carry the gates of fifteen array columns on WWL and RWL
       (kit NMOS with source and drain at VSS). The WWL pull-down of the row
       driver was cut from W 2 to W 1.
     - 2.18 V tt (T1, WBL to SN), 1.99 V ss_cold (T1), 1.93 V ff_hot (T1),
       2.00 V sf_cold (T3, RBL to X), 2.33 V fs_hot (T1). No read error at
       any corner. (build/signoff/a1_cb)
   * - 2
     - As 1, with WWL parked near T1's threshold after a write. The row
       driver's pull-down runs through a diode-connected NMOS, and a second
       pull-down to VSS waits for HOLD from the timing block, about 1.6 ns
       at ss_cold. The storage node now ends near -0.16 V in the column.
     - 2.12 V tt (T3), 1.92 V ss_cold (T3), 1.87 V ff_hot (T3), 1.96 V
       sf_cold (T3), 2.27 V fs_hot (T3). The checkerboard read 8 zeros as
       ones at ss_cold and at sf_cold (build/signoff/a2_cb). The base it
       stood on read 32 zeros as ones at ss_cold (build/signoff/main_cb_ss).
       In the failing read RBL was 160 mV above VREF when SAE started to
       rise, and the sense amplifier lost the decision during a 0.5 ns SAE
       edge.
   * - 3
     - As 2, with RWL also pulsed at the start of every write, until
       HOLD_DELAY1 falls, so that node X charges from the precharged RBL
       while T1 still holds the storage node. The SAE driver was doubled,
       for a 0.41 ns edge at ss_cold.
     - 1.97 V tt (T1, WBL to SN of row 15), 1.81 V ss_cold (T1), 1.81 V
       sf_cold (T1), 2.17 V fs_hot (T1, WBL to SN of row 0). No read error
       at these four. The ff_hot run did not finish. (build/signoff/a3_cb4,
       fs_hot in build/signoff/a3_cb. The sf_cold figure was taken from that
       run's waveforms with the bench's own measurement, because its post
       step had not run.)
   * - 4
     - Main's periphery, with the WBL pull-down M6 returned to VSS through a
       diode-connected NMOS (W 3, L 0.15) instead of directly, so that WBL's
       zero sits near one threshold. The edit was made in a copy of the
       extracted column netlist.
     - column_access: 1.92 V tt (T3, RBL to X of row 15), 1.71 V ss_cold
       (T1, WBL to VSS), 1.74 V ff_hot (T3), 1.74 V sf_cold (T3), 2.10 V
       fs_hot (T3). The write of a zero takes 4.23 to 4.32 ns at four
       corners and 2.97 ns at fs_hot, against the 3 ns limit.
       (build/exp/a4_diode)

The column bench moved with the attempts as follows (column_access, nominal):
2.08, 1.89, 1.88, 1.96 and 2.25 V at tt, ss_cold, ff_hot, sf_cold and fs_hot
before them, 2.09, 1.86, 1.85, 1.93 and 2.23 V after attempt 2 (T3 at every
corner), and 1.99, 1.80, 1.79, 1.81 and 2.16 V after attempt 3 (T1 at every
corner). Main's column, on which attempt 4 stands, gave 2.09, 1.87, 1.87,
1.95 and 2.25 V, with T3 (RBL to X of row 15) setting the peak at every corner
(build/signoff/a4_base_CORNER).

The RWL pulse of attempt 3 changes the write. D1 couples the storage node of
a written one down when RWL falls, and T1 then restores it, so the last
crossing of 90% comes later: the write time is 1.14 to 1.32 ns at the five
corners (1.24 ns at ss_cold) against 0.5 to 0.9 ns before, and the stored one
ends about 10 mV lower.

Attempt 4 in detail
-------------------

The diode lifts the stored zero of row 15 after its second write to 0.21 V
at tt, 0.40 V at ss_cold, 0.14 V at ff_hot, 0.27 V at sf_cold and 0.17 V at
fs_hot, against -0.27 V at fs_hot before. Its level is not held, though. A
diode only pulls down, so WBL's zero sits wherever the last edge and the
subthreshold tail left it, from 0.17 to 0.57 V in one run at ss_cold. The
first write, which starts from WBL at 0 V, still left the node at -0.07 V at
ss_cold and -0.09 V at sf_cold. The stored one, the read access and the
zero-read margin are unchanged or better, as the following table gives for
the nominal runs.

=========  ================  ==================  ===================
Corner     Stored one (V)    Read access (ns)    Zero margin (mV)
=========  ================  ==================  ===================
tt         1.037 / 1.037     1.61 / 1.61         144 / 158
ss_cold    0.814 / 0.816     1.92 / 1.93         161 / 177
ff_hot     0.942 / 0.943     1.87 / 1.87         154 / 168
sf_cold    0.869 / 0.870     1.68 / 1.68         159 / 177
fs_hot     1.198 / 1.199     1.71 / 1.70         125 / 144
=========  ================  ==================  ===================

Each cell gives main's figure, then attempt 4's. At ss_cold under mismatch (8
samples) the read access is 1.91 to 1.97 ns against 1.92 to 1.96 ns on main,
the peak 1.71 V and the zero-read margin 174 to 178 mV
(build/exp/a4_diode_ss8, against build/signoff/a4_base_ss8).

Two faults rule the diode out. The first is the write of a zero. The diode
sets WBL's low level near the NMOS threshold, which at ss_cold lies close
to a stored one (0.74 to 0.81 V), so the written swing is small, and only
the diode's subthreshold tail carries WBL lower, so WBL still drifts while
WWL is high. WBL itself is then
kicked down by T1's channel charge before WWL falls through 95%, where the
written level is taken. The 90% crossing therefore comes at the end of the
pulse, and write_time_ns is 4.24 to 4.26 ns in all eight ss_cold samples
(0.50 to 0.51 ns on main). A WEN-gated bias current into the diode (PMOS W
0.42 L 2 with its gate at VSS, through an NMOS switch on WEN) steadied the
level but raised it to 0.69 V at fs_hot, and the write of a zero still took
4.29 ns at fs_hot and 4.26 ns at ss_cold (build/exp/a4_diode_bias).

The second is node X, which no zero level on WBL keeps at 0 V. X is coupled
down while the storage node falls through T2's threshold during the write,
and that fall ends lower the lower WBL's zero is. A bound was taken by
holding the diode's node at a fixed level with an ideal source in the same
copy. That source is a simulation bound and no design. The results are given
in the following table.

============  ============  ===============  ===================
Zero level    Corner        Peak (V)         Write time (ns)
============  ============  ===============  ===================
0.30 V        tt            2.01             0.80
0.30 V        ss_cold       1.83             0.71
0.30 V        fs_hot        2.17             0.83
0.38 V        tt            1.97             0.86
0.38 V        ss_cold       1.81             4.19
0.45 V        tt            1.93             0.91
0.45 V        ss_cold       1.78             4.21
0.45 V        fs_hot        2.09             0.92
============  ============  ===============  ===================

T3 (RBL to X of row 15) sets every peak, with X at -0.19, -0.15 and -0.11 V
at tt for 0.30, 0.38 and 0.45 V. The write of a zero at ss_cold needs a level
near 0.30 V, which leaves tt above the limit, while 0.38 V, which just meets
tt, already fails the write time at ss_cold. No fixed level serves both
(build/exp/a4_level_030, a4_level_038 and a4_level_045).

At fs_hot the supply is 1.98 V, so any node above VDD or below VSS opposite a
node at either rail exceeds the row. In main's column at fs_hot the nodes
that no cell undershoot touches already reach 2.04 V: RBL rises to 2.043 V
against VSS as the precharge restores it after a read (T3 of rows 0, 14 and
15, at 110.6 ns), WWL14 overshoots to 2.022 V as it starts to fall, and WBL
to 2.020 V at the start of its fall from a one. In the whole macro at fs_hot
(build/signoff/a4_main_cb_fs, peak 2.36 V, T1 of column 7 row 8, WBL to SN)
the same nodes reach 2.08 V, set by the replica's RWL0
(2.082 V), then the array's WWL0 (2.067 V), RWL0 (2.052 V), RBL (2.049 V)
and WBL (2.025 V). Only the last is the write driver's.

None of the four attempts lifts both the storage node and node X clear of
VSS at fs_hot, and the row at fs_hot also needs the precharge and the row
drivers of the array and the replica to stop overshooting VDD. More storage
capacitance at 0 V (bit cell) remains the one change that acts on the cause
and has not been tried.
