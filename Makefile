# ============================================================================
# Makefile : netlists, benches and sign-off for sessionbuffer
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIG    := signoff/sessionbuffer.toml

LEAVES    := bitcell input_flop precharge write_driver sense_amp predecoder row_driver timing
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists stimulus demo test check clean

all: netlists stimulus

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

clean:
	rm -rf build
