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
deep n-well's diode to the substrate is still the kit's model. This held
until the comparator was drawn. Its schematic now carries no junction
stand-ins, and the extraction brings the wells' capacitance (see "Drawn
comparator core").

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

The Schmitt trigger on ``out2`` was later replaced by an NMOS detector (see
"Detection delay at ss_cold, second round"). This note keeps the earlier trials.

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

A startup deck with the bias nodes saved at a 1 ns step shows the cause. The
kick puts about 4 uA into the loop and 0.8 uA into NBIAS, and it stops only
when the loop detector's node reaches about 2 V, which half a loop unit takes
about 400 ns to charge through its 34 fF. Meanwhile NBIAS runs at up to 6.3
times its final current, so the boost that it gates draws 38 uA where about
10 uA was meant, and the output detector, which compares one PBIAS unit with
half an NBIAS unit, aims several times too high. PBIAS then passes its final
value by 0.76 V at ss_cold, 0.88 V at tt and 0.99 V at ff_hot, for 98 to 129 ns.
A wider loop detector source, a shorter NBIAS kick and a narrower boost each
helped one start (PD falling, or a 1 us VAON ramp) and hurt the other:

.. list-table::
   :header-rows: 1

   * - Change
     - Overshoot, PD falling
     - Start-up, PD falling
     - Start-up, 1 us ramp
   * - none
     - 0.76 V
     - 0.865 us
     - 0.488 us
   * - XMpl w=1 to 4
     - 0.46 V
     - 0.597 us
     - 0.781 us
   * - XMpl w=4, XMk3 l=20 to 8
     - 0.90 V
     - 0.603 us
     - 0.456 us
   * - XMb2 w=4 to 1
     - 0.39 V
     - 0.862 us
     - 0.861 us
   * - XMk2 l=4 to 16
     - 0.64 V
     - after the hold ends
     - not run

The bias is unchanged, and the overshoot is shown harmless in the design review
(startup decks at ss_cold, not committed).

Sequencer count skipped on a VAON ramp
--------------------------------------

With VCORE already up before VAON, the sequencer's reset pull-down had no gate
drive, so the sequencer counted to ``ready`` while VAON was still at 0. As VAON
then ramped, ``pd_n`` and ``vcore_ok`` rose together and the reset NAND never
reset the sequencer, so only VLOW held ``rst_n``, and VLOW read 0 while VDIV was
held at VREF. With VCORE at 1.57 V at ss_cold, ``rst_n`` rose 7 ns after
``bias_ok`` and stayed high until the hold ended. ``bias_ok`` is now a third
input of the reset NAND, so every bias start resets the count. The aon_ramp
bench holds the case at every corner, and with the fix removed in a copy it
counted 4 wrong events at ss_cold.

Detection delay at ss_cold, second round
----------------------------------------

The delay was 108.9 ns at ss_cold against the specification's 100 ns, and we
wanted 85 ns on the schematic so that the drawn comparator keeps the limit. A
step deck built from the delay bench at ss_cold, with a 20 fF probe added to one
node at a time, shows where the time goes:

.. list-table::
   :header-rows: 1

   * - Node with 20 fF added
     - Delay, ss_cold
   * - none
     - 96.1 ns
   * - ``out2``
     - 117.4 ns
   * - ``gate_pa``
     - 100.7 ns
   * - ``gate_nb``, ``diode_a``
     - 98.3, 98.2 ns
   * - ``drain_a``, ``drain_b``, ``battery_b``
     - 97.3 to 97.4 ns
   * - quad sources, followers, sinks, tops
     - 95.9 to 96.6 ns

