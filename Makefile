# Slodrop build, sign-off and demo

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/slodrop.toml
CONFIGS := signoff/slodrop.toml signoff/comparator.toml signoff/divider.toml signoff/bias.toml \
	signoff/stage2.toml signoff/output.toml
CORNER ?= tt
BENCH ?= droop

SEQUENCER_V := build/sequencer/slodrop_sequencer.v
SEQUENCER_SPICE := build/sequencer/slodrop_sequencer.spice
SEQUENCER_LIB := build/sequencer/sky130_fd_sc_hd__tt_025C_1v80.lib
DROOP_RUN := build/signoff/slodrop.sim.droop/spec/droop/tt
BLOCKS := comparator divider bias stage2 output
BLOCK_GDS := $(BLOCKS:%=build/layout/slodrop_%.gds)
FLOORPLAN_GDS := build/layout/slodrop_blocks.gds
LAYOUT_PNG := doc/slodrop_layout.png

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

# drawn blocks: one script each to GDS, then the five placed side by side
layout: $(BLOCK_GDS) $(FLOORPLAN_GDS)

build/layout/slodrop_%.gds: layout/slodrop_%.py $(wildcard layout/sky130_*.py)
	mkdir -p build/layout
	$(PYTHON) layout/slodrop_$*.py $@

$(FLOORPLAN_GDS): $(BLOCK_GDS) layout/slodrop_floorplan.py
	$(PYTHON) layout/slodrop_floorplan.py build/layout $@

# refresh the committed picture after a layout change
png: $(FLOORPLAN_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $(FLOORPLAN_GDS) $(LAYOUT_PNG) 900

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

# threshold mismatch, every sample's three figures kept, at each corner
MISMATCH_CONFIG := sweeps/mismatch.toml
MISMATCH_CORNERS ?= tt,ss_cold,ff_hot
MISMATCH_SAMPLES ?= 100
MISMATCH_OUT := build/mismatch

.PHONY: mismatch crossings

# The summary fails on a sample that did not simulate, since its figures are
# then missing. After a good summary the target keeps signoff's own status.
mismatch: sequencer layout
	rm -rf $(MISMATCH_OUT)
	$(SIGNOFF) sim $(MISMATCH_CONFIG) threshold --samples $(MISMATCH_SAMPLES) --corner $(MISMATCH_CORNERS) \
		-j 2 --out $(MISMATCH_OUT); status=$$?; \
	$(PYTHON) scripts/mismatch_summary.py $(MISMATCH_OUT)/spec/values.csv \
		--corners $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) || exit 1; \
	echo "signoff sim exit status $$status"; exit $$status

# each block's shortest bench at the crossings of process, supply and passives
CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSING_BENCHES ?= threshold delay stress startup pdcurrent droop vcore_ramp wakeup
CROSSING_SIM = $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --samples 0 -j 2

# Every crossing runs even when one fails, and the table judges them all.
crossings: sequencer layout
	rm -rf $(CROSSINGS_OUT)
	-$(CROSSING_SIM) --corner ss_cold --at vdd=3.465 --out $(CROSSINGS_OUT)/ss_cold_vaon_high
	-$(CROSSING_SIM) --corner ff_hot --at vdd=3.135 --out $(CROSSINGS_OUT)/ff_hot_vaon_low
	-$(CROSSING_SIM) --corner ss_rc_low --out $(CROSSINGS_OUT)/ss_rc_low
	-$(CROSSING_SIM) --corner ff_rc_high --out $(CROSSINGS_OUT)/ff_rc_high
	$(PYTHON) scripts/crossings_table.py --rst --config $(CROSSINGS_CONFIG) --benches "$(CROSSING_BENCHES)" \
		ss_cold_vaon_high=$(CROSSINGS_OUT)/ss_cold_vaon_high ff_hot_vaon_low=$(CROSSINGS_OUT)/ff_hot_vaon_low \
		ss_rc_low=$(CROSSINGS_OUT)/ss_rc_low ff_rc_high=$(CROSSINGS_OUT)/ff_rc_high

# the drawn divider's step at tt and ss_cold
DIVIDER_STEP_OUT := build/divider_step

.PHONY: divider-step

divider-step: sequencer layout
	rm -rf $(DIVIDER_STEP_OUT)
	$(SIGNOFF) sim sweeps/divider_step.toml divider_step --corner tt,ss_cold -j 2 --out $(DIVIDER_STEP_OUT)

# the wake after PD pulses of 10 ns to 3 us, at each corner
WAKE_PULSES_OUT := build/wake_pulses
WAKE_PULSES_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: wake-pulses

