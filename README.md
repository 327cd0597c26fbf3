# Slodrop

Slodrop is a brown-out detector hard macro for SKY130. It watches the 1.8 V
core rail (VCORE) from the 3.3 V always-on domain (VAON) and pulls `rst_n` low
when VCORE falls through 1.62 V. A power-down pin turns the detector off in deep
sleep, and a small sequencer on VCORE keeps `rst_n` masked after wake-up until
the bias and the comparator have settled.

The comparator's input stage is a source cross-coupled quad of `pfet_01v8`
devices, each in its own n-well tied to its source, stacked on thick NMOS
devices in isolated p-wells. Neither device of a stack carries body effect, so
two gate-source drops fit under a 3.135 V supply at -40 C, and the stage draws
about 1.5 uA per stack at rest at tt (three bias units) while its current grows without a tail
limit when the input crosses over.

## Block diagram

```
 VCORE ─┬─[PD switch]─┬─ R_top ─┬─ taps 0..7 ─ R_bot ─ VSS
        │             └── C_top ┘      │ trim mux (TRIM[2:0])
        │                              ▼ VDIV
        │   VREF ───────────────► comparator (source cross-coupled quad)
        │                         │ GATE_PA         │ GATE_NB
        │                         ▼                 ▼
        │   bias (beta multiplier, ──────────► second stage (push-pull,
        │   start-up, BIAS_OK)                  hysteresis, detector) ─ DET
        │                                                         │
        │   CLK ─► sequencer (VCORE) ── READY ──► output block ◄──┘
        │              ▲ SEQ_RST_N                Schmitt, level shifters,
        └──────────────┴──────────────────────── PD presets, gating ─► RST_N
```

| Block | File | Contents |
|---|---|---|
| Divider | `spice/slodrop_divider.spice`, `layout/slodrop_divider.py` | PD switch, 27-unit `res_high_po` string, eight trim taps, decoder and mux, MIM speed-up capacitor, start-up hold of VDIV at VREF with its RC timer |
| Bias | `spice/slodrop_bias.spice`, `layout/slodrop_bias.py` | beta multiplier, start-up, PD off-state, `BIAS_OK` |
| Comparator | `spice/slodrop_comparator.spice`, `layout/slodrop_comparator.py` | input quad, isolated-well stacks, drain cascodes, mirror diodes, PD clamps |
| Second stage | `spice/slodrop_stage2.spice`, `layout/slodrop_stage2.py` | push-pull mirrors, steered hysteresis current, PD preset of `OUT2`, `OUT2` detector |
| Output | `spice/slodrop_output.spice`, `layout/slodrop_output.py` | Schmitt trigger on `DET`, level-up shifters with presets, sequencer reset, `RST_N` driver |
| Sequencer | `rtl/slodrop_sequencer.sv` | synchroniser and 12-clock count; `spice/slodrop_sequencer.spice` is generated from it |
| Analog chain | `spice/slodrop_analog.spice` | the five analog blocks, `READY` as an input |
| Macro | `spice/slodrop.spice` | analog chain and sequencer |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VAON | supply | | always-on supply, 3.135 to 3.465 V |
| VCORE | supply, sensed | | core rail, 1.8 V nominal, also supplies the sequencer |
| VSS | ground | | common ground |
| VREF | input | analog | 0.600 V reference; a gate load, except for about 0.7 us after each start, when VDIV is held at it |
| CLK | input | VCORE | 10 MHz clock for the sequencer |
| PD | input | VAON | 1 powers the detector down and holds `RST_N` low; hold it high for at least 10 ns |
| TRIM[2:0] | input | VAON | static threshold trim, code 4 is untrimmed, code 0 lowest |
| RST_N | output | VAON | 0 asserts reset |

## Results

The datasheet (Slodrop brown-out detector) gives the electrical characteristics with
the run behind each figure, the threshold at every trim code, the delay against
overdrive, the model and its droop records, and the sequencer's figures. The
table below follows it.

