Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.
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
(197 s). The benches then used the 1 ns step and KLU (see the step limit below).

After the clock generator's rewrite (403 transistors in place of 602) a 4 us start-up
run took 133 s. No-load runs were too long because the 2 uA divider set a skip period of
about 3 us, so a window with two regulated pulses needed about 12 us. The divider now
draws 6 uA, which brings the skip period to about 1 us and the no-load runs to 5 us, at
a cost of about 12 uA of no-load supply current.

Slew-controlled plate driver, first cut
---------------------------------------

The first slew-controlled main plate driver pulled the final PMOS gate (PG) down with a
200 uA mirror against a 0.3 pF Miller capacitor, and its threshold sense drove the
gate of the bypass PMOS directly. startup at 100 uA (signoff sim, 1 ns step, schematic
core) gave 2.35 V at tt, 2.25 V at slow and 2.42 V at fast, and 29.7 % efficiency at tt
against 51 % for the first cut's fast drivers. Two causes were found in the waveforms:

- The bypass PMOS channel coupled the PG edges into the weakly driven sense output,
  which swung from -0.54 to 2.23 V.
- On every fall the final NMOS turned on at once while PG was still being lifted
  against the 0.3 pF capacitor, so both final devices conducted for about 1 ns, about
  5 pC a fall.

The Miller capacitor went to 80 fF with an 80 uA mirror, the sense output now drives
only a restoring inverter, and the reference current went from 10 to 5.5 uA. In the
plates bench at tt, run with a 0 V source in the drivers' supply, the drivers' share of
the supply fell from 522 to 317 uA.

Sense oscillation at the start of each rise
-------------------------------------------

With a fast sense, the final NMOS let the plate go as PG crossed the threshold, the
Miller capacitor lifted PG back over it as the plate started to move, and the sense
took the NMOS back on. The loop oscillated for about 2 ns at every rise at fast, and
the sense chain swung from -0.1 to 2.1 V. Letting the NMOS follow PG alone (no latch)
lifted the plate to 2.33 V on a fall instead. A latch (RELEASED) now holds the final
NMOS off from the first crossing until the rise request ends.

Floating stack nodes and the 1 ns step
--------------------------------------

With the latch written as an OAI gate, its PMOS stack node showed 3.32 V across a device
at fast with the benches' 1 ns step limit. The same circuit with a 0.05 ns limit showed
2.19 V, so most of the excursion was an integration artefact of a floating node and the
rest was real. The benches now use a 0.1 ns step limit (startup, regulation, off, core
and reenable), which costs about 1.5 times the run time. Each series stack node of the
clock generator's gates now carries a 9 fF gate capacitor, and the PULL gate of the
plate driver is written out with a weak keeper on each of its two stack nodes. The
keepers conduct only between a rise request and the release.

Light logic nodes past the rails at fast
----------------------------------------

At 1.89 V only 110 mV are left for an overshoot, and the minimum gates of the sense
chain and the plate senses overshot by 0.1 to 0.2 V when their inputs moved in a few
tens of ps. A 9 fF gate capacitor on each such node (sense outputs, PULL, RELEASED, the
plate senses, the enable request and the arming latch outputs) brought the start-up
stress at fast from 2.11 V, with capacitors on the stack nodes only, to 2.02 V, and at
tt to 1.97 V (startup at 100 uA, 0.1 ns step, schematic core; ngspice runs of the deck
that signoff sim wrote, with the variant swapped into its cells file). Each capacitor costs switching charge: the two on PG_HIGH and PG_LOW of each
driver moved the efficiency at tt from 44.5 to 43.2 % in the same kind of run.

Long guard at the slow corner
-----------------------------

With a PMOS bypass, PG took about 3 ns at slow to fall the 1.05 V to the final PMOS
threshold, and the low sense took another 1.5 ns, so the guard was 5.5 ns out of the
10 ns half period. The pump then ran every cycle and held VBIAS at 3.42 V at 100 uA in
the plates bench. An NMOS bypass that follows the sense output brought the guard at slow
to 1.8 ns (plates_unit at slow), and VBIAS back to 3.60 V.

