Block benches at the crossings
==============================

The locked corners tie slow process to cold and low supply, and fast process to hot and
high supply. Before the corners count as closed, each block's shortest bench also runs
at the crossings of the specification's ranges that those corners leave out. We run them
outside CI from benches/crossings/crossings.toml, which holds the same block benches as
signoff/nesvolt.toml with the crossings below as its corners. VREF is 1.2 V at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 38

   * - Crossing
     - Process
     - VDD (V)
     - Temp. (C)
     - Passives (res, cap)
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high, low
   * - slow_hot
     - ss
     - 1.71
     - 105
     - high, low
   * - fast_hot_low_supply
     - ff
     - 1.71
     - 105
     - low, high
   * - slow_passives_fast
     - ss
     - 1.71
     - -40
     - low, high
   * - fast_passives_slow
     - ff
     - 1.89
     - 105
     - high, low
   * - fast_cold
     - ff
     - 1.89
     - -40
     - low, high
   * - typical_high_supply
     - tt
     - 1.89
     - 27
     - typical

The block benches run at the first five. The locked corners reach 1.89 V only at 105 C,
so they do not bound the voltage stress, which follows the supply. The start-up bench at
100 uA therefore runs at fast_cold and typical_high_supply, and only there, with the
pump core extracted as in the sign-off configuration. At 1.89 V with slow transistors,
and with typical transistors at -40 C, the start-up bench fails the efficiency and
stress rows. The block benches keep the schematic core (``signoff sim --schematic``).

Running them
------------

``make crossings`` runs every bench at its crossings. The comparator, divider and test
load results come from::

    make crossings CROSSING_BENCHES="comparator_unit divider_unit testload_unit"

the clock generator and pump core results from the same target with
``CROSSING_BENCHES="clkgen_unit pump_unit"``, and the start-up results with
``CROSSING_BENCHES=startup``. The target runs two simulations at a time and
benches/crossings/table.tcl writes every printed figure into build/crossings/table.md,
with the worst stress pair of each run (and of the analog top alone where the bench
prints it) and every failed run.

