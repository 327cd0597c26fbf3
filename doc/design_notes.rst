Design notes
============

Each note records a place where simulation showed the plan or a first circuit
wrong, what caused it and what was changed. Figures name the run that printed
them. ``signoff sim`` runs are single benches at one corner, started while
designing (``signoff sim signoff/slodrop.toml BENCH --corner C``). Runs called
step decks are short standalone ngspice decks outside CI, built from the same
block files and corner headers, which were not committed.

Divider compensation
--------------------

With the planned C_top of 0.6 pF, VDIV stayed 9.5 mV above its final value
20 ns after a 1 ns step from 1.80 V to 1.574 V, and 7.4 mV above it after
100 ns. That is most of the 18.5 mV of overdrive that the delay row gives the
comparator. The cause is the string's own poly capacitance to the substrate,
which the 10:17 MIM ratio does not include. C_top is now 0.74 pF, which leaves
VDIV between 1.0 and 1.7 mV below its final value over the same 100 ns, an
error towards an earlier trip (step deck on the divider alone with 60 fF of
comparator input, tt).

Threshold found by transient ramps
----------------------------------

A ``.dc`` sweep of VCORE solves each point from the previous one, but the
hysteresis switch and the Schmitt trigger did not keep their state across the
points, so the sweep gave no hysteresis. The threshold and delay benches now
find the thresholds with slow transient ramps of VCORE (0.5 mV/us), on the
analog chain without the clock so that the ramp stays affordable.

Isolated p-well junctions
-------------------------

The kit's ``pw2dn`` diode carries a 1 nohm series resistance. On the high
impedance source nodes of the quad it left ngspice's matrix singular. The four
p-well junctions are modelled as fixed 45 fF capacitors to VAON instead, the
zero-bias value of ``pw2dn`` for a 130 um2 well at 1.5 V of reverse bias. The
deep n-well's diode to the substrate is still the kit's model.

Sequencer reset inside the removal window
-----------------------------------------

The first sequencer drove the counter's reset from the synchroniser. The
counter then left reset one clock-to-Q after a clock edge, inside the flops'
removal window, and at ss and cold the count started one clock early. Every
flop now takes ``rst_n`` directly and the synchroniser only enables the count.
A power-up count above 11 sets ``ready`` on the next clock, so no state can
skip past the end of the count.

Detection delay against threshold sigma
---------------------------------------

The delay is set by two lags in series. The ``gate_pa`` and ``gate_nb`` mirror
gates must move about 0.1 V on the stacks' extra current, and ``out2`` must then
charge from near VSS to the Schmitt trip at about 1.1 V on the difference of
the push and pull currents. At 50 mV below the threshold (18.5 mV at the
input) the two stacks carry only 1.12 and 0.87 uA (step deck, tt, two battery
feeds), so both lags are set by how much current the stacks carry. Small mirror
devices shorten the first lag and lose matching. Three designs were run:

.. list-table::
   :header-rows: 1

   * - Mirror units
     - Battery feeds
     - Delay, tt
     - Delay, ss_cold
     - Sigma, tt
   * - w=4 l=8 (32 um2)
     - 2 units
     - 235.6 ns
     - not run
     - 6.65 mV
   * - w=2 l=4 (8 um2)
     - 2 units
     - 119.4 ns
     - 147.1 ns
     - 10.4 mV
   * - w=1.5 l=6 (9 um2)
     - 3 units
     - 97.4 ns
     - 110.8 ns
     - 7.23 mV

The third design keeps the mirror area near 9 um2 but makes the devices long,
so their overdrive is higher and their current mismatch lower for the same
area. The third battery feed raises every stack current by half, which helps
both lags and divides the mirrors' share of the input offset by the same
factor. It costs 9.8 uW (34.7 to 44.5 uW in the power bench at tt). The delay
row is still missed at ss_cold, where the bias current is lowest. A fourth
feed would pass 50 uW at tt. All figures are from ``signoff sim`` runs of the
delay, threshold and power benches. The bottom cascodes were widened in the
same change (w=1 l=2 to w=4 l=1), because the narrow cascode's VSG left stack B's
M2 only 0.12 V of VSD at 1.80 V at tt.

Hysteresis with the larger stack current
----------------------------------------

With three battery feeds the hysteresis fell to 18.9 mV at tt, below the 20 mV
limit, because the hysteresis current was unchanged while the stack current grew
by half. The hysteresis source now has two legs of two bias units in series
(half a unit each) in place of two legs of three, and the hysteresis is 27.6 mV
at tt, 23.6 mV at ss_cold and 40.6 mV at ff_hot (threshold bench).

Schmitt trip on ``out2``
------------------------

The Schmitt trigger's input devices were first sized as a balanced pair
(PMOS w=0.84, NMOS w=0.42), which put its rising trip higher. ``out2`` rises slowly from VSS, so every 100 mV of
trip costs several nanoseconds. The PMOS side is now weak and the NMOS side
strong, which puts the rising trip at about 1.1 V at tt.

At ss_cold the rising trip is higher, about 1.25 V. In a step deck built from
the delay bench at ss_cold, ``out2`` reached 1.1 V 98.5 ns after the step and
``rst_n`` fell at 109.8 ns. Making the Schmitt's PMOS longer to lower the trip
made the delay worse (113.2 ns at l=2, 120.6 ns at l=4), because their gate
area loads ``out2`` more than the lower trip saves, so l=1 was kept.

