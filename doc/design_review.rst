.. ===========================================================================
.. design_review.rst : review findings and the runs that cover them
.. ===========================================================================

Design review
=============

1 Findings on the plan
----------------------

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. They worked concrete cases by hand against the
kit's model cards. The table below gives each finding that held, the change
made for it and the run that covers it. Where a covering run belongs to a part
that is not built yet, the table says so and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs held only until CLK fall let a new DIN reach WBL while the last
       row's WWL is still on, so a stored one is discharged and a changing
       address pulses a second row.
     - blocker
     - Every input is captured by a flip-flop on CLK rise. WWLEN and RWLEN
       rise only after the predecoded address settles, and WBL keeps the
       captured DIN until the next rise.
     - checkerboard, inputs launched exactly at CLK fall through
       sky130_fd_sc_hd buffers. Run at tt here, the other corners by
       ``signoff run``.
   * - 2
     - With k = 1/2 and the trial's fixed cycles left out, the refresh ratio
       lands on its 0.5 floor, and a tight spread was wrongly said to narrow
       the window for k.
     - major
     - The replica's hold time counts the trial's writes and reads, k = 5/8,
       and T1 has a 1 um by 1 um gate so that sigma of ln(retention) stays
       near 0.1.
     - refresh_ratio, on the model at every corner with 2 samples (README,
       Section 2).
   * - 3
     - The default gmin, abstol and chgtol are larger than the storage node's
       leakage at cold corners, so the simulator sets retention.
     - blocker
     - The retention bench sets gmin to 1e-15 S, abstol to 1e-13 A and chgtol
       to 1e-16 C. The row is taken at ff_hot, where the storage node leaks
       a few picoamperes.
     - retention at ff_hot. ``make record-gmin`` repeats the nominal search
       with gmin at 1e-17 S. Its first run was stopped after four trials, which
       matched the run at 1e-15 S at every hold, so the complete record stands
       on the pending list. model_agreement and the characterisation run at
       the cold corners with the retention deck's corner-following gmin,
       abstol and chgtol (README, Section 2).
   * - 4
     - Holds simulated as running idle cycles cost 1 to 30 CPU minutes a
       sample and can pass the 30-minute limit.
     - major
     - CLK is held low through the hold with precharge on and WWL, RWL and
       WBL at 0 V, the hold is searched in one run with alterparam and reset,
       and the largest time step grows with the hold.
     - retention. A trial still costs three to seven CPU minutes, because the
       writes and reads are 330 ns of an 800-device column, so sign-off runs
       two trials a sample and prints the longest passing hold, and the search
       to 1% is a make target. The overrun stands on the pending list.
   * - 5
     - An event-driven calibration model at -40 C needs 1e8 to 1e11 cycles.
     - blocker
     - The calibrator runs under Verilator, with the clock period scaled by a
       power of two past 1e9 cycles.
     - calibration and logic_bench at ss_cold and sf_cold, with the clock
       scaled by up to 2^18 (calibration document, Section 7).
   * - 6
     - A large D1 share boosts a stored one well above the supply at fs_hot,
       overstressing T2's oxide and T1's gate to drain.
     - major
     - D1 is 0.42 um wide and 0.8 um long, which keeps alpha near 0.38. No
       thin-oxide device may see more than 1.98 V.
     - peak_device_v of checkerboard and column_access, held to 1.98 V at
       every corner by the rows device_voltage_macro and
       device_voltage_column.
   * - 7
     - A code set once after reset is wrong for a die that warms.
     - major
     - The calibrator keeps tracking after CAL_DONE.
     - logic_bench, whose leakage rises fourfold after CAL_DONE at fs_hot
       and tt with no array bit lost.
   * - 8
     - WWL carries about 0.45 pF, so a driver sized like the RWL driver gives
       a 2.7 ns edge and a 3.9 ns write.
     - major
     - The WWL driver is sized for a 0.3 ns edge into 0.45 pF at ss_cold, and
       the write time counts the WWL edge.
     - write_time of column_access, whose wordlines carry the budgeted
       0.45 pF and 0.2 pF.
   * - 9
     - Planted faults were left out of the CI time budget.
     - minor
     - Faults are aimed at short benches and budgeted.
     - CI wall time in each landing's record. The circuit faults run one
       corner each, in hand runs with signoff sim on a patched copy of
       commit 7b3d94a: t1_minimum_area the calibration bench at tt with two
       samples (267 CPU s, and about 300 s more for its run without the
       fault), and precharge_release_at_sae read_energy at tt (262 CPU s,
       13.54 pJ against 9.51 pJ without the fault).

