XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNERS = tt ss_hot ss_cold ff_cold

.PHONY: all netlists extract embed loadpull crossings mismatch-power modes powerup schematic-s22 step-compare plots test signoff check clean

all: netlists

# The project's Python lives in a venv outside the tree, because the sign-off copies the
# tree for each planted fault. Its name carries requirements.txt's checksum, so a changed
# list gets a new venv. Every recipe, and every bench that the sign-off starts, finds
# that venv's python3 first on PATH.
VENV ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/cravel/venv-$(firstword $(shell cksum < requirements.txt))
HOST_PATH := $(PATH)
export PATH := $(VENV)/bin:$(PATH)
PYTHON = python3

# the layout steps use KLayout's Python module from $PYTHON_EXE where it has one,
# otherwise the klayout package in the venv
KLAYOUT_HOST := $(if $(PYTHON_EXE),$(shell "$(PYTHON_EXE)" -c 'import klayout.db' 2>/dev/null && echo yes))
KLAYOUT_PYTHON ?= $(if $(KLAYOUT_HOST),$(PYTHON_EXE),python3)
export KLAYOUT_PYTHON
SETUP = $(VENV)/ready $(if $(KLAYOUT_HOST),,$(VENV)/klayout-ready)

.PHONY: setup machine
setup: $(SETUP)

machine:
	@sh setup/machine.sh

# the ready file comes last, so a venv cut off half-way is made again
$(VENV)/ready: | machine
	@echo "making the project's Python environment in $(VENV)"
	rm -rf "$(VENV)"
	mkdir -p "$(dir $(VENV))"
	PATH="$(HOST_PATH)" python3 -m venv "$(VENV)"
	"$(VENV)/bin/python" -m pip install -q --disable-pip-version-check -r requirements.txt
	touch "$@"

$(VENV)/klayout-ready: $(VENV)/ready
	"$(VENV)/bin/python" -m pip install -q --disable-pip-version-check klayout
	touch "$@"

# xschem netlists of the leaf cells
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

netlists: build/netlist/cravel_bias.spice build/netlist/cravel_core.spice

# xschem leaves the top cell's parameters off its .subckt line, so the
# defaults are copied from the symbol's template
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) | machine
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $<
	params="$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' cells/$*.sym)"; \
	[ -z "$$params" ] || sed -i "s/^\.subckt $* .*/& $$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "a symbol of $< is missing"; rm -f $@; exit 1; }

# datasheet figures of the leaf schematics, from the SVG that xschem prints without a display
SCHEMATIC_PNG = doc/cravel_bias_sch.png doc/cravel_core_sch.png

.PHONY: schematic-png
schematic-png: $(SCHEMATIC_PNG)

