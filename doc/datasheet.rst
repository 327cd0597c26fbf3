Slodrop brown-out detector
==========================

Slodrop is a brown-out detector hard macro for SKY130. It watches the 1.8 V
core rail (VCORE) from the 3.3 V always-on domain (VAON) and pulls ``RST_N``
low within 100 ns when VCORE falls through its threshold, 1.62 V untrimmed.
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
``RST_N`` is held low. When PD falls, ``RST_N`` stays low while the bias
starts, VDIV is held at VREF and the sequencer counts, and is released within
2 us if VCORE is healthy. The sequencer also starts its count again whenever
VCORE has been below about 1.35 V (a VCORE detector at 0.41 of VAON) or the
bias has restarted, so a core rail that was absent, or a VAON ramp, is covered
by the same count.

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
           │   start-up, BIAS_OK)                  hysteresis current) ── OUT2
           │                                                         │
           │   CLK ─► sequencer (VCORE) ── READY ──► output block ◄──┘
           │              ▲ SEQ_RST_N                detector, level shifters,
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
     - 0.600 V reference, a gate load except for about 0.7 us after each
       start, when VDIV is held at it
   * - CLK
     - input
     - VCORE
     - 10 MHz clock for the sequencer
   * - PD
     - input
     - VAON
     - 1 powers the detector down and holds ``RST_N`` low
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
column says what was simulated. "Extracted" is the detector with the drawn
comparator core extracted (capacitance only) and the divider, bias, second
stage and output block as schematics with kit junction areas and estimated
wire loads. "Model" is the Python model (``model/slodrop_model.py``) fitted to
block simulations at the same corner.

The runs are named as follows. *Sign-off* is ``signoff run
signoff/slodrop.toml``, which CI repeats on every landing. *Noise* is
``signoff sim signoff/slodrop.toml noise`` at the three corners
(``build/noise_corners``), run after the noise bench's operating point was
mended. *Trim*, *overdrive*, *records* and *mismatch* are the make targets of
those names (``build/trim``, ``build/overdrive``, ``build/records``,
``build/mismatch``), which run outside CI.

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
     - 1621.8 mV
     - 1623.0 mV
     - 1629.7 mV
     - 1600 to 1640 mV
     - extracted
     - sign-off
   * - Falling threshold
     - code 4
     - 1621.8 mV
     - 1623.0 mV
     - 1629.8 mV
     - 1600 to 1640 mV (own row)
     - model
     - sign-off
   * - Threshold sigma before trim
     - code 4, 30 mismatch samples
     -
     - 7.51 mV
     -
     - at most 8 mV
     - extracted
     - sign-off
   * - Threshold sigma before trim
     - code 4, 100 mismatch samples
     -
     - 6.73 mV
     - 7.43 mV (ss_cold)
     -
     - schematic
     - mismatch, at an earlier revision whose circuits differ only in the comparator's well-junction stand-ins and wire loads, which the drawn core replaced, and whose threshold bench ran its slow ramp over the whole range
   * - Hysteresis
     - code 4
     - 23.4 mV
     - 28.3 mV
     - 45.2 mV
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
     - 1 ns step from 1.80 V to 50 mV below the threshold
     - 75.2 ns
     - 81.2 ns
     - 93.3 ns
     - at most 100 ns
     - extracted
     - sign-off
   * - Detection delay
     - as above
     - 74.2 ns
     - 80.1 ns
     - 92.0 ns
     - within 15 % of the transistors
     - model
     - sign-off
   * - Model against transistors
     - delay at 50 mV
     - 1.29 %
     - 1.29 %
     - 1.38 %
     - at most 15 %
     - model
     - sign-off
   * - Input noise to 10 MHz
     - referred to VCORE, at the threshold, estimate from ``.noise``
     - 472.3 uV
     - 479.9 uV
     - 526.7 uV
     - at most 500 uV (stretch)
     - extracted
     - noise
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
     - 11.5 nA
     - at most 100 nA
     - extracted
     - sign-off
   * - Power-down VCORE current
     - PD high, 125 C, clock running
     -
     -
     - 1568 nA
     - reported
     - extracted
     - sign-off
   * - Wake-up
     - PD falling to a valid ``RST_N``
     - 1.54 us
     - 1.59 us
     - 1.64 us
     - at most 2 us
     - extracted
     - sign-off
   * - ``RST_N`` while masked
     - highest level before release
     -
     - 0.005 V
     - 0.005 V
     - at most 0.3 V
     - extracted
     - sign-off
   * - ``RST_N`` with VCORE absent
     - highest level
     -
     - 0.011 V
     - 0.012 V
     - at most 0.3 V
     - extracted
     - sign-off
   * - Bias start-up
     - bias and battery nodes within 5 %
     - 0.72 us
     - 0.82 us
     - 0.92 us
     - at most 1.2 us
     - extracted
     - sign-off
   * - Thin-oxide stress
     - highest voltage across two terminals
     - 1.31 V
     - 1.44 V
     - 1.54 V
     - at most 1.95 V
     - extracted
     - sign-off

