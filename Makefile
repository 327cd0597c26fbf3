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

# delay, start-up and wake-up over mismatch samples at ss_cold, each sample held to its limit
YIELD_CONFIG := sweeps/yield.toml
YIELD_SAMPLES ?= 30
YIELD_JOBS ?= 4
YIELD_BENCHES ?= delay startup wakeup
YIELD_OUT := build/yield

.PHONY: yield

yield: sequencer layout
	rm -rf $(YIELD_OUT)
	$(SIGNOFF) sim $(YIELD_CONFIG) $(YIELD_BENCHES) --samples $(YIELD_SAMPLES) --corner ss_cold \
		-j $(YIELD_JOBS) --out $(YIELD_OUT)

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

# The same gradient along the comparator's battery stack row. The extracted
# devices share their gates in pairs, so each is picked by its source net:
# MD1 at x = -16.1 um, M3 at -5.1, MD2 at 5.8 and M4 at 16.8.
GRADIENT_STACK_SHIFTS := slodrop_comparator:battery_a@follow_a=-0.161 slodrop_comparator:battery_a@top_a=-0.051 \
	slodrop_comparator:battery_b@follow_b=0.058 slodrop_comparator:battery_b@top_b=0.168

.PHONY: gradient

gradient: sequencer layout
	rm -rf $(GRADIENT_OUT)
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt --samples 0 --out $(GRADIENT_OUT)
	$(PYTHON) scripts/gradient_shift.py $(GRADIENT_OUT)/spec/threshold/tt $(GRADIENT_OUT)/shifted $(GRADIENT_SHIFTS)
	$(PYTHON) scripts/gradient_shift.py $(GRADIENT_OUT)/spec/threshold/tt $(GRADIENT_OUT)/stack $(GRADIENT_STACK_SHIFTS)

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

# bias currents at rest over mismatch at ss_cold, on the schematics, whose
# device names the deck reads
BIAS_SPREAD_CONFIG := sweeps/bias_spread.toml
BIAS_SPREAD_CORNER ?= ss_cold
BIAS_SPREAD_SAMPLES ?= 30
BIAS_SPREAD_OUT := build/bias_spread
BIAS_SPREAD_VALUES := $(BIAS_SPREAD_OUT)/spec/values.csv
BIAS_SAMPLE_RUNS = $(sort $(wildcard $(BIAS_SPREAD_OUT)/spec/bias_currents/$(BIAS_SPREAD_CORNER)_sample_*))
BIAS_GROUP_JOBS ?= 2
BIAS_FIGURES := loop_ua,nbias_unit_ua,pbias_unit_ua,feeds_ua,stacks_ua,stage2_ua,output_ua,vaon_ua

# Each group's mismatch is taken out of the same samples in turn, as CELL:INSTANCE patterns.
BIAS_GROUPS := k_pair loop_mirror nbias_branch pbias_branch copies loop_resistor all_groups
BIAS_GROUP_k_pair := slodrop_bias:XMn1 slodrop_bias:XMn2?
BIAS_GROUP_loop_mirror := slodrop_bias:XMp1 slodrop_bias:XMp2
BIAS_GROUP_nbias_branch := slodrop_bias:XMpna slodrop_bias:XMpnb slodrop_bias:XMnn
BIAS_GROUP_pbias_branch := slodrop_bias:XMno? slodrop_bias:XMpo?
BIAS_GROUP_copies := slodrop_comparator:XF[AB]? slodrop_stage2:XHY* slodrop_stage2:XDP slodrop_stage2:XKF \
	slodrop_output:XRU?
BIAS_GROUP_loop_resistor := slodrop_bias:XRs*
BIAS_GROUP_all_groups := $(foreach group,$(filter-out all_groups,$(BIAS_GROUPS)),$(BIAS_GROUP_$(group)))

.PHONY: bias-spread bias-groups

# The summary fails on a sample that did not simulate. After a good summary the
# target keeps signoff's own status.
bias-spread: sequencer layout
	rm -rf $(BIAS_SPREAD_OUT)
	$(SIGNOFF) sim $(BIAS_SPREAD_CONFIG) bias_currents --schematic --samples $(BIAS_SPREAD_SAMPLES) \
		--corner $(BIAS_SPREAD_CORNER) -j 2 --out $(BIAS_SPREAD_OUT); status=$$?; \
	$(PYTHON) scripts/bias_spread.py $(BIAS_SPREAD_VALUES) --corner $(BIAS_SPREAD_CORNER) \
		--samples $(BIAS_SPREAD_SAMPLES) || exit 1; \
	echo "signoff sim exit status $$status"; exit $$status

# Needs make bias-spread first. The first sample must give signoff's figures
# exactly when rerun untouched, and again with the K = 4 pair's mult written
# out as 1, which shows that a patched line keeps every draw in its place.
bias-groups:
	rm -rf $(BIAS_SPREAD_OUT)/groups
	$(PYTHON) scripts/mismatch_groups.py $(firstword $(BIAS_SAMPLE_RUNS)) --group none \
		--figures $(BIAS_FIGURES) --out $(BIAS_SPREAD_OUT)/groups/none
	$(PYTHON) scripts/mismatch_groups.py $(firstword $(BIAS_SAMPLE_RUNS)) --group same_draws \
		--devices $(patsubst %,'%',$(BIAS_GROUP_k_pair)) --mult 1 \
		--figures $(BIAS_FIGURES) --out $(BIAS_SPREAD_OUT)/groups/same_draws
	$(foreach group,$(BIAS_GROUPS),$(PYTHON) scripts/mismatch_groups.py $(BIAS_SAMPLE_RUNS) --group $(group) \
		--devices $(patsubst %,'%',$(BIAS_GROUP_$(group))) --figures $(BIAS_FIGURES) -j $(BIAS_GROUP_JOBS) \
		--out $(BIAS_SPREAD_OUT)/groups/$(group) &&) true
	$(PYTHON) scripts/bias_spread.py $(BIAS_SPREAD_VALUES) \
		$(foreach group,$(BIAS_GROUPS),$(BIAS_SPREAD_OUT)/groups/$(group)/figures.csv) \
		--corner $(BIAS_SPREAD_CORNER) --samples $(BIAS_SPREAD_SAMPLES) --rst
