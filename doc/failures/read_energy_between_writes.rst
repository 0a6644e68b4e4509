.. ===========================================================================
.. read_energy_between_writes.rst : read energy between writes of ones
.. ===========================================================================

Read energy above 10 pJ between writes of ones
==============================================

The read_energy testbench was given two more reads of row 5 (ones) while
DOUT shows zeros: one between writes of ffff into rows 10 and 11 with DIN
held at ffff, and one after a write of ffff into row 12 and before a write
of 0000 into row 13, with DIN falling at its CLK fall. On the design of
commit 53b9716 the first cost 10.42 pJ at tt and the second 9.72 pJ,
against 8.63 to 9.43 pJ for the four reads that the testbench already
played (signoff sim read_energy --corner tt, whole macro with extracted
columns, nominal).

Cause. A copy of the deck with one supply for each block split the reads as
given in the following table, for the former design and for the fixed one
described below. The table leaves out the DIN gates, the data clock gate
and the replica port, 0.05 pJ or less in every read. Three parts add to the
read between writes of ones.

1. WEN fell at the read's CLK rise, so DIN_B rose in all sixteen write
   drivers and charged the gates of their output stages (0.57 pJ).
2. WE rose at the read's CLK fall and opened the DIN gates, so the data
   flops' masters, transparent while their gated clock is low, took the
   next word of ones in the read (0.51 pJ). A lone flop drew 34 fJ for
   that change, because its master inverters were sized to overdrive the
   slave's unclocked keepers.
3. Seven address bits and both enables changed at the read's CLK rise and
   fall, so the decoder's input flops drew 0.34 pJ, its predecoders
   0.13 pJ and its timing block 0.12 pJ more than in a read after a read.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Supply of
     - After a read, former design
     - Between writes of ones, former design
     - After a read, fixed design
     - Between writes of ones, fixed design
   * - Write drivers
     - 0.00 pJ
     - 0.57 pJ
     - 0.00 pJ
     - 0.00 pJ
   * - Data flops
     - 0.00 pJ
     - 0.51 pJ
     - 0.00 pJ
     - 0.26 pJ
   * - Address, WE and RE flops
     - 0.48 pJ
     - 0.82 pJ
     - 0.33 pJ
     - 0.57 pJ
   * - Predecoders
     - 0.13 pJ
     - 0.26 pJ
     - 0.12 pJ
     - 0.25 pJ
   * - Timing block
     - 1.93 pJ
     - 2.06 pJ
     - 1.91 pJ
     - 2.03 pJ
   * - Row drivers
     - 0.47 pJ
     - 0.48 pJ
     - 0.47 pJ
     - 0.48 pJ
   * - Sense amplifiers, latches and DOUT
     - 3.75 pJ
     - 3.77 pJ
     - 3.75 pJ
     - 3.75 pJ
   * - Precharge
     - 1.88 pJ
     - 1.91 pJ
     - 1.89 pJ
     - 1.89 pJ
   * - Whole read
     - 8.63 pJ
     - 10.42 pJ
     - 8.46 pJ
     - 9.25 pJ

Fix. Two changes were taken together.

1. input_flop was rebuilt as a transmission-gate flip-flop whose master
   and slave both hold through clocked feedback, so neither latch fights
   its driver and the master is small. As a lone flop at tt a change of D
   while CLK is low costs 16 fJ (34 fJ before), and a clock with no change
   of D 33 fJ (48 fJ). Its clock to Q at ss_cold into 10 fF is 0.27 ns to
   QB and 0.30 ns to Q (0.21 and 0.26 ns before), within the 0.4 ns of
   architecture Section 4, and the captured address still settles 0.27 ns
   before CLK_WL rises at ss_cold (0.31 ns before). It keeps the 26
   transistors of the former flop in the same order of types, so the
   mismatch draws of every later instance, the column's included, are
   unchanged.
2. A new leaf, wen_gate, passes WEN to the write drivers from the rise of
   the data flops' gated clock until CLK_SAE falls. WBL therefore returns
   low in the write's own cycle: at ss_cold WBL falls below 90% 3.97 ns
   after CLK fall, while the write wordline is below 0.1 V from 2.07 ns, and
   at ff_hot 3.37 and 1.84 ns (column_access copies with the nodes saved,
   nominal). The data clock stays low in a read, so WEN never pulses at the
   start of a read that follows a write.

Result. The testbench's six reads cost 8.46 to 9.25 pJ, the costliest
between the writes of ones (signoff sim read_energy --corner tt on commit
21376bf, same conditions). Copies of the deck with the largest step set to
0.25 and 0.125 ns gave the same six figures. A read of row 5 between two
writes of ffff into row 10, where all four address bits change at its CLK
rise and again at its fall, cost 9.27 pJ (a copy of the deck with that
order). WEN's extra gate loads CLK_SAE, so read access at ss_cold grew from
1.925 to 1.934 ns (column_access, nominal). A write of ones now pays for
its own WBL restore, and back-to-back writes of ones each charge WBL.
