# ------------------------------------------------------------------------------
# rules.mk: modulator through the stock OpenROAD flow
# ------------------------------------------------------------------------------
PYTHON ?= python3

FLOW_INPUTS := rtl/pj_mod.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.sh)

.PHONY: flow

flow: build/flow/steer_skew.txt

# ORFS and the corner sessions print a great deal, including lines that read as figures, so
# everything goes to build/flow/flow.log and only its tail is shown on failure. The stock
# flow must not inherit this make's job server, since its own rules are not safe in parallel.
build/flow/done: $(FLOW_INPUTS)
	@mkdir -p build/flow
	@rm -f $@
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL sh flow/run.sh >build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; exit 1; }
	@touch $@

build/flow/steer_skew.txt: build/flow/done pjmeas/flow.py
	@$(PYTHON) -m pjmeas.flow >build/flow/figures.txt || { cat build/flow/figures.txt; exit 1; }
