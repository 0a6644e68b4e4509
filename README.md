<!-- ======================================================================= -->
<!-- README.md : sessionbuffer gain-cell eDRAM macro                          -->
<!-- ======================================================================= -->

# sessionbuffer

sessionbuffer is a 256-bit gain-cell eDRAM macro in SKY130, organised as 16
words of 16 bits, for the flow-state table of a network switch chip. Every bit
is a 3T1D cell (write device T1, read device T2 gated by the storage node, read
access device T3 and the gated diode D1 that boosts a stored one during a
read). T1 has a 1 um by 1 um gate, which tightens the retention spread that
its threshold mismatch sets. A replica column of eight cells, with its own
port and strobes, lets a calibrator measure retention after reset and hand a
refresh-interval code to the chip's refresh controller. The column is drawn
in Magic and every bench simulates its extraction. The calibrator is
synthesisable SystemVerilog, checked around a real-number model of the macro
whose tables come from a characterisation of the extracted column. The
datasheet, `doc/datasheet.rst`, gives the macro's ports, timing and
characteristics over the corners.

## 1 Block diagram

The figure shows the blocks as they are built. Leaf blocks are xschem
schematics in `xschem/`, the levels above are SPICE in `spice/`.

```
 CLK ADDR[3:0] WE RE DIN[15:0]            REP_ADDR[2:0] REP_WE REP_RE REP_D
  |      |      |  |     |                      |         |      |      |
  v      v      v  v     |                      v         v      v      |
 +------------------------+  |        +---------------------------+    |
 | decoder                |  |        | replica_decoder           |    |
 | input_flop x6, timing  |  |        | clock_gate, input_flop x5 |    |
 | predecoder x2          |  |        | timing, predecoder        |    |
 | row_driver x16         |  |        | 8 row drivers             |    |
 +------------------------+  |        +---------------------------+    |
   | CLKD, WE   |            |          | strobes     | WWL/RWL[7:0]     |
   v            |            |          v             v                  v
 +------------+ |            |        +-------------------------------------+
 | clock_gate | | strobes, WWL/RWL    | replica: input_flop, one column    |
 | wen_gate   | |            |        | with rows 8 to 15 tied to VSS      |
 +------------+ |            |        +-------------------------------------+
   | DATA_CLK,  |            |                           | REP_Q
   | WEN        v            v                           |
 +-----------------------------------+
 | array: din_gate x16, input_flop   |
 | x16, column x16                   |
 | column = bitcell x16, precharge,  |
 | write_driver, sense_amp           |
 +-----------------------------------+
       | DOUT[15:0]            VREF, decoupled by 1.3 pF of MIM, to 17 sense amplifiers
```

## 2 Results

The table gives every row of the specification with the figure that the named
run printed. The column (16 cells, precharge, write driver and sense
amplifier) comes from its extracted layout with capacitance only, and every
other block from its schematic. A row whose bench is not built yet has no
figure and stands in `signoff/pending`.

The figures come from the `signoff run` of `.ci/run` on a clean clone of
commit 21376bf made on 2026-12-25, with an empty HOME and the shared
documents beside it, which ended `SIGNOFF PASS` for the column and
`SIGNOFF OPEN` for the macro, every failing item on the pending list (exit 0,
233 tests passed, 3,121 s of wall time on 8 cores, 294 CPU minutes). The
commits after it change only documents and one schematic comment. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C),
ff_hot (1.62 V, 100 C), sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 100 C).