A block passes at a crossing when its bench runs to the end, no 1.8 V device of the
block exceeds 2.0 V (stress_v, the specification's invariant) and the block does its
job:

- comparator: no wrong decision at +-5 mV, at +-300 mV and with TAP at 0.6 V as after
  a release (errors = 0), none either with the step limited to 1 ns as in the top-level
  benches (errors_1ns = 0), and RUN held low while PUMP_EN is low.
- divider: TAP/VBIAS within 0.2 % of the ratio of its segment lengths (204 over 604,
  0.3377), and TAP below 0.1 V within 100 ns of the disable.
- testload: a load current of 70 to 140 uA from 2 to 4 V on VBIAS, the -30 to +40 %
  spread that the datasheet states.

The start-up bench is held to the specification's rows at 100 uA: stress_v at most
2.0 V, startup_us at most 2.0 us, mean VBIAS from 3.42 to 3.78 V, ripple at most 200 mV
and efficiency_pct at least 45 %.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 22 8 54

   * - Bench
     - Crossing
     - Result
     - Key figures
   * - comparator_unit
     - slow_cold
     - pass
     - errors 0, errors_1ns 0, RUN delay 1.64 ns at 5 mV, RUN while disabled 17 mV,
       stress 1.842 V
   * - comparator_unit
     - slow_hot
     - pass
     - errors 0, errors_1ns 0, delay 1.59 ns, RUN while disabled 32 mV, stress 1.776 V
   * - comparator_unit
     - fast_hot_low_supply
     - pass
     - errors 0, errors_1ns 0, delay 1.22 ns, RUN while disabled 34 mV, stress 1.748 V
   * - comparator_unit
     - slow_passives_fast
     - pass
     - errors 0, errors_1ns 0, delay 1.77 ns, RUN while disabled 17 mV, stress 1.832 V
   * - comparator_unit
     - fast_passives_slow
     - pass
     - errors 0, errors_1ns 0, delay 0.98 ns, RUN while disabled 40 mV, stress 1.943 V
       (tap input device drain-source, TAP at 0.6 V)
   * - divider_unit
     - slow_cold
     - pass
     - ratio 0.33739, 5.49 uA, settles in 61 ns, TAP falls in 18 ns, stress 1.727 V
   * - divider_unit
     - slow_hot
     - pass
     - ratio 0.33729, 5.09 uA, 65 ns, 30 ns, stress 1.730 V
   * - divider_unit
     - fast_hot_low_supply
     - pass
     - ratio 0.33723, 6.36 uA, 110 ns, 27 ns, stress 1.726 V
   * - divider_unit
     - slow_passives_fast
     - pass
     - ratio 0.33729, 7.32 uA, 88 ns, 23 ns, stress 1.727 V
   * - divider_unit
     - fast_passives_slow
     - pass
     - ratio 0.33734, 4.77 uA, 80 ns, 19 ns, stress 1.906 V
   * - testload_unit
     - slow_cold
     - pass
     - 76.1 uA at 3.6 V (75.8 at 2 V, 76.3 at 4 V), on in 11.9 ns, stress 1.763 V
   * - testload_unit
     - slow_hot
     - pass
     - 87.8 uA (87.5, 88.0), on in 12.6 ns, stress 1.753 V
   * - testload_unit
     - fast_hot_low_supply
     - pass
     - 117.4 uA (116.9, 117.6), on in 9.9 ns, stress 1.744 V
   * - testload_unit
     - slow_passives_fast
     - pass
     - 85.9 uA (85.6, 86.1), on in 9.2 ns, stress 1.763 V
   * - testload_unit
     - fast_passives_slow
     - pass
     - 95.0 uA (94.7, 95.2), on in 11.9 ns, stress 1.925 V
   * - clkgen_unit
     - slow_cold
     - pass
     - guard 1.57 ns, window closes 0.59 ns before its plate falls, main edges 4.0 to
       7.7 ns, park 17.9 cycles, disabled 0.78 uA
   * - clkgen_unit
     - slow_hot
     - miss
     - guard 0.11 ns, window close 0.95 ns, park 19.8 cycles, disabled 0.80 uA
   * - clkgen_unit
     - fast_hot_low_supply
     - pass
     - guard 0.45 ns, window close 0.44 ns, park 19.6 cycles, disabled 0.83 uA
   * - clkgen_unit
     - slow_passives_fast
     - miss
     - guard 0.07 ns, window close 0.65 ns, park 17.3 cycles, disabled 0.78 uA
   * - clkgen_unit
     - fast_passives_slow
     - open
     - guard 0.15 ns, window close 0.18 ns, park 20.2 cycles, disabled 0.92 uA;
       main_edge_ns is 459.9, so the bench's edge pairing failed there
   * - plates_unit
     - fast_hot_low_supply
     - pass
     - guard 1.30 ns, every main pulse opens its window (24 on each side), node 0.31 to
       0.49 V above the output as each window opens, main rise 3.3 to 3.5 ns
   * - plates_unit
     - fast_passives_slow
     - pass
     - guard 0.72 ns, every main pulse opens its window (22 on each side), node 0.49 to
       0.67 V above the output as each window opens, main rise 2.2 to 2.4 ns
   * - pump_unit
     - all five
     - pass
     - Open loop at 100 uA with ideal phases: VBIAS reaches 3.6 V in 0.76 to 1.20 us
       and ends at 4.43 V (slow_cold) to 4.94 V (fast_passives_slow).
   * - startup
     - fast_cold
     - miss
     - stress 2.047 V (xdut.xclk.xstage2.xdrive1.xpull.xna1 drain-source, 0.72 us),
       start-up 0.560 us, mean 3.568 V, ripple 116 mV, efficiency 45.4 %
   * - startup
     - typical_high_supply
     - miss
     - stress 2.034 V (xdut.xpump.x12 gate-drain, stage 2 NMOS, 3.34 us), start-up
       0.607 us, mean 3.565 V, ripple 105 mV, efficiency 45.2 %

Notes
-----

- The divider rows come from a run after its trip point was moved to 3.55 V (Design
  failures, Mean VBIAS at no load at slow). The ratio sits 0.14 % under that of the
  segment lengths at every crossing, from the top switch and the strip heads, as it sat
  0.13 % under 1/3 before the change.
- None of the comparator, divider or test load stopped working at a crossing, so none
  was changed for the crossings. The comparator ran with the load capacitors on its
  outputs and drains that were added for its voltage stress and for decisions under a
  1 ns step limit.
- At fast_hot_low_supply and slow_passives_fast every +-1 mV decision of the comparator
  goes the same way (errors_1mv = 10 of 20), so its offset there is above 1 mV, or
  3 mV at VBIAS. The fast corner of comparator_unit shows the same. These are exactly
  the runs with the cap corner high. The bench's TAP source is built from ideal
  resistors and capacitors, whereas VREF is decoupled by a MIM capacitor that follows
  the cap corner, so the kickback on the two inputs differs there and part of the offset
  may belong to the bench. It is far inside the 5 % regulation band and is listed, not
  mended.
- The clkgen_unit and pump_unit rows come from a second run on the finished clock
  generator (``make crossings CROSSING_BENCHES="clkgen_unit pump_unit"``). clkgen_unit
  drives fixed 4.4 pF plate loads, so its guard is shorter than with the pump (0.87 ns
  at the locked fast corner in plates_unit). At fast_passives_slow its guard is 0.29 ns,
  and at fast_hot_low_supply its window-close measure paired an auxiliary edge with the
  main pulse two periods later (-39.1 ns). plates_unit, which loads clkgen with the
  schematic pump core in regulation, was therefore run at those two crossings
  (``signoff sim benches/crossings/crossings.toml plates_unit --corner C``). With the
  real load the guards are 0.72 and 1.30 ns, over the 0.4 ns that the plan asks at
  fast, and every main pulse opened its auxiliary window with the node above the stage
  output, so neither clkgen_unit figure is a fault of the clock generator. clkgen_unit
  no longer measures the window opening, which needs the pump as the load.
- clkgen_unit and pump_unit have no stress post in crossings.toml, so no stress figure
  is given for them here.
- The startup rows come from one run of ``make crossings CROSSING_BENCHES=startup`` on the
  design of commit ecb2bb3 (the plate drivers of 6e35501), with the pump core extracted.
  Both crossings miss the 2.0 V stress limit. At fast_cold the worst pair is the stack
  of a plate driver's PULL gate at the start of a rise, the same kind of node as at the
  locked fast corner (2.002 V there). At typical_high_supply it is the stage 2 NMOS of
  the pump core in regulation, which has less margin since the rise of the new drivers
  starts faster (1.959 V at tt and 1.80 V). Start-up time, mean, ripple and efficiency
  are met at both. They stand in signoff/pending.
- The clkgen_unit rows come from ``make crossings CROSSING_BENCHES=clkgen_unit`` on the
  design of ecb2bb3. clkgen_unit drives fixed 4.4 pF plate loads, and with the new fall
  sequence (PG up, window closed, then the final NMOS) its guards shrink to 0.07 to
  0.15 ns at three crossings, where the clock generator before them gave 0.29 to
  1.93 ns. With the pump as the load plates_unit gives 0.68 and 0.70 ns at the locked
  fast corner, but it stops at tt and slow on the new drivers, and it was not rerun at
  the crossings, so the guard with the real load at the slow crossings is not known.
  These stand in signoff/pending.
- The plates_unit rows come from the clock generator before the new plate drivers.
