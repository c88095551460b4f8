PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tcam.toml

include netlists.mk

.PHONY: all levels decks sim test signoff clean

all: netlists levels decks

levels: spice/tcam_array.spice spice/tcam_macro.spice

spice/tcam_array.spice spice/tcam_macro.spice &: tcam/levels.py
	$(PYTHON) -m tcam.levels spice

decks: tcam/decks.py tcam/stimulus.py tcam/table.py tcam/levels.py
	$(PYTHON) -m tcam.decks benches

# the whole macro at typ, printing each search's match vector
sim: all
	$(SIGNOFF) sim $(CONFIG) array --corner typ

# rebuilds every generated file, checks it equals the committed one, then runs the script tests
test:
	$(MAKE) --always-make all
	git diff --exit-code -- netlist spice benches
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean: clean-netlists
	rm -rf build
