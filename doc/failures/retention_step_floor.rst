.. ===========================================================================
.. retention_step_floor.rst : transient aborted on a source's branch current
.. ===========================================================================

Transient aborted on an input source's current
==============================================

The nominal records at ss_cold and sf_cold each printed a bracketed figure,
but signoff voided both runs on an ngspice error near their last round:
Timestep too small at 47.3 s (and 9.2 s), trouble with node vsrc_din0#branch.
The deck had resumed the transient and finished its reads. With the largest
step cut from 50 ms to 5 ms the same error came back at sf_cold, again at one
eighth of ngspice's smallest step.

Cause. ngspice tests the convergence of every voltage source's branch current
against reltol times the current plus abstol, which the deck sets to 4e-20 A
at -40 C. The DIN source drives only a buffer's gate, so its current passes
through zero whenever the coupling from the buffer reverses, and there no
step was small enough to meet 4e-20 A.

Fix. Every ideal input source, and the reference source behind its 1 kohm,
also feeds 1 Mohm to -1 V, so its branch current stays near 1 uA. The load
sits on the ideal source and moves no input of the macro. The largest step
stays capped at 5 ms, and a source that changes nothing sets breakpoints at
1e-1 to 1e-6 of the hold before each round, so the step comes down in
decades rather than in one cut at the round's first edge.