build/schematic/%.svg: cells/%.sch $(wildcard cells/*.sym) | machine
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	xschem -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  --svg --plotfile $(CURDIR)/$@ $<
	@[ -s $@ ] || { echo "xschem wrote no $@"; exit 1; }

doc/%_sch.png: build/schematic/%.svg doc/plot_schematic.py | $(SETUP)
	$(PYTHON) -m doc.plot_schematic $< $@ cells/$*.sch

# Magic layout of the core and its LEF abstract; Magic's exit status says nothing,
# so both are removed first and must exist afterwards
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS = build/layout/cravel_core.gds
LEF = build/layout/cravel_core.lef

.PHONY: layout layout-png
layout: $(GDS) $(LEF)

# the kit's deck finds no violation of its wide-line space rules even where a layout breaks them
# (see layout/wide_spacing.py), so the build measures those rules itself and keeps no layout
# that breaks one
$(GDS) $(LEF) &: layout/cravel_core.tcl layout/fix_gds.py layout/wide_spacing.py | $(SETUP)
	mkdir -p $(@D)
	rm -f $(GDS) $(LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cravel_core.tcl < /dev/null > build/layout/magic.log 2>&1; \
	  status=$$?; ! grep -i 'error' build/layout/magic.log && [ $$status -eq 0 ] && [ -s $(GDS) ] && [ -s $(LEF) ] \
	  || { echo "magic failed or wrote no $(GDS) or $(LEF), see build/layout/magic.log"; rm -f $(GDS) $(LEF); exit 1; }
	$(KLAYOUT_PYTHON) layout/fix_gds.py $(GDS)
	$(KLAYOUT_PYTHON) layout/wide_spacing.py $(GDS) cravel_core || { rm -f $(GDS) $(LEF); exit 1; }

layout-png: doc/cravel_core_layout.png

doc/cravel_core_layout.png: build/layout/cravel_core.gds layout/plot_layout.py | $(SETUP)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

# embedding sets of each stage over the corners, committed
# The driver's kept sets lie within 4 ohm of X2, so its grid is finer.
embed: runs/embed_driver.csv runs/embed_power.csv

EMBED_GRID_driver = 0 20 0.5
EMBED_GRID_power = 0 20 0.5

# Halving the power stage's 9.5 pH of base wiring takes k under 1 at ff_cold for
# sets solved on the wiring as drawn, so its sets are solved with the wiring halved.
EMBED_SOLVE_driver = 1
EMBED_SOLVE_power = 0.5

# the drawn core, extracted with capacitance only, as every bench sees it
EXTRACTED = build/extracted/cravel_core.spice
# the same netlist with each multi-finger MOS as one device, which the whole driver's
# sign-off simulates, because every finger costs a model evaluation in every transient
MERGED = build/extracted/cravel_core_merged.spice

extract: $(EXTRACTED) $(MERGED)

$(EXTRACTED): build/layout/cravel_core.gds build/netlist/cravel_core.spice signoff/cravel_core.toml | $(SETUP)
	signoff extract signoff/cravel_core.toml cravel_core --out build/signoff/extract -j 1
	@[ -s $@ ] || { echo "signoff extract wrote no $@"; exit 1; }

$(MERGED): $(EXTRACTED) cravel/merge.py | $(SETUP)
	$(PYTHON) -m cravel.merge $< $@

runs/embed_%.csv: $(MERGED) netlist/passives.spice cravel/stage.py cravel/embed.py | $(SETUP)
	$(PYTHON) -m cravel.stage --stage $* --core $(CURDIR)/$(MERGED) --folder build/stage
	$(PYTHON) -m cravel.embed --stage $* --x2 $(EMBED_GRID_$*) --solve-wiring $(EMBED_SOLVE_$*)

# transient load-pull of the power core's kept sets at tt and ss_hot, committed
# (4 kept sets x 2 corners x 29 loads, 2 ngspice runs at a time, about 30 minutes)
loadpull: runs/embed_power.csv | $(SETUP)
	$(PYTHON) -m cravel.loadpull --core $(CURDIR)/$(MERGED) --folder build/loadpull

# every bench once at the crossings of the specification's ranges, committed
# (power last, 2 ngspice runs at a time)
crossings: $(MERGED) | $(SETUP)
	$(PYTHON) -m cravel.crossings --core $(CURDIR)/$(MERGED) --folder build/crossings -j 2

# power bench at ss_hot over the sign-off's 20 fixed mismatch seeds, committed
# (21 runs of about 9 minutes, 4 at a time)
mismatch-power: netlists layout | $(SETUP)
	signoff sim signoff/cravel.toml power --corner ss_hot --samples 20 --out build/signoff/mismatch_power -j 4
	$(PYTHON) -m cravel.mismatch build/signoff/mismatch_power/spec/power

# the power and sparam benches at tt for each trim code, committed, and the datasheet's
# modes table made from that record (the four power runs side by side, one ngspice thread each)
modes: netlists layout | $(SETUP)
	$(PYTHON) -m cravel.modes --folder build/modes -j 4
	$(PYTHON) -m doc.modes runs/modes.csv doc/datasheet_modes.rst

# power-up and PD release of the whole driver at 27 C and 85 C, committed
powerup: $(MERGED) | $(SETUP)
	$(PYTHON) -m cravel.powerup --core $(CURDIR)/$(MERGED) --folder build/powerup -j 2

# S-parameters of the unit-built schematic against the extracted core at tt, also with the
# extraction's capacitance lumped onto the core's pins, committed
schematic-s22: $(MERGED) netlists | $(SETUP)
	$(PYTHON) -m cravel.straps --core $(CURDIR)/$(MERGED) --folder build/straps

# power and model benches at ss_hot and the stress bench at ff_cold, -20 C, each at two
# time steps of the long transients, committed (6 runs of 10 to 30 CPU minutes, 4 ngspice runs at a time)
step-compare: netlists layout | $(SETUP)
	$(PYTHON) -m cravel.stepcompare --folder build/step_compare -j 4

# datasheet plots and row table from the whole driver's last sign-off
PLOTS_RUN = build/signoff/cravel

plots: | $(SETUP)
	$(PYTHON) -m doc.plots $(PLOTS_RUN) doc

test: netlists | $(SETUP)
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS) tests

# the drawn core first (DRC, LVS, extraction, its own row), then every row of
# the whole driver on the extracted core
CONFIGS = signoff/cravel_core.toml signoff/cravel.toml

signoff: netlists layout $(MERGED) | $(SETUP)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CPU time of every process that the sign-offs started and waited for, from the
# second line of the shell's times (children's user and system time, as 1m2.5s)
CPU_MINUTES = awk 'NR == 2 && NF == 2 && split($$1, user, /[ms]/) == 3 && split($$2, kernel, /[ms]/) == 3 \
	{ printf "signoff CPU time: %.1f min\n", user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60; found = 1 } \
	END { if (!found) { print "signoff CPU time: no children line in " FILENAME > "/dev/stderr"; exit 1 } }'

check: netlists layout $(MERGED) | $(SETUP)
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS) tests
	@echo "open items (signoff/pending):"; cat signoff/pending
	@start=$$(date +%s); status=0; \
	  for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	  times > build/signoff_times.txt; \
	  $(CPU_MINUTES) build/signoff_times.txt || status=1; exit $$status

clean:
	rm -rf build
