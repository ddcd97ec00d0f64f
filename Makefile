# Hosbiq build: leaf schematics, the joined netlist, the typical run and the tests

CELLS := bias ota ota2 follower output_follower
# the cascade's leaves; ota and ota2 come along for the transconductor bench, which compares them
CELLS4 := bias4 ota_lin ota_lin2 follower_fast output_follower_fast bank bank_fine bank_driver ota ota2
BLOCKS := bias ota ota2 follower output_follower passives
export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup schematics netlist netlist4 layout typical budget plots crossings records datasheet test pytest signoff clean

all: netlist netlist4 layout

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# schematics are typed out from the hand-written leaf subcircuits
schematics: $(sort $(CELLS:%=xschem/%.sch) $(CELLS4:%=xschem/%.sch))

xschem/%.sch: cells/%.spice tools/schematic.py
	python3 tools/schematic.py $< $@

# xschem wants its user folder even where HOME is empty, and memory undo for runs in parallel
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q "^\.subckt $* " $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

netlist: build/netlist/hosbiq.spice

build/netlist/hosbiq.spice: spice/hosbiq.spice $(CELLS:%=build/xschem/%.spice)
	@mkdir -p build/netlist
	{ echo "* hosbiq with its leaf cells, joined by make"; cat $^; } > $@

netlist4: build/netlist/hosbiq4.spice

spice/hosbiq4.spice: tools/cascade_top.py
	python3 tools/cascade_top.py

build/netlist/hosbiq4.spice: spice/hosbiq4.spice spice/section.spice $(CELLS4:%=build/xschem/%.spice)
	@mkdir -p build/netlist
	{ echo "* hosbiq4 with its sections and leaf cells, joined by make"; cat $^; } > $@

# layout: one Magic script per block, then the top that places and joins them
layout: build/layout/hosbiq.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

# ota2 and output_follower set their sizes and then run ota's and follower's scripts
build/layout/ota2.gds: layout/ota.tcl
build/layout/output_follower.gds: layout/follower.tcl

# every block sources the shared access procs
$(BLOCKS:%=build/layout/%.gds): layout/access.tcl

build/layout/hosbiq.gds: layout/hosbiq.tcl $(BLOCKS:%=build/layout/%.gds)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/hosbiq.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/hosbiq.log)"; exit 1; }

# both products at typical: every bench once at tt, figures printed (Hosbiq4 without mismatch samples, and
# without the headroom bench, whose row has no tt); fails at the end if any row missed
typical: setup netlist netlist4 layout
	@status=0; \
	for bench in ac tone tone_offset noise stability startup ota_supply model; do \
	  signoff sim signoff/hosbiq.toml $$bench --corner tt || status=1; done; \
	for bench in ac tone tone_section noise stability startup wake band supply transconductor model4; do \
	  signoff sim signoff/hosbiq4.toml $$bench --corner tt --samples 0 || status=1; done; \
	exit $$status

budget: setup
	$(PYTHON) -m hosbiq.budget

# the shortest benches at every crossing of the specification's ranges, outside CI
crossings: setup netlist
	$(PYTHON) tools/crossings.py

# the model's long records at tt beside the extracted filter's runs, with their plots, outside CI
records: setup netlist layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plot]'
	$(PYTHON) tools/records.py

# plots for the README, from the raw files of the last whole signoff run and the built layout (KLayout's module)
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plot]'
	$(PYTHON) tools/plots.py
	$${PYTHON_EXE:-python3} tools/layout_plot.py

# the datasheet from the last whole signoff run of both configurations; RUN names that run in the text and
# RUN_COMMIT its commit
datasheet: setup
	@test -n "$(RUN)" || { echo "name the run, e.g. make datasheet RUN='run D'"; exit 1; }
	$(PYTHON) tools/datasheet.py --name "$(RUN)" --commit "$(or $(RUN_COMMIT),HEAD)"

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist netlist4 layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

test: pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
