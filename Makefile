export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice) $(CELLS:%=build/cells/%.sim.spice)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
SIGNOFF_CONFIG := signoff/tram_line.toml

.PHONY: all setup cells test lane-typ lane-behavioural signoff sim plots clean

all: cells

cells: $(NETLISTS)

# xschem writes the top level as a commented subcircuit; the netlist for LVS keeps the
# devices only, the simulation netlist adds the cell's estimated wire loads before .ends
build/cells/%.spice: cells/%.sch | build/home/.xschem
	@mkdir -p build/cells/raw
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/cells/raw -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/cells/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells/%.sim.spice: build/cells/%.spice cells/%.wires.spice
	awk -v wires=cells/$*.wires.spice '/^\.ends/ { while ((getline line < wires) > 0) print line } { print }' $< > $@

build/home/.xschem:
	mkdir -p $@

# python packages in a venv of the project's own; the kit, ngspice, xschem and signoff come
# with the machine
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV) || { apt-get update -qq && apt-get install -y -qq python3-venv && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

sim: setup cells
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(or $(CORNER),typ)

lane-typ: setup cells
	signoff sim $(SIGNOFF_CONFIG) lane --corner typ

signoff: setup cells
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

# the lane on behavioural stand-ins at typ, with codes given by hand
BEHAVIOURAL_CODES ?= 4,0,0,0
lane-behavioural: setup
	@mkdir -p build/behavioural
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' spice/behavioural/header_typ.spice > build/behavioural/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/behavioural/header.spice SIGNOFF_NETLIST=$(CURDIR)/spice/behavioural/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/behavioural SIGNOFF_VDD=1.2 SIGNOFF_VDD_TX=1.2 SIGNOFF_TEMP=25 SIGNOFF_CORNER=typ \
	  $(PYTHON) -m tramline.lane --max-step 2 $(if $(BEHAVIOURAL_CODES),--codes $(BEHAVIOURAL_CODES))

# small PNG plots for the README, from the last channel and lane runs at typ
plots: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_channel.py
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/plot_eye.py
