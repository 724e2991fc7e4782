Nesvolt datasheet
=================

Nesvolt is a SKY130 hard-macro charge pump that lifts the 1.8 V core supply to a
regulated 3.6 V bias (VBIAS) for a PIN photodiode, within 2 us of enable. Two
cross-coupled stages on MIM flying capacitors form a tripler. Each stage is driven by
four phases, two main plates and two auxiliary plates that swing each PMOS gate between
the stage input and output, which keeps the 1.8 V devices within 2.0 V. A StrongARM
comparator compares VBIAS/3 with the 1.2 V reference once a clock cycle and skips whole
pump cycles while VBIAS is high. A small controller (ctrl) raises READY at the first
skip and gives the production tester a test mode that switches in an internal 100 uA
load and counts clock cycles from release to the first skip.

Two inputs, SEL[1:0], choose a lower level of VBIAS for other photodiodes (3.3, 3.0 or
2.7 V). At 3.0 and 2.7 V stage 1 stays parked and stage 2 pumps alone as a doubler.

While disabled, VBIAS and every stage node are held at VDD, the divider is disconnected
and only one gate of the clock generator sees CLK, so the macro draws almost nothing.

Block diagram
-------------

::

   CLK ──► clkgen ──plates (4 a stage)──► pump_core: VDD ─► stage 1 ─OUT1─► stage 2 ─► VBIAS ─┬─ 100 pF, 1 pF + 10 nA
            ▲  │ CKCMP                      ▲ holds, level shifters, park hold on OUT1        │   (outside the macro)
           RUN └──► comparator ◄── TAP ── divider (top switch, 1:2, 6 uA) ◄──────────────────┤
                         ▲ VREF                                  testload ◄── LOAD_EN ───────┘
   EN, TEST, RST_N ──► ctrl (clocked by CLKCTRL from clkgen, reads HELD and RUN) ──► PUMP_EN, LOAD_EN, READY, COUNT[7:0]

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Contents
   * - clkgen
     - ctrl clock gate, enable sequencing with HELD, RC park delay for stage 1,
       whole-cycle gating latches, plate-sensed non-overlapping phases, slew-controlled
       main plate drivers whose final devices barely conduct together, and auxiliary
       plate drivers
   * - pump_core
     - two cross-coupled stages (4 x 4 pF flying, 4 x 0.15 pF auxiliary), gate latches,
       2 pF OUT1 reservoir, holds to VDD with g5v0d10v5 level shifters; drawn in Magic
   * - divider
     - res_high_po string, about 400 kohm over 200 kohm, behind a pfet_g5v0d10v5 top switch,
       with MIM compensation (0.5 pF over 1 pF)
   * - comparator
     - StrongARM with a 4 um2 input pair, kickback neutralisation, 1.5 pF on VREF and an
       SR latch cleared by PUMP_EN
   * - testload
     - VREF-referenced 10 uA bias, x10 mirror, nfet_g5v0d10v5 cascode, switched by
       LOAD_EN
   * - ctrl
     - SystemVerilog in kit standard cells, through the stock OpenROAD flow

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - core supply and ground
   * - CLK
     - input
     - VDD logic
     - 50 MHz clock, which may run or stop while disabled
   * - VREF
     - input
     - 1.2 V
     - reference, decoupled inside by 1.5 pF against comparator kickback
   * - EN
     - input
     - VDD logic
     - enable in normal mode
   * - TEST
     - input
     - VDD logic
     - test mode
   * - RST_N
     - input
     - VDD logic
     - asynchronous reset of ctrl, active low. Hold it low while VDD comes up, unless EN
       and TEST are low then.
   * - SEL[1:0]
     - input
     - VDD logic
     - output level (00 3.6 V, 01 3.3 V, 10 3.0 V, 11 2.7 V), taken at the release
   * - VBIAS
     - output
     - 3.6 V, or the level that SEL chose
     - regulated photodiode bias
   * - READY
     - output
     - VDD logic
     - set at the first skip after release
   * - COUNT[7:0]
     - output
     - VDD logic
     - test mode: clock cycles from release to the first skip, saturating at 255

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - CLK frequency
     -
     - 50
     -
     - MHz
   * - VREF
     -
     - 1.2
     -
     - V
   * - Load current on VBIAS
     - 0
     -
     - 100
     - uA
   * - Capacitance on VBIAS (100 pF on chip outside the macro, 1 pF photodiode)
     -
     - 101
     -
     - pF
   * - Photodiode dark current
     -
     - 10
     -
     - nA