2 Cases from the second review
------------------------------

A second reading of the plan raised three more cases. Each is entered below
with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - Response
     - Covered by
   * - 1
     - Retention, read access and write time are binding on the extracted
       column, yet the plan signs them off on the schematic. A layout that
       raises RBL from 40 fF to 60 fF could cut retention by an eighth with
       every row still passing.
     - Holds for the plan. When the column is drawn it gets its layout key
       with C-only parasitics in the models configuration, so column_access
       and retention run on the extracted column with the locked corners and
       samples, and their CPU time is budgeted again then.
     - The column is drawn (layout document), and column_access, retention,
       the checkerboard and the model's benches run on its extraction.
   * - 2
     - Array and replica shared one set of strobes. An array idle cycle
       during a replica read would fire the array's sense amplifiers, and an
       array write would drive the replica's WBL high during its hold, so the
       replica would pass at too long an interval.
     - Holds for the plan and is fixed. The replica decoder carries its own
       input flops and its own timing instance, so WEN, PRE_B, SAE and the
       wordline enables of each port come only from that port's captured
       enables.
     - checkerboard, whose schedule overlaps replica writes and reads with
       array traffic and has array idle and both-high cycles while the
       replica reads. The rows replica_reads and dout_hold hold its replica
       read errors and any DOUT change outside a read to zero.
   * - 3
     - A tracking trial lasts the interval divided by k, so a die that warms
       quickly loses ones before the running trial fails.
     - Holds for the plan. The calibrator must stagger its replica writes so
       that some cell is always near the end of its hold, poll every cell,
       and output the minimum code from the first failure until a new search
       ends.
     - logic_bench's warming cases, with no array bit lost, and the planted
       fault tracking_never_judged, which logic_bench catches.

3 Review of the landed macro
----------------------------

The first landed macro was run on a clean clone and its waveforms were read.
Five cases came out of that reading, a sixth came from the first
clean-clone run after the repairs and the seventh to ninth from later
readings of the read_energy testbench. The table gives each with its repair
and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Repair
     - Covered by
   * - 1
     - Every retention sample printed 400.165 us, the hold where the search
       started, because sign-off stopped after two trials.
     - The retention bench writes the 16 rows in a fixed order and reads
       chosen rows in up to eight rounds per trial, each after its own hold.
       A scout trial reads all rows near the corner's guess, and ladder
       trials read the rows predicted to fail first at holds 0.99% apart and
       then all rows once. A sample's figure is the hold at which every row
       passes, with a failing hold of the same run less than 1% above it. A
       run that cannot bracket prints no figure.
     - retention, 16 samples at ff_hot on the extracted column. The method
       and the records are in the retention document.
   * - 2
     - The deck's fixed gmin, abstol and chgtol would set retention at the
       cold corners.
     - gmin, abstol and chgtol follow the run's temperature, 100 times below
       the storage-node current interpolated from the kit's leakage, and each
       trial starts from a supply ramp so that no operating point is solved.
     - The nominal retention at the five corners and the two runs with gmin
       100 times lower, as make targets (retention document).
   * - 3
     - A stored zero is pushed below ground when WWL falls, so the device
       voltage rows are missed and the storage junction is forward biased.
     - Four attempts are recorded in the design failure note Stored zero
       pushed below ground (shaped WWL falls, a WBL zero level above
       ground). None met the rows without breaking the cold reads or the
       write time, and at 1.98 V the wordlines and bitlines overshoot the
       supply by themselves, so the rows stand unmet with their best figures
       on the pending list.
     - device_voltage_macro (checkerboard) and device_voltage_column
       (column_access) at every corner.
   * - 4
     - A stored zero under a write bitline held at VDD for 100 to 300 us at
       ff_hot rose only to 27 to 37 mV and read correctly.
     - Held, no repair needed.
     - make record-zero_wbl keeps the run.
   * - 5
     - A zero read had no static margin once node X, left below ground by
       the zero's undershoot, charged from the floating RBL.
     - PRE_B now rises together with RWL, so node X charges with the
       precharge still on (design failure note, Zero read drawn down by
       node X). column_access prints zero_read_margin_mv.
     - zero_read_margin at every corner against the sense amplifier's
       measured offset, column_reads_fs_hot with 8 samples, and make
       record-step, whose tt checkerboard with the largest step at 0.5 ns and
       at 2 ns read with no error and the same 2.19 V peak.
   * - 6
     - With PRE_B rising together with RWL, the whole macro read zeros of
       the inverse pattern as ones at ss_cold (32 bits) and sf_cold (8 bits),
       while the column bench read them with about 160 mV of margin.
     - The SAE edge was too slow for sixteen columns at -40 C, so the sense
       amplifier's outputs were still reset while its tail conducted. The
       SAE driver is stronger (design failure note, Zeros read as ones on a
       slow SAE edge), and the column bench now loads SAE as fifteen drawn
       columns do.
     - checkerboard at every corner. column_access with the former driver
       and the drawn columns' SAE load still read its zeros at ss_cold and
       sf_cold, so it does not cover this case.
   * - 7
     - DOUT never switched in the testbench, and reads of ones after zeros
       cost 11.10 pJ.
     - Data flops and idle replica port clock-gated (design failure note,
       Read energy above 10 pJ when DOUT switches).
     - read_energy, its reads of ones after zeros.
   * - 8
     - A read of ones right after a write of ones, DIN changing, cost
       10.30 pJ.
     - Write driver output stage halved, DIN gated by WE (design failure
       note, Read energy above 10 pJ after a write of ones).
     - read_energy, the fourth read.
   * - 9
     - A read of ones between two writes of ones cost 10.42 pJ.
     - Input flops with clocked feedback and a small master, and WEN ended
       once the write wordline is off (design failure note, Read energy
       above 10 pJ between writes of ones).
     - read_energy, the fifth and sixth reads.

