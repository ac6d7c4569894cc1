# Segloc lane: design runs and the checks that CI makes

CONFIG = signoff/segloc.toml
CORNER ?= tt
VENV = build/venv

# The command benches call python3, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: deps lane bench test pytest signoff layout pending dac clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

deps: $(VENV)/installed

# main job: the lane on transistors at one corner, with its phase at the chosen codes
lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

# any one bench at one corner, as in make bench BENCH=startup CORNER=ss_hot
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: deps
	python3 -m pytest -q tests

# the drawn core, built from its script under build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/segloc_core.py

signoff: deps layout
	signoff run $(CONFIG)
	signoff run signoff/segloc_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest layout signoff pending

# the DAC netlist is written by its generator
dac:
	python3 tools/make_dac.py

clean:
	rm -rf build