Every bench feeds VDD through 0.5 ohm, VREF through 1 kohm and CLK and EN through kit
inverters with real edges. The corners are those of the specification:

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 24

   * - Corner
     - Process
     - VDD (V)
     - Temp. (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - slow
     - ss
     - 1.71
     - -40
     - high, low
   * - fast
     - ff
     - 1.89
     - 105
     - low, high

Electrical characteristics
--------------------------

The table is generated by ``make datasheet-tables`` from the sign-off run of
signoff/nesvolt.toml (its spec/values.csv and spec/table.md). "The sign-off run" in this
datasheet is the one that ``make -j 4 test`` made on the design of commit 6e35501. Each line is a row of the
specification or of the project, with the specification's limit beside it. Min and Max
are taken over the corners the row runs at, and over its mismatch samples. Typ is the
tt figure, the mean of its samples where it has any, and one figure for each load in
rising order where it has several. A row run at one corner other than tt stands in the
column that its limit bounds. The status is the sign-off tool's own verdict.

Every whole-circuit figure comes from transistors, with pump_core simulated as
extracted from its layout (capacitance only) and the other blocks as schematics with
junction areas and estimated wire loads. The source column names the bench.

.. include:: datasheet_tables.rst

The figures are measured as follows (tools/measure.tcl):

- Start-up runs from enable until VBIAS, averaged over one clock period, enters and
  stays within 2 % of its final mean.
- Mean VBIAS and ripple (peak to peak) are taken over the regulated window, whole
  clock cycles from the first burst after the first skip to the last burst start,
  which must hold at least two regulated pulses.
- Efficiency is the power into the load over the VDD power over the same window,
  corrected for the change of energy stored on the 101 pF.
- The stress figure is the largest voltage between gate, drain, source and body of any
  1.8 V device of the macro over the whole transient, with a body junction counted only
  while it is forward biased.

Start-up
--------

.. image:: plots/startup_corners.png
   :width: 800

VBIAS from enable at 100 uA at the three corners: the startup bench of the sign-off run,
on transistors with pump_core extracted. For about the first 0.4 us stage 2 pumps alone
from OUT1, which is held at VDD, and then stage 1 joins. The slow corner is the slowest,
because its lower VDD leaves the smallest excess over 3.6 V. The start-up time at 100 uA
is a row of the table above.

Ripple and regulation
---------------------

.. image:: plots/ripple_tt.png
   :width: 800

Regulated VBIAS at tt from the startup runs of the sign-off run (transistors, pump_core
extracted). At 100 uA the loop pumps bursts of one or two cycles between skipped ones,
and each burst lifts VBIAS by about 40 to 60 mV. At no load a single pulse every microsecond
or so refills the 101 pF, which the divider's 6 uA and the dark current drain between
pulses. The titles give the mean and the peak-to-peak ripple over the whole window.

.. image:: plots/load_tt.png
   :width: 800

Mean VBIAS and efficiency against load at tt. The no-load and 100 uA points are the
startup runs of the sign-off run, and the 25, 50 and 75 uA points come from the startup
bench run by ``make load-sweep`` on the same design (transistors, pump_core extracted).

Supply current
--------------

The no-load supply current at tt and the disabled current at the fast corner are rows of
the table. The no-load figure is the mean VDD current over the regulated window of the
startup run at no load. It is mostly the comparator and the clock generator, which run
every cycle, and the divider, whose 6 uA at VBIAS costs about 18 uA from VDD through the
tripler. The disabled figure is the mean VDD current over the last 20 clock periods of
the off bench, from 1.05 us after the disable, with the clock still running and with the
load on VBIAS switched off at the disable (the dark current stays). A load left on VBIAS
is supplied from VDD through the holds. It is read from a transient and not from an
operating point, because ngspice turns a failed operating point into a transient without
a warning. The off bench runs ctrl as routed by the stock flow and extracted by Magic,
so ctrl's leakage and the CLK gate that stops its clock are in the figure.

Power breakdown
---------------

The losses bench repeats the start-up at 100 uA with the routed ctrl driving PUMP_EN,
and feeds each block through its own 0 V ammeter in the bench's copy of the analog top.
It also saves the drain currents of the final PMOS and NMOS of the four main plate
drivers, of their PG pull-ups and of the divider's top switch, which carries the
divider's current from VBIAS. The currents are averaged over the same regulated
window as the efficiency, and the block lines must add up to the measured VDD current
within 0.1 %. The total includes ctrl, which the startup bench leaves out.

An ideal tripler draws three times its output current (load and divider) from VDD,
one share through the pump core and two through the plates, so in a lossless pump the
final plate PMOS would carry twice the output current. We split their excess into the
overlap, the charge that flows while a driver's final PMOS and NMOS conduct together
(the integral of the smaller of the two currents), and the rest, which charges the
plate, auxiliary-plate and node parasitics. The output charge a pumped cycle is the
charge of the load and the divider over the window divided by the pumped cycles in it,
and the ideal tripler draws three times as much from VDD.

.. include:: power_breakdown.rst

The tt run of this design was stopped by the machine (ngspice exit code -9, with other
simulations beside it) and was not repeated, so the table has slow and fast only. At
fast the four drivers' final devices overlap by 3.9 uA in all, against 34.5 uA with the
drivers before them (``make power-breakdown`` on bb472bf).

Voltage stress
--------------

The specification allows no more than 2.0 V between any two terminals of a 1.8 V device,
during start-up, in regulation and at disable. The stress rows of the table give the
largest such voltage over every 1.8 V device of the macro, so the margin is 2.0 V less
the Max column. Reverse-biased well junctions are excluded.

The pump core itself stays under 2.0 V at every corner, also in its own configuration
(signoff/pump_core.toml, drawn core alone in regulation at 100 uA). At 1.89 V with slow
transistors, and with typical ones at -40 C, the stress row fails too: at -40 C the
stage 2 NMOS of the pump core exceeds 2.0 V in regulation, and at 105 C a latch of the
clock generator does. Efficiency at 100 uA falls under 45 % there. Both rows are open.
At the fast corner the worst pair lies in the clock generator, at nodes of a few
femtofarads of its logic (the started latch at the enable edge, the plate drivers' gates
at the start of each rise), and it exceeds 2.0 V by 2 mV at start-up, 11 mV at a
re-enable and 70 mV after the disable. These rows are open, with their recorded attempts
in "Design failures", section "Stress rows at the fast corner: recorded attempts".

In the off bench the routed ctrl is part of the macro. Stack nodes inside its kit
standard cells overshoot as ctrl switches (2.19 V at tt and 2.54 V at fast in the
sign-off run, at the disable), and neither Gear integration nor a 0.02 ns step moves
the tt figure by more than 1 mV, so the disable row is open for ctrl ("Design
failures", section "Controller stack nodes in the off bench"). The project's own row
stress_disable_analog gives the analog top without ctrl. While the macro is disabled
the clock of ctrl is stopped and no ctrl cell moves.

Output level
------------

SEL[1:0] chooses the level of VBIAS. ctrl takes SEL at the release and holds it until
the next disable (see "Controller"), and drives the latched level to the divider and the
clock generator. The divider changes its ratio in the bottom leg, where the string stays
under about 1.2 V, so the trip point stays at VREF and no switch sees VBIAS. Each lower
level adds one res_high_po strip under the 3.6 V leg, and a 20 um nfet_01v8 shorts the
string to VSS below the strips in use. The compensation capacitance from TAP to VSS is a
fixed part for 2.7 V and three equal steps, each connected by an nfet at its VSS plate,
so TAP follows fast changes of VBIAS at the level's own ratio. At 3.0 and 2.7 V the
stage 1 park that holds OUT1 at VDD for the first 360 ns of every start-up stays on, and
stage 2 pumps alone from VDD as a doubler.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 30 16

   * - SEL
     - VBIAS (V)
     - Trip point (V)
     - Pumping
     - Divider current (uA)
   * - 00
     - 3.6
     - 3.557
     - both stages (tripler)
     - 5.87
   * - 01
     - 3.3
     - 3.254
     - both stages (tripler)
     - 5.13
   * - 10
     - 3.0
     - 2.958
     - stage 2 alone (doubler)
     - 4.39
   * - 11
     - 2.7
     - 2.663
     - stage 2 alone (doubler)
     - 3.65

The trip points and currents are the divider_unit bench at tt with VBIAS at the level
(``signoff sim signoff/nesvolt.toml divider_unit --corner tt --at sel=N`` on the design
of commit 905983f). Each trip point is the level times 3.55/3.6, like the 3.6 V one.

The 3.0 V level comes from the doubler because the doubler showed its headroom there.
The plan had expected the doubler to leave only 2.96 to 3.05 V at 106 uA at slow, with
no skip. A start-up run at slow (1.71 V, -40 C) and 100 uA in doubler mode regulated
with 71.3 % of its cycles pumped (97 pulses and 39 skipped cycles in the regulated
window, mean 2.941 V). That is about 40 % more charge a pumped cycle than the load
takes, against the 10 % asked of it. The doubler's ideal efficiency at 3.0 V is 83 %,
against 56 % for the tripler. The project's row level_3v0_headroom_slow holds the share
of pumped cycles at slow to at most 90 % in every sign-off run.

Figures of the start-up bench at 100 uA at each level (V, us, mV, %). The 3.6 V column
is the sign-off CI run of commit 905983f, the tt figures of the lower levels are that
run's ``make sim``, and the slow and fast ones ``make levels`` on the same design
(build/signoff/levels). The 3.0 V runs of ``make levels`` had given no figures when
this was written, so the 3.0 V slow and fast figures are earlier ``signoff sim`` runs of the start-up
bench at ``--at sel=2``: at slow on the same design, and at fast on a working copy
with the same doubler decode and lower strips up to 0.2 um longer or shorter (trip
points within 1.5 mV of the final ones).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (tt / slow / fast)
     - 3.6 V
     - 3.3 V
     - 3.0 V
     - 2.7 V
   * - Mean VBIAS
     - 3.567 / 3.554 / 3.574
     - 3.260 / 3.251 / 3.264
     - 2.952 / 2.941 / 2.961
     - 2.667 / 2.652 / 2.668
   * - Start-up time
     - 0.723 / 1.232 / 0.552
     - 0.587 / 0.968 / 0.459
     - 0.485 / 0.887 / 0.323
     - 0.403 / 0.587 / 0.306
   * - Ripple
     - 92.2 / 66.5 / 126.7
     - 99.4 / 69.6 / 92.5
     - 64.5 / 48.9 / 102.0
     - 100.3 / 71.7 / 96.3
   * - Efficiency
     - 46.59 / 45.93 / 44.97
     - 44.16 / 43.57 / 42.31
     - 54.33 / 51.94 / 53.69
     - 54.51 / 54.20 / 51.92
   * - Share of cycles pumped
     - 32.7 / 47.9 / 24.5
     - 28.5 / 42.6 / 21.8
     - 45.4 / 71.3 / 31.0
     - 30.2 / 45.3 / 22.0
   * - Largest voltage on a 1.8 V device
     - 1.958 / 1.938 / 2.002
     - 1.910 / 1.922 / 2.002
     - 1.933 / 1.864 / 2.002
     - 1.921 / 1.864 / 2.002

The efficiency limit of the specification is the 3.6 V level's. The tripler's efficiency
falls with the level, because its overhead a pumped cycle stays while the output power
falls, and the doubler's rises well above it. At fast every level meets 2.0 V but for
the started latch's damper of the clock generator at the enable edge (2.0018 V), the
node of the 3.6 V stress row, which the level does not change. ``make levels`` records
every level row at the three corners, failures too, in doc/levels_tables.rst. Its run
on 905983f is there, with the runs that did not give a figure marked not measured.


Test mode
---------

A test starts when TEST is asserted, whatever EN. The sequence is:

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Step
     - Event
     - Timing
   * - 1
     - TEST rises, CLKCTRL starts, PUMP_EN is held low and COUNT clears
     - at the next CLK low phase
   * - 2
     - HELD is seen high through ctrl's synchroniser (every hold engaged)
     - at most three clock periods
   * - 3
     - LOAD_EN rises and the internal 100 uA load is switched in
     - once HELD has been seen
   * - 4
     - PUMP_EN rises and the pump is released
     - one clock cycle after LOAD_EN
   * - 5
     - COUNT counts clock cycles from the release to the comparator's first skip
     - one count a cycle, saturating at 255
   * - 6
     - READY is set and COUNT holds
     - at the first skip

Measured test-mode figures (testmode bench, whole circuit on transistors with pump_core
extracted and ctrl in d_cosim):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - COUNT at the first skip (cycles)
     - 37
     - 56
     - 29
   * - First skip on transistors (rising CLK edges after the release)
     - 37
     - 56
     - 29
   * - Time from TEST to the release (PUMP_EN rising, ns)
     - 81
     - 81
     - 81
   * - Time from the release to the first skip (us)
     - 0.730
     - 1.110
     - 0.570
   * - COUNT with TEST raised in regulation at 1.6 us
     - 37
     - not run
     - not run

The first four lines come from the sign-off run's testmode bench (TEST at 100 ns from
rest, EN low). The last line comes from the same bench with regulated=1 (EN at 100 ns,
TEST at 1.6 us with VBIAS regulated): the sign-off run has it at tt, and it was not run
at slow and fast on this design. In every case COUNT equals the first skip on transistors. A test entered in
regulation waits for the discharge and the holds (about 0.42 us from TEST to the
release at tt) and then counts as one from rest, to within one cycle. The start-ups
follow the test load: at slow, where it sinks 76 uA, the test start-up is shorter than
the startup bench's at 100 uA, and at fast, where it sinks 120 uA, longer.

The agreement of COUNT with the first skip on transistors is the row "Start-up count
against the first skip on transistors" of the table.

Controller
----------

ctrl (rtl/ctrl.sv) is the one block in kit standard cells. It is clocked by CLKCTRL,
which clkgen passes only while EN or TEST is high, through a latch that is transparent
while CLK is low, so it sees whole clock pulses only. Every flop clears asynchronously
while EN and TEST are both low or RST_N is low, and the clear is released through a
two-flop synchroniser. A flop state left by power-up with EN high and RST_N high can
hold READY high with the pump never released, so RST_N must be low while VDD comes up
unless EN and TEST are low. In normal mode PUMP_EN rises once HELD has been seen high
since the last disable, at most three clock periods after EN, and falls with EN. READY
rises at the first skip, and decisions taken before the release are ignored.

Once READY is set ctrl has nothing to do until the next disable or test, so it stops its
own clock with the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), whose
enable opens again without a clock as soon as EN or TEST differs from its synchronised
copy. In regulation at tt ctrl then draws 0.8 uA instead of 34.5 uA (the losses bench,
"Power breakdown").

