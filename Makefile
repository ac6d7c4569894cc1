# Segloc lane: design runs and the checks that CI makes

CONFIG = signoff/segloc.toml
CORNER ?= tt
VENV = build/venv

# The command benches call python3, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: deps model datasheet lane bench flow halving calbench shares crossings test pytest signoff layout extracted pending clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

deps: $(VENV)/installed

# the Verilog-A model, compiled for ngspice
OSDI = build/model/segloc_ilo.osdi

$(OSDI): model/segloc_ilo.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI)

# main job: the lane on transistors at one corner, with its phase at the chosen codes
lane: deps model extracted
	signoff sim $(CONFIG) lane --corner $(CORNER)

# any one bench at one corner, as in make bench BENCH=startup CORNER=ss_hot
bench: deps model extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the calibration logic routed by the stock flow, with its worst slack and violations
flow: deps
	signoff sim $(CONFIG) flow

# lane and core f0 at the lane's time step and at half of it, tt, 10.5 GHz range
halving: deps model extracted
	signoff sim $(CONFIG) halving --corner tt

# the calibration search against random lanes and named cases, and its reset test (Icarus)
calbench: deps
	signoff sim $(CONFIG) calbench

# offset shares of the core's device groups from f0 sensitivities, tt, both ranges
shares: deps extracted
	signoff sim $(CONFIG) shares --corner tt

# the shortest bench of each block and the lane's span runs at the crossed corners (crossings/segloc_crossings.toml)
crossings: deps model
	signoff sim crossings/segloc_crossings.toml startup dac locked inbuf outbuf span -j 3

# Tables and plots of the datasheet from the last sign-off run (make test or make signoff):
# the model bench's phase against code at every corner, a re-lock of the lane at tt and the
# drawn core.
datasheet: deps
	$(VENV)/bin/python -m pip install --quiet -r doc/requirements.txt
	python3 doc/figures.py tables build/signoff/segloc doc/phase_tables.rst doc/phase_code.png
	python3 doc/figures.py relock build/signoff/segloc doc/relock.png
	$(PYTHON_EXE) layout/picture.py build/gds/segloc_core.gds doc/layout_core.png

pytest: deps model
	python3 -m pytest -q tests

# the drawn core, built from its script under build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/segloc_core.py

# Magic's netlists of the drawn cells, each finger merged into its device for the lane's benches
DRAWN = segloc_core segloc_inj

extracted: deps layout
	signoff extract -D merged= signoff/segloc_core.toml $(DRAWN)
	for cell in $(DRAWN); do \
		python3 -m segloc.fingers build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# both configurations run even when the first one fails
signoff: deps model extracted
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/segloc_core.toml || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest layout signoff pending

clean:
	rm -rf build