``out2`` costs about 1 ns per fF. It is a high-impedance node that must charge
from near VSS on the difference of the push and pull currents while the mirror
gates are still settling, and the wire loads estimated for it (10 fF) are most of
its capacitance (an AC probe at the trip gives 10 fF in the second stage,
wire load included, before the detector's gate).

The attempts, in order:

.. list-table::
   :header-rows: 1

   * - Change
     - Delay, ss_cold
     - Sigma, tt
     - Run
   * - none (Schmitt trigger on ``out2``)
     - 108.9 ns
     - 7.27 mV
     - earlier ``signoff sim`` runs
   * - 1: NMOS detector on ``out2`` in place of the Schmitt trigger
     - 96.1 ns
     - 7.30 mV
     - step deck; ``signoff sim`` threshold, tt
   * - 2: attempt 1 with every mirror device w=3 l=3 in place of w=1.5 l=6
     - 83.9 ns
     - 12.2 mV
     - ``signoff sim`` delay, ss_cold; threshold, tt
   * - 3: attempt 1 with XPA, XPU1, XPU2 at w=0.5 l=6 and smaller devices on ``out2``
     - 90.7 ns
     - 7.28 mV
     - ``signoff sim`` delay, ss_cold; threshold, tt

The detector of attempt 1 is an NMOS with its gate on ``out2`` against a fraction
of a bias unit, followed by the Schmitt trigger that drives VLOW. It trips near
the NMOS threshold, about 1.0 V at ss_cold, where the old Schmitt trigger
tripped near 1.3 V, and its load draws current only while ``out2`` is high.

Attempt 2 shows the trap in the mirrors. In strong inversion a mirror's current
mismatch goes as 1/L for any W, because a wider device has a smaller VT spread
but a larger gm/I in the same ratio. Halving L doubled the mirrors' share of
the offset, and the hysteresis at ss_cold fell to 19.9 mV. The width is the free
choice: a narrow device has less gate area for nearly the same current
mismatch. Attempt 3 uses this on the PMOS side, and takes the detector's NMOS,
the hysteresis switch and the power-down preset on ``out2`` to near minimum
size. The NMOS mirrors cannot follow, see below.

Other changes run in step decks at ss_cold, none kept:

- Every mirror device at w=0.75 l=6 gave 88.6 ns. At ff_hot the pull mirror's
  larger overdrive left ``out2`` at 0.36 V with VCORE at 1.76 V, the falling
  threshold moved to 1651 mV and the rising one was never reached.
- A current floor of half a bias unit, or a whole one, into ``diode_a`` and
  ``gate_nb`` gave 93.9 and 91.4 ns. The floor flows through every mirror, so it
  raises their share of the offset by the ratio of floor plus stack current to
  stack current, and it costs 1.6 to 3.3 uW.
- C_top 5% larger gave 90.4 ns (83.6 ns with the narrow mirrors). A fast droop
  from 1.89 to 1.66 V at ff_hot then reaches the comparator 11.5 mV deeper, which
  leaves about 3 sigma of mismatch to the shallow-droop case, so we kept C_top.
- NMOS mirrors at w=1.5 l=8 with the narrow PMOS: 106.8 ns. Battery NMOS at twice
  the area: 115.8 ns. Three output units in place of two on each side: 95.9 ns.

The target of 85 ns is not reached. The delay row, 100 ns, is met on the
schematic at 90.7 ns at ss_cold; the extracted comparator's figure is in the
section on the drawn core. Power at tt is 47.16 uW (``signoff sim`` power, tt).

Where the offset comes from
---------------------------

Each device's share of the input offset is the product of two figures. The
sensitivity is the shift of the comparator's trip, with VDIV swept in a
``.dc`` on the bias, comparator and second stage at tt (VLOW low, trip taken at
``out2`` = 1.0 V), for 5 mV added in series with that device's gate. The spread
is the sigma of VGS at the device's current over 100 copies in one operating
point with the kit's mismatch on. Both decks are step decks, not committed.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sensitivity
     - Sigma of VGS
     - Share of input offset
   * - NMOS mirrors
     - XNA, XFN, XNB; XPD1, XPD2
     - 0.29 each; 0.145 each
     - 3.03 mV
     - 1.63 mV
   * - battery NMOS
     - M3, M4, MD1, MD2
     - 0.50 each
     - 1.27 mV
     - 1.27 mV
   * - PMOS mirrors (w=1.5)
     - XPA; XPU1, XPU2
     - 0.166; 0.083 each
     - 4.33 mV
     - 0.88 mV
   * - input quad
     - M1, M2, MB1, MB2
     - 0.50 each
     - 0.84 mV
     - 0.84 mV
   * - battery feeds
     - XFA1 to XFA3, XFB1 to XFB3
     - 0.145 each
     - 2.01 mV
     - 0.71 mV

With about 0.8 mV from the divider this adds to 2.63 mV at the input, or 7.1 mV
at VCORE, against 7.27 mV from 30 samples. The cascodes and top loads have
sensitivities below 0.003. At w=0.5 the PMOS mirrors' spread is 8.58 mV but their
sensitivity falls to 0.096 for XPA, so their share grows only to 1.0 mV.

A second method agrees. In the kit's models a device's ``mult`` enters only
under the square root of each mismatch term, so a scratch copy with a very
large ``mult`` on every device outside one group leaves mismatch on that group
alone. On the same seeds, the groups gave, as threshold sigma at VCORE over 30
samples (100 where given): mirrors 5.34 mV (4.82 mV), battery NMOS 2.30 mV
(3.04 mV), quad 2.27 mV, feeds 2.11 mV and divider 1.45 mV (1.36 mV). The
loads, cascodes, bias, output block and hysteresis units together stay under
0.3 mV. The sum of the group shifts reproduced the shift with every device on
within 0.34 mV rms per sample. These runs were scratch copies of the threshold
bench at tt, not committed.

The NMOS mirrors set the offset, and only a longer L lowers their share. L=8
would take it from 1.63 to 1.22 mV and the threshold sigma to about 6.6 mV, at
the cost of 16 ns at ss_cold. The battery NMOS come next, and twice their area
cost 19 ns. So the delay and the sigma trade through the same devices, and the
design keeps the delay: threshold sigma is 7.28 mV at tt on 30 samples against
the specification's 8 mV, above the 6.5 mV we aimed for.

Hysteresis with the detector
----------------------------

The old Schmitt trigger on ``out2`` had its own hysteresis, which the second
stage's finite gain divided down and added to the comparator's. With the
detector the hysteresis fell to 20.3 mV at ss_cold and 24.5 mV at tt (threshold
step deck). It comes from a current ratio in weak inversion, so it grows with
absolute temperature: ff_hot gives 1.87 times ss_cold. The geometric middle of
the specification's 20 to 50 mV window for that ratio puts ss_cold near 23 mV.
The hysteresis source now adds a third leg of six bias units in series, 7/6 of a
unit in all, and gives 23.3 mV at ss_cold, 28.3 mV at tt and 43.9 mV at ff_hot
(threshold step decks; 28.26 mV in ``signoff sim`` threshold at tt, with the 30
samples between 26.7 and 29.6 mV).

Drawn comparator core
---------------------

The comparator is drawn by ``layout/slodrop_comparator.py`` (58.5 by 84.0 um).
The input quad is two rows of two units per device, ABCD over DCBA with a
dummy at each end, each unit in its own n-well tied to its source, so every
device's centroid is the array's. M3, M4 and the battery diodes sit in four
isolated p-wells in one deep n-well, and a VSS ring surrounds the block. Magic
and KLayout DRC are clean and netgen matches the schematic (28 devices, the
dummies dropped as shorted), in ``signoff run signoff/comparator.toml``.

The first drawing, on the circuits before the output detector (Schmitt trigger
on ``out2``, XPA at w=1.5), gave 109.1 ns at tt against 96.2 ns on the
schematic. Removing the extracted capacitance net by net showed about 0.34 ns per fF on ``gate_pa``, 0.23 ns on ``diode_a`` and
0.12 ns on VDIV. Long routing channels at the block's sides and XPA's place in
the load row had put 15 to 23 fF on each mirror net, and metal1 along the full
length of each diffusion strip coupled drains to their gates. Short metal3
straps at each net's middle riser now replace the side channels, XPA has its
own n-well beside XFN, the mirror devices sit side by side rather than
interleaved, and metal1 covers only the exit end of each strip, with li along
the rest. On the same circuits this gave 98.5 ns at tt.

With the final sizes the delay is 81.2 ns at tt (``signoff sim
signoff/comparator.toml delay``), 93.3 ns at ss_cold and 75.2 ns at ff_hot
(``signoff sim signoff/slodrop.toml delay``, extracted comparator). The same
schematic without wire loads and junction stand-ins gives 71.7 and 82.7 ns at tt
and ss_cold, so the drawn wiring costs about 10 ns. With the parasitics removed
from the extracted netlist the delay matched the schematic's within 1.2 ns, so
the cost is wiring, not the fingered devices.

Magic's sky130A extraction keeps each well junction only as an area
capacitance of 0.12 fF/um2, with no sidewall term and no bias dependence. An
input device's two n-wells (93 um2, 55 um of edge) get about 11 fF to VSS, and
an isolated p-well (85 um2, 37 um of edge) about 10 fF to the deep n-well. The
kit's diode models give about 40 and 46 fF at zero bias, so about three
quarters is left out: mostly the n-well perimeter to the substrate and the
p-well's area and sidewall to the deep n-well. The cascodes' small n-wells lose
about 8 fF each in the same way. With the missing zero-bias amounts added as
fixed capacitors (29.3 fF and 35.9 fF on each quad source node, 7.7 fF on each
cascode source) the delay is 84.5 ns at tt and 96.6 ns at ss_cold, an upper
bound because the junctions are reverse-biased (ngspice decks copied from the
delay runs, not committed).

Mismatch on the drawn chain
---------------------------

``make mismatch`` runs the threshold bench over 100 fixed-seed mismatch samples
at tt, ss_cold and ff_hot, with every block extracted, and prints a summary of
each corner (``build/mismatch``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling mean
     - Falling sigma
     - Rising sigma
     - Lowest hysteresis
     - Highest hysteresis
     - Over 50 mV
   * - tt
     - 1621.83 mV
     - 6.58 mV
     - 6.56 mV
     - 27.54 mV
     - 29.51 mV
     - 0
   * - ss_cold
     - 1620.54 mV
     - 7.17 mV
     - 7.08 mV
     - 22.68 mV
     - 24.89 mV
     - 0
   * - ff_hot
     - 1628.85 mV
     - 7.17 mV
     - 11.65 mV
     - 36.84 mV
     - 78.43 mV
     - 26

The threshold sigma at tt is 6.58 mV against the specification's 8 mV, and
the 30 samples that CI judges give 6.85 mV. At tt and ss_cold the hysteresis
held the 20 to 50 mV window in every sample, with 2.7 mV to spare at ss_cold.
At ff_hot it did not: 26 of the 100 samples are above 50 mV, up to 78.4 mV
(sample 44), with a tail on the high side only. This is not the drawing. The
same 30 seeds on the chain's schematics (the comparator extracted) gave 36.7
to 56.4 mV (``build/lead/thr_ff_schem``), and ff_hot had never run with
mismatch before.

The rising threshold carries the spread, with 11.65 mV of sigma against
7.17 mV for the falling one. Taking one block's mismatch out of sample 44 at a
time, with a very large ``mult`` on its devices, located it in the bias: without
the bias's mismatch the sample gives 46.8 mV, and without the comparator's,
the second stage's, the divider's or the output block's it stays between
74.8 and 78.4 mV (copies of the sample's deck, ``build/lead/groups``). In that
sample PBIAS sits 52 mV further from VAON than in the nominal run, and NBIAS
51 mV higher, so the bias's offsets have raised every bias current. The
nominal chain at ff_hot shows how steeply the hysteresis follows that current.
With every PBIAS copy's gate moved by -15 and -30 mV, as a low PBIAS moves
them, the hysteresis rose from 45.45 to 52.13 and 60.24 mV, and +5 mV lowered
it to 43.62 mV, while the falling threshold moved by at most 3.4 mV
(``scripts/gradient_shift.py`` on the ff_hot threshold run,
``build/lead/pbias_m15``, ``pbias_m30``, ``pbias_p5``). At tt and ss_cold the
hysteresis spread is under 3 mV. The section on the hysteresis at 125 C
below traces the slope to M1's and M2's headroom and mends it there.

Within the bias, taking out the mismatch of the K = 4 pair alone gives
65.1 mV in sample 44, of the loop's PMOS mirror alone 62.7 mV, of the NBIAS
branch (its PMOS copies and diode) alone 70.9 mV and of the PBIAS branch alone
78.6 mV, so the loop and its NBIAS copy share the spread.

Three attempts were run with the bias as a schematic in the otherwise drawn
chain, each with 30 mismatch samples of the threshold bench at ff_hot and the
start-up bench at ss_cold (``signoff sim`` with private copies of the bias
schematic, ``build/lead/thr_ff_bias*`` and ``build/lead/startup_bias*``). The
present bias schematic puts 9 of the 30 samples above 50 mV, up to 68.8 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Over 50 mV
     - Highest
     - Start-up at ss_cold
   * - K = 4 pair, loop mirror and NBIAS copies at four times the area
       (w=2 l=8 and w=4 l=8, the same W/L)
     - 3 of 30
     - 56.1 mV
     - 1.51 us, missed
   * - K = 4 pair alone at w=2 l=8
     - 7 of 30
     - 69.0 mV
     - 1.12 us
   * - the first, with the start-up kick XMk2 at l=1 for four times its current
     - 3 of 30
     - 56.1 mV
     - 1.42 us, missed

None meets both, so none was kept, and the tail stays open in
``signoff/pending`` with its best figure, 26 of 100 samples above 50 mV on the
drawn chain. The loop mirror's share needs the larger PMOS, and their gates
cost the start-up row more than a stronger kick wins back. The input pair's
headroom at ff_hot turned out to be the other lever (see the section on the
hysteresis at 125 C).

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings that
the specification's ranges allow: ss at -40 C with VAON at 3.465 V, ff at
125 C with 3.135 V, ss devices with low resistors and capacitors at -40 C and
3.135 V (``ss_rc_low``), and ff devices with high ones at 125 C and 3.465 V
(``ff_rc_high``). On the drawn chain, without mismatch, all 36 binding figures
passed (``build/crossings``), so no block needed a change and no row was
added. The start-up figure comes closest to its limit, 1.11 and 1.12 us
against 1.2 us at ss with 3.465 V and at ``ff_rc_high``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_vaon_high
     - ff_hot_vaon_low
     - ss_rc_low
     - ff_rc_high
   * - ``threshold``
     - ``vth_fall_mv``
     - at least 1600, at most 1640
     - 1622.8 mV
     - 1626.8 mV
     - 1621.4 mV
     - 1628.1 mV
   * - ``threshold``
     - ``hyst_mv``
     - at least 20, at most 50
     - 23.08 mV
     - 44.22 mV
     - 23.39 mV
     - 35.28 mV
   * - ``delay``
     - ``delay_ns``
     - at most 100
     - 80.921 ns
     - 75.378 ns
     - 71.032 ns
     - 80.144 ns
   * - ``delay``
     - ``delay_ns``
     - at most 60 (stretch)
     - 80.921 ns, missed
     - 75.378 ns, missed
     - 71.032 ns, missed
     - 80.144 ns, missed
   * - ``stress``
     - ``thin_max_v``
     - at most 1.95
     - 1.5254 V
     - 1.3012 V
     - 1.5803 V
     - 1.2446 V
   * - ``startup``
     - ``settle_us``
     - at most 1.2
     - 1.1132 us
     - 0.85245 us
     - 0.96679 us
     - 1.1242 us
   * - ``startup``
     - ``battery_hold_mv``
     - at most 2
     - 0.32474 mV
     - 0.91961 mV
     - 0.46676 mV
     - 0.92844 mV
   * - ``pdcurrent``
     - ``iaon_pd_na``
     - at most 100
     - 0.33502 nA
     - 9.6248 nA
     - 0.30394 nA
     - 10.499 nA
   * - ``pdcurrent``
     - ``icore_pd_na``
     - no limit (stretch)
     - 659.96 nA
     - 1563.8 nA
     - 666.01 nA
     - 1549.6 nA
   * - ``droop``
     - ``missed_events``
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - ``vcore_ramp``
     - ``missed_events``
     - at most 0
     - 0
     - 0
     - 0
     - 0

Noise operating point on the tripped branch
-------------------------------------------

The noise bench took its operating point where ``out2`` crossed mid-supply in a
``.dc`` sweep of VCORE from 1.75 V down. At the default iteration limit a step
of that sweep falls back to gmin stepping, and it landed on the tripped branch
as soon as that branch exists, at the rising threshold. At tt the point was
1646.9 mV, with VLOW high and the hysteresis current on, so the bench measured
the comparator balanced against its rising trip rather than its falling one.
With ``itl1`` and ``itl2`` at 500 the sweep stays on the healthy branch down to
1623.5 mV at tt, 0.5 mV from the ramp's 1623.0 mV (``build/noise_corners``).
The bench now runs ``.noise`` 1 mV above the last healthy point of the sweep,
1.5 mV above the ramp's threshold, or 0.6 mV at the comparator's input. ``meas`` placed the VLOW crossing of this falling
sweep at 1645.7 mV, where the printed sweep shows it between 1624.2 and
1624.0 mV, so the deck counts the healthy points instead.

Counting them was not enough: in a later run one lone point of the sweep, at
1.640 V, landed on the tripped branch with the points after it healthy again,
which threw the count off. The deck now takes the highest index that is healthy
(``vecmax(healthy*index)``), prints whether a fold was found at all, and gives
no figure when the noise point is tripped or the sweep has no fold. The model
bench's noise deck does the same.

The integration changed as well. At 20 points a decade ngspice's
``inoise_total`` read 510.6 uV for the chain alone at tt, and at 200 points
479.7 uV, against 476.4 uV from the model's power-law integration of the same
200-point spectrum. The bench now runs 100 points a decade. The stretch figure
went from 513.9, 506.2 and 563.5 uV to 479.9, 472.3 and 526.7 uV at tt,
ss_cold and ff_hot (``signoff sim`` of the noise bench, ``build/noise_corners``).
ff_hot still misses the 500 uV stretch row.

Model fit on quantised trip times
---------------------------------

The first comparator fit returned its starting values. The model's trip time
was the first grid point past the charge, so the least-squares solver's small
steps in the parameters changed no delay and it saw a flat error. The trip time
is now interpolated within the grid step where the integral crosses the
charge. The fit then reproduced its five step runs within 1.0 % at tt, 1.8 %
at ss_cold and 0.6 % at ff_hot (``make records``, ``build/records/model``, at
the time). Since the pulses joined the fit (next note), its worst step or
pulse misses by 6.1 %, 9.0 % and 3.0 % at tt, ss_cold and ff_hot, at the
smallest step, and the bench fails a fit worse than 15 %.

Model missed short deep droops
------------------------------

The comparator's parameters were fitted to steps alone, and steps cannot tell
the charge that commits a trip from the latency after it: a longer latency
with a smaller charge gives the same step delays. The fit put the latency at
zero. A study droop of the analog chain 100 mV below its threshold tripped the
transistors from 40 ns wide at tt, where the model needed 60 ns, so the model
would count real trips as missed in the droop records. The fix is pulses in
the fit: seven pulses at VDIV 37 mV below the trip level, 30 to 60 ns wide,
whose trip or not and whose delay depend on the charge alone. The latency is
now 12.8, 16.2 and 15.3 ns at tt, ss_cold and ff_hot, and the model bench runs
droops of the chain 100 mV deep, 30 to 60 ns wide, and prints the shortest
that trips: 40 / 45 ns at tt, 45 / 50 ns at ss_cold and 40 / 40 ns at ff_hot,
transistors / model (``make records``, ``build/records/model``). The cost is
at the smallest overdrive, where the model is 8 to 9 % slow at 10 mV at tt and
ss_cold, and errs on the late side.

Model bench's chain ramp started between the thresholds
--------------------------------------------------------

The first CI run with the trim-order fault applied to the model bench crashed
at ff_hot instead of failing the model's threshold row. The chain deck started
its threshold ramp from an operating point 30 mV above the model's falling
threshold, and at ff_hot the hysteresis is 44 to 46 mV, so that point lies
between the two thresholds, where the chain has two states. Under the fault
the operating point came out tripped, the ramp found no falling edge, and the
bench stopped. The sound circuit started between its thresholds too, and only
happened to land on the healthy state. The deck now starts at 1.80 V, above
every rising threshold, slews to 30 mV above the model's threshold from 3 to
4 us and ramps from there; the 50 mV step moved to 4 us with it. The faulted
copy then gave 1586.5 mV at ff_hot and failed the row (``signoff sim`` of the
model bench at ff_hot on a faulted clone), and the CI run of fa38e25 caught the
fault with 1578.8 to 1586.5 mV over the three corners.

CI over its 30 minutes
----------------------

The first whole CI run with every fault running took 38 minutes on a clean
clone: 16 minutes of sign-off rows, then 20 minutes of faults. The long pole
was the hysteresis-phase fault. With the hysteresis current in the wrong phase
the comparator oscillates while VCORE is between its two trips, and the
threshold bench's 0.5 mV/us ramps spent 80 us in that window each way: 151,635
time points at ff_hot against 9,838 for the sound circuit, 11 minutes alone.
With two cores for the faults, three corners ran in two rounds.

The threshold bench now finds each edge with a 5 mV/us ramp first, which
trips within 0.6 mV of the slow figure at tt, and then reads it with the
0.5 mV/us ramp from 20 mV before that edge to 5 mV past it. The sound circuit's
falling thresholds moved by at most 0.03 mV and its hysteresis by at most
0.05 mV (28.22 to 28.27 mV at tt), and the faulted run at ff_hot took 2.7
minutes and gave -40.58 mV against -40.57 mV (``signoff sim`` of the threshold bench, study clones at tt, ss_cold
and ff_hot, and a faulted copy at ff_hot).

The sign-off rows' own long pole was the wakeup bench, 11.5 minutes a corner
under full load, whose 0.5 ns step cap set nearly every one of its 59,026
time points. At a 2 ns cap it has 13,721 and gives the same wake-up time
(1.59315 against 1.59311 us) and masked level (4.59 against 4.59 mV) at tt; the
absent bench at 2 ns gives 10.56 against 10.57 mV (``signoff sim`` of each at
tt, study clones). At ss_cold the absent figure went from 0.013 to 0.012 V in
the sign-off, far inside its 0.3 V. The CI run after both changes took 24
minutes on a clean clone: 13.5 minutes of rows and 9.5 of faults, where the
model bench under the trim fault is now the long pole.

Drawn second stage and ``out2``
-------------------------------

The second stage is drawn by ``layout/slodrop_stage2.py`` (87.2 by 50.8 um)
and placed under the comparator with the same x origin. Its pull row faces
the comparator, with XPD1 and XPD2 centred under XNB, and XPU1 and XPU2 are
centred under XPA in the push row below it. The copies have their references'
finger shape (w=1.5 l=6 and w=0.5 l=6, poly vertical) and sit 2 um inside
the VAON well. The ten hysteresis units and the keeper's feed are two rows of
PBIAS units with a dummy at each end. The output detector's XDN sits beside
the ``out2`` drains, so ``out2`` stays inside the block and ``det`` leaves it.

The first drawing put 11.9 fF of wiring on ``out2``, and the delay at ss_cold
went from 76.8 ns with the stage 2 schematic to 102.3 ns with its extraction
(``signoff sim`` of the delay bench, ``build/lead/delay_ss_cold_schem`` and
``build/lead/delay_ss_cold_s2``, the other blocks as schematics). Removing
``out2``'s capacitors from the extracted netlist gave 81.6 ns and keeping only
those gave 98.4 ns, so ``out2`` costs about 1.8 ns per fF at ss_cold and the
rest of the stage's wiring about 5 ns. ``out2`` had its own metal2 track in the
middle of two channels, 50 um long with signal tracks on both sides. It now
takes the track nearest each row, with an empty track beyond it, and each
pair of copies is one unit of two fingers on a shared drain, which halves
their drain junctions and shortens the track. The extracted ``out2`` wiring is
7.3 fF (2.9 fF to VSS, 1.9 fF to VAON, 0.5 fF to ``gate_nb``, 0.3 fF to
``gate_pa`` and ``det``), and the delay at ss_cold is 88.7 ns
(``build/lead/delay_ss_cold_s2b``). We keep a budget of 8 fF of wiring on
``out2``.

PBIAS kicked by the drawn second stage
--------------------------------------

With the second stage drawn, the start-up row failed at ss_cold with 1.28 to
1.41 us, against 0.92 us on the schematics. The bias current dipped by about
7% when VLOW fell, 1.25 us after PD. PBIAS drives about 1.5 pF of unit gates
through its weak diode, and the drawing had put 2.7 fF from ``vlow_n``
(a 3.1 V swing) and 6.0 fF from ``hyst`` beside PBIAS tracks. The PBIAS tracks
now sit nearest the unit rows with VAON next to them, and in the push channel
only static nets are beside them. ``vlow_n`` no longer couples to PBIAS, and
``hyst`` couples 2.2 fF. Start-up at ss_cold is 0.77 us (``signoff sim`` of the
startup bench, ``build/lead/startup_ss_cold``).

Drawn divider
-------------

``layout/slodrop_divider.py`` draws the divider in one cell of 173 by 238 um.
The 27 string units lie in three rows of nine. Each unit is eleven
``res_high_po`` pieces in a serpentine at a 1.2 um pitch, and every row has a
dummy piece at both ends. The upper and lower units are placed
point-symmetrically about the two tapped units in the middle, so both sections
share one centroid. The timer's 14 units have two rows of their own. C_top and
C_bot are 7.7 um MIM units alternating in one row, with each metal3 plate on
``top`` or VSS and the shared metal4 plates on ``tap4``. The tap switches and
VDIV sit at the right edge, towards the comparator. Magic and KLayout DRC are
clean and netgen matches 563 devices, the dummy pieces dropped, in ``signoff
run signoff/divider.toml``.

With the schematic's six C_top units (0.75 pF) the drawn divider was
under-compensated. After a 1 ns VCORE step from 1.80 to 1.574 V, VDIV climbed
to 7.0 mV above its final value within 100 ns at tt, and the delay at ss_cold
was 104.5 ns (``build/h_divider/six``, with the bias and output block still
schematics). The cause is wiring that the schematic did not carry: 75 fF from
``tap4`` to the substrate and 4 to 27 fF on each joint between string units.
With seven units (0.87 pF) VDIV stays between 6.5 and 0.3 mV below its final
value over the first 100 ns at tt, and between 7.3 and 1.6 mV below it at
ss_cold (``make divider-step``, the ``divider_step`` bench). An error below the
final value trips early, and the 1.66 V shallow droop at ff_hot still does not
trip (``build/h_divider/droop_ff_hot``). The timer's own wiring moved the
precharge release at ss_cold from 0.93 to 1.05 us, so XCt is now 23 um
(1.1 pF), which releases at 0.95 us (``build/h_divider/timer``).

Drawn bias generator
--------------------

``layout/slodrop_bias.py`` draws the bias (76.2 by 111.4 um) as seven rows of
units above a band that holds the resistor and the two MIMs. The K = 4 pair is
one row, 2 2 1 2 2 with a dummy at each end. The loop mirror, the PBIAS diode
units with the output detector's unit, and the NBIAS units each sit between
dummies, and the VAON well holds the three PMOS rows 2 um beyond the ratioed
devices. The resistor is 32 pieces of 18.70 um with a dummy piece at each end.
Every ``res_high_po`` piece carries its own head, so the schematic lists the
same 32 pieces, re-lengthed from two 316 um pieces for the same loop current
(0.2504 uA at tt before and after, a bias-alone deck in ``build/h_bias``). The
delay at ss_cold moved by less than 0.05 ns with it (75.42 against 75.46 ns,
``signoff sim`` of the delay bench in ``build/h_bias``).

The first drawing missed the start-up row at ss_cold with 1.39 us (``signoff
run signoff/bias.toml``). The wiring added about 30 fF on ``sloop`` and 30 to
40 fF on ``nbl`` and ``pbl``, so the start-up kick stayed on longer and the
loop overshot. Removing the extracted capacitors net by net was worth 0.16 us
for ``sloop`` and 0.16 us for the loop nodes (start-up runs in ``build/h_bias``). A smaller XCsloop pushed the 1 us
VAON ramp to 1.22 us, because that capacitor holds ``sloop`` low during a ramp,
so XMpl went from w=1 to w=2 instead, and the loop detector trips earlier. The
drawn bias then starts in 0.91, 1.09 and 0.81 us at tt, ss_cold and ff_hot in
its own configuration.

Drawn output block
------------------

``layout/slodrop_output.py`` draws the output block (56.4 by 72.0 um) in six
rows of units inside a VSS ring. DET, VLOW, PBIAS, PD and BIAS_OK reach the top
edge, towards the second stage, and RST_N, SEQ_RST_N, READY and VCORE the
bottom edge. The sequencer reset's pull-up XQRP sits in its own 2.8 by 2.0 um
n-well on VCORE, 3.76 um from the VAON well (the rule asks 2.0 um), inside a
p-tap guard ring on VSS at 0.63 um. The ready pull-ups XRU1 and XRU2 are PBIAS
units with the bias's finger shape and orientation, between dummies, 2 um
inside their well. XVP and XVN are single 20 um fingers.

The first drawing put the Schmitt trigger between two tall channels, which gave
DET 6.2 fF of wire. DET costs about 0.15 ns per fF at ss_cold and VLOW 0.04 ns
(delay runs with those nets' extracted capacitors removed, ``build/h_output``).
The Schmitt trigger now sits at the top edge with its PMOS in a small VAON well
beside the NMOS, DET takes the track nearest that row, and static nets
separate the DET, VLOW and RST_N tracks, which switch in opposite directions.
DET is now 3.6 fF. In the same drawing the RST_N strap ran beside the ``pd_n``
strap, which follows VAON in a ramp, and took about 4 fF of coupling. That
raised the absent figure to 0.043 and 0.054 V at tt and ss_cold, against
0.011 V with RST_N's capacitors removed. RST_N now runs down the block's right
side, and the absent figures are 0.024, 0.029 and 0.014 V at tt, ss_cold and
ff_hot (``signoff run signoff/output.toml``).

Floorplan of the drawn chain
----------------------------

The five blocks are placed as one column of comparator, second stage and
output block, with the divider on its left and the bias on its right, 5 um
apart (``layout/slodrop_floorplan.py``, which ``make layout`` runs). The second
stage sits under the comparator with the same x origin, so each mirror copy is
in line under its reference, with the same orientation and finger shape and
2 um of well beyond the ratioed PMOS on both sides. The centre-to-centre
distances are 11.4 um from XNB to XPD1 and XPD2, 39 um from XPA to XPU1 and
XPU2, and about 118 um from the battery feeds to the hysteresis units. The
inter-block wiring in ``spice/slodrop_analog.spice`` follows each net's
half-perimeter length in that placement at 0.08 fF/um:

.. list-table::
   :header-rows: 1

   * - Net
     - Blocks
     - Length
     - Capacitance
   * - VDIV, VREF
     - divider, comparator
     - 85 um
     - 7 fF each
   * - PBIAS
     - bias, comparator, second stage, output
     - 221 um
     - 18 fF
   * - GATE_PA, GATE_NB
     - comparator, second stage
     - 31 and 33 um
     - 3 fF each
   * - DET, VLOW
     - second stage, output
     - 91 um
     - 7 fF each
   * - BIAS_OK
     - bias, divider, output
     - 378 um
     - 30 fF

The kit's models have no well-proximity or gradient terms, so neither the
extraction nor a mismatch sample shows what the placement costs. ``make
gradient`` therefore moves the second stage's copies by an assumed VT
gradient of 10 uV/um, rising towards the comparator for both device types, as
a source in series with each copy's gate in the extracted netlist. That is
0.11 mV on XPD1 and XPD2, 0.39 mV on XPU1 and XPU2 and 1.18 mV on the
hysteresis units. At tt the falling threshold moved by 0.01 mV, the rising
threshold by 0.24 mV and the hysteresis by 0.23 mV, from 28.35 to 28.58 mV
(``build/gradient``). The hysteresis units, the copies farthest from their
references, set most of it, and a gradient ten times larger would still move
the hysteresis by under 10%.

Delay with every block drawn
----------------------------

With all five blocks extracted the delay is 84.1 ns at ss_cold (``make
junctions``, its first step). ``out2`` carries 7.3 fF of wiring in the second
stage, within the 8 fF budget. Magic keeps each well junction only as an area
capacitance of 0.12 fF/um2. ``make junctions`` adds what it leaves out of
every drawn block's wells, the kit diode's zero-bias area and sidewall value
less Magic's area term, as fixed capacitors in a copy of that run
(``scripts/junction_bound.py``): about 32 fF on each input well's source node
and 41 fF more for its isolated p-well, 8 fF on each cascode's well, 8 fF on the
hysteresis switch's well, and 60 to 180 fF on the VAON wells. The delay at
ss_cold is then 88.2 ns (``build/junctions/bound``), an upper bound because the
junctions are reverse-biased.

Divider step on the drawn chain
-------------------------------

``make divider-step`` steps VCORE from 1.80 to 1.574 V in 1 ns in the whole
analog chain with every block drawn and reads VDIV against its value 6 us
later (``build/divider_step``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest
     - At 20 ns
     - At 50 ns
     - At 100 ns
     - Highest
   * - tt
     - -5.57 mV
     - -2.92 mV
     - -0.39 mV
     - +0.44 mV
     - +0.51 mV
   * - ss_cold
     - -6.49 mV
     - -4.67 mV
     - -2.06 mV
     - -0.87 mV
     - -0.82 mV

VDIV falls a few mV past its final value and comes back within 100 ns. An
error below the final value adds overdrive, and at 0.5 mV above it at tt the
comparator loses at most 0.5 of its 18.5 mV. The droop row's shallow droops
give no false trip at any corner.

Wake-up after a short PD pulse
------------------------------

This section describes the divider's earlier sequence, with the tap-4 switch
closed in power-down. "Divider plates emptied in power-down" gives the cause
and the sequence that replaced it.

With the chain drawn the wake-up at ss_cold rose from 1.64 to 1.92 us, still
under the specification's 2 us. The longest wake is the one after the 50 ns PD
pulse. The pulse leaves ``tap4`` low, and when the precharge releases VDIV
1 us later it starts 0.9 mV above VREF, 33 mV under its settled 634 mV, and is
still 21 mV short 0.4 us later as the string recovers. The comparator
resolves slowly that close to its trip, and ``rst_n`` follows 0.23 us after
READY where it follows within 10 ns after a long PD. A deck with wider saves
showed the parts: with the second stage's schematic in place of its
extraction the wake is 1.72 us, and with the divider's schematic 1.86 us
(``signoff sim`` of a copy of the wakeup bench at ss_cold,
``build/lead/wake_ss_cold_no_stage2`` and ``wake_ss_cold_no_divider``).

CI with six configurations
--------------------------

With every block drawn, ``make test`` runs the detector's configuration and
the five block configurations one after the other. The ``.ci/run`` of 7f5f610
on a clean clone took 24.5 minutes on 8 cores: 11 minutes of the detector's
rows, 10.3 minutes of its four faults, and about 3 minutes for the setup,
the project's tests and the five block configurations with their three LVS
faults. Every configuration ended SIGNOFF PASS. The hysteresis-phase and
trim-order faults now patch the second stage's and the divider's layout
scripts, since the detector simulates those blocks' extractions and a
schematic patch would no longer reach the simulation.

Bias current spread
-------------------

Every current in the macro is a copy of the beta multiplier's loop current:
the K = 4 pair (XMn1 against XMn2a-d) and the 299 kOhm resistor set it, the
loop's PMOS mirror (XMp1, XMp2) closes the loop, the NBIAS branch (XMpna and
XMpnb into the diode XMnn) doubles it, and the PBIAS branch (XMno1-4 into the
diodes XMpo1-4) makes PBIAS, whose unit copies feed the comparator's battery
nodes, the second stage's hysteresis units, keeper and DET pull-up, and the
output block's READY pull-up. We measured how far each of these currents
spreads over mismatch, and which devices the spread comes from, as the
baseline for a new bias.

The testbench ``bench/bias_currents.sp`` holds the analog chain at rest
(PD falling at 1 us, VCORE at the corner's value) and averages each current
from 9 to 10 us, well past start-up. It reads device currents by instance
name, so it runs on the schematics only (``signoff sim --schematic``), and a
new bias needs only the name lists at the top of its control section changed.
The series hysteresis units and READY pull-up are read at their top device.
The nominal run at ss_cold gives 8.81 uA of VAON current
(``build/bias_nominal``), the nominal figure that the design review gives in
its section "Review of the drawn chain before assembly".

``make bias-spread`` runs the testbench over 30 fixed-seed mismatch samples
at ss_cold (``build/bias_spread``). ``make bias-groups`` then reruns copies of
the same 30 sample decks with one group's mismatch taken out at a time, by a
``mult`` of 1e12 on the group's devices (``scripts/mismatch_groups.py``,
``build/bias_spread/groups``). The kit's ``nfet_g5v0d10v5``,
``pfet_g5v0d10v5`` and ``res_high_po`` divide their mismatch draw by
``sqrt(l*w*mult)`` and use ``mult`` nowhere else, so the group keeps its
nominal current and every other device keeps its draw. Two reruns of sample 1
check this: untouched, and with the K = 4 pair's ``mult`` written out as 1,
both gave every figure as signoff had printed it.

The table gives each current's mean and sigma, and its sigma/mean with all
mismatch and with each group taken out. The groups are those of the Makefile's
``BIAS_GROUP_*`` lists. The copies are the comparator's battery feeds XFA1-3
and XFB1-3, the second stage's XHY1-10, XDP and XKF, and the output block's
XRU1-2, and ``all_groups`` takes out every group at once. The columns Feeds
and Stacks are the comparator's six feeds and its two stack loads (XLA, XLB)
together, and Stage 2 and Output are the PBIAS copies of those blocks.

========================= ===== ========== ========== ===== ====== ======= ====== =====
                          Loop  NBIAS unit PBIAS unit Feeds Stacks Stage 2 Output VAON
========================= ===== ========== ========== ===== ====== ======= ====== =====
Mean (uA)                 0.170 0.351      0.351      2.068 2.183  0.385   0.169  9.104
Sigma (uA)                0.017 0.049      0.049      0.294 0.315  0.052   0.023  1.270
All mismatch (%)          10.3  14.0       14.0       14.2  14.4   13.4    13.6   13.9
Without k_pair (%)        7.7   12.5       12.5       12.7  12.7   12.0    12.1   12.2
Without loop_mirror (%)   6.2   7.5        8.1        8.2   8.5    7.9     8.0    8.2
Without nbias_branch (%)  10.3  13.4       13.4       13.6  14.0   12.8    13.1   13.6
Without pbias_branch (%)  10.3  14.0       13.9       14.3  14.5   13.5    13.7   14.0
Without copies (%)        10.3  14.0       14.0       13.9  14.1   13.6    13.5   13.7
Without loop_resistor (%) 10.3  14.0       14.0       14.2  14.4   13.4    13.6   13.9
Without all_groups (%)    0.0   0.0        0.0        0.0   1.5    0.0     0.0    1.1
========================= ===== ========== ========== ===== ====== ======= ====== =====

The loop's PMOS mirror dominates. Taking its two devices' mismatch out
removes about two thirds of the variance of every current (65 % of the VAON
total's, 71 % of the NBIAS unit's), since XMp2 is also the reference that the
NBIAS branch copies. The K = 4 pair comes next with about a quarter (24 % of
the VAON total, 44 % of the loop current itself), and the NBIAS branch adds
5 to 8 %. The PBIAS branch, the unit copies in the other blocks and the loop
resistor are each within the sampling noise of 30 samples. With every group
taken out no current spreads by more than 1.5 %, so the groups account for
the whole spread.

The VAON current spans 6.03 to 11.20 uA over the 30 samples, 13.9 % of sigma.
The design review's eight samples on the extracted chain gave 18 %. Those
are other draws, since the extracted netlists hold their devices in another
order, and a sigma from eight samples is itself uncertain by about a
quarter. The rows that follow the current (delay and start-up at ss_cold, the
hysteresis at ff_hot) were not rerun here.

A bias loop with a long mirror
------------------------------

The spread table above points at the loop's PMOS mirror. We tried loops that
cut it, first on the bias alone and then in the detector. The bias-alone
testbench is a private deck (``build/me/mc.py``): the bias schematic with
1.5 pF on PBIAS, three PBIAS units into 2.5 V as a battery feed, and 30
fixed-seed samples at ss_cold (60 where marked). Its present-bias figure,
14.4 % of sigma on a feed unit's current, agrees with the chain's 14.2 %,
and its start-up runs give the present bias 1.10 us at ss_cold.

The mirror's channel length sets the spread, its area does not. With the
loop at 0.5 uA a branch, a w=4 l=8 K = 4 pair, one NBIAS copy, and the
mirror devices and the NBIAS copy changed together:

=================== =========== ============================
Loop mirror         Spread      Start-up at ss_cold, PD edge
=================== =========== ============================
w=2 l=4             13.6 %      1.15 us
w=1 l=4             13.5 %      1.17 us
w=0.5 l=8           7.4 %       1.28 us
w=1 l=8             7.6 %       1.25 us
w=1 l=12            5.9 %       1.33 us
w=1 l=16            5.3 %       1.55 us
w=0.5 l=16          5.2 %       1.38 us
=================== =========== ============================

The start-up column comes from copies of the ss_cold start-up run with the
bias schematic swapped in and 30 to 35 fF of estimated wiring on each loop
node (``build/me/biasdev.py``, ``build/me/dev_*``). A long mirror is slow:
its gm is small and the loop's slowest pole is ``pbl``, so every run settles
in a long tail after the kick's overshoot.

The best loop kept the w=0.5 l=16 mirror and made the loop fast again with a
K = 16 pair of w=2 l=4 devices at 0.5 uA a branch, which lowers the loop gain,
with one NBIAS copy, a 253 kOhm resistor, a boost three times stronger that
ends at an eighth of an NBIAS unit instead of a half. On the schematic with
estimated wiring it gave 4.0 % of spread (60 samples), 47.9 uW at tt, and over
30 samples at ss_cold delays of 78.3 to 89.7 ns and start-ups of 0.73 to
0.94 us (``signoff sim`` with the bias schematic, ``build/me/pw_tt``,
``build/me/yield_ss``). It was drawn (commits 1b5f8b1 to 5e999c4, 98.7 by
120.0 um) and not kept, for two reasons:

* The drawn loop nodes carry more than the estimate, 36 fF on ``pbl`` (9 fF
  of it to ``nbl``) and 55 fF on ``nbl``, and the start-up grew to 1.14 us at
  tt and 1.10 us at ff_hot, under 0.1 us from the 1.2 us limit
  (``build/me/st_new``).
* At ss_cold the start-up bench's second window, VAON off for 2 us and then
  a 10 us ramp, found no VDIV hold. With VAON off at -40 C the loop nodes keep
  about 0.8 V, the loop restarts from that charge at about 1.3 V of VAON, and
  both detectors read a running loop, so BIAS_OK follows VAON up and never
  falls, and the divider's timer never restarts. The schematic passes that
  window at the nominal point, but its 30 samples gave up to 6.6 mV of
  battery difference at the hold's end against the 2 mV row.

The present bias survives the same window only because its dead-loop
detector pulls ``sense`` low at about 2.1 V of VAON, which restarts the
sequence (``build/me/dev_old_ss_slow``). Neither design asks whether VAON can
carry the bias. A bias with this loop needs BIAS_OK qualified by a supply
level, a power-on reset of its two detectors, before it can replace the
present one. Two start-ups that did not need the detectors also failed: a
capacitive kick sized to the loop's capacitance (MIM from ``pdb`` to
``nbl`` and from PD to ``pbl``) settled in 0.53 us at ss_cold but 1.49 and
1.98 us at tt and ff_hot, where it left the loop below its operating point;
and the loop's own diodes as the PBIAS reference (4.1 % of spread, no mirror
stage) took 1.94 us, since PBIAS's 1.7 pF hangs on the loop.

Model threshold on its own bench
--------------------------------

The row ``model_threshold`` judges the model's falling threshold at trim code
4, which needs nothing but the divider's tap ratios and the comparator's trip
level. It used to read the model bench, so the trim-order fault aimed at it
reran the whole model bench, fits and chain checks included, at every corner.
The row now reads the command bench ``model_threshold``
(``scripts/model_threshold.py``). It runs the model bench's divider deck and
the first run of its comparator deck, the slow ramp at VDIV
(``bench/model/trip.sp``, which shares the comparator deck's fixture,
``bench/model/comparator.inc``), and prints the threshold figures through the
same function as the model bench. The model bench keeps its own figures and
the ``model_agreement`` row.

Both benches print the same thresholds, and the new one takes seconds where
the model bench takes minutes (``signoff sim`` of each with ``--samples 0``,
one corner at a time on a shared machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold, both benches
     - ``model_threshold``
     - ``model``
   * - tt
     - 1622.9 mV
     - 18 s
     - 5 min 23 s
   * - ss_cold
     - 1621.8 mV
     - 17 s
     - 6 min 37 s
   * - ff_hot
     - 1629.8 mV
     - 11 s
     - 6 min 26 s

The runs are ``build/model_threshold_tt``, ``build/model_threshold_corners``,
``build/model_tt``, ``build/model_ss_cold`` and ``build/model_ff_hot``. With
the trim-order patch applied to a copy of the project and the divider's
layout rebuilt, ``model_threshold`` printed 1579.85 mV at tt, so the row fails
as the fault expects (``build/fault_tt`` in that copy). The fault's own run
under ``signoff run`` was not made here.

Hysteresis at 125 C and the input pair's headroom
-------------------------------------------------

The hysteresis is the input step that shifts the stack currents by the
hysteresis current. While M1 and M2 are below threshold and saturated, that
step scales with n UT and the ratio of the hysteresis current to the stack
current, and both currents come from PBIAS. At ff_hot it followed the absolute
bias current instead: 45.45 mV nominally against 35.28 mV at ``ff_rc_high``,
which has only a lower bias current, and +6.68 mV for every PBIAS copy's gate
moved by -15 mV. Two causes fitted. Either M2 loses its headroom, because XCB
sits in triode over XNB, so M2's VSD is VREF plus VSG(M2) less GATE_NB, and
GATE_NB grows with the square root of the current at W/L 0.25 while VSG(M2)
falls at 125 C. Or the stacks leave weak inversion as the current grows.

The table gives each device's VSD or VDS at both trips against the least it
needs to stay saturated, in mV. That is 4 UT (137 mV at 125 C, 103 mV at
27 C) for a device below threshold, and the device's own VDSAT above it. It
was read on the drawn chain with the comparator extracted, so the figures
belong to exactly the hysteresis that signoff reports (45.45 mV at ff_hot,
78.43 mV in sample 44 of ``make mismatch`` at ff_hot, 28.35 mV at tt). The
comparator's devices were found in the extraction by their nets and their
fingers summed, and each operating point was read on the bench's slow ramp
0.5 mV before the trip, with VLOW, and the hysteresis current, in the state
it has there. The decks are copies of the threshold runs with added saves
(``build/op/ff_hot_nom``, ``ff_hot_s44`` and ``tt_nom``), read by a scratch
script that is not committed. Stack A's current is M1's, stack B's is M2's,
and the hysteresis current is the one that XHS passes into ``out2``.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Device
     - ff_hot, falling
     - ff_hot, rising
     - sample 44, falling
     - sample 44, rising
     - tt, falling
     - tt, rising
   * - M1
     - 98 / 137
     - 138 / 137
     - 56 / 137
     - 105 / 137
     - 306 / 104
     - 328 / 104
   * - M2
     - 86 / 137
     - 67 / 137
     - 50 / 137
     - 37 / 137
     - 303 / 104
     - 290 / 104
   * - MB1
     - 421 / 137
     - 421 / 137
     - 408 / 137
     - 408 / 137
     - 433 / 104
     - 433 / 104
   * - MB2
     - 424 / 137
     - 441 / 137
     - 404 / 137
     - 433 / 137
     - 434 / 104
     - 445 / 104
   * - XCA
     - 40 / 450
     - 38 / 426
     - 42 / 496
     - 40 / 467
     - 43 / 229
     - 43 / 215
   * - XCB
     - 41 / 459
     - 42 / 480
     - 45 / 494
     - 47 / 518
     - 43 / 232
     - 44 / 246
   * - XKA
     - 913 / 192
     - 913 / 192
     - 942 / 218
     - 942 / 218
     - 1075 / 131
     - 1075 / 131
   * - XKB
     - 913 / 192
     - 913 / 192
     - 949 / 208
     - 949 / 208
     - 1075 / 131
     - 1075 / 131
   * - M3
     - 1322 / 137
     - 1322 / 137
     - 1295 / 137
     - 1295 / 137
     - 789 / 104
     - 789 / 104
   * - M4
     - 1319 / 137
     - 1302 / 137
     - 1285 / 137
     - 1256 / 137
     - 788 / 104
     - 777 / 104
   * - MD1
     - 620 / 137
     - 620 / 137
     - 635 / 137
     - 635 / 137
     - 758 / 104
     - 758 / 104
   * - MD2
     - 620 / 137
     - 620 / 137
     - 640 / 137
     - 640 / 137
     - 758 / 104
     - 758 / 104
   * - XNA
     - 1201 / 430
     - 1170 / 409
     - 1260 / 468
     - 1221 / 441
     - 1160 / 284
     - 1142 / 272
   * - XNB
     - 1213 / 439
     - 1240 / 458
     - 1269 / 478
     - 1302 / 501
     - 1163 / 286
     - 1181 / 299
   * - XPA
     - 2293 / 1261
     - 2206 / 1195
     - 2449 / 1387
     - 2341 / 1303
     - 2020 / 887
     - 1969 / 846
   * - XLA
     - 804 / 102
     - 796 / 99
     - 812 / 105
     - 804 / 101
     - 1002 / 72
     - 997 / 70
   * - XLB
     - 806 / 103
     - 813 / 106
     - 816 / 111
     - 823 / 114
     - 1003 / 72
     - 1008 / 74
   * - GATE_NB
     - 1213
     - 1240
     - 1269
     - 1301
     - 1163
     - 1181
   * - GATE_PA
     - 1172
     - 1259
     - 1016
     - 1124
     - 1280
     - 1331
   * - Stack A (uA)
     - 2.27
     - 2.04
     - 2.69
     - 2.38
     - 1.49
     - 1.36
   * - Stack B (uA)
     - 2.36
     - 2.58
     - 2.82
     - 3.10
     - 1.51
     - 1.66
   * - Hysteresis (uA)
     - 0.00
     - 0.85
     - 0.00
     - 1.12
     - 0.00
     - 0.55

The table confirms the first cause. At tt M1 and M2 keep about 300 mV, three
times what they need. At ff_hot both fall under 4 UT at the falling trip (98
and 86 mV), and M2 has 67 mV at the rising trip, where stack B carries the
larger current. In sample 44, whose battery feeds carry 28 % more current, M2
is down to 37 mV. XCA and XCB are in triode at every corner with about 40 mV
across them, so M1's and M2's drains sit just above the diodes' VGS, and XNA
and XNB run 0.55 to 0.65 V above threshold at ff_hot. A device in triode below
threshold loses current as its drain rises, and stack B's drain rises with
stack B's current, which takes gain from the pair as the current grows.

The table refutes the second cause. M3, M4, MD1 and MD2 sit 12 to 49 mV below
threshold with gm UT / Id between 0.47 and 0.48 in all six columns, the same
inversion at tt as in sample 44 at ff_hot. Every other device keeps at least
267 mV beyond its need (MB2 at the falling trip of sample 44).

A direct check agrees. With an ideal 200 mV source in series with each input
drain, which gives M1 and M2 that much more VSD and changes nothing else, the
nominal ff_hot hysteresis fell from 45.45 to 36.05 mV, and the -15 mV PBIAS
shift moved it by +0.65 mV instead of +6.68 mV (an edited copy of the ff_hot
threshold run, ``build/exp/ideal200``, shifted in ``build/pb/ideal200_m15``).

The floor under M1's and M2's drains is the NMOS diode's VGS, since a PMOS
cascode can only add to it. Its overdrive falls with a wider diode at the same
L, which keeps the NMOS mirrors' share of the offset, because that share goes
as 1/L. The diode's gate lag grows with its width, though. The variants below
are edits of the extracted netlists of the ff_hot threshold run and the
ss_cold delay run (``build/exp``, ``build/pb``), with each mirror's copies
sized with its diode. They show that only GATE_NB's lag sets the delay:
widening XNA and XFN to w=2 left the ss_cold delay at 84.0 ns, while XNB and
XPD at w=2 cost 5 ns. Widening one side alone leaves the slope on the other
trip.

.. list-table::
   :header-rows: 1

   * - Variant
     - Delay at ss_cold
     - Hysteresis at ff_hot
     - Moved by -15 mV on PBIAS
   * - as drawn (XNA, XFN, XNB, XPD w=1.5 l=6; XCA, XCB l=1)
     - 84.1 ns
     - 45.45 mV
     - +6.68 mV
   * - XCA and XCB shorted
     - 84.5 ns
     - 39.09 mV
     -
   * - every diode and copy at w=1.75
     - 86.4 ns
     - 38.31 mV
     - +2.71 mV
   * - every diode and copy at w=2
     - 89.1 ns
     - 36.44 mV
     - +1.08 mV
   * - every diode and copy at w=2.5
     - 95.0 ns
     - 35.29 mV
     - +0.52 mV
   * - XNB and XPD at w=2 alone
     - 89.2 ns
     - 39.01 mV
     - +3.59 mV
   * - XNA and XFN at w=2.5, XNB and XPD at w=2 l=5
     - 84.8 ns
     - 35.43 mV
     - +0.52 mV
   * - XNA and XFN at w=2.5, XNB and XPD at w=1.75
     - 87.0 ns
     - 37.54 mV
     - +2.17 mV
   * - the same with XCA and XCB at l=0.5 (kept)
     - 87.5 ns
     - 36.42 mV
     - +1.14 mV

The l=5 variant costs almost no delay, but its shorter mirrors raised the
threshold sigma at tt from 7.68 to 8.11 mV over CI's 30 seeds (the same
edit on a mismatch deck, ``build/seeds/tt_c2`` against ``tt_base``), over the
specification's 8 mV. The design keeps L=6 and takes the last row: XNA and
XFN at w=2.5, XNB and the second stage's XPD1 and XPD2 at w=1.75, and XCA and
XCB at l=0.5, which halves their drop in triode. They still hold every thin
device within the stress row (1.495 V at ss_cold, below).


Redrawn and extracted, the chain gives M1 and M2 the following VSD at the
trips, in mV, read as above (``build/op/after_ff_hot_nom``,
``after_ff_hot_s44`` and ``after_tt_nom``). XCA and XCB now drop about 20 mV.
At ff_hot M2 still sits 11 mV under 4 UT at the rising trip, 60 mV better than
before. Sample 44 keeps its bias draws, since the bias comes before the
comparator in the netlist (PBIAS sits 1200 mV under VAON in both runs), but
the comparator's and second stage's draws changed with the drawing, so its
stack currents differ.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Case
     - M1, falling
     - M1, rising
     - M2, falling
     - M2, rising
     - GATE_NB, rising
     - Hysteresis
   * - ff_hot, before
     - 98
     - 138
     - 86
     - 67
     - 1240
     - 45.45 mV
   * - ff_hot, after
     - 247
     - 276
     - 147
     - 127
     - 1199
     - 36.45 mV
   * - sample 44, before
     - 56
     - 105
     - 50
     - 37
     - 1301
     - 78.43 mV
   * - sample 44, after
     - 196
     - 235
     - 83
     - 66
     - 1283
     - 44.79 mV
   * - tt, before
     - 306
     - 328
     - 303
     - 290
     - 1181
     - 28.35 mV
   * - tt, after
     - 418
     - 436
     - 358
     - 347
     - 1148
     - 28.22 mV

The hysteresis now barely follows the bias current at ff_hot. The PBIAS shifts
were rerun with ``scripts/gradient_shift.py`` on the ff_hot threshold run of
the redrawn chain (``build/after_nom``, shifted in ``build/pb/after_m15``,
``after_m30`` and ``after_p5``), and ``ff_rc_high`` with ``signoff sim
sweeps/crossings.toml threshold --corner ff_rc_high`` (``build/after_rc_high``).
The figures before were repeated on the chain as it was (``build/nom_ext``,
shifted in ``build/pb/base_m15``, ``base_m30`` and ``base_p5``) and match
those of the section on mismatch above.

.. list-table::
   :header-rows: 1

   * - Case
     - Hysteresis before
     - Hysteresis after
   * - ff_hot
     - 45.45 mV
     - 36.45 mV
   * - PBIAS copies' gates -15 mV
     - 52.13 mV (+6.68)
     - 37.62 mV (+1.17)
   * - PBIAS copies' gates -30 mV
     - 60.24 mV (+14.79)
     - 39.43 mV (+2.98)
   * - PBIAS copies' gates +5 mV
     - 43.62 mV (-1.83)
     - 36.13 mV (-0.32)
   * - ``ff_rc_high``
     - 35.28 mV
     - 34.23 mV

Every row that the change could touch is still met on the redrawn chain
(``signoff sim signoff/slodrop.toml threshold delay``, ``build/after_nom``;
``stress power``, ``build/after_stress``). The delay pays 3.4 ns at ss_cold
for GATE_NB's wider load and gains 5.8 ns at ff_hot, and the hysteresis at
ss_cold is 0.1 mV lower than before.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``delay_ns`` (at most 100), before
     - 75.7
     - 84.1
     - 74.5
   * - ``delay_ns``, after
     - 77.25
     - 87.51
     - 68.67
   * - ``vth_fall_mv`` (1600 to 1640)
     - 1623.3
     - 1622.0
     - 1629.1
   * - ``hyst_mv`` (20 to 50)
     - 28.22
     - 23.40
     - 36.45
   * - ``thin_max_v`` (at most 1.95)
     - 1.395
     - 1.495
     - 1.270
   * - ``power_uw`` (at most 50 at tt)
     - 47.24
     -
     -

Thirty fixed-seed mismatch samples of the threshold bench at each corner
(``signoff sim sweeps/mismatch.toml threshold --samples 30 --corner
tt,ss_cold,ff_hot -j 2``, ``build/after_mismatch``, summed up by
``scripts/mismatch_summary.py``) kept every sample's hysteresis inside the
window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling sigma
     - Lowest hysteresis
     - Highest hysteresis
   * - tt
     - 8.56 mV
     - 27.10 mV
     - 29.05 mV
   * - ss_cold
     - 9.15 mV
     - 22.26 mV
     - 24.78 mV
   * - ff_hot
     - 8.13 mV
     - 34.07 mV
     - 39.22 mV

The falling sigma at tt on these 30 seeds is over the specification's 8 mV
(7.68 mV before). That is not the new sizes. The kit draws each device's
mismatch in netlist order, and the redrawn comparator is extracted in another
device order, so the same seeds give it new draws (the 30 falling thresholds
before and after correlate by 0.15). With the old extraction's device order
kept and only the new sizes written into it, the same 30 seeds give 7.69 mV
against 7.68 mV (edited copies of a tt mismatch deck run at seeds 1 to 30,
``build/seeds/tt_final`` against ``build/seeds/tt_base``). Seventy more
samples at tt on other seeds (``--samples 70 --seed 1``,
``build/after_mismatch_tt70``) give 6.33 mV, and the 100 together 7.03 mV.
CI's 30 seeds thus carry about 1 mV of draw-to-draw spread, and any redrawing
of the comparator or of a block before it in the netlist moves the figure by
that much. A sigma that passes on any draw needs the true sigma lower, which in
this design costs delay: XNA and XFN at l=8 (W/L kept) cost 5.1 ns at ss_cold
and the PMOS mirrors at l=8 another 4.1 ns (``build/exp/d2_A8``, ``d2_pA``).

The delay's mismatch tail at ss_cold, which the bias's spread sets, moves with
the nominal figure. Eight fixed-seed samples of the delay bench at ss_cold
(``signoff sim signoff/slodrop.toml delay --corner ss_cold --samples 8``,
``build/after_delay_mc``) gave 73.5, 79.5, 86.6, 88.7, 92.8, 95.2, 104.2 and
110.1 ns. Samples 7 and 8 are over the 100 ns row, so the delay over
mismatch still waits on the bias's spread.

Battery stack row in ABBA order
-------------------------------

The comparator's trip moves one way with the VT of M3 and MD2 and the other
way with that of MD1 and M4, each with about the same weight. The stack row
was drawn MD1, M3, M4, MD2, which puts M3 and MD2 one pitch (10.9 um) to the
right of MD1 and M4 on average, so a VT gradient along the row shifted the
trip by two pitches' worth. The row is now MD1, M3, MD2, M4 (``STACK_ORDER``
in ``layout/slodrop_comparator.py``), in which the two pairs share a centroid.
Each battery still sees its own gradient, but the two cancel at the trip.

``make gradient`` now also moves the stack devices' gates by an assumed
gradient of 10 uV/um along the row, at tt on the extracted comparator. The
extraction's devices have no names and M3 shares its gate with MD1 (M4 with
MD2), so ``scripts/gradient_shift.py`` takes a device as ``GATE@NET``, with
NET at its drain or source (``battery_a@follow_a`` for MD1,
``battery_a@top_a`` for M3). The same shifts with the earlier order's places,
M4 at 5.8 um and MD2 at 16.8 um, were run on the same netlist for comparison.