Every analog figure below comes from the drawn chain: all five analog blocks
extracted (capacitance only), with the wiring between them as capacitance from
the floorplan's lengths, and the sequencer as its generated cell netlist
(without junction or wiring capacitance, so the VCORE figures read low). The
figures are printed by `signoff run signoff/slodrop.toml` in the `.ci/run` of
a clean clone of commit 71b1b6e, which CI repeats on every landing. That
`.ci/run` took 43.3 minutes on 8 cores, with `make crossings` and `make yield`
running beside it, and ended SIGNOFF PASS for all six configurations. The
noise figures come from the same run's noise bench. The threshold sigma is 30
fixed-seed mismatch samples at tt, as the row asks.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Delay, trim code 4, 1 ns step to 50 mV below the threshold | at most 100 ns | 77.7 ns | 88.0 ns | 69.1 ns | delay |
| Delay, stretch | at most 60 ns | 77.7 ns, missed | 88.0 ns, missed | 69.1 ns, missed | delay |
| Falling threshold, trim code 4 | 1600 to 1640 mV | 1623.4 mV | 1622.0 mV | 1629.3 mV | threshold |
| Threshold sigma | at most 8 mV | 7.10 mV | | | threshold |
| Hysteresis | 20 to 50 mV | 28.2 mV | 23.4 mV | 36.5 mV | threshold |
| Model's delay at 50 mV against the transistors | at most 15 % | 1.55 % | 2.29 % | 3.91 % | model |
| Model's falling threshold, trim code 4 (own row) | 1600 to 1640 mV | 1623.3 mV | 1622.0 mV | 1629.4 mV | model_threshold |
| Droop record, wrong or late events | 0 | 0 | 0 | 0 | droop |
| Highest `rst_n` with VCORE absent | at most 0.3 V | 0.024 V | 0.032 V | 0.014 V | absent |
| Thin-oxide stress | at most 1.95 V | 1.394 V | 1.495 V | 1.270 V | stress |
| Power-down VAON current | at most 100 nA | | | 6.9 nA | pdcurrent |
| Power-down VCORE current, clock running | reported | | | 1547 nA | pdcurrent |
| Wake-up, PD falling to valid `rst_n` | at most 2 us | 1.64 us | 1.69 us | 1.64 us | wakeup |
| Highest `rst_n` before release | at most 0.3 V | 0.002 V | 0.005 V | 0.001 V | wakeup |
| Start-up, bias and battery nodes within 5% | at most 1.2 us | 0.95 us | 1.13 us | 0.84 us | startup |
| Active power, clock running | at most 50 uW | 47.2 uW | | | power |
| Input noise to 10 MHz, stretch (estimate from .noise) | at most 500 uV | 474.9 uV | 468.8 uV | 486.0 uV | noise |
| Sequencer reset on a slow VCORE ramp, wrong events (own row) | 0 | 0 | 0 | 0 | vcore_ramp |
| VAON ramp with VCORE up, wrong events (own row) | 0 | 0 | 0 | 0 | aon_ramp |
| Battery difference at the end of the VDIV hold (own row) | at most 2 mV | 0.74 mV | 0.48 mV | 0.85 mV | startup |

The sequencer's rows have no process corner of their own. Its Icarus bench
(RTL and gate netlist) counts 0 failed checks and its reset test 0 unknown
outputs. The stock OpenROAD flow routes it on sky130hd with 0 violations, and
OpenSTA gives 78.3 ns of setup slack (slow) and 0.19 ns of hold slack (fast) at
10 MHz with a 5% derate (benches sequencer and flow, `build/logic`).

Each drawn block's own configuration judges it alone, extracted, with the
other blocks as schematics without wire loads: Magic and KLayout DRC clean,
netgen LVS matched, and its row met at the three corners (same `.ci/run`).

