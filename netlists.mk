XSCHEM ?= xschem
PYTHON ?= python3
XSCHEM_BUILD := build/xschem
SCHEMATICS := $(wildcard schematic/*.sch)
NETLISTS := $(patsubst schematic/%.sch,netlist/%.spice,$(SCHEMATICS))

# home is the build folder because xschem needs a writable ~/.xschem and ci has none.
# undo stays in memory because parallel runs collide on the /tmp undo folders.
XSCHEM_BATCH = HOME=$(abspath $(XSCHEM_BUILD)/home) $(XSCHEM) -n -s -q -x -r \
	--rcfile $(abspath xschemrc) \
	--tcl 'set top_is_subckt 1; set undo_type memory' \
	-o $(abspath $(XSCHEM_BUILD))

.PHONY: netlists clean-netlists
netlists: $(NETLISTS)

# every symbol, since a parent takes its children's pin order from them
netlist/%.spice: schematic/%.sch schematic/%.sym $(wildcard schematic/*.sym) xschemrc tcam/netlist_post.py
	@mkdir -p netlist $(XSCHEM_BUILD)/home/.xschem
	@rm -f $(XSCHEM_BUILD)/$*.spice
	$(XSCHEM_BATCH) -N $*.spice $< > $(XSCHEM_BUILD)/$*.log 2>&1 || { cat $(XSCHEM_BUILD)/$*.log; exit 1; }
	$(PYTHON) tcam/netlist_post.py $(XSCHEM_BUILD)/$*.spice $< $@

clean-netlists:
	rm -rf $(NETLISTS) $(XSCHEM_BUILD)