.. list-table::
   :header-rows: 1

   * - Order
     - Falling threshold moved
     - Rising threshold moved
     - Run
   * - MD1, M3, M4, MD2 (before)
     - +0.34 mV
     - +0.31 mV
     - ``build/gradient/stack_before``
   * - MD1, M3, MD2, M4 (drawn)
     - +0.00 mV
     - -0.06 mV
     - ``build/gradient/stack``

Divider plates emptied in power-down
------------------------------------

The precharge gate was NOR(PD, done), so in power-down the decoder closed the
tap-4 switch and VDIV sat on ``tap4``. Within a nanosecond of PD rising the
comparator's PD clamps pull its battery and follower nodes to VSS, and the
gate capacitance of M1 and MB2 carries VDIV down by 0.4 V. Through the closed
switch ``tap4`` fell from 0.63 to 0.44 V in 3 ns, and the floating ``top``
followed it through C_top (30 ns pulse at ss_cold, ``build/exp/base_ss``).
After a long PD the string empties anyway and starts clean, but after a short
one ``tap4`` comes back with a deficit that the string's 0.5 us time constant
has not cleared when the hold ends. The
same deck on the earlier divider (below) woke in 1.95 us after a 10 ns pulse
and 1.96 us after a 30 ns one, at ss_cold.