4 Review after the drawn column
-------------------------------

The landing with the drawn column was run on a clean clone, three cases that
the benches do not contain were run on its extracted column, and the plan
for the calibration loop was read against the measured retention and CI
cost. The table gives each case with its fix and the run that covers it.
Cases whose part is not built yet stand in signoff/pending with that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Covered by
   * - 20
     - A model_agreement search of two or three transistor trials a sample
       would take CI to about 250 CPU minutes.
     - One transistor trial a run, written as a plain deck: seven rungs
       from 0.86 to 1.16 of the model's prediction on its two to four
       weakest rows, and one round of every row at 0.952 of the prediction
       (design failure note, Agreement round of every row at the top rung).
     - model_agreement at the five corners with 3 samples, each bracketed
       by its one trial, 5.03% to 5.24% (clean-clone CI run of commit
       21376bf, README Section 2). The CPU minutes of every bench are
       recorded in each landing's closing note.
   * - 21
     - With the macro's clock held low while REP_CE is low, no CLK rise
       would capture REP_WE low after the last replica write, so the
       replica's WBL would stay high through the hold.
     - The calibrator keeps REP_CE high for one cycle with REP_WE and REP_RE
       low after every write phase, of a check, a trial or a tracking write.
     - logic_bench fails whenever REP_CE is low while the last REP_WE
       captured with REP_CE high was high. make record-calibration gates the
       replica path's CLK by REP_CE on transistors at ff_hot, and its
       replica passes 652 us and fails 667 us, against 637.9 us for the
       array column's nominal record (calibration document, Section 8).
   * - 22
     - A model that decays a cell only when it is accessed would apply a
       leakage step to the time before it.
     - On a change of leakage scale or of its table the model first brings
       every cell up to that instant.
     - The model's tests (a cell left untouched across a fourfold step lands
       within 1% of the piecewise integral), and logic_bench's warming cases
       at fs_hot and tt, with no array bit lost.
   * - 23
     - A pulse source and an adc_bridge for the calibrator's clock in the
       transistor calibration run would force a time point through every
       hold.
     - The calibrator's clock lives in Icarus, in the event domain, and
       reaches the replica path's CLK through one dac_bridge gated by
       REP_CE. A clock fed into d_cosim from ngspice lost its edges through
       the holds (design failure note, Calibrator clock fed into d_cosim
       loses edges).
     - make record-calibration at ff_hot: 323 active cycles on transistors
       of about 653,000 up to CAL_DONE, 715 CPU s (calibration document,
       Section 8).
   * - 24
     - At the -40 C tolerances no operating point converges, so a
       characterisation by .dc or .ac fails at both cold corners.
     - The characterisation runs in transient from the retention deck's
       supply ramp with uic, holding every storage node on a falling
       staircase of forcing sources.
     - The characterisation bench at the five corners (make
       model-parameters), and model_agreement and calibration at every
       corner and sample, which print i_1v_a beside floor_current_a, the
       floor that sets gmin and abstol (CI run of this landing: i_1v_a 2.37e-17 to 2.48e-17 A at ss_cold
       and 2.21e-16 to 2.27e-16 A at sf_cold against a floor of 4e-20 A).
   * - 25
     - Without mismatch the 16 cells fail within about 1% of each other, so
       the nominal retention search at ss_cold and sf_cold printed no
       bracketed figure.
     - A ladder whose read of all rows catches a row outside its candidates
       puts every row not yet seen to pass within 1% below the shortest
       fail on its next rungs, which without mismatch is every row.
     - make record-nominal_ss_cold and make record-nominal_sf_cold, both
       bracketed to 1% (retention document, Section 5.1). model_agreement
       reads every row once at 0.952 of the model's prediction, so every
       row has a passing read however tight the spread, and its cold
       samples gave a bracket in every run (CI run of
       this landing, 3 samples each at ss_cold and sf_cold).
   * - 26
     - A plain hold with no search on the extracted column at ff_hot read
       every one after 560 and 610 us and every zero after 660 and 710 us.
     - Held. The search's nominal figure (637.9 us, fail 639.1 us) lies
       inside.
     - Recorded in the review.
   * - 27
     - A seeded random pattern of 77 cycles on the extracted column at tt,
       ss_cold and fs_hot gave no bit error and no DOUT change outside a
       read, with the known peak device voltage of a stored zero's
       undershoot.
     - Held.
     - Recorded in the review.

