.. ===========================================================================
.. read_energy_dout_switching.rst : read energy above 10 pJ when DOUT switches
.. ===========================================================================

Read energy above 10 pJ when DOUT switches
==========================================

The read_energy testbench measured a read of row 5 right after a read of row
5, so its sixteen output latches and DOUT lines never switched in the
measured cycle, and it gave 9.51 pJ at tt. A word of ones read while DOUT
shows zeros costs more. With row 6 holding zeros and read before each
measured read, the testbench gave 10.71 pJ for a read right after a read,
10.99 pJ after two idle cycles and 11.10 pJ after a write (signoff sim
read_energy --corner tt on commit 637e418, whole macro with extracted
columns, nominal).

Cause. A copy of the read_energy deck with one supply for each block, run
once outside CI on commit 690d3e1, split the read of ones that follows a read
of zeros (10.70 pJ) as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Energy (pJ)
     - DOUT unchanged (pJ)
   * - Sense amplifiers and output latches
     - 3.75
     - 2.88
   * - Timing block and strobes
     - 2.21
     - 2.21
   * - Precharge
     - 1.89
     - 1.89
   * - Replica port, idle
     - 1.04
     - 1.04
   * - Data flops, nothing written
     - 0.77
     - 0.77
   * - Address and enable flops, predecoders, row drivers
     - 1.08
     - 0.78

The common VDD, left with wire capacitance alone, took the remaining
-0.04 pJ. Switching one latch and its DOUT costs about 54 fJ. A lone sense amplifier
with 5 fF of wire and an inverter on DOUT gave 48 fJ, nearly all of it the
charge of DOUT itself (its drivers' drains, the wire and the next stage).
Smaller drivers would slow read access, which meets the 2 ns stretch row by
about 40 ps at ss_cold, so the latch was left as it is. Of every read,
1.81 pJ went to blocks that do nothing in it: the sixteen data flops, clocked
although nothing is written, and the replica port's flops and timing block,
clocked although the replica is idle.

Fix. A latch-based clock gate (xschem leaf clock_gate) clocks the data flops
only in cycles with WE high, and a second one clocks the replica port only in
cycles with REP_WE or REP_RE high and in the cycle after a replica write, so
that WEN releases the replica's WBL for the hold. The costliest of the three
reads is now 9.03 pJ (8.63, 8.91 and 9.03 pJ, same run on the mended
design). The column and its layout are unchanged. column_access now clocks
its data flop through the same gate and gave read access and write time
within 3 ps of the ungated deck at tt and ss_cold. The retention deck keeps
its data flop on CLKD, because a hold does not depend on when DIN is
captured.