We first opened the mux and held VDIV at VREF from PD rising, with the
precharge gate as NAND(pdb, done). That brought the 10 ns and 30 ns wakes at
ss_cold only to 1.82 and 1.83 us (a copy of the deck with wider saves,
``build/exp/new_ss``). The kick arrives before the three gates from PD to the
tap switch have opened it, so most of it still reached ``tap4``. The 10 ns
pulse also left the timer charged, so ``done`` was still high as PD fell and
``pre`` dipped for about 3 ns before the hold came back.

Three changes are kept:

- Two NMOS switches (w=2) empty ``top`` and ``tap4`` to VSS while PD is high.
  Whatever the pulse's width, the plates start empty as after a long PD, and
  the step at PD falling is the compensated one, since the mux is still open
  and the comparator's input is not on ``tap4``.
- ``done`` is a NOR of ``done_b`` and ``run_b``, so it stays low until
  BIAS_OK is back, about 0.3 us after PD falls. By then the timer is empty.
- The precharge gate is NAND(pdb, done), so the mux is open and VDIV is held
  at VREF through power-down and on until the timer ends.

At the end of the hold ``tap4`` now sits 8 to 18 mV above its settled value
after every width, on the same side as after a long PD. With VCORE at 1.57 V,
below the threshold, VDIV rose at most 2.2 mV above VREF after the hold (10 ns
pulse, ss_cold) and DET stayed low at tt, ss_cold and ff_hot. These come from
an uncommitted deck with the same pulses on the analog chain, every block
extracted (``build/merged/chain_ss`` and ``chain_low``).