Comparator offset after the kit inverters were replaced
-------------------------------------------------------

The first replacement of the comparator's kit inverters (a 3 um high-threshold PMOS on
the evaluation clock and halved latch devices) gave a systematic offset in the whole
circuit: the pump skipped with TAP 80 mV below VREF at slow and pumped with TAP 70 mV
above it at fast, for a mean VBIAS of 3.42 and 3.82 V and 397 mV of ripple at fast. The
unit bench, which drives TAP from a low impedance, did not show it. The evaluation clock
inverter went back to the kit cell's sizes in the project's own devices.

Disable-edge excursion and the step limit
-----------------------------------------

The first cut's 6.29 V at the disable edge came from a keeper node of the park
counter's flip-flops, which are gone: the park time is now an RC delay. The off bench
at fast on the present design gave 2.062 V with the benches' 0.1 ns step limit and
2.072 V with a 0.05 ns limit (same deck, the worst pair inside a plate driver's sense
chain in both), so its remaining excursion is real and the benches keep 0.1 ns.

Layout of the pump core
-----------------------

- The kit's guard ring generator ties its ring to p-well by default, which shorted the
  stage supplies through the ring. The rings are drawn with an n-well substrate type.
- met3 pieces under 0.24 um2 and met3 notches between close capacitor terminals failed
  DRC. The terminals are now drawn as whole rectangles.
- A stale .mag from an earlier run was reused, so the planted missing via was not
  caught. The script deletes every old .mag and `make layout` starts from an empty
  build/layout.
- There was no room for met4 capacitor columns beside every device. A free slot is left
  after each device in the placement table.
- Once nesvolt.toml simulated the extracted core, `make layout` (which empties
  build/layout) could remove the GDS under a running simulation. The benches' targets
  now depend on the GDS file, which is remade only when the layout script changed.

Sense NMOS gate on PG
---------------------

With the bypass following the sense, the sense output still went 0.17 V below VSS at
fast at the start of every rise. Its weak pull-down was a long-channel NMOS with its
gate on PG, and in its linear region half of its channel capacitance couples PG's fast
fall into the sense output. The sense is now a PMOS with its gate on PG, cleared by an
NMOS while the rise request is off, so nothing on PG drives the output except the PMOS
overlap. The start-up stress at tt went from 2.010 to 1.988 V and at fast from 2.063 to
2.031 V (startup at 100 uA, 0.1 ns step, schematic core, deck written by signoff sim with
the variant swapped into its cells file).

Trapezoidal ringing on small nodes
----------------------------------

Some of the remaining overshoot of small nodes in the comparator, divider and test load
is ringing of the trapezoidal method, which alternates in sign at every 0.1 ns step. The
same start-up deck at fast with Gear integration gave 1.928 V for the comparator and
1.915 V for the divider instead of about 1.97 to 2.01 V, but the clock generator's worst
pair stayed at 2.065 V, so that one is not an artefact. Gear made the run about 45 %
longer, which the 30 minute CI budget does not hold, so the benches keep the default
method and the figures they print include the ringing.

Stress rows at the fast corner: recorded attempts
-------------------------------------------------

The stress and stress_disable rows are met at tt and slow and missed at fast by a few
tens of mV. Each attempt below is a start-up run at fast and 100 uA with a 0.1 ns step.

1. Gate capacitors on every series stack node of the clock generator: 2.11 V (from
   2.19 V), the worst pair then in the plate driver's PULL gate.
2. Gate capacitors on the light outputs, and the PULL gate written out with keepers:
   2.02 to 2.07 V over several driver variants, the worst pair in the sense chain.
