# ============================================================================
# Makefile : netlists, benches and sign-off for sessionbuffer
# ============================================================================

PDK_ROOT  ?= /opt/pdk
comma     := ,
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/sessionbuffer.toml

LEAVES    := bitcell input_flop din_gate wen_gate precharge write_driver sense_amp predecoder row_driver timing clock_gate
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists stimulus demo test check clean record-step record-levels record-offset

all: netlists stimulus build/layout/column.gds build/cosim/calibrator_cosim

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and runs started together need the memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Magic keeps running after a Tcl error, so the old GDS goes first and an
# empty or missing one fails the rule
build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# the layout document's picture of the column, committed as doc/column_layout.png
.PHONY: layout-picture

layout-picture: build/layout/column.gds
	$(PYTHON_EXE) layout/picture.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/column_layout.png

# ----------------------------------------------------------------------------
# Bench stimulus
# ----------------------------------------------------------------------------

stimulus:
	$(PYTHON) -m sessionbuffer.stimulus --check benches/stimulus

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

demo: netlists
	signoff sim $(CONFIG) checkerboard --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: clean all test
	@echo "== signoff/pending, items not met or not built"
	@cat signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

# ----------------------------------------------------------------------------
# Recorded runs, outside CI
# ----------------------------------------------------------------------------

# Each record runs the retention bench through signoff sim into
# build/record/NAME/ and prints its figures. RECORD_NAME holds the record's
# arguments, and RECORD_ROOT_NAME a patched copy of the project to run in.
# The spreads run on the column's schematic, because the drawn column has
# room for only the chosen T1. The minimum-area T1 keeps a one about a third
# as long, so its search starts from 200 us rather than the corner's guess.
RECORDS := nominal_tt nominal_ss_cold nominal_ff_hot nominal_sf_cold nominal_fs_hot \
           gmin_ff_hot gmin_ss_cold gmin4_ss_cold spread_t1_1um spread_t1_min spread_t1_1um_extracted

RECORD_nominal_tt      := --corner tt --samples 0
RECORD_nominal_ss_cold := --corner ss_cold --samples 0
RECORD_nominal_ff_hot  := --corner ff_hot --samples 0
RECORD_nominal_sf_cold := --corner sf_cold --samples 0
RECORD_nominal_fs_hot  := --corner fs_hot --samples 0
RECORD_gmin_ff_hot     := --corner ff_hot --samples 0 --at tolerance_scale=0.01
RECORD_gmin_ss_cold    := --corner ss_cold --samples 0 --at tolerance_scale=0.01
RECORD_gmin4_ss_cold   := --corner ss_cold --samples 0 --at tolerance_scale=1e-4
RECORD_spread_t1_1um   := --corner ff_hot --schematic
RECORD_spread_t1_min   := --corner ff_hot --schematic --at first_hold=200u
RECORD_spread_t1_1um_extracted := --corner ff_hot
RECORD_ROOT_spread_t1_min := build/record/spread_t1_min/project

FIGURES := -E '^(corner|trial|scout|worst_retention_us|retention_|no 1%)'

.PHONY: records $(addprefix record-,$(RECORDS)) record-zero_wbl

records: $(addprefix record-,$(RECORDS)) record-zero_wbl