``make wake-pulses`` gives the wake after each pulse width, with VCORE
healthy and every block extracted (``build/wake_pulses_tt``,
``build/wake_pulses_ss_cold`` and ``build/wake_pulses_ff_hot``, the target's
run one corner at a time, at 45c4ae8). The earlier divider's column is
``build/exp/base_ss``. After the merge with the redrawn comparator the ss_cold
column came out the same to 1 ns (``build/merged/wake_pulses_ss_cold``).

.. list-table::
   :header-rows: 1

   * - PD pulse
     - Earlier, ss_cold
     - tt
     - ss_cold
     - ff_hot
   * - 10 ns
     - 1.951 us
     - 1.634 us
     - 1.635 us
     - 1.534 us
   * - 30 ns
     - 1.963 us
     - 1.614 us
     - 1.715 us
     - 1.614 us
   * - 100 ns
     - 1.887 us
     - 1.644 us
     - 1.645 us
     - 1.544 us
   * - 300 ns
     - 1.649 us
     - 1.644 us
     - 1.645 us
     - 1.544 us
   * - 1 us
     - 1.645 us
     - 1.644 us
     - 1.645 us
     - 1.644 us
   * - 3 us
     - 1.645 us
     - 1.644 us
     - 1.645 us
     - 1.644 us