| Row | Limit | Figure | Where | Run | State |
|---|---|---|---|---|---|
| checkerboard_typical | 0 bit errors of 512 | 0 | tt | checkerboard | met |
| checkerboard | 0 bit errors of 512 | 0 at every corner | all | checkerboard | met |
| retention | at least 1.5 us | 523.3 us worst of 16 samples, 523.3 to 605.8 us, each bracketed by a fail less than 1% above | ff_hot, 16 samples | retention | met |
| retention_stretch | at least 10 us | 523.3 us | ff_hot, 16 samples | retention | met |
| read_access | at most 4 ns | 1.98 ns worst of 8 samples, 1.93 ns nominal | ss_cold, 8 samples | column_access | met |
| read_access_stretch | at most 2 ns | 1.98 ns | ss_cold, 8 samples | column_access | met |
| write_time | at most 3 ns | 0.51 ns worst of 8 samples | ss_cold, 8 samples | column_access | met |
| read_energy | at most 10 pJ | 9.25 pJ, the costliest of six reads of ones while DOUT shows zeros, with each DOUT loaded by one sky130_fd_sc_hd__inv_1 and no wire | tt | read_energy | met |
| refresh_ratio | 0.5 to 0.9 | 0.637 to 0.850, worst 0.850 at sf_cold sample 2 | all, 2 samples | calibration (model, cells drawn from the sample's characterised extracted column) | met; 14% to 17% of 1,000 model dies at the cold corners lie outside (pending refresh_ratio_dies) |
| model_agreement | at most 15% | 5.03% to 5.24%, worst at ss_cold sample 1 | all, 3 samples | model_agreement (model against one transistor trial on the extracted column, two where the first does not straddle the fail) | met |
| logic_bench | 0 failures | 0 | calibrator and model, Verilator | logic_bench | met |
| logic_reset | 0 unknown outputs | 0 | calibrator, Icarus | logic_reset | met |
| logic_routing | 0 violations | 0 | sky130hd, ORFS | logic_flow | met |
| logic_setup_slow, logic_hold_slow | at least 0 ns | 0.328 ns, 0.135 ns | ss, 1.60 V, -40 C, 5% derate | logic_flow | met |
| logic_setup_fast, logic_hold_fast | at least 0 ns | 0.803 ns, 0.113 ns | ff, 1.95 V, -40 C, 5% derate | logic_flow | met |

The project adds rows of its own, given in the next table.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| device_voltage_macro | at most 1.98 V | 2.19 V tt, 2.02 V ss_cold, 1.94 V ff_hot, 2.01 V sf_cold, 2.35 V fs_hot | checkerboard | unmet after four recorded attempts, pending |
| device_voltage_column | at most 1.98 V | 2.10 V tt, 1.87 V ss_cold, 1.87 V ff_hot, 1.95 V sf_cold, 2.25 V fs_hot | column_access, nominal | unmet after four recorded attempts, pending |
| replica_reads | 0 replica read errors with the array busy | 0 at every corner | checkerboard | met |
| dout_hold | 0 DOUT bits changed outside a read | 0 at every corner | checkerboard | met |
| both_enables | 0 read errors after cycles with WE and RE high | 0 at every corner | column_access | met |
| zero_read_margin | RBL above VREF at SAE by at least 78 mV | 140 mV tt, 162 mV ss_cold, 156 mV ff_hot, 161 mV sf_cold, 126 mV fs_hot | column_access, nominal | met |
| column_reads_fs_hot | 0 read errors | 0 in 8 samples | column_access | met |

The drawn column has a configuration of its own, `signoff/column.toml`, which
signs off its DRC (KLayout and Magic), LVS, extraction and its read access
alone (1.43 ns tt, 1.68 ns ss_cold, 1.47 ns ff_hot, limit 4 ns) and catches
the planted layout fault. It ends `SIGNOFF PASS`. The column is 5.68 um by
101.15 um (574.5 um2), and the bit cell 5.68 um by 3.30 um (18.7 um2). The
layout document gives its floorplan and matching.

The calibrator acts on transistors in two runs. In the checkerboard it runs
in Icarus through ngspice's d_cosim and drives the replica port through kit
buffers at every corner, and replica_reads counts its reads (16 at tt, no
error). `make record-calibration` calibrates the replica path from reset at
ff_hot with the calibrator on a clock of its own and the replica's CLK
gated by REP_CE, so only 323 active cycles of about 653,000 are simulated.
It gave code 10,8 (409.6 us) after 6.53 ms, 0.63 of the replica's
retention, against 0.61 in the model (calibration document, Section 8, run
of commit 44e2cb6, 715 CPU s). The macro's configuration carries three
planted faults, each caught in the CI run above: a tracking poll never
judged (logic_bench), T1 drawn at the kit's minimum area (refresh_ratio at
tt), and the precharge released from the SAE tap (read_energy). In the CI
run above the T1 fault gave refresh_ratio 3.30 and 9.11 at tt, and the
precharge fault read_energy 13.30 pJ. Earlier patched copies gave 5.08 and
8.56 (calibration and design review documents).

The device voltage rows are missed because a stored zero is pushed below
ground when its WWL falls, which puts VDD plus that undershoot across T1 and
across T3, and at 1.98 V the wordlines and bitlines also overshoot the supply
by up to 0.1 V. Four recorded attempts (shaped WWL falls, a raised WBL zero
level) did not meet them without breaking the cold reads or the write time,
so they stand unmet with their best figures (design failure note, Stored
zero pushed below ground).

