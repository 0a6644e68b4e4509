.. ===========================================================================
.. sampling_cap_mismatch.rst : VREF sampling capacitor against the drawn RBL
.. ===========================================================================

Sampling capacitor twice the drawn bitline load
===============================================

On the first drawn column the extraction gave 12.6 fF of wiring on RBL, and
an AC measurement of the extracted netlist at tt put the whole RBL node
(wiring, sixteen T3 drains, the precharge drain and the M4 gates) at 27 fF.
The VREF_IN node, with M2 at W 3 L 2, measured 57 fF.

Cause. M2 had been sized to the schematic's estimated bitline, which counted
1.5 fF of metal1 for every cell pitch. The drawn RBL is a 0.26 um metal2
strap and carries about 0.8 fF per cell. Both inputs of the StrongARM take
the same kickback charge, so a node of half the capacitance moves twice as
far, and the mismatch acts as an offset. At the slope given in the note on
the sense amplifier's kickback (0.47 mV for each 1%), a factor of two is far
outside the 30 mV offset budget.

Fix. M2 is now W 1.5 L 1.5. After the redraw the VREF_IN node measures
26.7 fF at 1.6 V against 27.1 fF on RBL at 1.65 V, a mismatch of 1.5%.