wake-pulses: sequencer layout
	rm -rf $(WAKE_PULSES_OUT)
	$(SIGNOFF) sim sweeps/wake_pulses.toml wake_pulses --corner $(WAKE_PULSES_CORNERS) --samples 0 -j 2 \
		--out $(WAKE_PULSES_OUT)

# Threshold and hysteresis with the second stage's mirror copies offset by an
# assumed VT gradient of 10 uV/um, rising towards the top of the floorplan. The
# copies sit 11.4 um (XPD under XNB), 39 um (XPU under XPA) and 118 um (the
# hysteresis units under the battery feeds) below their references.
GRADIENT_OUT := build/gradient
GRADIENT_SHIFTS := slodrop_stage2:GATE_NB=0.114 slodrop_stage2:GATE_PA=-0.39 slodrop_stage2:PBIAS=-1.18

.PHONY: gradient

gradient: sequencer layout
	rm -rf $(GRADIENT_OUT)
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --samples 0 --out $(GRADIENT_OUT)
	$(PYTHON) scripts/gradient_shift.py $(GRADIENT_OUT)/spec/threshold/tt $(GRADIENT_OUT)/shifted $(GRADIENT_SHIFTS)

# the delay at ss_cold with every drawn well's junction at its zero-bias value
JUNCTIONS_OUT := build/junctions

.PHONY: junctions

junctions: sequencer layout
	rm -rf $(JUNCTIONS_OUT)
	$(SIGNOFF) sim $(CONFIG) delay --corner ss_cold --out $(JUNCTIONS_OUT)
	$(PYTHON) scripts/junction_bound.py $(JUNCTIONS_OUT)/spec/delay/ss_cold $(JUNCTIONS_OUT)/cells $(JUNCTIONS_OUT)/bound

clean:
	rm -rf build

# the sequencer's Icarus benches and its ORFS flow, as signoff runs them
SEQUENCER_SIM_OUT := build/sequencer_sim
FLOW_OUT := build/flow

.PHONY: sequencer-sim flow

sequencer-sim: $(SEQUENCER_V)
	$(PYTHON) scripts/sequencer_sim.py --out $(SEQUENCER_SIM_OUT)

flow:
	scripts/sequencer_flow.sh $(FLOW_OUT)

# long droop records through the model, fitted at each corner
RECORDS_OUT := build/records
RECORDS_CORNERS ?= tt,ss_cold,ff_hot

.PHONY: records

# The record fails on a missed trip, and after a good record the target keeps
# signoff's own status.
records: sequencer layout
	rm -rf $(RECORDS_OUT)
	$(SIGNOFF) sim $(CONFIG) model --corner $(RECORDS_CORNERS) --samples 0 -j 2 \
		--out $(RECORDS_OUT)/model; status=$$?; \
	$(PYTHON) scripts/droop_records.py $(RECORDS_OUT)/model/spec/model/*/model.json \
		--out $(RECORDS_OUT)/records.csv || exit 1; \
	echo "signoff sim exit status $$status"; exit $$status

# threshold at every trim code, and delay against overdrive, at each corner
SWEEP_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_JOBS ?= 2
TRIM_OUT := build/trim
OVERDRIVE_OUT := build/overdrive

.PHONY: trim overdrive

# The CSV fails on a code or an overdrive whose figures are missing. After a
# good CSV the target keeps signoff's own status. $(1) names the sweep, its
# bench and its folder under build.
define SWEEP
	rm -rf build/$(1)
	$(SIGNOFF) sim sweeps/$(1).toml $(1) --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/$(1); status=$$?; \
	$(PYTHON) scripts/sweep_csv.py $(1) build/$(1)/spec/values.csv \
		--corners $(SWEEP_CORNERS) --csv build/$(1)/$(1).csv || exit 1; \
	echo "signoff sim exit status $$status"; exit $$status
endef

trim: layout
	$(call SWEEP,trim)

overdrive: layout
	$(call SWEEP,overdrive)

# the datasheet's curves, from make trim, overdrive and records and a wakeup run at tt
WAKEUP_WAVE := build/wakeup_tt/spec/wakeup/tt/wakeup_wave.txt

.PHONY: plots

$(WAKEUP_WAVE): bench/wakeup.sp bench/macro_fixture.inc $(wildcard spice/*.spice) $(COMPARATOR_GDS) $(SEQUENCER_SPICE)
	rm -rf build/wakeup_tt
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt --samples 0 -j 1 --out build/wakeup_tt

plots: $(WAKEUP_WAVE)
	$(PYTHON) scripts/plot_datasheet.py --trim $(TRIM_OUT)/trim.csv --overdrive $(OVERDRIVE_OUT)/overdrive.csv \
		--records $(RECORDS_OUT)/records.csv --wakeup $(WAKEUP_WAVE) \
		--models $(RECORDS_OUT)/model/spec/model/*/model.json --out doc
