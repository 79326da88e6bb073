CELLS := pfd pump filter ldo ring clkbuf div23 bias comparator
CORNERS := tt ss ff
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python

# command benches of sign-off call python3 by name, so the environment's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
HEADERS := $(CORNERS:%=build/header/%.spice)

.PHONY: all setup netlist netlist-reference layout clean

all: netlist layout

# the system Python may refuse installs, so every package goes into build/venv
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/behavioural.mk

netlist: $(NETLISTS) build/cells.spice $(HEADERS)
	$(PYTHON) scripts/netlist_check.py tests/cases/netlists $(NETLISTS)

# after a deliberate change of a drawing only, committed with it
netlist-reference: $(NETLISTS) | setup
	$(PYTHON) scripts/netlist_check.py --renew tests/cases/netlists $(NETLISTS)

# xschem exits 0 even where a symbol is missing, so the netlist is checked
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p $(XSCHEM_HOME)/.xschem build/netlist; rm -f $@
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/netlist $< >/dev/null || true
	@test -s $@ && grep -qi "^.subckt $* " $@ && ! grep -q "IS MISSING" $@ || { echo "netlist of $* is broken"; rm -f $@; exit 1; }

build/netlist/kitcells.spice: $(NETLISTS) scripts/kitcells.py | setup
	$(PYTHON) scripts/kitcells.py $@ $(NETLISTS)

build/cells.spice: $(NETLISTS) build/netlist/kitcells.spice
	cat build/netlist/kitcells.spice $(NETLISTS) > $@

build/header/%.spice: scripts/header.py | setup
	$(PYTHON) scripts/header.py $* -o $@

# magic writes every generated device cell into its working folder, so each run starts from an empty one
layout: build/layout/pump.mag

build/layout/pump.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout $(XSCHEM_HOME)
	cd build/layout && HOME=$(XSCHEM_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pump.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ && test -s build/layout/pump.gds || { echo "magic wrote no pump layout, see build/layout/magic.log"; exit 1; }

# the environment survives a clean, since it takes a network to rebuild
clean:
	find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} + 2>/dev/null || true

# benches and sign-off
.PHONY: test lock ring-curves plots behavioural logic flow crossings

logic: setup
	$(PYTHON) -m sevtile.logic_bench

# the logic through the stock OpenROAD flow into build/flow, then its figures
flow: setup
	flow/run.sh
	$(PYTHON) -m sevtile.flow --read build/flow

test: setup netlist layout
	$(PYTHON) -m pytest -q tests
	scripts/signoff_all.sh

lock: setup netlist
	$(PYTHON) -m sevtile.loop
	$(PYTHON) scripts/plot_lock.py build/loop/tt doc/lock_transient.png

ring-curves: setup netlist
	for temp in -40 125; do \
	  $(PYTHON) scripts/header.py tt --temp $$temp -o build/header/tt_$$temp.spice && \
	  SIGNOFF_HEADER=build/header/tt_$$temp.spice SIGNOFF_DIR=build/ring/tt_$$temp $(PYTHON) -m sevtile.ring --curve || exit 1; \
	done
	$(PYTHON) scripts/plot_tuning.py build/ring/tt_-40/ring_table.csv build/ring/tt_125/ring_table.csv doc/tuning_curves.png \
	  "make ring-curves, seven VCTRL points a band"

# each block's shortest bench at the crossings of process, passives, supply and temperature, outside sign-off
crossings: setup netlist layout
	$(PYTHON) scripts/crossings.py

# bench model at tt, whose records give the model's test case and the phase-noise plot
.PHONY: model-tt model-case phase-noise
model-tt: setup netlist
	SIGNOFF_CORNER=tt $(PYTHON) -m sevtile.loop --model

model-case: model-tt
	cp build/model/tt/parameters.json tests/cases/model_tt.json

phase-noise: model-tt
	$(PYTHON) scripts/plot_phase_noise.py build/model/tt/noise_n15.json doc/phase_noise.png

# the README's results table, the datasheet and the lock and noise plots, all from one sign-off run
.PHONY: datasheet
RUN ?= build/signoff
datasheet: setup
	$(PYTHON) scripts/results_table.py $(RUN)/sevtile/spec/values.csv "$${RUN_NAME:?names the run that made the figures}"
	$(PYTHON) scripts/datasheet.py $(RUN)/sevtile/spec/values.csv --pump-report $(RUN)/pump/report.json \
	  --flow-log $(RUN)/sevtile/spec/flow/tt/command.log \
	  --run "$${RUN_NAME:?names the run that made the figures}"
	$(PYTHON) scripts/plot_lock.py $(RUN)/sevtile/spec/loop/tt doc/lock_transient.png "pump extracted, bench loop"
	$(PYTHON) scripts/plot_tuning.py $(RUN)/sevtile/spec/ring/tt_temp_-40/ring_table.csv \
	  $(RUN)/sevtile/spec/ring/tt_temp_125/ring_table.csv doc/tuning_curves.png "bench ring, $${RUN_NAME}"
	$(PYTHON) scripts/plot_phase_noise.py $(RUN)/sevtile/spec/model/tt/noise_n15.json doc/phase_noise.png "pump extracted"

# the pump's drawing, through the klayout module of the kit tools' python
.PHONY: layout-plot
layout-plot: layout
	$${PYTHON_EXE:?names the python that has the klayout module} scripts/plot_layout.py build/layout/pump.gds doc/pump_layout.png