Comparator start-up kick on the divider
---------------------------------------

A wake-up with VCORE 51 mV below the threshold released ``rst_n`` at ss_cold
(``masked_max_v`` 3.15 V, wakeup bench). When the bias comes up, the sources
of M1 and MB2 rise by about 2 V in 100 ns, and the gate capacitance of the two
50 um2 devices carries the step onto VDIV. VDIV jumped from 0.55 to 0.69 V,
and the string, whose time constant is about 0.6 us at ss_cold, brought it
back below the trip point only after the sequencer's count had ended. The VDIV
figures in this section come from step decks built from the wakeup, startup
and stress benches at ss_cold.

Three fixes were tried before the one that was kept:

- Keeping the string off and both capacitor plates clamped to VSS until
  ``bias_ok``. The kick then lands before the string starts, but the step onto
  the discharged capacitors gave VDIV 12% low (0.559 V in place of 0.633 V at
  ss_cold), because the comparator's input capacitance is large and nonlinear
  over that swing. The error is on the safe side but took 1.2 us to settle,
  and it moved the output's first edge past the start-up window.
- Holding the tap at VREF until ``bias_ok``. ``bias_ok`` rises before the
  comparator's sources move, so the kick came after the release and VDIV
  reached 0.76 V.
- Holding the tap at VREF until a timer ends. This handled the wake-up, but a
  VCORE that ramps during the hold leaves the capacitors charged for the wrong
  ratio. In the stress bench VCORE ramps to 1.98 V just as the hold ends, VDIV
  overshot to 0.97 V, and MB2's VSD reached 2.01 V at ss, -40 C, 3.465 V and a
  healthy VCORE of 1.89 V.

Now every tap switch is open and VDIV is held at VREF from PD falling until a
timer ends, so the comparator takes its start-up kick at low impedance while
the string runs on alone and follows VCORE. At the release VDIV only shares
its charge with the tap's 1.7 pF, an error of about 15% of the distance from
VREF to the tap voltage, which the string clears in one time constant.

The timer is an RC of the string's own resistor and capacitor kinds (630 kohm,
1.3 pF), started by ``bias_ok``, so it follows the string's time constant over
corners. A timer run from a bias unit was tried first and ended within 50 ns,
because the bias overshoots for about 100 ns after ``bias_ok``. The hold ends
about 0.65 us after ``bias_ok`` at ss_cold. The string draws nothing extra in
power-down, because the timer's top switch opens with PD. The wakeup and
stress benches cover the cases above at every corner.

Follower drains at VSS
----------------------

The battery followers MB1 and MB2 had their drains at VSS, so each one's VSD
was its whole source voltage, VDIV or VREF plus a VSG. While the bias
overshoots after PD falls, VSG grows, and the stress bench gave 1.93 V at
ss_cold with the hold above, and 2.05 V at ss, -40 C and 3.465 V (step deck
built from the stress bench). Each follower now has a thick PMOS cascode to
VSS with its gate at VSS, in its own n-well, like the cascodes under M1 and
M2. This takes about 1 V off the followers' VSD and gives them nearly the
same VSD as M1 and M2. The stress figure at ss_cold is now 1.545 V, and
1.549 V at 3.465 V (stress bench and the same step deck).

Hysteresis switch kicking PBIAS
-------------------------------

With the later release, the comparator's first output edge came 1.6 us after
the VAON ramp, and the start-up bench saw the bias current step by 8% at that
edge. The hysteresis switch stopped its current source when off, so the four
bias units fell into triode and their channel charge kicked PBIAS at every
output edge. The current is now steered to VSS by a second switch while off.
The start-up figure at ss_cold went from 1.67 to 0.87 us. The hysteresis
current now flows all the time, and the power bench gives 46.9 uW at tt.

Start-up measured on the bias current
-------------------------------------

The start-up bench first judged the bias by the PBIAS and NBIAS gate voltages
within 2 mV, taken as a bound on 5% of current at any overdrive. That holds in
strong inversion only. Near weak inversion at -40 C, 2 mV is about 4% of
current, so the bench judged a stricter figure than the specification's, and
deeper in weak inversion it would judge a looser one. The bench now reads the
current in the PBIAS and NBIAS diodes and holds it to 5% of its final value,
and the battery nodes to 5% as before. At ss_cold the PD wake-up settles in
0.88 us by the current, where the gate-voltage test had given 1.31 us
(startup bench).

Threshold sigma away from typical
---------------------------------

The sigma row is judged at tt only, where 30 samples give 7.27 mV. The same
30 samples at the other corners (``signoff sim`` with ``--corner``) gave
7.14 mV at ff_hot and 8.13 mV at ss_cold. The estimate also moves by about
1 mV when devices are added or reordered in a netlist, because each device
then draws other numbers, so 30 samples tell the ss_cold figure only to about
plus or minus 1 mV. The margin at ss_cold is small, and a larger run there is
worth making before the mirrors are drawn.

Bias start-up overshoot
-----------------------

After PD falls, the boost in the bias pulls PBIAS about 0.5 V past its final
value for about 100 ns at ss_cold (1.28 V against 1.81 V), so every bias unit
briefly carries several times its current. The divider's hold timer is an RC
rather than a bias-current timer, and the battery followers have cascodes,
partly because of this overshoot. The boost itself has not been changed yet:
a gentler boost slows the start-up figure, which is 0.86 us at ss_cold against
1.2 us, and it is left for the corners and mismatch work.
