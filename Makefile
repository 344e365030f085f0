# ------------------------------------------------------------------------------
# Makefile: build, test and sign-off of poise-jitter
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pj_mirror pj_steer pj_ramp pj_comp pj_latch pj_obuf
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test pytest check signoff run plots clean
all: netlists cosim

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

include rtl/rules.mk

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

# whole circuit at typical
run: all
	signoff sim signoff/poise_jitter.toml transfer --corner tt
	signoff sim signoff/poise_jitter.toml sine --corner tt

# doc/transfer.png and doc/tone.png are generated from the last sign-off run
plots:
	$(PYTHON) -m pjmeas.plots build/signoff/poise_jitter doc

clean:
	rm -rf build