$(addprefix record-,$(RECORDS)): record-%: netlists build/layout/column.gds
	rm -rf build/record/$* && mkdir -p build/record/$*
	$(if $(RECORD_ROOT_$*),$(MAKE) --no-print-directory $(RECORD_ROOT_$*))
	cd $(or $(RECORD_ROOT_$*),.) && /usr/bin/time -f "cpu_s = %U" \
	  signoff sim $(CONFIG) retention $(RECORD_$*) -j 2 --out $(CURDIR)/build/record/$*/signoff \
	  > $(CURDIR)/build/record/$*/signoff.log 2>&1
	cat build/record/$*/signoff.log
	@for log in build/record/$*/signoff/spec/retention/*/run.log; do \
	  echo "== $$log"; grep $(FIGURES) $$log; done
	@case "$*" in spread_*) $(PYTHON) -m sessionbuffer.record spread \
	  build/record/$*/signoff/spec/retention/*/run.log ;; esac

# T1 of minimum area at the same W/L, on a copy of the project whose bit cell
# netlist is patched. The product is never switched. The drawn column is
# linked only because the configuration names it, and the record runs on the
# schematic.
$(RECORD_ROOT_spread_t1_min): netlists build/layout/column.gds
	rm -rf $@ && mkdir -p $@/build
	cp -r signoff $@/signoff
	ln -s $(CURDIR)/spice $(CURDIR)/benches $(CURDIR)/sessionbuffer $(CURDIR)/xschem $(CURDIR)/layout $@/
	ln -s $(CURDIR)/build/layout $@/build/layout
	cp -r build/xschem $@/build/xschem
	$(PYTHON) -m sessionbuffer.record bitcell build/xschem/bitcell.spice \
	  $@/build/xschem/bitcell.spice --width 0.42 --length 0.42
	grep '^XT1 .* L=0.42 W=0.42 ' $@/build/xschem/bitcell.spice

# A stored zero under WBL held at VDD, on the deck of the nominal ff_hot record
ZERO_RUN := build/record/nominal_ff_hot/signoff/spec/retention/ff_hot

record-zero_wbl:
	test -f $(ZERO_RUN)/run.sp || $(MAKE) --no-print-directory record-nominal_ff_hot
	rm -rf build/record/zero_wbl && mkdir -p build/record/zero_wbl
	cp $(ZERO_RUN)/cells.spice build/record/zero_wbl/
	cp build/signoff/*/spice/.spiceinit build/record/zero_wbl/ 2>/dev/null || \
	  printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/record/zero_wbl/.spiceinit
	$(PYTHON) -m sessionbuffer.record zero $(ZERO_RUN)/run.sp $(ZERO_RUN)/run.log \
	  build/record/zero_wbl/run.sp --holds 100u,200u,300u
	cd build/record/zero_wbl && /usr/bin/time -f "cpu_s = %U" ngspice -b run.sp > run.log 2>&1
	grep -E '^(zero_|cpu_s)' build/record/zero_wbl/run.log

# ----------------------------------------------------------------------------
# Recorded runs, periphery
# ----------------------------------------------------------------------------

# The checkerboard deck that signoff wrote for tt (largest step 1 ns) runs
# again with its largest step halved and doubled. Both must read with no bit
# error, to show that the zero reads do not hang on the step.
CHECKERBOARD_RUN := build/signoff/sessionbuffer.sim.checkerboard/spec/checkerboard/tt
STEP_SPICEINIT   := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n

# signoff sim exits 1 when a row is missed, which is a result here; the
# record reads its own figures below
$(CHECKERBOARD_RUN)/run.sp: $(NETLISTS) build/layout/column.gds benches/checkerboard.sp
	signoff sim $(CONFIG) checkerboard --corner tt; test $$? -le 1
	test -s $@

build/record/step_%/waves.txt: $(CHECKERBOARD_RUN)/run.sp
	rm -rf build/record/step_$* && mkdir -p build/record/step_$*
	cp $(CHECKERBOARD_RUN)/cells.spice build/record/step_$*/
	sed 's/^tran 100p 680n 0 1n$$/tran 100p 680n 0 $*p/' $< > build/record/step_$*/run.sp
	grep -q '^tran 100p 680n 0 $*p$$' build/record/step_$*/run.sp
	printf '$(STEP_SPICEINIT)' > build/record/step_$*/.spiceinit
	cd build/record/step_$* && ngspice -b run.sp > run.log 2>&1

record-step: build/record/step_500/waves.txt build/record/step_2000/waves.txt
	@set -e; for step in 500 2000; do \
	  echo "== checkerboard at tt, largest step $$step ps"; \
	  $(PYTHON) -m sessionbuffer.measure benches/stimulus/checkerboard.schedule \
	    build/record/step_$$step/waves.txt --devices benches/checkerboard.devices \
	    | tee build/record/step_$$step/figures.txt; \
	  grep -qx 'bit_errors = 0' build/record/step_$$step/figures.txt; \
	done

# The same tt deck runs again at reltol 1e-4, and the stored levels of the tt
# run are held against it over each run of reads. A change to the deck's
# solver settings may not raise stored_zero_drift_error_mv above what the deck
# before it gives.
LEVELS_RUN := build/record/levels_reference

$(LEVELS_RUN)/waves.txt: $(CHECKERBOARD_RUN)/run.sp
	rm -rf $(LEVELS_RUN) && mkdir -p $(LEVELS_RUN)
	cp $(CHECKERBOARD_RUN)/cells.spice $(LEVELS_RUN)/
	sed 's/^\.options klu$$/.options klu reltol=1e-4/' $< > $(LEVELS_RUN)/run.sp
	grep -q '^\.options klu reltol=1e-4$$' $(LEVELS_RUN)/run.sp
	printf '$(STEP_SPICEINIT)' > $(LEVELS_RUN)/.spiceinit
	cd $(LEVELS_RUN) && ngspice -b run.sp > run.log 2>&1

