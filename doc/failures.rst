Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.
The runs named are ``signoff sim`` runs of the bench given, at the typical corner unless
another is named.

Gate overstress from a large auxiliary kick
-------------------------------------------

With 0.3 pF auxiliary capacitors the stage 2 PMOS gate reached 2.16 V to its flying node
during start-up (pump_unit, open loop, 100 uA). While the stage swing VBIAS - OUT1 is
still small the gate latch has no headroom, so the gate follows the full 1.4 V kick and
is stopped only by junctions 0.7 to 0.9 V beyond the stage rails. The kick was reduced to
about 1.2 V (0.15 pF), which brought the same run to 1.97 V.

OUT1 collapse when stage 1 joins
--------------------------------

After the park count, OUT1 dipped from 2.4 V to 1.5 V at every stage 2 plate edge
(pump_unit). Stage 2 recharges its flying node from OUT1 as its plate rises, which is
before the stage 1 PMOS window opens, and OUT1 had only wire capacitance. The stage 2
flying node followed OUT1 down while its PMOS gate sat above VBIAS, for 1.97 V gate to
drain. A 2 pF MIM reservoir on OUT1 fixed it (largest gate-to-node voltage in the run
1.79 V).

Gate latch stuck low
--------------------

With stronger restore and clamp devices (2 um) the stage 1 gate latch could no longer be
flipped by its single-ended kick: the clamp absorbed the 0.15 pF kick within the 0.4 ns
edge. The stage 1 PMOS then stayed on through the whole cycle and returned charge from
OUT1 into the flying node, and open-loop VBIAS fell from 4.75 V to 3.9 V (pump_unit,
100 uA). The latch's second node is now kicked the opposite way through 50 fF from an
inverted copy of the auxiliary plate, so both nodes of the latch move together and the
kick no longer fights it. Open-loop VBIAS returned to 4.75 V.

Overstress inside kit standard cells
------------------------------------

The first whole-circuit start-up run (startup, 100 uA) gave a stress figure of 2.50 V,
on the drain-source pair of a transistor inside a kit flip-flop of the clock generator,
and about 2.45 V inside several kit gates. The nodes concerned are internal nodes of
series stacks. The kit's transistor netlists carry no junction areas, so such a node has
only overlap capacitance and no junction to clamp it, and gate coupling lifts it about
0.6 V above VDD. The supply stayed within 1.795 to 1.800 V in the same run. The clock generator's logic and the comparator's SR latch were then rewritten in the
project's own transistors with junction areas. That removed the kit-cell artefact but
not the effect itself. A middle node of a series stack whose two devices are both off
still floats, and a gate edge lifts it until its drain junction conducts. The clock
generator's NOR and NAND stacks then show 2.2 to 2.8 V drain-source over the corners,
and at the disable edge a keeper node inside a park-counter flip-flop leaves the rails
(3.42 V at tt, 6.29 V at fast in the sign-off run). The comparator's latch, rebuilt as a
cross-coupled pair flipped by single pull-downs with no stack, came down to 1.93 to
2.01 V. The stress rows stay open.

Stage 2 NMOS gate-drain stress
------------------------------

The pump's own worst pair is the stage 2 NMOS gate-drain at 2.12 to 2.29 V over the
corners (startup and off). When a main plate rises, its flying node overshoots VBIAS by
about 0.9 V before the PMOS window opens, while the opposite flying node still sits up
to 0.7 V below OUT1 from its own transfer. The cross-coupled NMOS sees the sum. Opening
the PMOS window about 0.4 ns earlier (a shorter delay after the high sense) was tried at
tt and left the figure at 2.21 V, so that change was not kept. This is open.

Fault that could not be measured
--------------------------------

The first planted divider fault exchanged the legs, which puts TAP at 2/3 of VBIAS. The
pump then never pumps, VBIAS stays near VDD and the start-up measurement fails because
nothing settles in the window, which counts as an error and not as a caught fault. The
fault now misplaces one segment (7 over 5), so the pump regulates cleanly at about
2.9 V and the row fails on its figure.

Simulation time
---------------

The first start-up run took 7 min 36 s for 4 us. A 1.2 us test of the same deck, five variants run side by side, took
194 s as first written, 150 s with a 1 ns transient step (the default largest step
follows the step argument) and 111 s with KLU in addition. Gear integration was slower
(197 s). The benches now use the 1 ns step and KLU.

After the clock generator's rewrite (403 transistors in place of 602) a 4 us start-up
run took 133 s. No-load runs were too long because the 2 uA divider set a skip period of
about 3 us, so a window with two regulated pulses needed about 12 us. The divider now
draws 6 uA, which brings the skip period to about 1 us and the no-load runs to 5 us, at
a cost of about 12 uA of no-load supply current.