The read_energy testbench reads a word of ones while DOUT shows zeros, right
after a read, after two idle cycles, after a write of zeros, after a write
of ones with DIN falling at the read's CLK fall, between two writes of ones
with DIN held at ones, and between a write of ones and a write of zeros, and
its figure is the costliest of the six (8.46, 8.68, 8.67, 8.66, 9.25 and
8.89 pJ at tt). Every output latch and DOUT line switches in those reads.
Two clock gates (leaf clock_gate) clock the data flops only in cycles with
WE high and the replica port only in cycles that use it (design failure
note, Read energy above 10 pJ when DOUT switches). A DIN gate (leaf
din_gate) holds each data flop's input while WE is low, and the write
driver's output stage is half its former width (design failure note, Read
energy above 10 pJ after a write of ones). The input flip-flops hold both
latches through clocked feedback, so a change of D moves only a small master,
and a WEN gate (leaf wen_gate) ends each write's WEN once its wordline is
off, so WBL returns low within the write's own cycle. These took the read
between two writes of ones from 10.42 to 9.25 pJ (design failure note, Read
energy above 10 pJ between writes of ones).

The zero read has a static margin since PRE_B rises together with RWL
(design failure note, Zero read drawn down by node X). The whole macro then
read some zeros as ones at ss_cold and sf_cold, because its SAE edge was too
slow for the StrongARM at -40 C. The SAE driver is now stronger and every
corner reads with no error (design failure note, Zeros read as ones on a slow
SAE edge). The margin's limit of 78 mV is the sense amplifier's offset on the
drawn column with the macro's SAE edge, mean plus three sigma over 30 samples
at the worst corner (77.2 mV at fs_hot, `make record-offset`). The tt
checkerboard reads with no error and the same 2.18 V peak with its largest
step halved (0.5 ns) and doubled (2 ns) (`make record-step`, run on
2026-12-23 after the SAE driver change, 1,565 CPU seconds for both runs).

Each block's short bench was also run once outside CI at eight crossings of
the supply, temperature and passive ranges (crossings document,
`make record-crossings`). Nothing failed to read or write there, device
voltage is missed at every 1.98 V crossing, and read access is slowest at
slow and hot (2.54 ns at ss_hot on commit de8b770, against 1.93 ns at ss_cold).

The retention bench writes ones into the 16 rows in a fixed order, stops the
clock for the hold and reads chosen rows through the real precharge, SAE
timing and sense amplifier. A scout trial reads every row near the corner's
guess, and each ladder trial reads the rows predicted to fail first at five
holds 0.99% apart and then every row once. Because a stored one only decays,
every row passes at the shortest of the rows' longest passing holds, and a
sample's figure is that hold, with a failing hold of the same run less than
1% above it. gmin, abstol and chgtol follow the run's temperature. In the CI
run of commit bb3290a, with seven holds a ladder and early reads of row 0 in every
scout, each sample took 2 or 3 trials and 49 to 107 reads, and 220 to 493
CPU seconds (355 s on average, 5,675 s for 16 samples, sigma/mean of the
figures 0.030), against 180 budgeted. The present search took 2 trials and
42 to 47 reads on each of the 16 samples, and 165 to 306 CPU s, 220 s on
average (3,522 s in all), run outside CI on a machine shared with other
simulations. Run side by side with the former search when the machine was
less loaded, the first four samples took 743 CPU s against 1,269 s, 186 s a
sample. The retention document gives the search, where its cost goes and
these runs.

The nominal retention on the extracted column is given in the following
table (retention document, Section 5.1; make targets of section 4, commits
120e20b and, for the cold corners, a21287f). Tolerances 100 times lower
moved ff_hot by +0.20% and ss_cold by -10.9%, and 10,000 times lower moved
ss_cold by -0.2%.

| Corner | Retention | Failing hold | Target |
|---|---|---|---|
| tt | 127.16 ms | 127.61 ms | `make record-nominal_tt` |
| ss_cold | 48.05 s | 48.46 s | `make record-nominal_ss_cold` |
| ff_hot | 637.9 us | 639.1 us | `make record-nominal_ff_hot` |
| sf_cold | 10.09 s | 10.19 s | `make record-nominal_sf_cold` |
| fs_hot | 1,839.9 us | 1,841.5 us | `make record-nominal_fs_hot` |

