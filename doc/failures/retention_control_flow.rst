.. ===========================================================================
.. retention_control_flow.rst : trials repeated or cut short by the control
.. ===========================================================================

Trials repeated or cut short by the control section
===================================================

Two faults of the retention deck's control section were met while the
search was rewritten for masked reads.

The first ladder trial at ff_hot never printed its rounds. Its transient ran,
and then ngspice reset the circuit and ran the same trial again, for more
than five minutes a sample. The read loop skipped rows outside the round's
mask with continue inside an if, and in ngspice that continue restarted the
outer trial loop. The mask bit now guards the whole read in an if, and no
continue is left in the deck.

A scout at ss_cold ended with "trial 0 ended at 115.426 s before its last
read". The stop time was handed to tran through $&, which prints six
digits, so the transient ended 0.15 ms short of the stop time that the deck
then compared with. The stop time is now rounded to six digits before the
transient, and the same value is used for both.

A read that fails leaves DOUT a few microvolts below zero, and the first
version of the deck took that as a missing measurement. A missing one is now
recognised by the -1 that the deck sets before each measure.