| Configuration | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `signoff/comparator.toml` | delay | 56.9 ns | 64.3 ns | 51.2 ns |
| `signoff/divider.toml` | falling threshold | 1623.4 mV | 1622.1 mV | 1629.3 mV |
| `signoff/bias.toml` | start-up | 0.89 us | 1.07 us | 0.80 us |
| `signoff/stage2.toml` | hysteresis | 28.0 mV | 23.3 mV | 36.2 mV |
| `signoff/output.toml` | highest `rst_n` with VCORE absent | 0.023 V | 0.029 V | 0.013 V |

Six planted faults are [[fault]] entries, each a patch applied to a copy,
and the blocks that the detector simulates from their layout are faulted in
their layout scripts: the hysteresis switched by the wrong phase (second
stage, caught by the hysteresis row), TRIM[2] and TRIM[0] swapped at the
decoder (divider, caught by the threshold row and by the model's threshold
row), the sequencer's count cut from 12 to 2 (caught by the sequencer bench),
an input-quad well tied to VAON (caught by LVS in `signoff/comparator.toml`),
one divider tap's strap moved to the neighbouring piece (caught by LVS in
`signoff/divider.toml`) and the VCORE pull-up's n-well tied to VAON (caught by
LVS in `signoff/output.toml`).

Make targets outside CI record longer runs, and their results, failures too,
are in the datasheet and the design notes:

| Target | What it runs | Output |
|---|---|---|
| `make mismatch` | 100 mismatch samples of the threshold bench at tt, ss_cold and ff_hot | `build/mismatch` |
| `make crossings` | each block's shortest bench at the crossings of process, supply and passives | `build/crossings` |
| `make trim` | falling and rising thresholds at all eight trim codes, three corners | `build/trim/trim.csv` |
| `make overdrive` | delay for steps 10 to 200 mV below the threshold, three corners | `build/overdrive/overdrive.csv` |
| `make records` | the model fitted at three corners, then 14,400 droops a corner through it | `build/records/records.csv` |
| `make plots` | the datasheet's curves from the three targets above and a wakeup run | `doc/*.png` |
| `make sequencer-sim`, `make flow` | the sequencer's Icarus benches and its OpenROAD flow | `build/sequencer_sim`, `build/flow` |
| `make junctions` | the delay at ss_cold with every drawn well's junction at its zero-bias value | `build/junctions` |
| `make gradient` | the threshold with the second stage's mirror copies and the comparator's stack row offset by an assumed gradient | `build/gradient` |
| `make divider-step` | VDIV against its final value after a VCORE step, tt and ss_cold | `build/divider_step` |
| `make wake-pulses` | the wake after PD pulses of 10 ns to 3 us, three corners | `build/wake_pulses` |
| `make yield` | delay, start-up and wake-up over 30 mismatch samples at ss_cold, each sample held to its limit | `build/yield` |
| `make bias-spread`, `make bias-groups` | the bias currents at rest over 30 mismatch samples at ss_cold, then with one group's mismatch taken out at a time | `build/bias_spread` |

On the drawn chain `make mismatch` gave 6.69 mV of threshold sigma at tt,
7.34 mV at ss_cold and 6.07 mV at ff_hot over 100 samples each, and every
sample's hysteresis stayed within 20 to 50 mV: 27.1 to 29.3 mV at tt, 22.2 to
24.7 mV at ss_cold and 33.9 to 43.7 mV at ff_hot. `make crossings` found all
44 binding figures met, the wakeup bench included. `make wake-pulses` gave at
most 1.715 us of wake after PD pulses of 10 ns to 3 us at every corner.
`make yield` at ss_cold did not pass: over 30 samples the wake-up stays
within 1.695 to 1.745 us, but the delay reaches 116.3 ns and the start-up
1.30 us, because the bias current spreads by about 14 % over mismatch. That is open in `signoff/pending`, and the design notes
give what was tried. Stretch rows gate nothing.

## Layout