3. The PMOS-only sense (see above) and gate capacitors on the pulse latches: 2.017 V,
   then the sign-off run (extracted core) gave 2.030 V at the enable edge (RELV) and
   2.048 V at the disable edge (the request latch). Both nodes then got gate
   capacitors and RELV, RELS and REL1 stronger drivers, after which startup and off
   at fast gave 2.024 V, the worst pair in the REL1 gate at the enable edge, and
   startup at tt 1.940 V.

What is left sits at the enable and disable edges and in the phase senses, where a node
of a few fF moves by a volt in under 100 ps. The figures are small, a few tens of mV
over, but the rows stay in signoff/pending with the best figure of the CI run.

4. With the new plate drivers (707df3a): REL1_N, which the release routes of the drawn
   core lift at the enable edge, got a stronger driver and a gate capacitor, the
   started node a second one, the arming latch outputs gate capacitors, and the PULL
   gate of each driver its own 18 fF stack capacitor. Start-up at fast went from 2.024
   to 2.007 V. Each fix moved the worst pair to another small node of the drivers'
   logic at 2.007 to 2.03 V over the variants run (the PULL and command gates, the keeper
   gate, PG_HIGH), mostly at the start of a rise, where PG_EARLY, HOLD and PULL switch
   within 100 ps. Several of those waveforms alternate in sign from one 0.08 ns step to
   the next, the trapezoidal ringing of "Trapezoidal ringing on small nodes", so part of
   the last 10 mV is the integration method. The row stays open at fast with 2.007 V.

Efficiency after the slew-controlled drivers: recorded attempts
---------------------------------------------------------------

The first cut's fast plate drivers reached 50.97 % at tt, but they were the cause of the
stage 2 overstress. With slow, slew-controlled rises the efficiency row is missed at
every corner:

1. First slew-controlled driver: 29.7 % at tt (startup, 100 uA, schematic core),
   because of the 1 ns crossover on every fall (see above).
2. Miller capacitor 0.1 pF, sense buffered: 44.6 % at tt on the schematic core.
3. Miller capacitor 80 fF, reference 5.5 uA: 45.0 % at tt on the schematic core, then
   42 to 43 % once the gate capacitors of the stress work were added.

The CI sign-off run on the extracted core gave 39.9 % at tt, 37.5 % at slow and 39.9 %
at fast. In the plates bench at fast each stage's drivers draw about 13.7 pC for each
pumped cycle while 8.9 pC reaches VBIAS. The difference is the plate wiring of the drawn
core (about 0.2 pF a plate), the auxiliary plates, the Miller capacitors, the final PMOS
gates and the gate capacitors. Each of the last three was cut as far as the stress
figures allowed in the attempts above, so the row stays in signoff/pending with 39.9 %
as its best figure. The sign-off run of 563fcec, with the trip point at 3.55 V, gave
39.8, 37.4 and 39.7 %.

That attribution was wrong (see "Where the efficiency went" below). A fourth attempt
rebuilt the main plate drivers so that their final devices barely conduct together, and
cut the gate drive and the switching charge of the drivers' logic (the three entries
after that one). The sign-off run of 707df3a gave 47.0 % at tt, 46.4 % at slow and
45.05 % at fast. That design left the low-threshold early sense leaking into its clear
while the macro was disabled, and the disabled supply current at fast read 5.1 uA
(next entry). Its fix, a switch in the source of the sense, slows the sense a little,
and the sign-off run of 6e35501 gives 46.5 % at tt, 45.9 % at slow and 44.8 % at fast.
The same design with a 6 um switch gave 44.999 % at fast (startup at 100 uA, the
variant swapped into the cells file of the deck that signoff sim wrote). The row is met
at tt and slow and stays open at fast, where the ideal is 63 % and the comparator and
auxiliary plates cost most. The 55 % stretch row is missed.
Two more levers were weighed and not taken. A divider of 3 uA instead of 6 uA would
save about 9 uA of supply at every corner, but it doubles the no-load skip period and
the no-load runs would then hold a single regulated pulse in 5 us (R8). More charge a
pumped cycle was not available without larger flying capacitors in the drawn core.

