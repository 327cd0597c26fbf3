Design review
=============

The plan was reviewed against the specification before design work started.
The reviewers worked concrete cases through it at the worst corner and
recomputed its budgets, and reported only faults that they could show. A
second reading of the plan added R14 to R16. The table keeps each finding with
its failing case, its severity, the fix, and the bench or run that covers it
with the figure that run printed. In the first table the figures come from
``signoff run signoff/slodrop.toml`` at f2e26e1, with the comparator extracted
and the other blocks as schematics, unless the entry says otherwise. The
second table's come from the drawn chain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PD pulse while active leaves the ``ready`` shifter and ``out2`` floating
       at their release levels, so ``rst_n`` rises about 1 us early when PD
       falls.
     - serious
     - PD-driven presets put both shifter outputs at their masked level and
       ``out2`` at VAON.
     - wakeup bench (PD pulses of 50 ns and 5 us, VCORE back after PD):
       ``masked_max_v`` 0.005 V at tt, 0.005 V at ss_cold and 0.000 V at ff_hot.
   * - R2
     - During a VAON ramp with PD low the thick logic works from about 1.2 V,
       the bias from about 2.1 V, and ``rst_n`` follows VAON in between.
     - serious
     - ``bias_ok`` term in the ``rst_n`` gate, and a stage 2 that reads VCORE
       low without bias current.
     - absent bench (VAON ramp from 0 with VCORE absent): ``rst_max_v``
       0.011 V at tt, 0.012 V at ss_cold, 0.009 V at ff_hot (sign-off).
   * - R3
     - With the thick NMOS bodies at VSS, body effect at ss_cold needs 3.0 to
       3.56 V for the battery and starves the stacks.
     - serious
     - M3, M4 and the battery diodes in isolated p-wells tied to their
       sources.
     - Stress bench at ss_cold, active at 1.71 V: M3 keeps 0.34 V of VDS.
       Threshold bench at ss_cold: 1621.8 mV.
   * - R4
     - A drain cascode in the VAON n-well has 1.3 to 1.6 V of VSG and leaves
       M1 in triode.
     - serious
     - Cascodes in their own n-wells tied to their sources, and widened to
       w=4 l=1. At ff_hot M2 keeps only 0.03 V of VSD at 1.89 V, far above
       the threshold, which only limits stack B's current there.
     - stress bench, which prints the VSD of M1 and M2 and the VDS of M3 and
       M4 while active: M2 0.029 V at ff_hot. Delay at ff_hot 75.2 ns.
   * - R5
     - The battery nodes recharge for 0.4 to 1 us after PD falls at ss_cold,
       so ``ready`` can release on a stale comparator.
     - serious
     - Battery feeds of 1.5 uA, a count of 12 after the synchroniser, the
       start-up figure extended to the battery nodes, and the presets of R1.
     - startup bench: ``settle_us`` 0.82 us at tt, 0.92 us at ss_cold,
       0.72 us at ff_hot. Wakeup bench with VCORE 51 mV below the threshold,
       which also needed the start-up hold of VDIV (see the design notes).
   * - R6
     - At ss_cold and 18.5 mV of input overdrive, the planned 1.5 uA second
       stage gives ``out2`` only 0.15 to 0.26 uA, 125 to 215 ns.
     - serious
     - Stage 2 at k = 2 and three battery feeds, so the stacks carry half
       again as much current, then the changes of C5.
     - delay bench with the comparator extracted: 81.2 ns at tt, 93.3 ns at
       ss_cold, 75.2 ns at ff_hot.
   * - R7
     - The mirrors add about 2 mV at the input and take the sigma budget past
       8 mV.
     - serious
     - Mirror units long for a high overdrive, so their current mismatch stays
       low at 9 um2 (see R15), with the higher stack current dividing their
       share of the offset.
     - threshold bench, 30 samples: 7.51 mV at tt (7.28 mV on the
       schematic); the offset by device is in the design notes.
   * - R8
     - The top switch's on-resistance moves the threshold one way only.
     - minor
     - Switch below 700 ohm, counted as systematic.
     - threshold bench: 1623.0 mV at tt, 1621.8 mV at ss_cold, 1629.7 mV at
       ff_hot.
   * - R9
     - Reversing the tap order moves code 4 by one step, which stays inside
       the window, so that planted fault can escape.
     - minor
     - The planted trim fault swaps TRIM[2] and TRIM[0], so code 4 picks tap 1.
     - Not built yet. The planted faults are on the pending list.
   * - R10
     - A 1 mV threshold search on the clocked macro costs 3 to 5 s per
       simulated microsecond.
     - minor
     - Threshold and delay benches on the analog chain without the clock. A
       ``.dc`` sweep lost the hysteresis, so both use slow transient ramps.
     - CI run time.
   * - R11
     - The kit gives the fully-on mux switch negative thermal noise, so the
       noise figure reads low.
     - minor
     - The noise bench adds 4kT times a replica switch's on-resistance and
       prints that part.
     - noise bench: ``switch_uvrms`` 57.7 uV of 513.9 uV at tt.
   * - R12
     - A capacitive ratio error of a few percent costs 1 to 2 mV of the
       overdrive for the whole delay.
     - minor
     - C_top raised from 0.6 to 0.74 pF, because the string's poly
       capacitance had taken 7 to 10 mV of the overdrive.
     - Step deck on the divider alone at tt: VDIV within 1.7 mV of its final
       value from 20 ns after the step.
   * - R13
     - With VCORE absent and PD low, excess drive gives stack A a large
       current, which no row limits.
     - minor
     - Reported only.
     - absent bench: ``iaon_absent_ua`` 15.9 uA at tt, averaged after the
       VDIV hold (see C3).
   * - R14
     - VCORE ramping slowly with PD low: the sequencer's reset never rises,
       and the flops start in any state, with ``ready`` possibly set or the
       count past its end.
     - serious
     - Active-low sequencer reset, pulled down by a VAON-driven NMOS and
       released by a VCORE detector at about 1.35 V, where the cells work at
       every corner.
     - vcore_ramp bench (flops preset to 1 at 1.0 V, VCORE ramped to the
       corner's level over 5 us), the project's own row
       ``vcore_ramp_reset``: reset released at 1.384 V at tt, 1.348 V at
       ss_cold and 1.423 V at ff_hot, no missed event.
   * - R15
     - Mirrors sized for the sigma budget put a large gate capacitance on
       ``gate_pa`` and ``gate_nb``, and the lag makes the 100 ns delay
       unreachable.
     - serious
     - Three sizings were run (see the design notes). The chosen one keeps
       9 um2 long units and three battery feeds.
     - delay and threshold benches. Closed by the changes of C5: 93.3 ns at
       ss_cold with the comparator extracted.
   * - R16
     - The headroom budget leaves out the stack's top diode, which at ss_cold
       leaves M3 under 0.1 V.
     - serious
     - The top loads are unmirrored weak-inversion PMOS diodes, and the
       ``gate_pa`` diode sits on its own folded branch, so it costs the stack
       no headroom.
     - stress bench at ss_cold, active at 1.71 V: M3 keeps 0.34 V and M4
       0.31 V of VDS.

Review of the circuit as built
------------------------------

A second review read the netlists, benches and records of the whole detector
after the first landing, and reran the delay step at ss_cold with inner nodes
saved. Its cases C1 to C5 and the bias overshoot are below. Runs named
``build/...`` are ``signoff sim signoff/slodrop.toml`` runs on the schematic with
``--samples 0`` unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A VAON ramp with VCORE already up skips the wake-up count: the
       sequencer's reset never falls, ``ready`` is already 1, and ``rst_n``
       rises 7 ns after ``bias_ok`` at ss_cold with VCORE at 1.57 V.
     - serious
     - ``bias_ok`` is a third input of the sequencer's reset NAND, so every
       bias start resets the count.
     - aon_ramp bench, the project's own row ``aon_ramp_reset``, in ``signoff
       run`` with the comparator extracted: no wrong event at tt, ss_cold or
       ff_hot, ``rst_n`` under 0.012 V until its release 1.35, 1.38 and 1.35 us
       after ``bias_ok``, and under 0.012 V throughout at 1.57 V. With the
       NAND's third input removed in a copy (``signoff sim``, schematic), the
       same bench gave 4 wrong events at ss_cold.
   * - C2
     - The start-up row's 5% of the battery nodes is 90 to 140 mV, while their
       difference meets the input one for one against 18.5 mV of overdrive.
     - moderate
     - The startup bench prints the battery difference less the input
       difference in the 20 ns before the VDIV hold ends, against its final
       value.
     - the project's own row ``battery_hold`` (at most 2 mV), in ``signoff
       run`` with the comparator extracted: 0.60 mV at tt, 0.34 mV at ss_cold,
       0.85 mV at ff_hot.
   * - C3
     - The absent bench averaged its current over 4 to 5 us, which holds the
       bias start and the VDIV hold after PD falls at 3.5 us.
     - minor
     - The window starts 100 ns after the hold ends, read from the precharge
       signal, and the bench fails if no hold is found.
     - absent bench in ``signoff run`` with the comparator extracted:
       ``iaon_absent_ua`` 15.9 uA at tt, 15.7 uA at ss_cold, 17.8 uA at ff_hot
       (18.4 uA at tt over the old window, ``signoff sim`` on the schematic).
   * - C4
     - Hysteresis 2.9 mV above its floor at ss_cold, with no mismatch run or
       crossing to judge it.
     - serious
     - The output detector of C5 removed the Schmitt trigger's share, so the
       hysteresis current was raised to 7/6 of a bias unit, which puts ss_cold
       near the geometric middle of the window for its temperature ratio.
     - threshold bench with the comparator extracted: 28.2 mV at tt, 23.4 mV
       at ss_cold, 45.2 mV at ff_hot. ``make mismatch`` on the schematic,
       100 samples each at tt and ss_cold: 21.8 to 29.6 mV. ``make
       crossings``: 22.9 mV at ss with 3.465 V, 42.8 mV at ff with 3.135 V.
   * - C5
     - 50 ns of the delay at ss_cold pass while the mirror gates leave their
       1.80 V state, then ``out2`` climbs slowly to the Schmitt trip near 1.3 V.
     - serious
     - ``out2`` carries about 1 ns per fF, so the Schmitt trigger gave way to an
       NMOS detector that trips near 1.0 V, the small devices on ``out2`` went
       to near minimum, and the ``gate_pa`` mirror became narrow (w=0.5 l=6).
       Mirror changes that cost matching were run and dropped, see the design
       notes.
     - delay bench: 90.7 ns at ss_cold on the schematic (``build/d4ss``), and
       with the comparator extracted 81.2, 93.3 and 75.2 ns at tt, ss_cold and
       ff_hot. Power 47.16 uW at tt (``build/p4tt``).
   * - Bias overshoot
     - After PD falls the start-up kick stays on for about 400 ns, NBIAS runs
       at up to 6 times its final current, and PBIAS overshoots to 1.05 V
       against 1.81 V at ss_cold.
     - minor
     - Shown harmless. Single-device changes to the kick and the boost traded
       the PD case against the VAON ramp (0.39 to 0.90 V of overshoot, start-up
       0.60 to 0.86 us), so the bias is unchanged.
     - startup bench: the battery difference is back within 2 mV 380 to 670 ns
       before the VDIV hold ends at every corner (``battery_hold``). ``rst_n``
       stays masked in the wakeup, absent and aon_ramp benches. The bias
       currents are within 5% only 12 to 35 ns before the hold ends, a thin
       margin that no row asks for.

The output detector of C5 changes the architecture of the output block. Its
load is a fraction of a bias unit, so with no bias current ``det`` has no
pull-up. It then reads low, VLOW reads high and ``rst_n`` stays asserted, the
safe side, and in power-down the preset of ``out2`` to VAON holds ``det`` low
through the detector's NMOS. Before the corners were run, the change was
checked against the cases that this bears on: the droop record at ss_cold and
ff_hot (no wrong event, ``build/dr4_ss_cold``, ``build/dr4_ff_hot``), the VAON
ramp with VCORE absent at ss_cold (``rst_max_v`` 0.013 V, ``build/absent4_ss``),
start-up at ss_cold (0.92 us, ``build/startup4_ss``) and the PD pulses of the
wakeup bench at ss_cold (1.64 us, ``masked_max_v`` 0.0045 V,
``build/wake4_ss``).

Review of the drawn comparator and of drawing the rest
------------------------------------------------------

Once the specification was built with the comparator drawn, the circuits, the
comparator's layout script and the design notes were read again against
drawing the other four blocks. Four cases came from that reading and three
from review runs. D2 and D3 were partly refuted by runs before any
drawing, and the table keeps the parts that stand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The second stage's mirror copies and hysteresis units are ratioed
       against devices in the comparator and the bias. Drawn as separate
       blocks, a gradient, another orientation or a well edge within 0.35 um
       (XPA and the battery feeds) shifts the ratios, and no mismatch sample
       or extraction shows it.
     - serious
     - The floorplan puts the second stage under the comparator with the
       same x origin: XPD1 and XPD2 11.4 um under XNB, XPU1 and XPU2 39 um
       under XPA, same orientation and finger shape, 2 um of well beyond
       every ratioed PMOS on both sides (XPA and the feeds were redrawn so).
     - ``make gradient`` (10 uV/um assumed, copies moved by 0.11, 0.39 and
       1.18 mV): falling threshold +0.01 mV, hysteresis +0.23 mV at tt.
       Floorplan and distances in the design notes.
   * - D2
     - The drawn divider carries capacitance that C_top does not see, and the
       MIM's metal3 plate on ``tap4`` adds about 8 fF to the substrate on the
       high-impedance node. The reviewer's change to ``res_xhigh_po`` is
       rejected, since that device loses its temperature coefficient in
       ngspice.
     - serious, partly refuted
     - Every metal3 plate on ``top`` or VSS. C_top and C_bot as matched
       7.7 um units alternating in one row, C_top retuned on the extraction
       from six to seven units (104.5 ns at ss_cold with six).
     - ``make divider-step``: VDIV between -5.6 and +0.5 mV of its final
       value at tt and between -6.5 and -0.8 mV at ss_cold over 100 ns. Droop
       row, no false trip at any corner.
   * - D3
     - XRs1 and XRs2 are single 316 um pieces that the layout must fold, and
       each drawn piece brings its own 0.41 kOhm head, so the loop current
       would fall by about 8%. The further 6.8% for Magic's
       ``res_high_po_0p69`` does not apply, as that device is the generic one
       at w = 0.69 in the models that signoff loads.
     - serious, partly refuted
     - The schematic lists the 32 pieces of 18.70 um that are drawn, for the
       same loop current.
     - Loop current at tt 0.2504 uA before and after. Delay at ss_cold 75.42
       against 75.46 ns with the change (the second stage drawn, the rest
       schematics). Startup row in ``signoff/bias.toml``: 0.91, 1.09 and
       0.81 us.
   * - D4
     - ``out2`` costs about 1 ns per fF, joins seven drains in three well
       regions and reached the output block, and 12 to 20 fF once drawn
       would give 95 to 103 ns at ss_cold.
     - serious
     - The output detector's NMOS and its load moved into the second stage,
       so only ``det`` crosses to the output block. Shared drains in the
       copies, ``out2`` on the track nearest each row with an empty track
       beside it, and a budget of 8 fF of wiring.
     - First drawing 11.9 fF and 102.3 ns at ss_cold, now 7.3 fF. Delay
       bench with every block extracted, sign-off in the ``.ci/run`` of
       7f5f610: 75.7, 84.1 and 74.5 ns at tt, ss_cold and ff_hot.
   * - D5
     - ``make mismatch`` and ``make crossings`` ran on an earlier schematic,
       ff_hot never ran with mismatch, and the 30-sample sigma is uncertain
       by about 13%.
     - serious
     - Both targets rerun on the drawn chain, mismatch at tt, ss_cold and
       ff_hot.
     - ``make mismatch``: sigma 6.58, 7.17 and 7.17 mV; hysteresis inside
       20 to 50 mV in every sample at tt and ss_cold, but 26 of 100 samples
       above 50 mV at ff_hot (up to 78.4 mV), open in ``signoff/pending``
       after three attempts on the bias loop, none kept.
       ``make crossings``: 36 of 36 binding figures met. Design notes,
       sections "Mismatch on the drawn chain" and "Crossings".
   * - D6
     - The 96.6 ns bound for the junctions that Magic leaves out came from
       decks that were not committed.
     - moderate
     - ``make junctions`` adds the kit diode's zero-bias value, less Magic's
       area term, on every well of every drawn block and reruns the delay at
       ss_cold.
     - 88.2 ns against 84.1 ns without (``build/junctions``).
   * - D7
     - The starved stack's recovery is most of the delay: ``gate_pa`` slews
       for 60 ns at ss_cold before ``out2`` climbs.
     - moderate
     - Not needed, since drawing kept the margin. A floor on the starved
       side's current, or a smaller ``gate_pa`` swing, is the lever if a
       later change spends it.
     - Delay at ss_cold 84.1 ns with every block drawn, 88.2 ns bound.

Review of the drawn chain before assembly
-----------------------------------------

With all five blocks drawn, the layout scripts, the circuits, the design
notes and the floorplan were read again for faults that the macro's assembly
would meet, and checked against review runs. E1, E2, E8 and E9 concern the
chain as it stands and are below. E3 to E6 concern the assembled macro (the
wiring between blocks, its shields, the routed sequencer and the macro's
views) and E7 the model's dynamics. Those seven are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``pre`` was NOR(PD, done), so the tap switch stayed closed in
       power-down while the comparator's clamps collapsed its stacks. A short
       PD pulse left ``tap4`` low at the hold's end, and the wake at ss_cold
       took 1.95 us after a 10 ns pulse, 2.095 and 2.148 us in two mismatch
       samples.
     - serious
     - The precharge gate is NAND(``pdb``, ``done``), so the mux opens and
       VDIV is held at VREF from PD rising. ``top`` and ``tap4`` are pulled to
       VSS in power-down, so that every pulse leaves the string as a long PD
       does, and ``done`` stays low until BIAS_OK is back. The comparator's
       clamps pull VDIV down within 1 ns of PD rising, before the mux can
       open, which is why the plates are emptied as well.
     - ``make wake-pulses`` (10 ns to 3 us): at most 1.715 us at every
       corner, worst at 30 ns at ss_cold, where READY comes one clock later.
       Wakeup bench at the four crossings 1.644 to 1.645 us, and over 30
       mismatch samples at ss_cold (``make yield``) 1.695 to 1.745 us.
   * - E2
     - At 125 C the hysteresis followed the absolute bias current: 26 of 100
       samples at ff_hot above 50 mV (up to 78.4 mV), 35.3 mV at
       ``ff_rc_high`` against 45.5 mV at ff_hot.
     - serious
     - The operating points at both trips show M1 and M2 short of VSD at
       125 C (M2 at 67 mV against 137 mV at the rising trip), since XCA and
       XCB sit in triode over the NMOS diodes. The stacks stay in weak
       inversion. Wider NMOS diodes (XNA, XFN w=2.5, XNB and XPD1/XPD2
       w=1.75) and short bottom cascodes (l=0.5) give the pair its VSD.
     - ``make mismatch``, 100 samples at each corner: hysteresis 27.1 to
       29.3 mV at tt, 22.2 to 24.7 mV at ss_cold, 33.9 to 43.7 mV at ff_hot.
       A -15 mV shift on every PBIAS gate moves it by +1.2 mV (was +6.7 mV).
       Design notes, "Hysteresis at 125 C and the input pair's headroom".
   * - E8
     - The battery stack row MD1 M3 M4 MD2 put M3 and MD2 one pitch from
       MD1 and M4, so a gradient along the row did not cancel.
     - minor
     - Drawn MD1, M3, MD2, M4, so that {M3, MD2} and {MD1, M4} share a
       centroid.
     - ``make gradient`` at 10 uV/um along the row: trips moved by +0.00
       and -0.06 mV (old order +0.34 and +0.31 mV).
   * - E9
     - The bias current spreads by about 14 % (one sigma) over mismatch, and
       over samples at ss_cold the delay and start-up rows fail with it.
     - serious
     - Open. ``make bias-spread`` and ``make bias-groups`` put two thirds of
       the spread on the loop's PMOS mirror and a quarter on the K = 4
       pair. A loop with a long mirror and a K = 16 pair cut the spread to
       4 %, but drawn it started within 0.1 us of the limit and its BIAS_OK
       did not fall after a VAON collapse, so it was not kept. BIAS_OK needs
       a supply-level qualifier before such a loop can be used.
     - Design notes, "Bias current spread" and "A bias loop with a long
       mirror". ``make yield`` at ss_cold, in ``signoff/pending``.
   * - E10
     - Datasheet statements on delay, PD width, VAON dips and VCORE power
       promised too much.
     - moderate
     - Stated: trim code 4 and VAON steady, PD high at least 10 ns, the
       dip's late catch, no sequencer capacitance.
     - Datasheet, README; no run.
