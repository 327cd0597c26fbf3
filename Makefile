# Slodrop build, sign-off and demo

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/slodrop.toml
CONFIGS := signoff/slodrop.toml signoff/comparator.toml
CORNER ?= tt
BENCH ?= droop

SEQUENCER_V := build/sequencer/slodrop_sequencer.v
SEQUENCER_SPICE := build/sequencer/slodrop_sequencer.spice
SEQUENCER_LIB := build/sequencer/sky130_fd_sc_hd__tt_025C_1v80.lib
DROOP_RUN := build/signoff/slodrop.sim.droop/spec/droop/tt
COMPARATOR_GDS := build/layout/slodrop_comparator.gds
COMPARATOR_PNG := doc/comparator_layout.png

.PHONY: all sequencer netlist layout png setup test sim demo clean

all: sequencer layout

# sequencer: RTL to kit cells to a SPICE subcircuit
sequencer: $(SEQUENCER_SPICE)

$(SEQUENCER_LIB):
	mkdir -p build/sequencer
	ln -sf $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(SEQUENCER_V): rtl/slodrop_sequencer.sv scripts/synth_sequencer.ys $(SEQUENCER_LIB)
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys

$(SEQUENCER_SPICE): $(SEQUENCER_V) scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py $(SEQUENCER_V) $@

# refresh the committed copy after an RTL change
netlist: $(SEQUENCER_SPICE)
	cp $(SEQUENCER_SPICE) spice/slodrop_sequencer.spice

# comparator core: script to GDS
layout: $(COMPARATOR_GDS)

$(COMPARATOR_GDS): layout/slodrop_comparator.py
	mkdir -p build/layout
	$(PYTHON) layout/slodrop_comparator.py $@

# refresh the committed picture after a layout change
png: $(COMPARATOR_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $(COMPARATOR_GDS) $(COMPARATOR_PNG)

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# the project's own tests, every sign-off configuration, then what is still open
test: sequencer layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

# one bench at one corner while designing
sim: sequencer layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: setup sequencer layout
	$(SIGNOFF) sim $(CONFIG) droop --corner tt
	$(PYTHON) scripts/plot_droop.py $(DROOP_RUN)/droop_wave.txt build/demo/droop_tt.png

clean:
	rm -rf build