ctrl also latches the output level. SEL passes a two-flop synchroniser, and LEVEL
follows it while PUMP_EN is low and holds from the edge that raises PUMP_EN until the
next disable or restart, so a change of SEL while enabled does nothing until the next
enable. A code is taken only while both synchroniser stages agree, so a change of both
bits never hands the release a code that SEL never had. While disabled LEVEL is 00.

The stock OpenROAD flow (``make flow``, sky130_fd_sc_hd, slow and fast libraries with a
5 % derate) places and routes it in a 60 x 60 um die with 1276 transistors. Its timing
rows are in the table above (setup, hold, recovery and removal at the 20 ns clock).

Model
-----

model/nesvolt_model.sv is a real-number model of the analog top with one update a clock
cycle. Each stage is a measured curve of output current against headroom, used as a
Thevenin source, with its quiescent and plate losses, and the model holds the divider
ratio, the comparator's trip point and offset, pulse skipping with the first cycle never
pumped, the park, the discharge and the test load. The model bench takes these from
block runs of the same netlists at the corner (pump_core as extracted) and runs the
model beside a transistor start-up of its own:

The figures of the sign-off run's model bench at tt and 100 uA:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model
     - Transistors
   * - Start-up time (us)
     - 0.715
     - 0.728
   * - Mean VBIAS (V)
     - 3.567
     - 3.566
   * - Ripple (mV p-p)
     - 100.7
     - 92.1
   * - Supply current (uA)
     - 433.4
     - 425.8
   * - Efficiency (%)
     - 45.7
     - 46.7

