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
        │   start-up, BIAS_OK)                  hysteresis current) ── OUT2
        │                                                         │
        │   CLK ─► sequencer (VCORE) ── READY ──► output block ◄──┘
        │              ▲ SEQ_RST_N                Schmitt, level shifters,
        └──────────────┴──────────────────────── PD presets, gating ─► RST_N
```

| Block | File | Contents |
|---|---|---|
| Divider | `spice/slodrop_divider.spice` | PD switch, 27-unit `res_high_po` string, eight trim taps, decoder and mux, MIM speed-up capacitor, start-up hold of VDIV at VREF with its RC timer |
| Bias | `spice/slodrop_bias.spice` | beta multiplier, start-up, PD off-state, `BIAS_OK` |
| Comparator | `spice/slodrop_comparator.spice` | input quad, isolated-well stacks, drain cascodes, mirror diodes, PD clamps |
| Second stage | `spice/slodrop_stage2.spice` | push-pull mirrors, steered hysteresis current, PD preset of `OUT2` |
| Output | `spice/slodrop_output.spice` | Schmitt trigger, level-up shifters with presets, sequencer reset, `RST_N` driver |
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
| PD | input | VAON | 1 powers the detector down and holds `RST_N` low |
| TRIM[2:0] | input | VAON | static threshold trim, code 4 is untrimmed, code 0 lowest |
| RST_N | output | VAON | 0 asserts reset |

## Results

Every figure below is from the schematic (no block is drawn yet), with kit
junction areas and estimated wire loads, and was printed by
`signoff sim signoff/slodrop.toml BENCH --corner CORNER` on the circuits of
this revision. CI's `signoff run` repeats all of them. The threshold sigma is
30 fixed-seed mismatch samples at tt, as the row asks.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Delay, 1 ns step to 50 mV below the threshold | at most 100 ns | 96.2 ns | **108.9 ns, missed** | 91.1 ns | delay |
| Delay, stretch | at most 60 ns | 96.2 ns, missed | 108.9 ns, missed | 91.1 ns, missed | delay |
| Falling threshold, trim code 4 | 1600 to 1640 mV | 1622.0 mV | 1621.2 mV | 1623.9 mV | threshold |
| Threshold sigma | at most 8 mV | 7.27 mV | | | threshold |
| Hysteresis | 20 to 50 mV | 27.0 mV | 22.9 mV | 41.1 mV | threshold |
| Droop record, wrong or late events | 0 | 0 | 0 | 0 | droop |
| Highest `rst_n` with VCORE absent | at most 0.3 V | 0.011 V | 0.018 V | 0.009 V | absent |
| Thin-oxide stress | at most 1.95 V | 1.443 V | 1.545 V | 1.318 V | stress |
| Power-down VAON current | at most 100 nA | | | 19.8 nA | pdcurrent |
| Power-down VCORE current | reported | | | 1556 nA | pdcurrent |
| Wake-up, PD falling to valid `rst_n` | at most 2 us | 1.39 us | 1.43 us | 1.39 us | wakeup |
| Highest `rst_n` before release | at most 0.3 V | 0.001 V | 0.010 V | 0.001 V | wakeup |
| Start-up, bias and battery nodes within 5% | at most 1.2 us | 0.74 us | 0.86 us | 0.63 us | startup |
| Active power, clock running | at most 50 uW | 46.9 uW | | | power |
| Input noise to 10 MHz, stretch (estimate from .noise) | at most 500 uV | 515.5 uV, missed | 510.7 uV, missed | 549.9 uV, missed | noise |
| Sequencer reset on a slow VCORE ramp, wrong events (own row) | 0 | 0 | 0 | 0 | vcore_ramp |

The model's agreement, the sequencer's own bench and reset test, and its
OpenROAD flow have no bench yet. These rows, the missed delay at ss_cold, the
comparator's layout and the planted faults are listed in `signoff/pending`.
Stretch rows gate nothing.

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
Yosys with its built-in `read_slang`, Icarus Verilog, GNU make, and Python 3
with the packages in `requirements.txt`. `.ci/run` installs what it can and
stops if one of the others is missing.

`signoff run signoff/slodrop.toml` judges every row of the specification at
every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`, which CI
prints, so an OPEN run is not a sign-off.

## Documents

- `doc/design_review.rst`: the findings of the design review, their fixes and
  the runs that cover them.
- `doc/design_notes.rst`: where simulation showed the plan or a circuit wrong,
  and what was changed.