Every wake now lies within a clock period of the one after a long PD, and
``rst_n`` follows READY within 10 ns. The spread between widths comes from the
sequencer's count, which starts on one clock edge or the next. After the 30 ns
pulse at ss_cold READY itself comes one clock later, 1.71 us after PD falls
against 1.63 us after the other widths, with the earlier divider as with the
first fix (``build/exp/base_ss`` and ``new_ss``). The wakeup bench
gives 1.64 us at tt, 1.69 us at ss_cold (the 50 ns pulse, one clock after the
long PD) and 1.64 us at ff_hot, with ``rst_n`` at most 4.7 mV while masked
(``build/final/wakeup_tt``, ``wakeup_ss_cold`` and ``wakeup_ff_hot``, at
45c4ae8).

The cost is in power-down. VREF now holds VDIV through the precharge switch,
and the eight open tap switches stand between VDIV and a string at VSS, so
VREF's power-down current at ff_hot rose from 0.32 to 2.6 nA, and is 16 pA at
tt (a copy of the pdcurrent bench reading VREF's source, ``build/exp/old_pd``
and ``build/final/pd_diag``). Before, VREF saw only the precharge switch, open
onto VDIV near VSS, beside the comparator's gates. The VAON power-down current at ff_hot fell from 10.5 to 6.9 nA
(``build/final/rows``). The clamp and its track add 5 fF of wiring to
``tap4``, beside the clamp's own junction, and this load on the bottom plate
slows the delay at ss_cold by 0.5 ns (87.5 against 88.0 ns on the merged
chain, ``build/merged/delay_old`` and ``delay_new``). The block is 3.4 um
taller (173.1 by 241.5 um).

