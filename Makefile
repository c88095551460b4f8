PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
CONFIG := signoff/tcam.toml
CORE := signoff/core.toml

include netlists.mk

.PHONY: all levels decks layout picture sim encoder flow test signoff plots crossings clean

all: netlists levels decks layout

levels: spice/tcam_array.spice spice/tcam_macro.spice

spice/tcam_array.spice spice/tcam_macro.spice &: tcam/levels.py
	$(PYTHON) -m tcam.levels spice

# match_row and ml_delay in Magic, with their GDS
layout: build/layout/match_row.mag build/layout/ml_delay.mag

build/layout/match_row.mag build/layout/ml_delay.mag &: layout/core.tcl netlist/match_row.spice netlist/ml_delay.spice
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl \
		< /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/match_row.gds doc/core_layout.png

decks: tcam/decks.py tcam/model.py tcam/stimulus.py tcam/table.py tcam/levels.py
	$(PYTHON) -m tcam.decks benches
	$(PYTHON) -m tcam.model decks benches

# the whole macro at typ: each search's key, care, expected and measured match vector and delay, then the run time
SIM := build/sim

sim: all
	@rm -rf $(SIM); start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) array --corner typ --out $(SIM); status=$$?; \
	cat $(SIM)/spec/array/typ/searches.txt; \
	echo "run time: $$(( $$(date +%s) - start )) s"; exit $$status

# the priority encoder's benches in Icarus, and its stock OpenROAD flow in build/flow
encoder:
	bash benches/encoder.sh

flow:
	bash flow/run.sh

# rebuilds every generated file, checks it equals the committed one, then runs the script tests
test:
	$(MAKE) --always-make all
	git diff --exit-code -- netlist spice benches
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)

# the datasheet's curves from the word bench at typ and the values of a sign-off run, by default the last make signoff
VALUES ?= build/signoff/tcam/spec/values.csv

plots: all
	$(SIGNOFF) sim $(CONFIG) word --corner typ --samples 0 --at vddc=0.8 --out build/plots/word
	$(PYTHON) doc/plots.py $(VALUES) --word build/plots/word

clean: clean-netlists
	rm -rf build

# each block's shortest bench at the corners of the supply and temperature ranges, typical models, run once by hand
CROSSINGS := $(foreach vdd,1.08 1.32,$(foreach vddc,0.76 0.84,$(foreach temp,-40 105,$(vdd)_$(vddc)_$(temp))))

crossings: all
	@mkdir -p build/crossings
	@for point in $(CROSSINGS); do \
		set -- $$(echo $$point | tr _ ' '); \
		$(SIGNOFF) sim $(CONFIG) word readback --corner typ --samples 0 --at vdd=$$1 --at vddc=$$2 --at temp=$$3 \
			--out build/crossings/$$point > build/crossings/$$point.log 2>&1; \
		$(SIGNOFF) sim signoff/core.toml core --corner typ --at vdd=$$1 --at vddc=$$2 --at temp=$$3 \
			--out build/crossings/core_$$point > build/crossings/core_$$point.log 2>&1; \
		echo "vdd $$1 vddc $$2 temp $$3:"; grep -h '^\(word\|readback\|core\) typ' build/crossings/$$point.log build/crossings/core_$$point.log; \
	done