Of the active power at tt, 43.2 uW is drawn from VAON and 4.0 uW from VCORE.
The droop, VCORE-ramp and VAON-ramp benches counted no wrong or late
``RST_N`` event at any corner, and the battery nodes were within 0.85 mV of
their final difference when the VDIV hold ended (the project's own rows, run
in the sign-off).

Threshold against trim code
---------------------------

The taps are equally spaced in resistance, so the threshold follows
110/(114 - code) of its code-4 value. The figures are from the analog chain
with the comparator extracted (*trim*), and the model's falling thresholds
(crosses in the plot) agree with them within 0.1 mV at every code and corner.

.. list-table::
   :header-rows: 1

   * - Code
     - tt falling / rising
     - ss_cold falling / rising
     - ff_hot falling / rising
   * - 0
     - 1566.1 / 1593.4 mV
     - 1565.0 / 1587.6 mV
     - 1572.6 / 1616.2 mV
   * - 1
     - 1579.9 / 1607.5 mV
     - 1578.8 / 1601.6 mV
     - 1586.5 / 1630.5 mV
   * - 2
     - 1594.0 / 1621.8 mV
     - 1592.9 / 1615.9 mV
     - 1600.7 / 1645.0 mV
   * - 3
     - 1608.4 / 1636.4 mV
     - 1607.2 / 1630.4 mV
     - 1615.1 / 1659.8 mV
   * - 4
     - 1623.0 / 1651.3 mV
     - 1621.8 / 1645.2 mV
     - 1629.8 / 1674.9 mV
   * - 5
     - 1637.9 / 1666.4 mV
     - 1636.7 / 1660.3 mV
     - 1644.7 / 1690.3 mV
   * - 6
     - 1653.0 / 1681.8 mV
     - 1651.9 / 1675.6 mV
     - 1659.9 / 1705.9 mV
   * - 7
     - 1668.5 / 1697.5 mV
     - 1667.2 / 1691.3 mV
     - 1675.4 / 1721.8 mV

.. image:: threshold_trim.png
   :alt: Falling and rising threshold against trim code at three corners

Delay against overdrive
-----------------------

The delay is measured from VCORE crossing the falling threshold to ``RST_N``
at half VAON, for a 1 ns step from 1.80 V. It passes 100 ns between 20 and
50 mV of overdrive (about 32 mV at tt by the model, 43 mV at ss_cold and 25 mV
at ff_hot), and a droop that shallow is caught only if it lasts.

.. list-table::
   :header-rows: 1

   * - Overdrive
     - tt transistors / model
     - ss_cold transistors / model
     - ff_hot transistors / model
   * - 10 mV
     - 178.7 / 193.1 ns
     - 214.3 / 234.0 ns
     - 165.1 / 161.3 ns
   * - 20 mV
     - 124.3 / 127.3 ns
     - 146.5 / 151.4 ns
     - 112.4 / 110.1 ns
   * - 50 mV
     - 81.2 / 80.1 ns
     - 93.3 / 92.0 ns
     - 75.2 / 74.2 ns
   * - 100 mV
     - 59.7 / 58.9 ns
     - 67.3 / 66.1 ns
     - 57.6 / 57.5 ns
   * - 200 mV
     - 43.9 / 44.8 ns
     - 48.4 / 49.3 ns
     - 45.6 / 46.0 ns

The transistor figures are from *overdrive*, and the model's from the fits
of *records* at the same corners.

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
started, the VDIV hold has ended and the sequencer has counted 12 clocks. At
15 us the macro wakes with VCORE at 1.57 V, below the threshold, so ``RST_N``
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
comparator (58.5 by 85.7 um) with the second stage (87.2 by 50.8 um) under it
and the output block (56.4 by 72.0 um) under that, the divider
(173.1 by 238.1 um) on the left and the bias (76.2 by 111.4 um) on the right.
The second stage's mirror copies sit in line under their references in the
comparator. Each block is clean in Magic and KLayout DRC and matches its
schematic in netgen, in its own configuration. The wiring between the blocks
is capacitance from the floorplan's lengths.

.. image:: slodrop_layout.png
   :alt: The five drawn blocks as floorplanned

Unmet and open
--------------

Every binding row of the specification is met. Two stretch rows are missed
and gate nothing; they stand in the project's list of open items,
``signoff/pending``, which CI prints:

- Delay at most 60 ns. The delay is 75 to 93 ns. It is set by how much current
  the stacks carry at 50 mV of overdrive, and more current would cost power
  that the 50 uW row does not leave (see the design notes).
- Input noise at most 500 uV. It is met at tt and ss_cold and missed at ff_hot
  (526.7 uV).

The extraction leaves out about three quarters of the comparator's
well-junction capacitance, which Magic does not extract. With it added at
zero bias, an upper bound, the delay at ss_cold is 96.6 ns, still within the
100 ns row (ngspice decks copied from the delay bench with fixed capacitors
added, described in the design notes, section "Drawn comparator core", and not
committed). The other four analog blocks are simulated as schematics.

The plots are written by ``scripts/plot_datasheet.py`` from the runs named
above, and the layout picture by ``layout/plot_layout.py``.