All five analog blocks are drawn, each by its own short `klayout.db` script
under `layout/`, with the shared transistor unit in `layout/sky130_units.py`
and the `res_high_po` piece and MIM unit in `layout/sky130_passives.py`.

| Block | Script | Size (um) | Matching |
|---|---|---|---|
| Comparator | `layout/slodrop_comparator.py` | 58.5 x 86.7 | input quad ABCD over DCBA between dummies, each unit in its own n-well; battery stack row MD1 M3 MD2 M4 in isolated p-wells in one deep n-well |
| Divider | `layout/slodrop_divider.py` | 173.1 x 241.5 | upper and lower string units point-symmetric about the tapped units, dummy pieces at every row end; C_top and C_bot as alternating 7.7 um MIM units |
| Bias | `layout/slodrop_bias.py` | 76.2 x 111.4 | K = 4 pair 2 2 1 2 2; mirror units in rows between dummies; 32 resistor pieces with a dummy at each end |
| Second stage | `layout/slodrop_stage2.py` | 87.2 x 51.0 | mirror copies under their comparator references, same finger shape and 2 um well enclosure; PBIAS units in rows between dummies |
| Output | `layout/slodrop_output.py` | 56.4 x 72.0 | the VCORE pull-up's n-well apart from the VAON wells inside a guard ring |

`make layout` draws the five GDS files into `build/layout/` and places them
side by side as the chain is floorplanned (`layout/slodrop_floorplan.py`,
which also prints each inter-block net's length). The picture below is
generated from that placement by `make png` (`layout/plot_layout.py`) and is
not edited by hand. The blocks are placed, not wired to each other: the wiring
between them is in `spice/slodrop_analog.spice` as capacitance from the
floorplan's lengths.

![The five drawn blocks as floorplanned](doc/slodrop_layout.png)

Each block has its own configuration of kind `analog` (`signoff/NAME.toml`),
which runs Magic and KLayout DRC, netgen LVS, a capacitance-only extraction and
the specification's row on that block extracted: the comparator the delay, the
divider the threshold, the bias the start-up, the second stage the hysteresis
and the output block the absent figure. `signoff/slodrop.toml` simulates all
five extractions in every bench of the detector. Only the sequencer, a
generated standard-cell netlist, is simulated from its netlist.

## Using it

Two commands set up a fresh machine and run the work. Both need the kit under
`$PDK_ROOT` and the tools listed below on the path.

```
make demo    # droop bench at typical, then build/demo/droop_tt.png of VCORE and rst_n
make test    # the project's tests, the whole sign-off, then the list of open items
```

`make sim BENCH=delay CORNER=ss_cold` runs one bench at one corner while
designing. `make netlist` refreshes the committed sequencer netlist after an
RTL change; CI rebuilds it and compares.

The project needs these tools: `signoff` (the sign-off command), ngspice,
Magic, netgen and KLayout (for the drawn blocks' DRC, LVS and extraction),
Yosys with its built-in `read_slang`, Icarus Verilog (`iverilog`, `vvp`),
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and OpenSTA (`sta`),
GNU make, and Python 3 with the packages in `requirements.txt` (numpy and scipy
for the model, matplotlib for the plots, the `klayout` package to draw the
layout). `.ci/run` installs what it can and
stops if one of the others is missing.

`signoff run signoff/slodrop.toml` judges every row of the specification at
every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`, which CI
prints, so an OPEN run is not a sign-off. The list also holds the stretch row that is
missed and the yield over mismatch that `make yield` found short, under keys of
the project's own, since a stretch row gates nothing and `signoff` fails a
pending row under which nothing fails.

## Documents

- `doc/datasheet.rst`: the macro's datasheet, with its curves.
- `doc/design_review.rst`: the findings of the design review, their fixes and
  the runs that cover them.
- `doc/design_notes.rst`: where simulation showed the plan or a circuit wrong,
  and what was changed.
