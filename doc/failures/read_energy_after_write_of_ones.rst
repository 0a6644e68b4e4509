.. ===========================================================================
.. read_energy_after_write_of_ones.rst : read energy after a write of ones
.. ===========================================================================

Read energy above 10 pJ after a write of ones
=============================================

The read_energy testbench read its word of ones after a read, after two
idle cycles and after a write of zeros, with DIN at 0000 in every read. A
read of row 5 right after a write of ffff into row 7, with DIN held at ffff
into the read and falling to 0000 at its CLK fall, cost 10.30 pJ at tt,
against 8.63, 8.91 and 8.99 pJ for the other three reads (signoff sim
read_energy --corner tt on the design of commit 5ceafa6 with the read added
to the stimulus, whole macro with extracted columns, nominal).

Cause. Two parts add to that read.

1. When WEN falls at the CLK rise after a write of ones, DIN_B rises in all
   sixteen write drivers and charges the gates of M5 (W 6) and M6 (W 3). A
   lone driver into sixteen cells and the 17.5 fF of extracted WBL wire drew
   48 fJ from VDD at tt, 0.77 pJ for sixteen columns. After a write of zeros
   DIN_B is already high.
2. The data flops' masters are transparent while their gated clock is low,
   so DIN changing in a cycle without a write moves them. A lone input_flop
   drew 34 fJ for a falling D, and the sixteen drew 0.52 pJ in a copy of the
   deck with one supply for each block.

Attempts. Each was run on a copy of the tt deck, with the devices of the
extracted column resized in its netlist where the write driver changed, as
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Change
     - Read after a write of ones
   * - Write driver output stage halved (M5 W 3, M6 W 1.5, M1 to M4 W 0.84)
     - 9.98 pJ
   * - DIN gated by WE ahead of each data flop, driver as before
     - 9.77 pJ
   * - Both
     - 9.44 pJ

Fix. Both changes were taken. The halved driver restores WBL with 26 fJ
(lone driver at tt) and raises WBL in 0.23 ns at ss_cold (10 to 90%,
0.12 ns before), within the 0.3 ns of architecture Section 4. The leaf
din_gate, a NAND of DIN and WE with WE on top of its stack, holds the
flop's input while WE is low, so a change of DIN alone moves only the
stack node. The drawn and extracted column with the new driver passed DRC
and LVS, and the testbench gave 9.43 pJ for the read after a write of ones
(8.63, 8.91 and 8.95 pJ for the others), 9.49 and 9.35 pJ with the largest
step at 0.25 and 0.125 ns (signoff sim read_energy --corner tt on commit
a6e464c).

The DIN gate moves the flops' cost rather than removing it when the next
cycle writes ones, because WE then opens the gate at the read's CLK fall.
A copy of the deck with more cycles, run once outside CI on commit a6e464c,
gave the reads of row 5 in the following table. The decoder's share grows
with the address bits that change at the read's CLK rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - Read of row 5 (ones)
     - Energy
     - Data flops
     - Decoder
   * - After a write of ffff into row 7, next a read of row 6, DIN falling
     - 9.43 pJ
     - 0.00 pJ
     - 3.19 pJ
   * - After a write of ffff into row 8, next a write of 0000 into row 9,
       DIN falling
     - 9.78 pJ
     - 0.00 pJ
     - 3.53 pJ
   * - After a write of ffff into row 10, next a write of ffff into row 11,
       DIN held at ffff
     - 10.42 pJ
     - 0.52 pJ
     - 3.62 pJ

With the driver change alone the second read cost 10.35 pJ and the third
9.87 pJ. The third read stands on the pending list. A data flop with its
master inverters at half width would take less in such a read, but as a
lone flop it gave a clock to Q of 2.3 ns at ss_cold, so it was not taken.
