.. ===========================================================================
.. layout.rst : drawn column, floorplan, matching and sign-off
.. ===========================================================================

Drawn column
============

1 Design
--------

The drawn core is one bit column of sessionbuffer: sixteen 3T1D gain cells,
the RBL precharge, the write driver and the StrongARM sense amplifier with
its output latch. The script layout/column.tcl draws it in Magic from the
kit's device generators and plain paint, and ``make build/layout/column.gds``
writes build/layout/column.gds. Sixteen copies abut side by side into the
array, so every horizontal line reaches both side edges and nothing is drawn
outside the column's width.

The column is 5.68 um wide and 101.15 um tall, 574.5 um2 in all. From the
bottom edge up, the blocks sit as given in the following table.

=====================  ================  ==============================
Block                  y (um)            Content
=====================  ================  ==============================
Write driver           0 to 10.55        NAND and inverter, M5 as two halves of W 1.5
Output latch           10.55 to 27.95    SET and CLEAR inverters, NAND latch
StrongARM              27.95 to 45.35    reset devices, M8 and M9, tail, pairs, M2
Cells, rows 0 to 15    45.35 to 98.15    pitch 3.30 um, row 0 next to the sense amplifier
Precharge              98.15 to 101.15   M1 in a well band across the column
=====================  ================  ==============================

2 Bit cell
----------

The cell is 5.68 um by 3.30 um, 18.7 um2, against a budget of 20 um2. All
sixteen cells stand in the same orientation. T1 (W 1 L 1), D1 (W 0.42 L 0.8),
T2 (W 1.5 L 0.3) and T3 (W 1 L 0.15) lie in one row on a common lower
diffusion edge. SN runs in li above the row from T1's source to T2's gate
contact, and D1's gate reaches T2's gate through a poly bridge below the
row, so SN has one contact. Node X joins T2 and T3 in li. Each cell carries
its own substrate tap on its VSS rail.

3 Layers
--------

Each class of net uses the layers given in the following table.

=====================  ==========  ===========  ====================================
Nets                   Layer       Direction    Note
=====================  ==========  ===========  ====================================
Cell WWL, RWL, VSS     met1        across       0.26 um, one of each per cell
VDD, PRE_B, SAE, VREF  met1        across       rails of the periphery
WEN                    met2        across       between the write driver's rows
RBL                    met2        along        0.26 um, from the precharge to M4
WBL                    met2, met3  along        met3 past the sense amplifier
VSS and VDD straps     met3        along        0.4 um, whole height, joined to every rail
DIN, DOUT              met2, met3  along        leave at the bottom edge
Local wiring           li, met1    both         met1 tracks over the sense amplifier
=====================  ==========  ===========  ====================================

VDD crosses the column at the precharge and at the rails of the periphery.
No cell device uses VDD, so the cell rows carry VSS only, and the met3 strap
joins the VDD rails at the top and bottom. There is one ground, VSS, for
the substrate taps and the sources alike.

4 Ports
-------

The ports are labelled on metal in the top cell, in the order of the
subcircuit in spice/column.sp, as given in the following table.

=================  =======  ==========================================
Port               Layer    Place
=================  =======  ==========================================
VDD                met1     precharge rail, left edge
VSS                met1     row 0 rail, left edge
WWL0 to WWL15      met1     cell rails, left edge
RWL0 to RWL15      met1     cell rails, left edge
PRE_B              met1     precharge rail, left edge
WEN                met2     write driver, left edge
SAE, VREF          met1     sense amplifier rails, left edge
DIN                met2     bottom edge
DOUT               met3     bottom edge
=================  =======  ==========================================

The schematic has one RBL and one WBL. Benches probe them as
``v(xcolumn.rbl)`` and ``v(xcolumn.wbl)``. The extraction is flat, so a
cell's inner nodes are probed as ``v(xcolumn.xcell15_sn)`` and
``v(xcolumn.xcell15_x)``.

5 Sense amplifier matching
--------------------------

The input pair (M4, M5, W 4 L 0.35) and the cross-coupled pair (M6, M7,
W 2 L 0.3) are each split into two fingers. The fingers are turned a
quarter and stacked in the order dummy, A, B, A, B, dummy, with M6 and M7
on the left and M4 and M5 on the right, at a pitch of 1.2 um. The lower
strips of the two stacks meet in li, which forms DIFF_N under the A fingers
and DIFF_P under the B fingers, and metal1 tracks over the stacks collect
TAIL, DIFF_N, DIFF_P, OUT_N and OUT_P. Every terminal of a dummy is on VSS,
so LVS drops the dummies as shorted devices. M8 and M9 continue the left
stack below, on the same OUT tracks.

M2, the NMOS capacitor that samples VREF, sits beside the pair above the
stacks. It follows the extracted RBL node, and the note on the sampling
capacitor gives the failure that set its size. The two node capacitances
are given in the following table.

=================  ================  =========================================
Node               Capacitance       Condition
=================  ================  =========================================
RBL                26.9 to 27.3 fF   1.8 to 1.5 V, of which 12.6 fF wiring
VREF_IN, M2 W 1.5  26.7 fF           1.6 V, of which 4.3 fF wiring
VREF_IN, M2 W 3    56.8 fF           1.6 V, the first drawn column
=================  ================  =========================================

These come from an AC analysis at 1 MHz of the extracted netlist at tt with
every wordline low, PRE_B high and SAE low, run by hand in ngspice on the
netlist that ``signoff extract signoff/column.toml column`` writes. The run
is not part of CI.

6 Verification
--------------

``signoff run signoff/column.toml`` (signoff 1.6c, on the layout of commit
a6e464c) ends SIGNOFF PASS. The checks and their results are given in the
following table.

=============  ====================================================  =========
Check          What ran                                              Result
=============  ====================================================  =========
drc            the kit's KLayout deck and Magic's full rules         0 errors
lvs            Magic extraction, Netgen against spice/column.sp      match
pex            Magic, capacitance only                               155.7 fF
spec           column_read on the extracted column                   met
faults         wbl_open_row0, the WBL strap starting one row high    caught by LVS
=============  ====================================================  =========

Antenna and density rules were not run, and the read bench ran without
mismatch. The bench column_read drives row 15, PRE_B, WEN, SAE and DIN
through sky130_fd_sc_hd buffers from PWL sources, loads every wordline with
the other fifteen columns as in column_access, and reads a one and a zero
from row 15. Its read access, from RWL15 at half supply to DOUT at half
supply on the extracted column, is given in the following table.

=========  ==============  ===================  ==============
Corner     Read access     Limit (stretch)      Status
=========  ==============  ===================  ==============
tt         1.43 ns         4 ns (2 ns)          met
ss_cold    1.68 ns         4 ns (2 ns)          met
ff_hot     1.47 ns         4 ns (2 ns)          met
=========  ==============  ===================  ==============

The picture below is written from the GDS by make layout-picture.

.. image:: column_layout.png
   :alt: the drawn column, write driver at the bottom and precharge at the top