The start-up error is 1.8 % against the specification's 10 %. The model bench runs at
slow and fast as well, and takes every parameter from the block runs at that corner
and at the run's level, with the doubler found from a park run at the level rather
than from the code. Runs of the model bench on the working design before the divider's
last trim gave 1.3 % at slow and 3.3 % at fast at 3.6 V, and 16.6 % at tt at 2.7 V,
where TAP's lag after the release delays the transistors' first skip by two cycles
(Design failures, "Compensation left at 1:2 at the lower levels"). The sign-off
figures at slow and fast are the project's row model_startup_corners. The transistor start-up
of the model bench uses a 0.25 ns step and reads 0.728 us, where the startup bench at
0.1 ns reads 0.721 us. The parameters of that run include a park of 18 cycles, a
discharge of 308 ns from the disable to HELD, a trip point of 3.553 V (divider ratio
2.963, comparator offset -1.2 mV) and a test load of 100.0 uA. Stage 2 delivers 453 uA
at 0.16 V of headroom and 151 uA at 1.32 V, and stage 1 405 uA at 0.31 V and 266 uA at
1.01 V. The model's ripple is 9 mV above the transistors', and it leaves out the drop
that the test load's bias current makes on VREF's 1 kohm source.

Test load
---------

The test load sinks about 100 uA from VBIAS through an nfet_g5v0d10v5 cascode. Its
current follows VREF over a res_high_po resistor and the mirror, so it spreads with the
resistor and the process. The tester must allow for -30 to +40 % (70 to 140 uA) when
it reads COUNT. Figures of the testload_unit bench at each corner (``signoff sim
signoff/nesvolt.toml testload_unit --corner C``, schematic of testload, 11 to 14 s a
run):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Load current at VBIAS = 3.6 V (uA)
     - 100.0
     - 76.1
     - 119.9
   * - Against the tt figure
     - 0
     - -23.9 %
     - +19.9 %
   * - Load current at 2.0 V and 4.0 V (uA)
     - 99.7, 100.2
     - 75.8, 76.3
     - 119.5, 120.1
   * - Current drawn from VREF while on (uA)
     - 10.0
     - 7.8
     - 11.9
   * - Time to settle within 10 % after LOAD_EN (ns)
     - 10.9
     - 11.9
     - 9.8
   * - Leakage from VBIAS while off (nA)
     - 0.006
     - 0.004
     - 0.31