Where the efficiency went
-------------------------

The efficiency note above put the loss on the plate wiring of the drawn core. The
extracted netlist does not bear that out: of about 200 fF on each plate net, 168 fF
couples the plate to its own flying node, in parallel with the 4 pF capacitor, and only
about 33 fF goes to ground. A start-up run at 100 uA with each block's supply through
its own ammeter and the final devices' drain currents saved showed where the supply went
at tt, and ``make losses`` on bb472bf gives the same within about 1 % (498 uA against 318 uA for an ideal tripler): the four final plate PMOS delivered
292 uA where 212 uA were needed, 47 uA of it straight into the final NMOS, which turned
on at every fall while the PMOS was still on; the PG pull-ups took 34 uA, the rest of
the clock generator 48 uA and the comparator 14 uA. ``make losses`` now prints that
table for any corner.

Plate pulled below ground at the start of a rise
------------------------------------------------

The first break-before-make driver turned the final NMOS off as soon as the rise
request arrived and let MFAST pull PG down only after that. PG then fell by about a
volt in 0.3 ns while the plate floated on about 0.4 pF (its flying node floats too at
that moment), and the Miller capacitor pulled the plate to -0.34 V: 2.14 V across the
final PMOS at tt (startup at 100 uA, the variant clock generator swapped into the cells
file of the deck that signoff sim wrote). The same run had no overlap left and 44.6 %
efficiency, against 39.8 % before. The final NMOS now holds the plate until an early
sense of PG, on a low-threshold PMOS, trips just before the final PMOS conducts, and
that sense keeps it off until the request ends.

Plate lifted above VDD when stage 1 joins
-----------------------------------------

With PG pulled up at the end of the request and the final NMOS waiting for the
auxiliary plate, the plate floats for a few hundred ps. In regulation its window is open
and conducting, so the plate sits on about 4.2 pF and the Miller capacitor lifts it by
a few mV. In the first cycles after stage 1 joins, its flying node is only 0.35 V above
OUT1 and the PMOS barely conducts, so the plate sat on about 0.5 pF and rose from 1.88 to
2.07 V at fast as PG swept up (2.074 V across a sense inverter, same kind of run). A keeper
PMOS now holds the plate at VDD from the end of the request until the auxiliary
plate is back high, and the window now closes only once PG is up (PG_UP), so the
Miller capacitor finds the plate held by the keeper or by the open window. With the
keeper alone (3 um) and the window closing on the clock, the plate still reached
2.05 V at fast in the first cycles of stage 2.

PG overshoot at the start of the rise
-------------------------------------

MFAST pulls PG quickly from VDD to the final PMOS threshold and is stopped by the PG
sense two gate delays later. With a 2 um MFAST, PG overshot by up to 0.8 V, the plate's
first 1.2 V came in 0.2 ns instead of under the Miller loop, and both final devices
conducted together for that time (4 uA a driver at tt). Three arrangements were run
(startup at 100 uA, three corners each):

1. One low-threshold sense for both MFAST and the final NMOS: overlap 1.7 uA a driver,
   but MFAST stopped about 0.15 V above the PMOS threshold and left the rest to the
   45 uA mirror (about 0.6 ns by I/C), so every rise started late. With MFAST also narrowed to
   1 um the pump never regulated at slow.
2. Regular sense for MFAST, low-threshold sense for the final NMOS: 45.3, 44.9 and
   43.6 % at tt, slow and fast, but the fast start of each rise put the stage 2 NMOS at
   2.02 to 2.04 V gate to drain at tt and fast.
3. As 2 with MFAST narrowed to 0.8 um: overlap 0.6 uA a driver, stage 2 NMOS at 1.98 V
   at tt and 1.96 V at fast, efficiency 45.6, 45.1 and 43.8 %. The design kept this
   arrangement.

MFAST still overshoots, so the floating part of the rise is short again (0.26 ns as a
10-90 % equivalent in plates_unit at fast on 707df3a, against 0.7 to 2.0 ns for the
drivers of 563fcec). The stage devices stay under 2.0 V, with less margin than before
(the core bench reads up to 1.989 V at fast).

