Slodrop brown-out detector
==========================

Slodrop is a brown-out detector hard macro for SKY130. It watches the 1.8 V
core rail (VCORE) from the 3.3 V always-on domain (VAON) and pulls ``RST_N``
low when VCORE falls through its threshold, 1.62 V untrimmed: within 100 ns of
a step 50 mV below it, at trim code 4 with VAON steady.
``RST_N`` is a VAON-domain signal, so it stays valid with the core rail
absent. A power-down pin turns the detector off in deep sleep, and a small
sequencer on VCORE holds ``RST_N`` low after wake-up until the bias and the
comparator have settled.

The comparator's input stage is a source cross-coupled quad of thin-oxide PMOS
devices, each in its own n-well tied to its source. It draws about 1.5 uA per
stack at rest and gives class-AB drive when the input crosses over, so the
macro reacts in tens of nanoseconds on under 50 uW.

Using the macro
---------------

Connect VAON, VCORE and VSS, feed VREF from a 0.600 V reference (a gate load)
and CLK from a 10 MHz clock on VCORE, and tie TRIM[2:0] to a static code. Code 4
is untrimmed, and each code moves the threshold by 13.8 to 15.5 mV, up with
the code. ``RST_N`` is meant to drive the core's reset directly. It is low while
PD is high, from VCORE falling through the threshold until it climbs back
through the rising threshold, and for 14 clocks of the sequencer after each
start (two to synchronise its reset, twelve counted).

When PD rises, the divider, bias and comparator draw only leakage and
``RST_N`` is held low. The divider's tap multiplexer opens, its string and
capacitors are pulled to VSS, and VDIV is held at VREF, so a PD pulse of
10 ns or more leaves the divider as a long power-down does. A shorter pulse can
stop the bias loop while BIAS_OK stays high, and at ss_cold ``RST_N`` then
stays low until PD is pulsed again. When PD falls, ``RST_N`` stays low while
the bias starts, VDIV is held at VREF and the sequencer counts, and is released
within 2 us if VCORE is healthy. The sequencer also starts its count again
whenever VCORE has been below about 1.35 V (a VCORE detector at 0.41 of VAON)
or BIAS_OK has fallen, so a core rail that was absent, or a VAON ramp from
0 V, is covered by the same count. A VAON dip below its range that leaves
BIAS_OK high, to 2.0 V for 2 us for example, does not restart the count, and a
droop shortly after VAON returns is caught late.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VAON
     - supply
     -
     - always-on supply, 3.135 to 3.465 V
   * - VCORE
     - supply, sensed
     -
     - core rail, 1.8 V nominal, also supplies the sequencer
   * - VSS
     - ground
     -
     - common ground
   * - VREF
     - input
     - analog
     - 0.600 V reference, a gate load except in power-down and for about
       0.7 us after each start, when VDIV is held at it (2.6 nA of leakage
       through the open tap switches at ff_hot in power-down)
   * - CLK
     - input
     - VCORE
     - 10 MHz clock for the sequencer
   * - PD
     - input
     - VAON
     - 1 powers the detector down and holds ``RST_N`` low; hold it high for
       at least 10 ns
   * - TRIM[2:0]
     - input
     - VAON
     - static threshold trim, code 4 untrimmed, code 0 lowest
   * - RST_N
     - output
     - VAON
     - 0 asserts reset, characterised with 200 fF of load

Operating conditions
--------------------

The figures below are taken at three corners of process, supply and
temperature, with the kit's resistor and capacitor corners moving with the
process. Active power is judged at tt alone, the power-down current at
ff_hot alone and the threshold sigma at tt, as their rows ask.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VAON
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.135 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 3.465 V
     - 125 C
     - low

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners, and typical is tt. The source
column says what was simulated. "Extracted" is the detector with all five
drawn analog blocks extracted (capacitance only) and the wiring between them
as capacitance from the floorplan. "Model" is the Python model
(``model/slodrop_model.py``) fitted to block simulations at the same corner.

