# ------------------------------------------------------------------------------
# rules.mk: modulator test and cosimulation builds
# ------------------------------------------------------------------------------
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

COSIM_BENCHES := transfer sine mc powerup
COSIM_VVP     := $(COSIM_BENCHES:%=build/cosim/%.vvp)
RTL_SOURCES   := rtl/pj_mod.sv

.PHONY: cosim rtl-test

# ------------------------------------------------------------------------------
# Cosimulation images, one per bench
# ------------------------------------------------------------------------------
cosim: $(COSIM_VVP)

.PRECIOUS: build/cosim/%/pj_words.svh

build/cosim/%/pj_words.svh: pjmeas/words.py
	$(PYTHON) -m pjmeas.words $* --svh $@

build/cosim/%.vvp: $(RTL_SOURCES) benches/cosim/pj_mod_cosim.sv build/cosim/%/pj_words.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pj_mod_cosim -I build/cosim/$* -o $@ $(RTL_SOURCES) benches/cosim/pj_mod_cosim.sv

# ------------------------------------------------------------------------------
# Self-checking testbench
# ------------------------------------------------------------------------------
rtl-test: build/rtl/pj_mod_tb.vvp
	$(VVP) -n $<

build/rtl/pj_mod_tb.vvp: $(RTL_SOURCES) tests/rtl/pj_mod_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pj_mod_tb -o $@ $^
