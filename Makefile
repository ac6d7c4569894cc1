# Segloc lane: design runs and the checks that CI makes

PYTHON ?= python3
CONFIG = signoff/segloc.toml
CORNER ?= tt

.PHONY: deps lane bench test pytest signoff pending clean

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

deps: build/deps.stamp

# main job: the lane on transistors at one corner, with its phase at the chosen codes
lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

# any one bench at one corner, as in make bench BENCH=startup CORNER=ss_hot
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
