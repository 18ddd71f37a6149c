PDK_ROOT ?= /opt/pdk
# the design is drawn for this kit alone, whatever the shell exports
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEM ?= xschem
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := fcs_gain fcs_fast follower_load fcs_convey convey_bias bias trimdac zclamp integrator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all venv model netlists layout pex rules sim test crossings yield datasheet clean

all: netlists

# one virtual environment for the project's python, made from the machine's python3 (debian's python3-venv)
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c 'import klayout.db, klayout.lay, matplotlib, numpy, pytest'
	touch $@

netlists: $(NETLISTS)
	@for netlist in $(NETLISTS); do \
		test -s $$netlist || { echo "$$netlist: missing or empty" >&2; exit 1; }; \
	done

# every xschem run gets its own empty HOME and output folder to allow parallel runs
# drop the sch_path comment, it holds an absolute path
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem
	@set -e; \
	work=$$(mktemp -d $(CURDIR)/build/xschem/$*.XXXXXX); \
	trap 'rm -rf $$work' EXIT; \
	mkdir -p $$work/.xschem; \
	if ! HOME=$$work $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $$work -N $*.spice $< >$$work/log 2>&1; then \
		cat $$work/log; echo "$<: xschem failed" >&2; exit 1; \
	fi; \
	if grep -q '^Error' $$work/log; then \
		grep '^Error' $$work/log >&2; exit 1; \
	fi; \
	test -s $$work/$*.spice || { echo "$<: no netlist written" >&2; exit 1; }; \
	sed '/^\*\* sch_path:/d' $$work/$*.spice >$$work/netlist; \
	if grep -q 'IS MISSING' $$work/netlist; then \
		grep 'IS MISSING' $$work/netlist >&2; exit 1; \
	fi; \
	if grep -qiE '^\.(include|lib|end)( |$$)' $$work/netlist; then \
		echo "$<: model or .end lines in the netlist" >&2; exit 1; \
	fi; \
	grep -q '^\.subckt $* ' $$work/netlist || { echo "$<: no .subckt $*" >&2; exit 1; }; \
	grep -q '^\.ends' $$work/netlist || { echo "$<: no .ends" >&2; exit 1; }; \
	mv $$work/netlist $@
	@echo "netlist $@"

# drawn cells: one Magic script each in layout/, sharing layout/draw.tcl
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(DRAWN:%=build/gds/%.gds)
PNG := $(DRAWN:%=doc/layout/%.png)

layout: $(GDS) $(PNG)

# each Magic run in a folder of its own with its own HOME; the resistors get
# the marker layers that Magic leaves out of the GDS (layout/marks.py)
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/marks.py | $(VENV)/installed
	@mkdir -p $(@D) build/layout
	@set -e; \
	work=$(CURDIR)/build/layout/$*; rm -rf $$work; mkdir -p $$work/home; \
	if ! (cd $$work && HOME=$$work/home timeout 600 magic -dnull -noconsole \
		-rcfile $(MAGICRC) $(CURDIR)/$< >log 2>&1 </dev/null); then \
		tail -20 $$work/log; echo "$<: magic failed" >&2; exit 1; \
	fi; \
	if grep -E -i '^(error|.*: error)|invalid command|can.t read|no such' $$work/log; then \
		echo "$<: errors in $$work/log" >&2; exit 1; \
	fi; \
	test -s $$work/$*.gds || { echo "$<: no GDS written" >&2; exit 1; }; \
	$(PYTHON) layout/marks.py $$work/$*.gds; \
	mv $$work/$*.gds $@
	@echo "layout $@"

# the pictures in the readme, written from the gds
doc/layout/%.png: build/gds/%.gds layout/png.py | $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) layout/png.py $< $@

# magic's extraction of the drawn cells (capacitance only), with parallel fingers merged, which is
# what signoff/ccii.toml simulates
PEX := $(DRAWN:%=build/pex/%.spice)

pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice layout/pex.py | $(VENV)/installed
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/pex.py build/extracted/$*.spice $@

# latch-up distance and wide-metal spacing, measured on every built cell
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# the verilog-a model, compiled for ngspice's osdi
model: build/model/ccii.osdi

build/model/ccii.osdi: model/ccii.va
	@mkdir -p $(@D)
	openvaf $< -o $@

sim: netlists
	signoff sim signoff/ccii.toml channel --corner tt

# the sign-off configurations, every file in signoff/ but the included limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: venv netlists model layout pex rules
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# outside ci: each block's shortest bench at the range crossings, into doc/crossings.rst
crossings: venv netlists pex
	$(PYTHON) tools/crossings.py

# outside ci: the trim procedure on 1000 mismatch draws of the model, into doc/trim_yield.rst
yield: venv model netlists layout pex
	$(PYTHON) tools/trim_yield.py

# outside ci: the datasheet's curves from signoff sim runs in build/datasheet/, and its figure
# table from the spec/values.csv of a whole signoff run, into doc/datasheet/
DATASHEET_RUN ?= build/signoff/ccii/spec
DATASHEET_RUN_NAME ?= the last signoff run signoff/ccii.toml of this checkout
datasheet: venv netlists model layout pex
	$(PYTHON) tools/datasheet_plots.py
	$(PYTHON) tools/datasheet_table.py $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)"

clean:
	rm -rf build