Without mismatch the 16 cells fail within about 1% of each other, so the
search puts every row not yet seen to pass within 1% of a fail on its rungs
once a read of all rows has caught a row outside its candidates (design
failure note, Nominal cold search without a figure). With the present
search, whose ladders have five rounds, sf_cold gave 10.156 s (fail
10.256 s) and fs_hot 1,829.85 us (fail 1,847.96 us), each bracket holding
or overlapping the one in the table. At ss_cold the row
read back right after its write, row 15, does not converge as the
tolerances fall. It alone moves the record 100 times lower by -10.9%, so
that record stays on the pending list (design failure note, Cold tolerance
record moved by the read-back row).
A stored zero under WBL held at
1.62 V rose only to 37 mV after 300 us at ff_hot and read correctly
(`make record-zero_wbl`, extracted column, previous search).

The technique's figure is the spread of the worst-cell retention over 16
mismatch samples at ff_hot, recorded on the column's schematic for both T1
sizes with the same deck, because the drawn cell holds only the chosen T1.
The chosen 1 um by 1 um T1 gave 569.4, 526.0, 513.2, 547.1, 547.1, 547.1,
526.0, 588.4, 541.7, 566.4, 526.0, 579.2, 547.1, 526.0, 550.9 and 569.0 us,
a mean of 548.2 us and a sigma/mean of 0.040 (`make record-spread_t1_1um`).
A minimum-area T1 of the same W/L (0.42 um by 0.42 um) gave 213.8, 152.0,
133.1, 181.1, 186.5, 171.8, 149.1, 259.8, 169.7, 205.1, 138.2, 225.2, 172.5,
140.9, 176.9 and 229.4 us, a mean of 181.6 us and a sigma/mean of 0.20
(`make record-spread_t1_min`). Every figure is bracketed to 1%, and samples
whose fails fall in the same 1% step print the same figure.

In the clean-clone CI run of commit 21376bf the whole run took 17,641 CPU s
(294 CPU minutes, user and system time of `.ci/run` and its children, sampled
per bench), with no other simulation on the machine: the checkerboard 5,673
CPU s for five corners (1,135 s a corner against 480 budgeted), with the
calibrator driving its replica port in d_cosim; retention 4,533 s (283 s a
sample against 180); model_agreement 3,355 s for 15 runs (224 s a run against
210); read_energy 1,712 s for its own run and the planted precharge fault's
run of the same deck (22 cycles); calibration 1,153 s for its 10 runs and the
planted T1 fault's run; column_access 1,005 s; the tests, logic benches,
flow, column configuration and the tracking fault the rest. This session's
machine took 42% (checkerboard) to 63% (retention) more CPU time for the
decks that did not change in length than the machine of the run of commit
02736bd, which took 191 CPU minutes in all (checkerboard 3,989, retention
2,786, model_agreement 2,175, read_energy 955 with fifteen cycles,
calibration 767, column_access 651). The change of design does not account
for it: column_access at ss_cold took 59.7 CPU s on the design of commit
53b9716 and 59.0 s on that of 21376bf, run side by side on this machine. The
whole is over the 190 CPU minutes of the architecture, and a 2-core machine
as slow as this one would need about 147 of the 120 minutes that CI may take
(pending ci_cpu).

The checkerboard cost 14.3 CPU minutes a corner on average on the extracted
column with its largest step at 1 ns (4,281 CPU s for five corners in the CI
run of bb3290a, 3,827 s in the run of 4d09d71 and 3,283 s in that of 156dc50),
against 8 budgeted. The whole CI run took 11,869 CPU s: retention 5,675,
checkerboard 4,281, column_access 946, read_energy 308, and the tests,
logic benches, flow, column configuration and faults the rest. The same decks
took 10,532 CPU s in the run of 4d09d71, so runs on this machine differ by
about 12%, and the sum lies at or above the 190 CPU minutes that CI may take. Device bypass cut
tt to 495 CPU s with the same figures, but let a stored zero drift twice as
far from a reltol 1e-4 reference, and a 2e-3 reltol moved peak_device_v by
54 mV, so neither was taken. The steps follow the macro's own switching, and neither the
kit buffers, bias loads on the sources, a shorter largest step nor a looser
Newton test alone moves them by more than a few percent. trtol 14 read zeros
as ones, and bypass at half the reltol still let the stored zeros drift
further than the deck, so the deck stands as it is (the failure notes
Checkerboard time points set by the macro, Zeros read as ones under a looser
truncation test and Device bypass at half the reltol). `make record-levels`
holds the stored levels of the tt run against the reltol 1e-4 run.

