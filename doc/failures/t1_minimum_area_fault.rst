.. ===========================================================================
.. t1_minimum_area_fault.rst : minimum-area T1 fault on the calibration bench
.. ===========================================================================

Minimum-area T1 fault on the calibration bench
==============================================

The planted fault that draws T1 at the kit's minimum nfet_01v8 size was
first run on the calibration bench as it stood. At tt one sample of two
gave no figure, because the model stopped on the die: a drawn cell's
written one of 1.244 V lay above the table's top of 1.20 V. At ss_cold the
characterisation stopped in both samples, on a cell that drew -1.8e-18 A
at 1.00 V within a step of the lowest fail level.

Cause. A die's 264 cells are drawn from the spread of the 16 rows, so its
highest written one lies above the rows' highest. With the chosen T1 the
written ones spread by 4.4 mV at one sigma and one level to spare above
the highest was enough. With the minimum-area T1 they spread by 54 to
58 mV. At ss_cold many minimum-area cells draw less than about 1e-18 A at
every level of the staircase, which the characterisation does not resolve
at that corner's tolerances, so their measured current takes either sign.

Fix. The characterisation's table now reaches four levels above the
highest written one. The clean samples at tt gave the same refresh ratios
as before (0.756 and 0.775), and both faulted samples at tt gave a figure
(5.08 and 8.56). The stop at ss_cold is not mended, because currents below
the staircase's resolution need another method of characterisation, so
the fault's entry runs the calibration bench at tt alone.