Mismatch, crossings and yield on the mended chain
-------------------------------------------------

With the comparator mended for its headroom at 125 C, the battery stack row
in ABBA order and the divider emptied in power-down, the longer runs were
made again on the drawn chain (every block extracted, bias unchanged).

``make mismatch`` (100 fixed-seed samples at each corner, ``build/mismatch``)
keeps every sample's hysteresis inside the window, and ff_hot's tail is gone:

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling sigma
     - Lowest hysteresis
     - Highest hysteresis
   * - tt
     - 6.69 mV
     - 27.11 mV
     - 29.28 mV
   * - ss_cold
     - 7.34 mV
     - 22.16 mV
     - 24.68 mV
   * - ff_hot
     - 6.07 mV
     - 33.87 mV
     - 43.66 mV

CI's 30 samples at tt give 7.10 mV (``signoff sim signoff/slodrop.toml
threshold --corner tt``, ``build/me/sig_tt``). As the section on the
hysteresis at 125 C explains, that figure moves by about 1 mV whenever a
block before or in the comparator changes its device count or order, since
the draws follow the netlist.

``make crossings`` now includes the wakeup bench, and all 44 binding figures
pass (``build/crossings``). The start-up at ss_cold with VAON at 3.465 V,
1.113 us, is the closest to its limit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_vaon_high
     - ff_hot_vaon_low
     - ss_rc_low
     - ff_rc_high
   * - ``threshold``
     - ``vth_fall_mv``
     - at least 1600, at most 1640
     - 1623 mV
     - 1627.3 mV
     - 1621.6 mV
     - 1628.7 mV
   * - ``threshold``
     - ``hyst_mv``
     - at least 20, at most 50
     - 22.94 mV
     - 36.53 mV
     - 23.26 mV
     - 34.27 mV
   * - ``delay``
     - ``delay_ns``
     - at most 100
     - 84.577 ns
     - 70.519 ns
     - 73.751 ns
     - 80.336 ns
   * - ``delay``
     - ``delay_ns``
     - at most 60 (stretch)
     - 84.577 ns, missed
     - 70.519 ns, missed
     - 73.751 ns, missed
     - 80.336 ns, missed
   * - ``stress``
     - ``thin_max_v``
     - at most 1.95
     - 1.498 V
     - 1.2666 V
     - 1.5524 V
     - 1.2107 V
   * - ``startup``
     - ``settle_us``
     - at most 1.2
     - 1.113 us
     - 0.84981 us
     - 0.96705 us
     - 1.1231 us
   * - ``startup``
     - ``battery_hold_mv``
     - at most 2
     - 0.51514 mV
     - 0.96352 mV
     - 0.4788 mV
     - 1.0059 mV
   * - ``pdcurrent``
     - ``iaon_pd_na``
     - at most 100
     - 0.27112 nA
     - 6.3505 nA
     - 0.25123 nA
     - 6.8506 nA
   * - ``pdcurrent``
     - ``icore_pd_na``
     - no limit (stretch)
     - 663.95 nA
     - 1552.8 nA
     - 664.52 nA
     - 1582.2 nA
   * - ``droop``
     - ``missed_events``
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - ``vcore_ramp``
     - ``missed_events``
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - ``wakeup``
     - ``wake_us``
     - at most 2
     - 1.644 us
     - 1.6448 us
     - 1.6449 us
     - 1.6441 us
   * - ``wakeup``
     - ``masked_max_v``
     - at most 0.3
     - 0.0056732 V
     - 0.0015023 V
     - 0.0052825 V
     - 0.0010643 V