At the crossings of the specification's ranges the same bench gave 76.1 to 117.4 uA
("Block benches at the crossings", section "Results").

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise that the regulation loop's front end puts on VBIAS is an estimate from .noise,
not a simulation of the clocked loop. ``make noise`` runs benches/noise.sp in plain
ngspice at each corner (about 1 s each) with the kit's models included directly and the
sparse solver, because KLU gives wrong .noise results. The deck contains:

- the divider at its regulation point (VBIAS held at 3.6 V, PUMP_EN high) with its
  compensation capacitors, TAP's wire load and the comparator's input devices in reset;
- VREF through the bench's 1 kohm source and the comparator's 1.5 pF decoupling;
- a copy of the comparator's input pair and tail biased as at the start of
  evaluation, with both drains at VDD.

The noise of TAP against VREF and the input-referred noise of the pair are integrated
from 1 kHz to 1/(2 T), where T is the comparator's integration time, from EVAL rising
until a drain has fallen 0.5 V, measured in the same deck by a transient of a second
comparator. The comparator samples TAP once a cycle through that window, so noise up
to this bandwidth reaches its decisions. Each is referred to VBIAS by the DC tap ratio,
because the loop holds TAP at the trip point. Below the TAP pole the deck checks that
the divider's noise density equals the thermal noise of its legs in parallel plus the
1 kohm, so the poly resistors do make noise in these models (ratio 1.000 at every
corner). The sum assumes the sources are uncorrelated.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Integration time T (ps)
     - 88.6
     - 101.7
     - 82.2
   * - Noise bandwidth 1/(2 T) (GHz)
     - 5.64
     - 4.92
     - 6.08
   * - TAP against VREF at 1 kHz (nV/rtHz)
     - 47.8
     - 43.6
     - 51.6
   * - Divider and VREF source, at TAP (uV rms)
     - 79.5
     - 74.0
     - 84.4
   * - Input pair, input-referred density (nV/rtHz)
     - 6.33
     - 5.20
     - 7.73
   * - Input pair, at TAP (uV rms)
     - 508
     - 377
     - 617
   * - Divider and VREF source, at VBIAS (uV rms)
     - 236
     - 219
     - 250
   * - Input pair, at VBIAS (uV rms)
     - 1505
     - 1117
     - 1829
   * - Total at VBIAS (mV rms)
     - 1.52
     - 1.14
     - 1.85

