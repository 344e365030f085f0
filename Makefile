# ------------------------------------------------------------------------------
# Makefile: build, test and sign-off of poise-jitter
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := pj_mirror pj_steer pj_ramp pj_comp pj_latch pj_obuf
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml %.corners.toml,$(CONFIGS))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN    := pj_ramp pj_steer pj_comp
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layouts test pytest check signoff run plots crossings powerup reference supplystep clean
all: netlists layouts cosim rtl-images flow

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
layouts: $(LAYOUTS)

# Magic writes rppd without EXTBlock, so layout/extblock.py adds it to the GDS.
# Magic exits 0 after a Tcl error, so the old GDS is removed first and its absence fails.
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
		|| { tail -30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$<: no $@ written"; tail -30 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

include rtl/rules.mk
include model/rules.mk
include flow/rules.mk

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

# The configurations run side by side, each into its own log. The drawn blocks' own
# configurations are short and take one core each. The whole circuit takes half again the
# machine's cores: its faults run last, each with a third of them, and the four model reruns
# of dump_switch_short then start together instead of in two rounds. The whole circuit waits
# for the flow, since its model and flow benches read the routed modulator, and the blocks
# start at once.
CORES         := $(shell nproc)
BLOCK_CORES   := 1
CIRCUIT_CORES := $(shell echo $$(( $(CORES) * 3 / 2 )))
circuit        = $(filter signoff/poise_jitter.toml,$(1))
cores_of       = $(if $(call circuit,$(1)),$(CIRCUIT_CORES),$(BLOCK_CORES))
needs_of       = $(if $(call circuit,$(1)),$(MAKE) -s flow &&)

signoff: netlists layouts cosim rtl-images
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== signoff starts at $$(date -u +%H:%M:%S)"
	@mkdir -p build/logs; pids=""; \
	$(foreach config,$(CONFIGS),{ start=$$(date +%s); { $(call needs_of,$(config)) signoff run -j $(call cores_of,$(config)) $(config); } \
		>build/logs/$(basename $(notdir $(config))).log 2>&1; status=$$?; \
		echo "$(config): $$(( $$(date +%s) - start )) s with -j $(call cores_of,$(config))" >build/logs/$(basename $(notdir $(config))).time; \
		exit $$status; } & pids="$$pids $$!";) \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config: $$(cut -d: -f2- build/logs/$$(basename $$config .toml).time)"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# The tests run beside the sign-off, whose drawn blocks start while the flow runs.
check:
	@echo "== build and tests start at $$(date -u +%H:%M:%S)"
	$(MAKE) netlists layouts cosim rtl-images
	$(MAKE) -j 3 pytest rtl-test signoff
	@echo "== open items (signoff/pending)"; cat signoff/pending

# whole circuit at typical
run: all
	signoff sim signoff/poise_jitter.toml transfer --corner tt
	signoff sim signoff/poise_jitter.toml sine --corner tt

# shortest benches at the crossings of the ranges, outside CI; results, misses too, in doc/
crossings: all
	$(PYTHON) -m pjmeas.crossings doc/crossings.md

# two-microsecond power-up record at the four corners, outside CI; results in doc/
powerup: all
	$(PYTHON) -m pjmeas.crossings --powerup doc/powerup.md

# transfer bench at both ends of VREF/IREF at the four corners, outside CI; results in doc/
REFERENCE_JOBS ?= 2
reference: all
	$(PYTHON) -m pjmeas.reference doc/reference.md --jobs $(REFERENCE_JOBS)

# VDDA stepped by 24 mV with 0, 0.5 and 2 pF on the IREF pin at the four corners, outside CI; results in doc/
SUPPLYSTEP_JOBS ?= 2
supplystep: netlists layouts cosim
	$(PYTHON) -m pjmeas.supplystep --record doc/supplystep.md --jobs $(SUPPLYSTEP_JOBS)

# doc/transfer.png, doc/tone.png and doc/tone_spectrum.png are generated from the last sign-off run
plots:
	$(PYTHON) -m pjmeas.plots build/signoff/poise_jitter doc
	$(PYTHON) -m pjmeas.model_tone --params build/signoff/poise_jitter/spec/model/tt/pj_model.params --out build/tone_tt
	cp build/tone_tt/spectrum.png doc/tone_spectrum.png

clean:
	rm -rf build