Release route coupling into REL1_N
----------------------------------

The 2.024 V of the previous sign-off run at fast (xrel1_n.xnb, at the enable edge) is
REL1_N lifted to 1.99 V while RELV rises beside it: the release pairs run side by side to
the level shifters in the drawn core, and REL1_N was driven by a minimum OAI. The OAI is
now sized like the other release drivers (1 um and 2 um) and REL1_N has a gate
capacitor.

Gate capacitors and switching charge
------------------------------------

Each 9 fF gate capacitor on a node that switches every pumped cycle costs about 0.1
point of efficiency. Halving all of them (5 fF) gained 0.4 to 0.5 point at every corner
but let the started node at the enable edge reach 2.04 V at fast.
The gate capacitors on the nodes of the plate drivers, the auxiliary drivers and the
phase senses are now 5 fF where that held them, and those on enable-edge and static
nodes stay at 9 fF, with two more on the arming latch outputs and a second one on the
started node. The command gate, the auxiliary window gate and PG_HIGH kept 9 fF, because
with 5 fF their nodes passed 2.0 V at fast. The PULL gate takes 18 fF on its stack
nodes, because its NMOS stack node floats as HOLD falls at the start of every rise (with
9 fF it reached -0.09 V and put 2.02 V across the device above it).

Disabled current of the low-threshold sense
-------------------------------------------

The early PG sense of each plate driver is a low-threshold PMOS whose drain is held low
by its clear while the plate is idle, and so whenever the macro is disabled. At fast and
105 C each of the four leaks about 0.9 uA, and the off bench of 707df3a read 5.1 uA of
disabled supply current against 0.87 uA at tt. The sense's source now goes to VDD
through a regular PMOS that RELV_N turns off while the macro is disabled.

Mean VBIAS at no load at slow
-----------------------------

In the CI sign-off run one of the 30 regulation runs missed the vbias_mean row: slow, no
load, mismatch sample 5 gave 3.790 V against 3.78 V, with 8 regulated pulses and 125 mV
of ripple, while the other four slow samples at no load gave 3.555 to 3.696 V. At no load
only a few pulses fall in the window, so a single double pulse lifts the mean. The run
before the last change to the enable sequencing outputs had all 30 runs inside the row
(3.568 to 3.696 V).

The 30 means of that run spread from 3.519 to 3.790 V, centred 40 mV above the middle of
the row, because the loop holds its mean above the trip point and the no-load runs hold
it higher still. The fix moves the trip point to 3.55 V: the four lower divider segments
are 2 % longer (51 um against 50 um) and the top compensation capacitor follows them. The
three extreme cases of the CI run, rerun from their run folders with the new divider
(``ngspice`` on the saved decks, regulation post-processing), gave 3.743 V for slow, no
load, sample 5 (was 3.790 V), 3.476 V for slow, 100 uA, sample 4 (was 3.519 V) and
3.513 V for tt, no load, sample 4 (was 3.558 V). The same rerun with the old divider
gave 3.519 V for slow, 100 uA, sample 4, as in the CI run.

A first rerun of those folders missed the ``set ngbehavior=hsa`` of signoff's start-up
file and gave other means (3.598 V for the old divider where the CI run had 3.519 V).
The figures above come from reruns with signoff's own start-up file.

In the sign-off run of 563fcec all 30 runs met the row, from 3.477 to 3.746 V. The
regulation bench there precharges VBIAS to 3.57 V, just above the new trip point, since
with the 3.62 V of before one no-load run at slow (sample 2) held only one burst in its
window and gave no figure. The same bench also limits its step to 0.25 ns: two of the
cases above, rerun at 0.25 ns, gave 3.478 V against 3.476 V and 3.524 V against
3.513 V.

Controller stack nodes in the off bench
---------------------------------------