The divider and reference are limited by kT/C on the 1.5 pF at each comparator input.
The input pair dominates, and its figure is the coarser part of the estimate, because
it treats the first phase of the StrongARM as an ideal integrator and leaves out the
latch. Even so, 2 mV rms at VBIAS is small beside the 70 to 100 mV of ripple that the
pulse-skipping loop makes by design.

Area and layout
---------------

pump_core is drawn in Magic from the kit's device generators and measures 191.74 x
157.04 um (30111 um2). It passes DRC and LVS in its own configuration
(signoff/pump_core.toml), and its capacitance-only extraction is what every
whole-circuit row simulates. The other blocks are not drawn yet, so the macro has no
outline and no total area.

.. image:: plots/pump_core_layout.png
   :width: 600

What was not run or is open
---------------------------

The pending list of the sign-off configuration (signoff/pending) holds every open item
with its reason. In short:

- The stress rows (start-up, re-enable and the analog top's disable row) miss 2.0 V at
  the fast corner by 2 to 70 mV, in the clock generator's logic, and the disable row
  also misses it in the kit cells of ctrl at every corner. The pump core meets them.
- Efficiency at 100 uA meets 45 % at tt and slow and misses it at fast (44.8 %). The
  stretch row of 55 % is missed.
- The start-up and regulation benches leave ctrl out, so their supply current omits its
  0.8 uA in regulation (the losses bench includes it).
- plates_unit gives no figures at tt and slow on the new plate drivers (signoff/pending).
- The stress rows of the lower levels at fast miss 2.0 V on the same enable-edge node
  of the clock generator as the 3.6 V row.
- The model agrees with the transistors at 3.6 V at every corner, but the lower levels'
  agreement is recorded by ``make levels`` only (see "Model").
- The noise figures are an estimate from .noise and not a periodic noise analysis.
- Only pump_core and ctrl are laid out. The macro has no outline of its own.

Regenerating
------------

After a sign-off run of signoff/nesvolt.toml, ``make datasheet-tables`` rewrites the
tables and ``make load-sweep`` followed by ``make plots`` redraws the pictures (the
sweep takes 5 to 8 minutes on two cores). ``make plots`` fails if any run it reads is
missing. ``make noise`` repeats the noise estimate.