The runs are named as follows. *Sign-off* is ``signoff run
signoff/slodrop.toml`` in the ``.ci/run`` of a clean clone of commit 71b1b6e,
which CI repeats on every landing. *Trim*, *overdrive*, *records* and
*mismatch* are the make targets of those names (``build/trim``,
``build/overdrive``, ``build/records``, ``build/mismatch``), which run outside
CI. Mismatch was run on commit 71b1b6e's circuits, trim and overdrive on the
drawn chain of commit 2467d1d, before the comparator's headroom fix and the
divider's power-down change, and records at an earlier revision with only the
comparator drawn.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - Falling threshold
     - code 4, slow ramp
     - 1622.0 mV
     - 1623.4 mV
     - 1629.3 mV
     - 1600 to 1640 mV
     - extracted
     - sign-off
   * - Falling threshold
     - code 4
     - 1622.0 mV
     - 1623.3 mV
     - 1629.4 mV
     - 1600 to 1640 mV (own row)
     - model
     - sign-off
   * - Threshold sigma before trim
     - code 4, 30 mismatch samples
     -
     - 7.10 mV
     -
     - at most 8 mV
     - extracted
     - sign-off
   * - Threshold sigma before trim
     - code 4, 100 mismatch samples
     -
     - 6.69 mV
     - 7.34 mV (ss_cold)
     -
     - extracted
     - mismatch
   * - Hysteresis
     - code 4
     - 23.4 mV
     - 28.2 mV
     - 36.5 mV
     - 20 to 50 mV
     - extracted
     - sign-off
   * - Trim step
     - between neighbouring codes
     - 13.8 mV
     -
     - 15.5 mV
     -
     - extracted
     - trim
   * - Detection delay
     - trim code 4, VAON steady, 1 ns step from 1.80 V to 50 mV below the
       threshold
     - 69.1 ns
     - 77.7 ns
     - 88.0 ns
     - at most 100 ns
     - extracted
     - sign-off
   * - Detection delay
     - trim code 4, VAON steady, 1 ns step from 1.80 V to 50 mV below the
       threshold
     - 71.8 ns
     - 76.5 ns
     - 86.0 ns
     - within 15 % of the transistors
     - model
     - sign-off
   * - Model against transistors
     - delay at 50 mV
     - 1.55 %
     - 1.55 %
     - 3.91 %
     - at most 15 %
     - model
     - sign-off
   * - Input noise to 10 MHz
     - referred to VCORE, at the threshold, estimate from ``.noise``
     - 468.8 uV
     - 474.9 uV
     - 486.0 uV
     - at most 500 uV (stretch)
     - extracted
     - sign-off
   * - Active power
     - VAON and VCORE, clock running
     -
     - 47.2 uW
     -
     - at most 50 uW
     - extracted
     - sign-off
   * - Power-down VAON current
     - PD high, 125 C
     -
     -
     - 6.9 nA
     - at most 100 nA
     - extracted
     - sign-off
   * - Power-down VCORE current
     - PD high, 125 C, clock running
     -
     -
     - 1547 nA
     - reported
     - extracted
     - sign-off
   * - Wake-up
     - PD falling to a valid ``RST_N``
     - 1.64 us
     - 1.64 us
     - 1.69 us
     - at most 2 us
     - extracted
     - sign-off
   * - ``RST_N`` while masked
     - highest level before release
     -
     - 0.002 V
     - 0.005 V
     - at most 0.3 V
     - extracted
     - sign-off
   * - ``RST_N`` with VCORE absent
     - highest level
     -
     - 0.024 V
     - 0.032 V
     - at most 0.3 V
     - extracted
     - sign-off
   * - Bias start-up
     - bias and battery nodes within 5 %
     - 0.84 us
     - 0.95 us
     - 1.13 us
     - at most 1.2 us
     - extracted
     - sign-off
   * - Thin-oxide stress
     - highest voltage across two terminals
     - 1.27 V
     - 1.39 V
     - 1.49 V
     - at most 1.95 V
     - extracted
     - sign-off

Of the active power at tt, 43.3 uW is drawn from VAON and 4.0 uW from VCORE.
The sequencer is simulated from the kit's cell netlists, which carry no
junction or wiring capacitance, so the VCORE figures, here and in power-down,
read low, and the active total with them.
The droop, VCORE-ramp and VAON-ramp benches counted no wrong or late
``RST_N`` event at any corner, and the battery nodes were within 0.85 mV of
their final difference when the VDIV hold ended (the project's own rows, run
in the sign-off).

Threshold against trim code
---------------------------