record-levels: $(LEVELS_RUN)/waves.txt
	$(PYTHON) -m sessionbuffer.record levels benches/stimulus/checkerboard.schedule \
	  $(LEVELS_RUN)/waves.txt $(CHECKERBOARD_RUN)/waves.txt

# ----------------------------------------------------------------------------
# Recorded runs, sense amplifier
# ----------------------------------------------------------------------------

# The offset on the drawn RBL over 30 mismatch samples at every corner. Its
# worst mean plus three sigma sets the zero_read_margin limit.
record-offset: netlists
	/usr/bin/time -f "cpu_s = %U" signoff sim $(CONFIG) sense_offset \
	  --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 2 --out build/record/offset
	$(PYTHON) -m sessionbuffer.offset build/record/offset/spec/sense_offset

# ----------------------------------------------------------------------------
# Recorded runs, crossings
# ----------------------------------------------------------------------------

# The short benches run once at every crossing of benches/crossings.toml, and
# at the five sign-off corners for comparison, each run into its own folder
# build/record/crossings/CORNER/BENCH with its CPU time beside it. Two runs go
# at once. A run that fails leaves its figures out, so the table fails too.
CROSSING_CONFIG  := benches/crossings.toml
CROSSING_CORNERS := ss_cold_rc_low ff_hot_rc_high ss_cold_hv ff_hot_hv ff_cold_hv \
                    ss_hot sf_hot fs_cold tt ss_cold ff_hot sf_cold fs_hot
CROSSING_BENCHES := column_access read_energy sense_offset
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES), \
                      build/record/crossings/$(corner)/$(bench).log))
CROSSING_FIGURES := -E '^(bit_errors|peak_device_v|zero_read_margin_mv|write_time_ns|read_access_ns|read_energy_pj|offset_mv|cpu_s) = '

.PHONY: record-crossings

record-crossings: netlists stimulus build/layout/column.gds
	rm -rf build/record/crossings
	status=0; $(MAKE) --no-print-directory -k -j 2 $(CROSSING_RUNS) || status=1; \
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$corner $$bench"; \
	  cat build/record/crossings/$$corner/$$bench/spec/$$bench/$$corner/run.log \
	      build/record/crossings/$$corner/$$bench/spec/$$bench/$$corner/post.log \
	      build/record/crossings/$$corner/$$bench.log 2>/dev/null | grep $(CROSSING_FIGURES); \
	done; done; \
	$(PYTHON) -m sessionbuffer.crossings build/record/crossings $(CROSSING_CORNERS) \
	  > build/record/crossings/table.rst || status=1; \
	cat build/record/crossings/table.rst; exit $$status

# signoff empties its --out folder, so the log and CPU time go beside it.
# signoff sim exits 1 on a missed row, which is a result here, so its status
# is kept in the log and a run that printed no figure fails the table instead.
$(CROSSING_RUNS): build/record/crossings/%.log:
	@mkdir -p $(@D)
	-/usr/bin/time -f "cpu_s = %U" -o $@.time \
	  signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(notdir $(@D)) -j 2 --samples 0 \
	  --out build/record/crossings/$* > $@.tmp 2>&1
	cat $@.tmp $@.time > $@ && rm $@.tmp $@.time
	@grep -v '^row ' $@

# The read energy at 1.98 V is split on copies of two crossing decks with two
# more measures: the supply energy of the idle cycle 6 (75 to 85 ns), and the
# supply current with the clock stopped (236 to 240 ns) over a 10 ns window.
IDLE_CORNERS  := ff_hot_hv ff_cold_hv
IDLE_MEASURES := meas tran idle_charge integ i(vdd) from=75n to=85n\nmeas tran quiet_current avg i(vdd) from=236n to=240n\nlet idle_energy = -1e12*idle_charge*v(vdd)[0]\nlet quiet_energy = -1e12*quiet_current*10e-9*v(vdd)[0]\necho "idle_cycle_pj = $$\&idle_energy"\necho "leakage_10ns_pj = $$\&quiet_energy"

.PHONY: record-crossings-idle

