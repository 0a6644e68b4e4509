# ============================================================================
# Makefile : netlists, benches and sign-off for sessionbuffer
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/sessionbuffer.toml

LEAVES    := bitcell input_flop precharge write_driver sense_amp predecoder row_driver timing
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists stimulus demo test check clean record-retention record-gmin \
        record-step record-crossings

all: netlists stimulus build/layout/column.gds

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

# Both take the retention deck that signoff wrote for ff_hot and run it
# again with the whole search to 1%, as it is (record-retention) or with
# gmin 100 times lower (record-gmin), to show that gmin does not set it.
RETENTION_RUN := build/signoff/sessionbuffer.sim.retention/spec/retention/ff_hot
SPICEINIT     := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n

$(RETENTION_RUN)/run.sp: netlists
	signoff sim $(CONFIG) retention --corner ff_hot --samples 0

record-retention: $(RETENTION_RUN)/run.sp
	rm -rf build/record/retention && mkdir -p build/record/retention
	cp $(RETENTION_RUN)/cells.spice build/record/retention/
	sed 's/while $$trial < 2$$/while $$trial < 24/' $< > build/record/retention/run.sp
	grep -q 'trial < 24' build/record/retention/run.sp
	printf '$(SPICEINIT)' > build/record/retention/.spiceinit
	cd build/record/retention && ngspice -b run.sp > run.log 2>&1
	grep -E '^(trial|worst_retention_us)' build/record/retention/run.log

record-gmin: $(RETENTION_RUN)/run.sp
	rm -rf build/record/gmin && mkdir -p build/record/gmin
	cp $(RETENTION_RUN)/cells.spice build/record/gmin/
	sed 's/while $$trial < 2$$/while $$trial < 24/; s/gmin=1e-15/gmin=1e-17/' $< > build/record/gmin/run.sp
	grep -q 'gmin=1e-17' build/record/gmin/run.sp
	printf '$(SPICEINIT)' > build/record/gmin/.spiceinit
	cd build/record/gmin && ngspice -b run.sp > run.log 2>&1
	grep -E '^(trial|worst_retention_us)' build/record/gmin/run.log

# ----------------------------------------------------------------------------
# Recorded runs, periphery
# ----------------------------------------------------------------------------

# The checkerboard deck that signoff wrote for tt (largest step 1 ns) runs
# again with its largest step halved and doubled. Both must read with no bit
# error, to show that the zero reads do not hang on the step.
CHECKERBOARD_RUN := build/signoff/sessionbuffer.sim.checkerboard/spec/checkerboard/tt
STEP_SPICEINIT   := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n

$(CHECKERBOARD_RUN)/run.sp: netlists
	signoff sim $(CONFIG) checkerboard --corner tt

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

clean:
	rm -rf build