The taps are equally spaced in resistance, so the threshold follows
110/(114 - code) of its code-4 value. The figures are from the analog chain
with every block extracted (*trim*). The plot below is from the same target at
an earlier revision, with only the comparator extracted, and its crosses are
the model's falling thresholds of that revision, within 0.1 mV of the
transistors at every code and corner. The table's figures moved by at most
0.3 mV from it.

.. list-table::
   :header-rows: 1

   * - Code
     - tt falling / rising
     - ss_cold falling / rising
     - ff_hot falling / rising
   * - 0
     - 1566.0 / 1593.4 mV
     - 1565.0 / 1587.6 mV
     - 1572.6 / 1616.4 mV
   * - 1
     - 1579.8 / 1607.5 mV
     - 1578.8 / 1601.6 mV
     - 1586.5 / 1630.8 mV
   * - 2
     - 1594.0 / 1621.8 mV
     - 1592.8 / 1616.0 mV
     - 1600.7 / 1645.3 mV
   * - 3
     - 1608.3 / 1636.5 mV
     - 1607.2 / 1630.5 mV
     - 1615.1 / 1660.1 mV
   * - 4
     - 1622.9 / 1651.4 mV
     - 1621.8 / 1645.3 mV
     - 1629.7 / 1675.1 mV
   * - 5
     - 1637.8 / 1666.5 mV
     - 1636.7 / 1660.4 mV
     - 1644.7 / 1690.5 mV
   * - 6
     - 1653.0 / 1681.9 mV
     - 1651.8 / 1675.7 mV
     - 1659.9 / 1706.2 mV
   * - 7
     - 1668.4 / 1697.6 mV
     - 1667.2 / 1691.4 mV
     - 1675.4 / 1722.1 mV

.. image:: threshold_trim.png
   :alt: Falling and rising threshold against trim code at three corners

Delay against overdrive
-----------------------

The delay is measured from VCORE crossing the falling threshold to ``RST_N``
at half VAON, for a 1 ns step from 1.80 V. It passes 100 ns between 20 and
50 mV of overdrive at every corner (about 32 mV at tt, 43 mV at ss_cold and
25 mV at ff_hot by the earlier revision's model), and a droop that shallow is
caught only if it lasts.

These delays are at trim code 4 with VAON steady. At codes 0 and 1 the delay
at ss_cold is over 100 ns, because the taps above tap 4 reach the comparator
through the string's resistance. A VAON fall across its whole range in 100 ns,
shortly before a droop, also takes the delay over 100 ns at ss_cold.

.. list-table::
   :header-rows: 1

   * - Overdrive
     - tt transistors / model
     - ss_cold transistors / model
     - ff_hot transistors / model
   * - 10 mV
     - 153.5 / 193.1 ns
     - 164.5 / 234.0 ns
     - 187.7 / 161.3 ns
   * - 20 mV
     - 111.6 / 127.3 ns
     - 123.3 / 151.4 ns
     - 114.4 / 110.1 ns
   * - 50 mV
     - 75.7 / 80.1 ns
     - 84.1 / 92.0 ns
     - 74.5 / 74.2 ns
   * - 100 mV
     - 56.7 / 58.9 ns
     - 62.6 / 66.1 ns
     - 57.2 / 57.5 ns
   * - 200 mV
     - 42.3 / 44.8 ns
     - 45.8 / 49.3 ns
     - 45.7 / 46.0 ns

The transistor figures are from *overdrive* with every block extracted. The
model's, and the plot below, are from the fits of *records* and from
*overdrive* at an earlier revision with only the comparator extracted, and were
not rerun on the drawn chain.

.. image:: delay_overdrive.png
   :alt: Delay against overdrive, transistors and model, at three corners

The model
---------

The model takes its parameters from block simulations that the model bench
(``scripts/model_bench.py``) runs at each corner, with the comparator
extracted.

- The divider's ratio at each tap comes from an operating point of the
  divider alone. The comparator's falling and rising trip levels come from a
  slow ramp at VDIV of the comparator, second stage and output block. The
  threshold at each code is the trip level over the tap's ratio.
- The divider's step response is fitted with one zero and two poles (the
  compensation's zero and pole, and the tap switch into the comparator's input)
  to a 100 mV VCORE step in the analog chain, small enough to leave the
  comparator healthy.