5 Cases from the review of the calibration plan
-----------------------------------------------

The plan for the calibration loop was read against the landed macro, and
four cases came out of it. The table gives each case with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The retention search starts at 400 us and widens by 1.25, so
       model_agreement would need 25 to 60 transistor trials at tt and the
       cold corners.
     - One trial seeded from the model's prediction for the run's corner
       and sample, with the retention deck's own lines for gmin, abstol
       and chgtol.
     - model_agreement at the five corners with 3 samples, bracketed by one
       trial or, where it does not straddle the fail, two, 5.03% to 5.24%
       (clean-clone CI run of commit 21376bf, one trial in every run).
   * - 2
     - The kit's mismatch draws follow the order in which instances are
       parsed, so a lone cell would draw other thresholds than the column
       transient.
     - The characterisation and the trial run on exactly the retention
       deck's instance list, adding only forcing elements that draw
       nothing, and print one T1's threshold shift.
     - Every characterisation prints threshold_check = 1 against the
       retention deck, and model_agreement fails where the trial's T1
       differs from the characterisation's (CI run of this landing, every run).
   * - 3
     - The transistor calibration run at ff_hot can't scale its clock,
       because T_rep is only about 45,000 cycles.
     - The calibrator outputs REP_CE, and that run holds the macro's CLK
       low while it is low.
     - logic_bench checks REP_CE, and make record-calibration runs the
       calibration at ff_hot on transistors this way, code 10,8 after
       6.53 ms (calibration document, Section 8).
   * - 4
     - No CI run had the calibrator acting on transistors.
     - The checkerboard's replica port driven by the calibrator in
       d_cosim (Icarus) at every corner through kit buffers, with
       replica_reads counting the calibrator's reads.
     - checkerboard at every corner, 16 calibrator reads at tt with no
       error. The deck was first taken back because ngspice lowers trtol
       to 1 for XSPICE elements, which doubled its time points; it sets
       xtrtol to 7 (design failure note, Calibrator in d_cosim doubles the
       checkerboard).