The off bench runs the routed controller as extracted. Its first run at fast (disable
at 2.3 us, run to 4.5 us, 1214 transistors in the controller) took 20 min of one
thread, against under 4 min without the controller, and its stress figure was 3.00 V,
gate-drain of the top PMOS of a nor2b_1 pull-up stack, whose middle node fell to
-1.03 V while the controller was clocked. The same node, with the controller alone at
fast driven by ideal 100 ps edges for 400 ns, reaches -0.35 V with trapezoidal
integration and a 0.1 ns step, but +0.32 V with Gear integration and +0.32 V with a
0.02 ns step, so the negative swing is ringing of the integration on a node of about
30 fF. Its highest value, 2.16 to 2.18 V in all three runs, is above VDD by the
forward drop of its drain junction and stands. The first 0.9 us of the off bench at
fast, rerun with a 0.02 ns step, gave 2.28 V on the middle node of a nor4_4 PMOS
stack as READY rises (2.99 V at 0.1 ns), and the controller alone gave 2.40 V on the
same node at both steps. A flow variant without three- and four-high stacks still
gave 2.21 V as its worst real pair. Stack nodes inside the kit cells therefore
overshoot at fast even with junction areas (the case of R16), the kit cells are not
ours to change, and stress_disable stays open for them.

The bench was cut to a disable at 1.5 us and a record of 2.95 us, which still gives
0.3 us of regulation after the slowest start-up and reads the disabled current from
1.05 us after the disable. An earlier run had shown the disabled current settled to
within 0.1 % from 0.7 us after the disable. The stock flow was also set to leave the
ports unbuffered (DONT_BUFFER_PORTS), which removed the 17 port buffers that it had
placed, 1039 transistors in all.

The step limit and the integration method were checked at tt on the deck that
``signoff sim`` wrote for the off bench on the design of commit bb472bf. The deck was run
again in ngspice with signoff's start-up file, once with ``.options method=gear`` and
once with a 0.02 ns step, and the off bench's post scripts were run on each folder. The
0.02 ns run saved the node voltages alone, without the internal body nodes of the kit
models, because with every vector saved it was stopped by the out-of-memory killer at
15 GB. It took 52 min.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 14 22

   * - Run at tt
     - stress_v (V)
     - Worst pair
     - analog_stress_v (V)
     - Worst pair
   * - Trapezoidal, 0.1 ns
     - 2.3574
     - xctrl.x254 drain-source, 0.902 us
     - 1.9370
     - xdut.xpump.x12 gate-drain, 1.215 us
   * - Gear, 0.1 ns
     - 2.3582
     - the same, 0.902 us
     - 1.9312
     - xdut.xclk.xckcmp.xnb gate-drain, 1.503 us
   * - Trapezoidal, 0.02 ns
     - 2.3578
     - the same, 0.901 us
     - 1.9420
     - xdut.xpump.x12 gate-drain, 1.215 us

xctrl.x254 is the PMOS of an o22ai_1 between the pull-up stack node and the output, and
the pair is that stack node against the output. Both settings move stress_v by under 1 mV and analog_stress_v by under 6 mV, so
the bench's step and method stand and the figure is the cell's own. The next stack
nodes of the controller move more (2.166 V at 0.1 ns against 2.119 V at 0.02 ns for
the second of them), and the pump core's x12 reads 1.923 V with Gear. The disabled
current at tt read 0.850, 0.788 and 0.853 uA in the three runs.

Stock flow under make -j
------------------------

``make -j 4 test`` handed its job server down to the stock flow through MAKEFLAGS, and
the flow stopped with "No rule to make target 2_1_floorplan.sdc". flow/ctrl.tcl now
clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.

Divider level switches too small
--------------------------------

