# Slodrop build, sign-off and demo

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/slodrop.toml
CORNER ?= tt
BENCH ?= droop

SEQUENCER_V := build/sequencer/slodrop_sequencer.v
SEQUENCER_SPICE := build/sequencer/slodrop_sequencer.spice
SEQUENCER_LIB := build/sequencer/sky130_fd_sc_hd__tt_025C_1v80.lib
DROOP_RUN := build/signoff/slodrop.sim.droop/spec/droop/tt

.PHONY: all sequencer netlist setup test sim demo clean

all: sequencer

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

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# the project's own tests, the whole sign-off, then what is still open
test: sequencer
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

# one bench at one corner while designing
sim: sequencer
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: setup sequencer
	$(SIGNOFF) sim $(CONFIG) droop --corner tt
	$(PYTHON) scripts/plot_droop.py $(DROOP_RUN)/droop_wave.txt build/demo/droop_tt.png

clean:
	rm -rf build
