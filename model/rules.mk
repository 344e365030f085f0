# ------------------------------------------------------------------------------
# rules.mk: tone through the real-number model
# ------------------------------------------------------------------------------
PYTHON    ?= python3
AMPLITUDE ?= 0.8
RATE      ?= 64
PARAMS    ?= tests/cases/pj_model_nominal.params

.PHONY: tone

# outside CI: a tone of AMPLITUDE of full scale at 1/RATE of the output rate
tone:
	$(PYTHON) -m pjmeas.model_tone --amplitude $(AMPLITUDE) --rate $(RATE) --params $(PARAMS) --out build/tone