- The comparator chain commits to a trip when the integral of its overdrive,
  raised to a power, reaches a charge, and ``RST_N`` falls a fixed latency
  later. The integral leaks back while VDIV is above the trip level. Once
  committed, ``OUT2`` slews on to the detector even if VDIV recovers, which is
  why a droop shorter than the delay can still trip. The three parameters are
  fitted to steps at VDIV of 6, 10, 30, 60 and 120 mV below the trip level and
  to pulses 37 mV below it, 30 to 60 ns wide. The pulses set the charge apart
  from the latency, which the steps alone cannot tell apart.
- The input noise is integrated from a ``.noise`` run of the analog chain at
  its threshold, with the tap switch's thermal noise added because the kit's
  thick-oxide switch gives a small negative thermal noise in ``.noise``.

A 50 mV step at VCORE is 18.5 mV at VDIV, between the fitted steps, so the
model's 50 mV delay is a prediction that no fit has seen. The bench then runs
that step on the transistors and prints the error (``model.delay_error_pct``).
It also runs droops of the chain 100 mV below its threshold, 30 to 60 ns wide,
and prints the shortest that trips on the transistors and in the model.

The fitted parameters below are from *records* (``build/records/model``),
whose model bench runs are the same as the sign-off's and gave the same
thresholds, delays and agreement.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Tap ratio at code 4
     - 0.37024
     - 0.37024
     - 0.37021
   * - Falling trip level at VDIV
     - 600.9 mV
     - 600.5 mV
     - 603.4 mV
   * - Rising trip level at VDIV
     - 611.4 mV
     - 609.1 mV
     - 620.0 mV
   * - Divider pole, zero over pole
     - 0.70 us, 0.982
     - 0.97 us, 0.987
     - 0.55 us, 0.975
   * - Comparator latency, power
     - 12.8 ns, 0.53
     - 16.2 ns, 0.59
     - 15.3 ns, 0.46
   * - Worst fitted step or pulse
     - 6.1 %
     - 9.0 %
     - 3.0 %
   * - Shortest droop that trips, transistors / model
     - 40 / 45 ns
     - 45 / 50 ns
     - 40 / 40 ns
   * - Input noise, model (``.noise``)
     - 475 uV
     - 466 uV
     - 523 uV

The fitted steps miss most at the ends of the range, where the model is 6 to
9 % slow at 6 mV of VDIV overdrive (16 mV at VCORE). The model's noise is 0.7
to 1.2 % lower than the noise bench's. Both integrate the same ``.noise`` run
at 100 points a decade, the bench through ngspice's ``inoise_total`` and the
model as a power law between each pair of points of ``inoise_spectrum``.

Droop records
-------------

``make records`` fits the model at each corner and runs 14,400 droops a corner
through it: 200 droops for each of twelve margins from 100 mV below to 20 mV
above the falling threshold, and six widths from 10 ns to 3 us at the bottom.
Each droop has its own edge time between 1 and 10 ns, the same for its fall
and its rise, and the ``.noise`` input noise added as white noise through a
first-order low-pass with a 10 MHz noise bandwidth, which keeps the rms but
not the spectrum's shape. All of it comes from a seeded generator. The record
counts a false trip when a droop that stays above the threshold trips, and a missed trip
when a droop 50 mV or more below the threshold, lasting 100 ns or more, is not
caught within 100 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Droops
     - False trips
     - Missed trips
   * - tt
     - 14,400
     - 0
     - 0
   * - ss_cold
     - 14,400
     - 0
     - 0
   * - ff_hot
     - 14,400
     - 0
     - 0

Droops 20 mV below the threshold trip only when they last 300 ns or more (100
ns at ff_hot), and 1 mV below only at 3 us. Droops of 10 or 30 ns never trip,
even 100 mV deep. The margins of a few millivolts lie far below the smallest
overdrive that the fit saw (6 mV at VDIV, 16 mV at VCORE), so the record's
edge near the threshold is an extrapolation of the model.

.. image:: droop_record.png
   :alt: Share of droops that trip against margin, for six widths, at tt

Wake-up
-------