``make yield YIELD_BENCHES="delay startup"`` (30 fixed-seed samples at
ss_cold, ``build/yield``) shows what the bias current's spread still costs.
The delay runs from 65.7 to 116.3 ns with six samples over 100 ns, the
start-up from 0.88 to 1.30 us with five samples over 1.2 us, and the PBIAS
unit current from 0.242 to 0.506 uA against 0.339 uA nominal. The battery
difference at the hold's end stays under 0.7 mV. This is the open item that
the sections on the bias current's spread and on the long-mirror loop
describe. The wakeup bench over the same 30 samples (``make yield
YIELD_BENCHES=wakeup YIELD_OUT=build/yield_wakeup``) passes in every sample:
the wake runs from 1.695 to 1.745 us, and ``rst_n`` stays under 9.3 mV while
masked.

The ``.ci/run`` of a clean clone of 71b1b6e took 43.3 minutes on 8 cores and
ended SIGNOFF PASS for all six configurations, with ``make crossings`` and
``make yield`` running beside it for most of that time. The four faults of
``signoff/slodrop.toml`` took 301 s of it, since the trim-order model fault
now reruns only the ``model_threshold`` bench.

The model bench's time-out
--------------------------

The ``.ci/run`` of a clean clone of 4ae172e, a change to the documents
alone, ended SIGNOFF FAIL for ``signoff/slodrop.toml``: the model bench had
not finished at ss_cold after its 20 minutes, so ``model_agreement`` had no
value there. Every other row printed the figures of the run of 71b1b6e, and
the five block configurations passed. The cause is the machine, not the
design. Run alone on one core in that clone (``signoff sim
signoff/slodrop.toml model --corner ss_cold -j 1``), the bench took 16.4
minutes, where it took 6.6 minutes on an earlier machine (section "Model
threshold on its own bench"), and printed 2.29 % of model error at ss_cold,
the same as before. Under the sign-off's full load its tt and ff_hot runs took
19 to 20 minutes. The wakeup bench took 14 to 15 minutes of its 25, and
every other bench at most 10 minutes, against time-outs of 10 to 30.

``patience = 2`` in ``signoff/slodrop.toml`` doubles every time-out. A
time-out guards against a hang and judges no figure, so no row is eased.
With it, the ``.ci/run`` of a clean clone of 0870b15 ended SIGNOFF PASS for
all six configurations in 55 minutes on 8 cores, with every figure as in the
run of 71b1b6e; the model bench took 18.6 to 20.3 minutes a corner there.
