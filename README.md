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
refresh-interval code to the chip's refresh controller. The calibrator is not
built yet.

## 1 Block diagram

The figure shows the blocks as they are built. Leaf blocks are xschem
schematics in `xschem/`, the levels above are SPICE in `spice/`.

```
 CLK ADDR[3:0] WE RE DIN[15:0]            REP_ADDR[2:0] REP_WE REP_RE REP_D
  |      |      |  |     |                      |         |      |      |
  v      v      v  v     |                      v         v      v      |
 +------------------------+  |        +---------------------------+    |
 | decoder                |  |        | replica_decoder           |    |
 | input_flop x6, timing  |  |        | input_flop x5, timing     |    |
 | predecoder x2          |  |        | predecoder, 8 row drivers |    |
 | row_driver x16         |  |        +---------------------------+    |
 +------------------------+  |          | strobes     | WWL/RWL[7:0]     |
   | strobes  | WWL/RWL[15:0]|          v             v                  v
   v          v              v        +-------------------------------------+
 +-----------------------------------+ | replica: input_flop, one column    |
 | array: input_flop x16, column x16 | | with rows 8 to 15 tied to VSS      |
 | column = bitcell x16, precharge,  | +-------------------------------------+
 | write_driver, sense_amp           |                 | REP_Q
 +-----------------------------------+
       | DOUT[15:0]            VREF, decoupled by 1.3 pF of MIM, to 17 sense amplifiers
```

## 2 Results

The table gives every row of the specification with the figure that the named
run printed. All figures come from the schematic (leaf netlists from xschem,
estimated wire loads, no layout). A row whose bench is not built yet has no
figure and stands in `signoff/pending`.

The runs were made on 2026-12-22 with `signoff sim signoff/sessionbuffer.toml
BENCH`, at every corner of each row and with its mismatch samples, and
the retention figures come from the `signoff run` of `.ci/run` on a clean
clone, which repeated the other figures exactly. Corners are tt (1.80 V, 27 C), ss_cold
(1.62 V, -40 C), ff_hot (1.62 V, 100 C), sf_cold (1.62 V, -40 C) and fs_hot
(1.98 V, 100 C).

| Row | Limit | Figure | Where | Run | State |
|---|---|---|---|---|---|
| checkerboard_typical | 0 bit errors of 512 | 0 | tt | checkerboard | met |
| checkerboard | 0 bit errors of 512 | 0 at each of the five corners | all | checkerboard | met |
| retention | at least 1.5 us | at least 400.2 us (every sample read after a 400 us hold and failed after 500 us) | ff_hot, 16 samples | retention | met, lower bound |
| retention_stretch | at least 10 us | at least 400.2 us | ff_hot, 16 samples | retention | met, lower bound |
| read_access | at most 4 ns | 1.50 ns worst sample, 1.45 ns nominal | ss_cold, 8 samples | column_access | met |
| read_access_stretch | at most 2 ns | 1.50 ns | ss_cold, 8 samples | column_access | met |
| write_time | at most 3 ns | 0.46 ns worst sample, 0.45 ns nominal | ss_cold, 8 samples | column_access | met |
| read_energy | at most 10 pJ | 8.73 pJ | tt | read_energy | met |
| refresh_ratio | 0.5 to 0.9 | none | all, 2 samples | calibration | not built |
| model_agreement | at most 15% | none | all, 3 samples | model_agreement | not built |
| logic_bench, logic_reset, logic_routing and the four slack rows | 0 failures, 0 unknowns, 0 violations, no negative slack | none | | logic benches | not built |

The project adds rows of its own, given in the next table.

| Row | Limit | Figure | Run | State |
|---|---|---|---|---|
| device_voltage_macro | at most 1.98 V | 2.20 V tt, 2.06 V ss_cold, 1.95 V ff_hot, 2.03 V sf_cold, 2.35 V fs_hot | checkerboard | missed, pending |
| device_voltage_column | at most 1.98 V | 2.09 V tt, 1.90 V ss_cold, 1.88 V ff_hot, 1.96 V sf_cold, 2.25 V fs_hot | column_access | missed, pending |
| replica_reads | 0 replica read errors with the array busy | 0 at every corner | checkerboard | met |
| dout_hold | 0 DOUT bits changed outside a read | 0 at every corner | checkerboard | met |
| both_enables | 0 read errors after cycles with WE and RE high | 0 at every corner | column_access | met |

The device voltage rows are missed because a stored zero is pushed to about
-0.4 V when its WWL falls, which puts VDD plus that undershoot across T1 and
across T3 (design failure note, Stored zero pushed below ground).

The retention bench searches the hold on the logarithm of time, reading all
16 cells through the real precharge, SAE timing and sense amplifier after
every hold. Sign-off stops each sample's search after two trials, so its
figure is the longest hold that passed, a lower bound. A nominal search at
ff_hot, stopped after four trials, read every cell after 450 us and failed
after 601 us, with the same result at gmin 1e-15 S and 1e-17 S.

The checkerboard took 90.6 CPU minutes for its five corners, about 18 a corner
against the 20 budgeted. The whole `.ci/run` took 35 minutes on eight cores
and 265 CPU minutes, of which the retention samples took about 10 each
against the 2 budgeted.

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
xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. signoff runs the benches at the
specification's corners and mismatch samples and holds each figure to its
limit. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | netlists the leaf blocks and runs the checkerboard at tt through `signoff sim`, printing its figures |
| `make check` | builds everything from source, runs the project's tests, prints `signoff/pending` and runs `signoff run` whole on every configuration in `signoff/` |
| `make record-retention` | the nominal retention search at ff_hot carried to 1%, outside CI |
| `make record-gmin` | the same search with gmin 100 times lower, outside CI |

`.ci/run` installs what the checks use and calls `make check`, which is the
project's test command.

## 5 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | column, decoder, replica_decoder, array, replica, sessionbuffer |
| `benches/` | ngspice decks, watched device lists, and generated stimulus in `benches/stimulus/` |
| `sessionbuffer/` | Python: stimulus generator and the measurements that the benches' post steps run |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failure notes |

The files in `benches/stimulus/` are generated by
`python3 -m sessionbuffer.stimulus benches/stimulus`, and `make check` fails if
they differ from what the generator writes.