record-crossings-idle:
	@set -e; for corner in $(IDLE_CORNERS); do \
	  run=build/record/crossings/$$corner/read_energy; \
	  test -f $$run/spec/read_energy/$$corner/run.sp || { echo "no $$run, make record-crossings first"; exit 1; }; \
	  rm -rf build/record/crossings_idle/$$corner && mkdir -p build/record/crossings_idle/$$corner; \
	  cp $$run/spec/read_energy/$$corner/cells.spice $$run/spice/.spiceinit build/record/crossings_idle/$$corner/; \
	  sed 's|^wrdata waves.txt .*|$(IDLE_MEASURES)|' $$run/spec/read_energy/$$corner/run.sp \
	    > build/record/crossings_idle/$$corner/run.sp; \
	  grep -q '^meas tran quiet_current' build/record/crossings_idle/$$corner/run.sp; \
	done
	@for corner in $(IDLE_CORNERS); do \
	  (cd build/record/crossings_idle/$$corner && /usr/bin/time -f "cpu_s = %U" ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	@set -e; for corner in $(IDLE_CORNERS); do \
	  echo "== $$corner read_energy, idle cycle and clock stopped"; \
	  grep -E '^(read_energy_pj|idle_cycle_pj|leakage_10ns_pj|cpu_s) = ' build/record/crossings_idle/$$corner/run.log; \
	  test $$(grep -cE '^(read_energy_pj|idle_cycle_pj|leakage_10ns_pj) = ' build/record/crossings_idle/$$corner/run.log) = 3; \
	done

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

# The logic bench's corner tables are generated: the characterisation of the
# extracted column at each corner without mismatch, with its per-cell lines
# left out, so that every cell of the model is the column's typical cell.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_RUN     := build/record/model_parameters

.PHONY: model-parameters

model-parameters: netlists build/layout/column.gds
	rm -rf $(MODEL_RUN) && mkdir -p $(MODEL_RUN) benches/model
	/usr/bin/time -f "cpu_s = %U" signoff sim $(CONFIG) characterisation \
	  --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --samples 0 -j 2 \
	  --out $(CURDIR)/$(MODEL_RUN)/signoff > $(MODEL_RUN)/signoff.log 2>&1
	cat $(MODEL_RUN)/signoff.log
	@set -e; for corner in $(MODEL_CORNERS); do \
	  table=$(MODEL_RUN)/signoff/spec/characterisation/$$corner/model.txt; \
	  test -s $$table; \
	  { echo "# generated by make model-parameters, per-cell lines left out"; \
	    grep -v '^cell ' $$table; } > benches/model/$$corner.txt; \
	done

# The model's refresh ratio and array yield over 1,000 dies at every corner.
# The calibration bench characterises two samples a corner, and every die
# draws its cells from the corner's pooled rows. signoff sim exits 1 when a
# row is missed, which is a result here.
DIES_RUN := build/record/dies

.PHONY: record-dies

record-dies: netlists build/layout/column.gds
	rm -rf $(DIES_RUN) && mkdir -p $(DIES_RUN)
	/usr/bin/time -f "cpu_s = %U" -o $(DIES_RUN)/signoff.time signoff sim $(CONFIG) calibration \
	  --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --samples 2 -j 2 \
	  --out $(CURDIR)/$(DIES_RUN)/signoff > $(DIES_RUN)/signoff.log 2>&1; test $$? -le 1
	cat $(DIES_RUN)/signoff.log $(DIES_RUN)/signoff.time
	/usr/bin/time -f "cpu_s = %U" $(PYTHON) -m sessionbuffer.dies \
	  $(DIES_RUN)/signoff/spec/calibration $(DIES_RUN)/dies > $(DIES_RUN)/summary.txt 2>&1; \
	  status=$$?; cat $(DIES_RUN)/summary.txt; exit $$status

# The calibrator runs in Icarus through ngspice's d_cosim, on the macro's
# CLK in the checkerboard and on a clock of its own in the transistor
# calibration run
build/cosim/calibrator_cosim build/cosim/calibrator_clocked: build/cosim/%: rtl/calibrator.sv benches/calibrator_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s $* -o $@ $^

# Calibration from reset on the transistor replica path at ff_hot, the
# calibrator in d_cosim (make record-calibration). signoff sim exits 1 when
# it judges no row, which is a result here.
CALIBRATION_RUN := build/record/calibration

.PHONY: record-calibration

record-calibration: netlists build/layout/column.gds build/cosim/calibrator_clocked
	rm -rf $(CALIBRATION_RUN) && mkdir -p $(CALIBRATION_RUN)
	/usr/bin/time -f "cpu_s = %U" -o $(CALIBRATION_RUN)/signoff.time signoff sim \
	  benches/calibration_run.toml calibration_run --corner ff_hot --samples 0 \
	  --out $(CURDIR)/$(CALIBRATION_RUN)/signoff > $(CALIBRATION_RUN)/signoff.log 2>&1; test $$? -le 1
	cat $(CALIBRATION_RUN)/signoff.log $(CALIBRATION_RUN)/signoff.time
	grep -E '^[a-z_]+ = ' $(CALIBRATION_RUN)/signoff/spec/calibration_run/ff_hot/command.log

# ----------------------------------------------------------------------------
# Recorded runs, datasheet
# ----------------------------------------------------------------------------

# The characterisation at tt and 1.80 V over the temperature range, and at
# fs, 1.98 V and -40 C, where the cells hold longest, on corners of a
# configuration written into the record, since CI never runs them. The
# model's retention, refresh code and calibration time are then taken from
# each table and from the five tables in benches/model, in Icarus.
TEMPERATURE_RUN     := build/record/temperatures
TEMPERATURE_CONFIG  := $(TEMPERATURE_RUN)/temperatures.toml
TEMPERATURES        := -40 0 27 60 100
temperature_corner   = tt_$(subst -,minus,$(1))
TEMPERATURE_CORNERS := $(foreach temp,$(TEMPERATURES),$(call temperature_corner,$(temp))) fs_cold

.PHONY: record-temperatures

record-temperatures: netlists build/layout/column.gds
	rm -rf $(TEMPERATURE_RUN) && mkdir -p $(TEMPERATURE_RUN)
	@{ echo "# generated by make record-temperatures"; \
	  echo 'include = "signoff/sessionbuffer.toml"'; \
	  for temp in $(TEMPERATURES); do \
	    printf '\n[[corner]]\nname    = "tt_%s"\nprocess = "tt"\nvdd     = 1.80\ntemp    = %s\n' \
	      $$(echo $$temp | sed 's/-/minus/') $$temp; \
	  done; \
	  printf '\n[[corner]]\nname    = "fs_cold"\nprocess = "fs"\nvdd     = 1.98\ntemp    = -40\n'; \
	} > $(TEMPERATURE_CONFIG)
	/usr/bin/time -f "cpu_s = %U" -o $(TEMPERATURE_RUN)/signoff.time signoff sim $(TEMPERATURE_CONFIG) \
	  characterisation --corner $(subst $(eval) ,$(comma),$(TEMPERATURE_CORNERS)) \
	  --samples 0 -j 2 --out $(CURDIR)/$(TEMPERATURE_RUN)/signoff > $(TEMPERATURE_RUN)/signoff.log 2>&1
	cat $(TEMPERATURE_RUN)/signoff.log $(TEMPERATURE_RUN)/signoff.time
	/usr/bin/time -f "cpu_s = %U" $(PYTHON) -m sessionbuffer.datasheet model \
	  $(foreach corner,$(TEMPERATURE_CORNERS),$(TEMPERATURE_RUN)/signoff/spec/characterisation/$(corner)/model.txt) \
	  $(foreach corner,$(MODEL_CORNERS),benches/model/$(corner).txt) \
	  --out $(TEMPERATURE_RUN)/model > $(TEMPERATURE_RUN)/model.txt
	cat $(TEMPERATURE_RUN)/model.txt

# The read_energy deck at tt again, measuring the write of ones into row 7 in
# cycle 12, after a read, and the idle cycle 6, for the energy of a refreshed
# row. Cycle 0 starts from the operating point, where the replica port's
# clock gate may start enabled and clock the port once.
WRITE_RUN      := build/record/write_energy
WRITE_MEASURES := meas tran write_charge integ i(vdd) from=135n to=145n\nmeas tran idle_charge integ i(vdd) from=75n to=85n\nlet write_energy = -1e12*write_charge*v(vdd)[0]\nlet idle_energy = -1e12*idle_charge*v(vdd)[0]\necho "write_energy_pj = $$\&write_energy"\necho "idle_cycle_pj = $$\&idle_energy"

.PHONY: record-write_energy

record-write_energy: netlists stimulus build/layout/column.gds
	rm -rf $(WRITE_RUN) && mkdir -p $(WRITE_RUN)/deck
	/usr/bin/time -f "cpu_s = %U" -o $(WRITE_RUN)/signoff.time signoff sim $(CONFIG) read_energy \
	  --corner tt --samples 0 --out $(CURDIR)/$(WRITE_RUN)/signoff > $(WRITE_RUN)/signoff.log 2>&1
	cat $(WRITE_RUN)/signoff.log $(WRITE_RUN)/signoff.time
	cp $(WRITE_RUN)/signoff/spec/read_energy/tt/cells.spice $(WRITE_RUN)/signoff/spice/.spiceinit $(WRITE_RUN)/deck/
	sed 's|^wrdata waves.txt .*|$(WRITE_MEASURES)|' $(WRITE_RUN)/signoff/spec/read_energy/tt/run.sp \
	  > $(WRITE_RUN)/deck/run.sp
	grep -q '^meas tran write_charge' $(WRITE_RUN)/deck/run.sp
	cd $(WRITE_RUN)/deck && /usr/bin/time -f "cpu_s = %U" ngspice -b run.sp > run.log 2>&1
	grep -E '^(read_energy_pj|write_energy_pj|idle_cycle_pj|cpu_s) = ' $(WRITE_RUN)/deck/run.log
	test $$(grep -cE '^(read_energy_pj|write_energy_pj|idle_cycle_pj) = ' $(WRITE_RUN)/deck/run.log) = 3

# The model retention of every characterised cell at ff_hot for the drawn T1
# and for a T1 of the kit's minimum area. The calibration bench characterises
# two samples of the extracted column in the project and in a copy patched
# by T1_PATCH. Its dies are not used, and a minimum-area die may lie outside
# its table, so the bench's own exit status is not judged. The product is
# never switched.
T1_RUN     := build/record/t1_area
T1_PATCH   ?= tests/faults/t1_minimum_area.patch
T1_PROJECT := $(T1_RUN)/project

.PHONY: record-t1_area

record-t1_area: netlists build/layout/column.gds
	test -s $(T1_PATCH)
	rm -rf $(T1_RUN) && mkdir -p $(T1_PROJECT)
	cp $(T1_PATCH) $(T1_RUN)/t1.patch
	git ls-files | grep -v '^doc/' | xargs cp --parents -t $(T1_PROJECT)
	cd $(T1_PROJECT) && patch -p1 --no-backup-if-mismatch < $(CURDIR)/$(T1_RUN)/t1.patch
	$(MAKE) --no-print-directory -C $(T1_PROJECT) netlists build/layout/column.gds > $(T1_RUN)/build.log 2>&1
	@set -e; for kind in drawn minimum; do \
	  root=$(CURDIR); test $$kind = drawn || root=$(CURDIR)/$(T1_PROJECT); \
	  (cd $$root && /usr/bin/time -f "cpu_s = %U" -o $(CURDIR)/$(T1_RUN)/$$kind.time \
	    signoff sim $(CONFIG) calibration --corner ff_hot --samples 2 -j 2 \
	    --out $(CURDIR)/$(T1_RUN)/$$kind/signoff > $(CURDIR)/$(T1_RUN)/$$kind.log 2>&1) || true; \
	  echo "== $$kind T1"; cat $(T1_RUN)/$$kind.log $(T1_RUN)/$$kind.time; \
	  $(PYTHON) -m sessionbuffer.datasheet cells $(T1_RUN)/$$kind/signoff/spec/calibration \
	    --out $(T1_RUN)/$$kind/cells > $(T1_RUN)/$$kind/cells.txt; \
	  test $$(grep -c ' retention_s ' $(T1_RUN)/$$kind/cells.txt) = 32; \
	done

# The datasheet's plots, from the records above, record-dies and the nominal
# retention records. A missing record fails the target.
.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) -m sessionbuffer.datasheet plots --records build/record --out doc

# The logic benches run as signoff command benches, each in its own folder
LOGIC_OUT ?= build/logic

.PHONY: logic-reset logic-bench

# The bench runs in Verilator, whose C++ is built in the run's own folder
logic-bench:
	@mkdir -p $(LOGIC_OUT)
	verilator --binary --timing -O2 --top-module logic_bench \
	  -Mdir $(LOGIC_OUT)/verilator -o logic_bench \
	  rtl/calibrator.sv rtl/sessionbuffer_model.sv benches/scaled_clock.sv benches/logic_bench.sv > $(LOGIC_OUT)/verilator.log
	$(LOGIC_OUT)/verilator/logic_bench +parameter_dir=benches/model

logic-reset:
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -o $(LOGIC_OUT)/logic_reset.vvp rtl/calibrator.sv benches/logic_reset.sv
	vvp -n $(LOGIC_OUT)/logic_reset.vvp

clean:
	rm -rf build
