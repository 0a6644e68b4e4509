.. ===========================================================================
.. sense_amp_kickback.rst : StrongARM kickback onto the floating RBL
.. ===========================================================================

Sense amplifier offset from its own kickback
============================================

The first sense amplifier, a plain StrongARM with its inputs on RBL and VREF,
read RBL = VREF + 50 mV as a one in its block bench at tt.

Cause. When SAE switched the tail on, the input pair pulled the floating RBL
(about 53 fF) down by about 130 mV, while VREF, held by 1 pF, barely moved.
The unequal kickback acted as an offset of 45 to 100 mV.

Fix. VREF is sampled onto a local NMOS capacitor of about the RBL load while
SAE is low, so both inputs see the same kickback. The threshold now moves
about 0.47 mV for each 1% of mismatch between RBL and that capacitor, which
must follow the extracted RBL load once the column is drawn.