## 3 Ports

The macro's ports are listed below. Setup and hold are against CLK rise.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | in | 100 MHz, 50% duty |
| ADDR[3:0] | in | row address |
| WE, RE | in | write and read enables; a cycle with both high does nothing |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, held until the next read |
| VREF | in | sense reference, VDD - 0.2 V, from a source of at least 1 kohm |
| REP_ADDR[2:0], REP_WE, REP_RE, REP_D | in | replica port, independent of the array |
| REP_Q | out | replica read data |

## 4 Building and checking

The project needs these tools, all installed on the build machine: ngspice,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, docutils and matplotlib, and
`signoff`, the project's sign-off tool. signoff runs the benches at the
specification's corners and mismatch samples and holds each figure to its
limit. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | netlists the leaf blocks and runs the checkerboard at tt through `signoff sim`, printing its figures |
| `make check` | builds everything from source, runs the project's tests, prints `signoff/pending` and runs `signoff run` whole on every configuration in `signoff/` |
| `make records` | the recorded retention runs outside CI: nominal at the five corners, gmin 100 times lower at ff_hot and ss_cold, the spread for two T1 sizes, a stored zero under a high WBL |
| `make record-step` | the tt checkerboard with its largest step halved and doubled, outside CI |
| `make record-levels` | the tt checkerboard again at reltol 1e-4, and the drift of its stored levels over the reads against the tt run, outside CI |
| `make record-offset` | the sense amplifier's offset on the drawn column, 30 samples at every corner, outside CI |
| `make record-crossings` | the short benches at the crossings of `benches/crossings.toml` and at the five corners, outside CI, with their tables (`make record-crossings-idle` splits the read energy at 1.98 V) |
| `make build/layout/column.gds` | draws the column with Magic from `layout/column.tcl` |
| `make model-parameters` | runs the characterisation at the five corners without mismatch and writes the logic bench's tables into `benches/model/` |
| `make logic-bench`, `make logic-reset` | the calibrator's bench in Verilator and its reset test in Icarus, as the command benches run them |
| `make record-calibration` | calibration from reset on the transistor replica path at ff_hot, the calibrator in Icarus through d_cosim and the replica's CLK gated by REP_CE, outside CI |
| `make record-dies` | the calibration bench at every corner with two samples, then the model's refresh ratio and array yield over 1,000 dies a corner drawn from the pooled characterised rows, outside CI |
| `make record-temperatures` | the characterisation at tt over -40 to 100 C and at fs, 1.98 V, -40 C, then the model's retention, code and calibration time of those tables and of `benches/model/`, outside CI |
| `make record-write_energy` | the tt read_energy deck again with the energy of its write and idle cycles, outside CI |
| `make record-t1_area` | 1,000 model dies at ff_hot for the drawn T1 and for a copy patched by `T1_PATCH` (default `tests/faults/t1_minimum_area.patch`), outside CI |
| `make datasheet-plots` | the datasheet's plots in `doc/` from the records above, `make record-dies` and the nominal retention records |

`.ci/run` installs what the checks use and calls `make check`, which is the
project's test command.

## 5 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | column, decoder, replica_decoder, array, replica, sessionbuffer |
| `layout/` | Magic Tcl script of the drawn column |
| `rtl/` | calibrator and the real-number model of the macro (SystemVerilog) |
| `flow/` | ORFS configuration, SDC and script that place and route the calibrator on sky130hd |
| `benches/` | ngspice decks, watched device lists, the logic benches, the model benches of calibration and model_agreement, the calibrator's wrappers for d_cosim, the configuration of the transistor calibration run, generated stimulus in `benches/stimulus/` and generated model tables in `benches/model/` |
| `sessionbuffer/` | Python: stimulus generator, the measurements that the benches' post steps run, the helpers of the recorded runs (retention, offset, crossings tables, many dies), the characterisation that gives the model its tables, the calibration, model_agreement and transistor calibration command benches with their shared command line, and the datasheet's records and plots |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review, layout, retention, crossings and calibration documents, design failure notes |
| `tests/faults/` | planted faults, each a patch that a check must catch |

The files in `benches/stimulus/` are generated by
`python3 -m sessionbuffer.stimulus benches/stimulus`, and `make check` fails if
they differ from what the generator writes.