The waveform is the wakeup bench at tt (``signoff sim signoff/slodrop.toml
wakeup --corner tt``, ``build/wakeup_tt``). It wakes the macro from power-down
at 0.3 us, after a 50 ns PD pulse at 3 us and after a 5 us power-down at 11 us.
Each time ``RST_N`` rises about 1.6 us after PD falls, once the bias has
started, the VDIV hold has ended and the sequencer has counted 12 clocks.
Power-down empties the divider's string and capacitors, so a pulse of 10 ns
or more leaves it as a long one does. Over PD pulses of 10 ns to 3 us the wake is at
most 1.715 us at every corner, and the longest, after a 30 ns pulse at
ss_cold, is the sequencer's count ending one clock later (``make
wake-pulses``, design notes, section "Divider plates emptied in
power-down"). Over 30 mismatch samples at ss_cold the wake runs from 1.695 to
1.745 us (``make yield``). At 15 us the macro wakes with VCORE at 1.57 V, below the threshold, so ``RST_N``
stays low until VCORE returns at 18 us. At 21 us it wakes with VCORE absent,
and ``RST_N`` rises only after VCORE has ramped back and the sequencer has
counted again.

.. image:: wakeup.png
   :alt: PD, VCORE and RST_N through a wake-up at tt

Sequencer
---------

The sequencer is checked in Icarus against a cycle-level model, on the RTL and
on the Yosys gate netlist with the kit's cell models, with resets after every
count value, random reset lengths from a fixed seed and clock pauses. A reset
test starts from unknown flops with the clock stopped, running and unknown.
The stock OpenROAD flow takes it through placement and routing on sky130hd at
10 MHz, and OpenSTA then times the routed design at the slow (1.60 V, 100 C)
and fast (1.95 V, -40 C) corners, one at a time, with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Bench, failed checks (RTL and gates)
     - 0
     - 0
   * - Reset test, unknown outputs after reset
     - 0
     - 0
   * - Setup slack, worst of slow and fast
     - at least 0 ns
     - 78.3 ns (slow)
   * - Hold slack, worst of slow and fast
     - at least 0 ns
     - 0.19 ns (fast)
   * - Routing violations
     - 0
     - 0

These are from ``signoff sim signoff/slodrop.toml sequencer flow``
(``build/logic``), and the sign-off repeats them.

Layout
------

All five analog blocks are drawn and placed as the chain is floorplanned: the
comparator (58.5 by 86.7 um) with the second stage (87.2 by 51.0 um) under it
and the output block (56.4 by 72.0 um) under that, the divider
(173.1 by 241.5 um) on the left and the bias (76.2 by 111.4 um) on the right.
The second stage's mirror copies sit in line under their references in the
comparator. Each block is clean in Magic and KLayout DRC and matches its
schematic in netgen, in its own configuration. The wiring between the blocks
is capacitance from the floorplan's lengths.

.. image:: slodrop_layout.png
   :alt: The five drawn blocks as floorplanned

Unmet and open
--------------

Every binding row of the specification is met at every corner. One stretch
row is missed and gates nothing, and one result of a longer run outside CI is
unmet. Both stand in the project's list of open items, ``signoff/pending``,
which CI prints:

- Delay at most 60 ns. The delay is 69 to 88 ns. It is set by how much current
  the stacks carry at 50 mV of overdrive, and more current would cost power
  that the 50 uW row does not leave (see the design notes).
- Delay and start-up over mismatch at ss_cold. Over 30 mismatch samples
  (``make yield``) the delay reaches 116.3 ns in six samples over 100 ns and
  the start-up 1.30 us in five over 1.2 us, because the bias current spreads
  by about 14 %. The design notes trace the spread to the bias loop's PMOS
  mirror and give a redesign that cut it to 4 % and was not kept.

The input-noise stretch row is now met, 486.0 uV at ff_hot. The hysteresis
over mismatch at ff_hot, open before, is inside the window in every sample
since the comparator's input pair got its headroom back (*mismatch*).

The extraction keeps each well junction only as an area capacitance. With the
rest of every drawn block's well junctions added at zero bias, an upper bound,
the delay at ss_cold was 88.2 ns against 84.1 ns without at commit 2467d1d
(``make junctions``, described in the design notes, section "Delay with every
block drawn"). It was not rerun after the comparator's and divider's changes,
which moved the delay at ss_cold from 84.1 to 88.0 ns.

The plots are written by ``scripts/plot_datasheet.py``, and the layout
picture by ``layout/plot_layout.py``. The trim, overdrive, droop-record and
wake-up plots were made at an earlier revision with only the comparator drawn
and were not redrawn for the drawn chain; the tables give the drawn chain's
figures where they were rerun.
