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