The lower levels add strips under the 3.6 V bottom leg, and an nfet_01v8 shorts the
string to VSS below the strips in use. With 2 um switches the on-resistance added to
the 3.6 V leg lowered its trip point by 4.4 mV at tt (3.5531 against 3.5575 V,
divider_unit), and 5 um switches still took 1.7 mV. The switches are 20 um (about
40 ohm), which moves the 3.6 V trip by 0.3 to 0.6 mV over the corners. Strip lengths
worked out from the ratio alone left the lower trip points 6.4 to 6.9 mV high at tt,
because each strip carries its head resistance, and they were trimmed to within 0.1 mV
of the level times 3.55/3.6.

Compensation left at 1:2 at the lower levels
--------------------------------------------

With every capacitor step connected at the 2.7 V level (divider_unit with the steps
forced on), TAP followed a 0.2 us ramp of VBIAS from VDD to 2.7 V with a ratio error of
-6.2 % at the end of the ramp and -2.2 % 300 ns later, and a 50 mV step took 894 ns to
settle. The bottom capacitance is now a fixed part for 2.7 V and three equal steps that
nfet switches connect at their VSS plate, because the capacitance that balances the
legs falls linearly with the trip voltage. The same run gives -0.10 % at the end of the
ramp and 1.6 ns of settling.

The model bench's trip deck, which releases the divider from TAP at VSS with VBIAS at
VDD, still reads TAP off its settled share 40 ns after the release by about 0.5 % at
3.3 V, 1.0 % at 3.0 V and 1.5 to 1.75 % at 2.7 V, settling with a time constant near
200 ns. At 2.7 V the transistors' first skip then comes two cycles after the model's, the
period mean overshoots to 2.718 V (the edge of the 2 % start-up band) and the model's
start-up is 16.6 % short of the transistors' (model bench at tt, sel = 3). The fixed
part is estimated about 20 fF off at 2.7 V. It has not been trimmed, and the model's
agreement at the lower levels stands in the pending list.

Model trip deck read before TAP had settled
-------------------------------------------

At 2.7 V the model bench's trip deck gave a ratio of 2.236 and an offset of -13.4 mV,
although the trip point itself sat at 2.6535 V, because it read the ratio while TAP was
still settling after the release. The deck now holds VBIAS for 1.25 us before reading the
ratio, which gives 2.2189 and -4.1 mV.

Removal slack of ctrl's clear after the level latch
---------------------------------------------------

With SEL's synchroniser and the level register added, the removal check from the
clear's release (active) to the flops that it clears ended at 0.074 ns at slow and
0.083 ns at fast with the flow's hold margin at 0.1 ns, because the repair step found
nothing under its margin and put no delay on active, and the routed parasitics then took
a few tens of ps off. A hold margin of 0.15 ns places three hold buffers, one on active,
and gives 0.760 and 0.171 ns. A margin of 0.25 ns also worked (1.006 and 0.249 ns) with
ten buffers.

nor2b_1 stack node at the release
---------------------------------

In the first off run of the new ctrl (tt) stress_v was 2.2635 V, drain-source of a
nor2b_1 at 0.162 us, the release. The flow had placed it for HELD and not PUMP_EN at the
input of the HELD synchroniser. At the release PUMP_EN rises and HELD falls, both of its
series PMOS turn off, and gate coupling lifts the node between them about 0.46 V above
VDD. The build before the level had used an and2b_1 there. nor2b cells are now on the
flow's don't-use list, the flow places an and2_1, and stress_v returns to 2.195 V, at
the disable as before.

Ripple at fast after the divider change
---------------------------------------

At 3.6 V and fast the ripple at 100 uA rose from 85.3 to 127 mV (start-up bench), while
the mean moved by 9 mV and the efficiency by 0.12 points. The skip pattern changed from
one pumped cycle in four to two in eight, the same share. VBIAS at the comparator's
decision comes within about 0.5 mV of the trip point in both the old and the new run, so
the pattern sits on the edge between the two and a change of a few tenths of a mV at the
trip point flips it. Widening the switches, which brought the 3.6 V trip back within
0.6 mV of the old one, left the pattern at two in eight. The ripple stays inside the
specification's 200 mV, and the cause is not mended.
