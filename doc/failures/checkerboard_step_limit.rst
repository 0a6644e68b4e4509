.. ===========================================================================
.. checkerboard_step_limit.rst : what sets the checkerboard's time points
.. ===========================================================================

Checkerboard time points set by the macro
=========================================

The tt checkerboard takes about 110 accepted time points in each 10 ns
cycle, in every cycle alike. A third of them fall in the 1.5 ns after CLK
rises and another third in the 1.5 ns after it falls, where the inputs and
the resets switch. The rest are spread over the cycle, because the SAE delay
chains of both timing blocks still ramp there at up to 10 V/ns (all nodes
saved over the first 60 ns, build/exp/checkerboard_cpu/first60_nodes). Each
time point takes about five Newton iterations, and device evaluation takes
about three quarters of the run. The start-up before the first CLK rise takes
44 of the 7,200 accepted points, and reading and expanding the netlist about
19 CPU s, so neither is worth a change.

Bench elements and solver settings were tried over the first 120 ns of the
deck, about 10 cycles, as given in the table below. The deck itself took
155 CPU s there, with 1,167 accepted and 314 rejected points and 7,089
iterations (build/exp/checkerboard_cpu/first120_deck, and first120_no_buffers,
first120_bias and first120_step05 beside it).

=======================================  ========  ========  ==========  =======
Change                                   Accepted  Rejected  Iterations  CPU (s)
=======================================  ========  ========  ==========  =======
None                                     1,167     314       7,089       155
Kit buffers left out, ideal edges        1,138     310       7,180       164
1 Mohm from each source to -1 V          1,167     314       7,081       151
Largest step 0.5 ns                      1,193     314       7,276       159
=======================================  ========  ========  ==========  =======

The run without the buffers drives the macro with 0.1 ns ideal edges, so it
only bounds what the buffers cost. The bias loads keep every source's branch
current near 1 uA, as in the retention bench, and change no iteration count.

The whole run at tt was also made with reltol 2e-3 and trtol 3.5, which keeps
the truncation test and loosens only the Newton test. It took 923 CPU s
against 934 s, with 7,198 accepted and 2,058 rejected points and 45,194
iterations, the same four figures and the same drift of the stored zeros
(build/exp/checkerboard_cpu/newton_tt against deck_tt).

Gear integration at tt took 1,193 CPU s, with 10,644 accepted and 3,813
rejected points, and moved peak_device_v from 2.1835 V to 2.1932 V
(build/exp/checkerboard_cpu/gear_tt).

Result. No element of the bench and no Newton setting moves the time points
or the iterations by more than a few percent, and Gear adds to both. The
steps follow the macro's own switching, and the deck is left as it is.
