Design review
=============

The plan was reviewed against the specification before design work started.
The reviewers worked concrete cases through it at the worst corner and
recomputed its budgets, and reported only faults that they could show. A
second reading of the plan added R14 to R16. The table keeps each finding with
its failing case, its severity, the fix, and the bench or run that covers it
with the figure that run printed. Figures come from ``signoff sim`` runs of
the named bench at the named corner on the schematic, unless the entry says
otherwise.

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
       ``masked_max_v`` 0.001 V at tt, 0.010 V at ss_cold and 0.001 V at ff_hot.
   * - R2
     - During a VAON ramp with PD low the thick logic works from about 1.2 V,
       the bias from about 2.1 V, and ``rst_n`` follows VAON in between.
     - serious
     - ``bias_ok`` term in the ``rst_n`` gate, and a stage 2 that reads VCORE
       low without bias current.
     - absent bench (VAON ramp from 0 with VCORE absent): ``rst_max_v``
       0.011 V at tt, 0.018 V at ss_cold, 0.009 V at ff_hot.
   * - R3
     - With the thick NMOS bodies at VSS, body effect at ss_cold needs 3.0 to
       3.56 V for the battery and starves the stacks.
     - serious
     - M3, M4 and the battery diodes in isolated p-wells tied to their
       sources.
     - Stress bench at ss_cold, active at 1.71 V: M3 keeps 0.31 V of VDS.
       Threshold bench at ss_cold: 1621.2 mV.
   * - R4
     - A drain cascode in the VAON n-well has 1.3 to 1.6 V of VSG and leaves
       M1 in triode.
     - serious
     - Cascodes in their own n-wells tied to their sources, and widened to
       w=4 l=1. At ff_hot M2 keeps only 0.03 V of VSD at 1.89 V, far above
       the threshold, which only limits stack B's current there.
     - stress bench, which prints the VSD of M1 and M2 and the VDS of M3 and
       M4 while active: M2 0.030 V at ff_hot. Delay at ff_hot 91.1 ns.
   * - R5
     - The battery nodes recharge for 0.4 to 1 us after PD falls at ss_cold,
       so ``ready`` can release on a stale comparator.
     - serious
     - Battery feeds of 1.5 uA, a count of 12 after the synchroniser, the
       start-up figure extended to the battery nodes, and the presets of R1.
     - startup bench: ``settle_us`` 0.74 us at tt, 0.86 us at ss_cold,
       0.63 us at ff_hot. Wakeup bench with VCORE 51 mV below the threshold,
       which also needed the start-up hold of VDIV (see the design notes).
   * - R6
     - At ss_cold and 18.5 mV of input overdrive, the planned 1.5 uA second
       stage gives ``out2`` only 0.15 to 0.26 uA, 125 to 215 ns.
     - serious
     - Stage 2 at k = 2 and three battery feeds, so the stacks carry half
       again as much current. The delay row is still missed at ss_cold, see
       R15.
     - delay bench: 96.2 ns at tt, 108.9 ns at ss_cold, 91.1 ns at ff_hot.
   * - R7
     - The mirrors add about 2 mV at the input and take the sigma budget past
       8 mV.
     - serious
     - Mirror units long for a high overdrive, so their current mismatch stays
       low at 9 um2 (see R15), with the higher stack current dividing their
       share of the offset.
     - threshold bench, 30 samples: 7.27 mV at tt.
   * - R8
     - The top switch's on-resistance moves the threshold one way only.
     - minor
     - Switch below 700 ohm, counted as systematic.
     - threshold bench: 1622.0 mV at tt, 1621.2 mV at ss_cold, 1623.9 mV at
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
     - noise bench: ``switch_uvrms`` 57.7 uV of 515.5 uV at tt.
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
     - absent bench: ``iaon_absent_ua`` 18.4 uA at tt.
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
     - delay and threshold benches. Still open at ss_cold (108.9 ns) and on
       the pending list.
   * - R16
     - The headroom budget leaves out the stack's top diode, which at ss_cold
       leaves M3 under 0.1 V.
     - serious
     - The top loads are unmirrored weak-inversion PMOS diodes, and the
       ``gate_pa`` diode sits on its own folded branch, so it costs the stack
       no headroom.
     - stress bench at ss_cold, active at 1.71 V: M3 keeps 0.31 V and M4
       0.28 V of VDS.
