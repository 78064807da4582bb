PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNERS = tt ss_hot ss_cold ff_cold

.PHONY: all netlists levels embed loadpull test signoff check clean

all: netlists

# xschem netlists of the leaf cells
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

netlists: build/netlist/cravel_bias.spice build/netlist/cravel_core.spice

# xschem leaves the top cell's parameters off its .subckt line, so the
# defaults are copied from the symbol's template
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $<
	params="$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' cells/$*.sym)"; \
	[ -z "$$params" ] || sed -i "s/^\.subckt $* .*/& $$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "a symbol of $< is missing"; rm -f $@; exit 1; }

# embedding sets of each stage over the corners, committed
# The driver's kept sets lie within 4 ohm of X2, so its grid is finer.
embed: runs/embed_driver.csv runs/embed_power.csv

EMBED_GRID_driver = 0 20 0.5
EMBED_GRID_power = 0 20 1

runs/embed_%.csv: build/netlist/cravel_core.spice netlist/passives.spice cravel/stage.py cravel/embed.py
	$(PYTHON) -m cravel.stage --stage $* --folder build/stage
	$(PYTHON) -m cravel.embed --stage $* --x2 $(EMBED_GRID_$*)

# transient load-pull of the power core's kept sets at tt and ss_hot, committed
# (4 kept sets x 2 corners x 29 loads, 2 ngspice runs at a time, about 30 minutes)
loadpull: runs/embed_power.csv
	$(PYTHON) -m cravel.loadpull --folder build/loadpull

# power sweep amplitude table, committed
levels: benches/power_levels.spice

benches/power_levels.spice: cravel/benches.py
	$(PYTHON) -m cravel.benches levels > $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/cravel.toml

check: netlists
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"; cat signoff/pending
	@start=$$(date +%s); signoff run signoff/cravel.toml; status=$$?; \
	  echo "signoff wall time: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
