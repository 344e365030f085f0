# ------------------------------------------------------------------------------
# rules.mk: modulator test and cosimulation builds
# ------------------------------------------------------------------------------
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

COSIM_BENCHES := transfer sine mc powerup powerup_record supplystep model
COSIM_VVP     := $(COSIM_BENCHES:%=build/cosim/%.vvp)
RTL_SOURCES   := rtl/pj_mod.sv
RTL_MODEL     := model/pj_mod_model.sv
ANALOG_MODEL  := model/pj_model.sv
RTL_PARAMS    := tests/cases/pj_model_nominal.params
RTL_BENCHES   := pj_mod_check_tb pj_mod_reset_tb
RTL_IMAGES    := $(RTL_BENCHES:%=build/rtl/%.vvp)

.PHONY: cosim rtl-test rtl-images rtl-bench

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
# Self-checking testbenches
# ------------------------------------------------------------------------------
rtl-test: build/rtl/pj_mod_tb.vvp $(RTL_IMAGES)
	$(VVP) -n $<
	$(PYTHON) -m pjmeas.rtl --strict $(RTL_IMAGES) +params=$(RTL_PARAMS)

build/rtl/pj_mod_tb.vvp: $(RTL_SOURCES) tests/rtl/pj_mod_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pj_mod_tb -o $@ $^

# ------------------------------------------------------------------------------
# Sign-off bench rtl, against the integer and real-number models
# ------------------------------------------------------------------------------
rtl-images: $(RTL_IMAGES)

rtl-bench: $(RTL_IMAGES)
	$(PYTHON) -m pjmeas.rtl $(RTL_IMAGES) +params=$(RTL_PARAMS)

build/rtl/pj_mod_check_tb.vvp: $(RTL_MODEL) $(ANALOG_MODEL) $(RTL_SOURCES) tests/rtl/pj_mod_check_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pj_mod_check_tb -o $@ $^

build/rtl/pj_mod_reset_tb.vvp: $(RTL_MODEL) $(RTL_SOURCES) tests/rtl/pj_mod_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pj_mod_reset_tb -o $@ $^
