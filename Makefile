export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice) $(CELLS:%=build/cells/%.sim.spice)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
SIGNOFF_CONFIG := signoff/tram_line.toml

.PHONY: all setup cells layout pex test lane-typ lane-behavioural signoff sim plots clean logic logic-test logic-plot model views ami model-plots link-cases duty-mismatch layout-slicer layout-plot flow

all: cells

cells: $(NETLISTS) build/cells/rx_frontend.spice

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

# LVS schematic of the drawn front end: its leaf cells without wire loads, then the block
build/cells/rx_frontend.spice: build/cells/tia.spice build/cells/tia_replica.spice build/cells/slicer.spice spice/rx_frontend.spice
	cat $^ > $@

# the drawn front end; Magic leaves EXTBlock out over rppd, so it is added to the GDS after
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout: build/layout/rx_frontend.gds build/cells/rx_frontend.spice

build/layout/rx_frontend.gds: layout/rx_frontend.tcl $(wildcard layout/rx_frontend_*.tcl) scripts/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/rx_frontend.raw.gds $@
	cd build/layout && LAYOUT_OUT=rx_frontend.raw.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/rx_frontend.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(LAYOUT_PYTHON) scripts/extblock.py build/layout/rx_frontend.raw.gds $@

# the netlist that the benches simulate: Magic's extraction of the drawn front end, through
# signoff, with the parallel fingers of each transistor merged into one instance of m fingers
pex: build/layout/rx_frontend.pex.spice

build/layout/rx_frontend.pex.spice: build/layout/rx_frontend.gds build/cells/rx_frontend.spice tramline/reduce.py
	signoff extract signoff/rx_frontend.toml rx_frontend -D pex= > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	python3 -m tramline.reduce build/extracted/rx_frontend.spice $@

# the drawn front end as a small PNG, with the kit's layer colours
layout-plot: build/layout/rx_frontend.gds
	$(LAYOUT_PYTHON) scripts/plot_layout.py $<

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

sim: setup cells layout pex
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(or $(CORNER),typ)

lane-typ: setup cells layout pex
	signoff sim $(SIGNOFF_CONFIG) lane --corner typ

signoff: setup cells layout pex
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

# duty error of the settled clock corrector over 30 mismatch samples at each corner, one run at a
# time; a corner whose runs fail still leaves its folder, and the summary lists the failed samples
DUTY_CORNERS := typ slow fast
duty-mismatch: cells
	status=0; for corner in $(DUTY_CORNERS); do \
	  signoff sim -j 1 --out build/duty_mismatch/$$corner $(SIGNOFF_CONFIG) clock_duty \
	    --corner $$corner --samples 30 || status=1; \
	done; \
	$(PYTHON) -m tramline.duty build/duty_mismatch $(DUTY_CORNERS) > build/duty_mismatch/summary.txt || status=1; \
	cat build/duty_mismatch/summary.txt; \
	exit $$status

# the lane on behavioural stand-ins at typ, with codes given by hand
BEHAVIOURAL_CODES ?= 4,0,0,0
lane-behavioural: setup
	@mkdir -p build/behavioural
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' spice/behavioural/header_typ.spice > build/behavioural/header.spice
	SIGNOFF_HEADER=$(CURDIR)/build/behavioural/header.spice SIGNOFF_NETLIST=$(CURDIR)/spice/behavioural/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/behavioural SIGNOFF_VDD=1.2 SIGNOFF_VDD_TX=1.2 SIGNOFF_TEMP=25 SIGNOFF_CORNER=typ \
	  $(PYTHON) -m lane --max-step 2 $(if $(BEHAVIOURAL_CODES),--codes $(BEHAVIOURAL_CODES))

# small PNG plots for the README, from the last sign-off run: the channel at typ and the lane at slow
plots: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_channel.py
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/plot_eye.py

# receive and transmit logic: the cocotb bench on the link model and the Icarus reset test
logic: setup
	$(PYTHON) -m tests.logic

logic-test: setup
	$(PYTHON) -m pytest -q tests/logic

# training trace of bit 0 at slow, from the cocotb bench
logic-plot: setup
	$(PYTHON) -m pip install -q matplotlib
	TRAM_TRACE=$(CURDIR)/build/logic/trace_slow.json $(PYTHON) -m tests.logic --cases training_slow
	$(PYTHON) scripts/plot_training.py build/logic/trace_slow.json

# model bench at each corner, then the IBIS and AMI views of all three in views/
MODEL_CONFIG ?= $(SIGNOFF_CONFIG)
MODEL_RUNS = build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model/spec/model
model: setup cells layout pex
	signoff sim $(MODEL_CONFIG) model --corner $(or $(CORNER),typ)

# signoff sim exits 1 while a row of the bench is unmet (training_time until the logic runs in
# it), so each corner is judged by the files that the bench leaves
views: setup cells layout pex
	@mkdir -p build/views
	for corner in typ slow fast; do \
	  signoff sim $(MODEL_CONFIG) model --corner $$corner; \
	  cp $(MODEL_RUNS)/$$corner/ibis_$$corner.json $(MODEL_RUNS)/$$corner/tia_$$corner.json \
	    $(MODEL_RUNS)/$$corner/link_$$corner.json build/views/ || exit 1; \
	done
	$(PYTHON) -m model.views build/views

# the logic bench's link parameters, from the last views run, eye_centre's trim table from typ and
# offset_cal's acceptance spans from every corner
link-cases: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/link_cases.py build/views
	$(PYTHON) scripts/eye_table.py
	$(PYTHON) scripts/span_table.py

# the AMI receiver built with g++ beside copies of both views, so build/views loads as it is;
# its tests then load it through pyibis-ami
ami: setup
	@mkdir -p build/views
	$(PYTHON) -c 'from model import ami; ami.build("build/views")'
	cp views/tram_line.ibs views/tram_line_rx.ami build/views/
	$(PYTHON) -m pytest -q tests/test_model_views.py

# bathtub and statistical eye of the last views run at slow
model-plots: setup
	$(PYTHON) -m pip install -q matplotlib
	PYTHONPATH=$(CURDIR) $(PYTHON) scripts/plot_bathtub.py build/views/link_slow.json

# the slicer alone, for its own DRC and LVS while the front end is drawn around it
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout-slicer: build/layout/slicer.gds

build/layout/slicer.gds: layout/rx_frontend_slicer.tcl layout/slicer_gds.tcl
	rm -f $@
	$(MAGIC) layout/slicer_gds.tcl
	test -s $@

# the receive logic through the kit's stock OpenROAD flow, slow and fast corners in one run
flow:
	flow/run.sh build/flow
