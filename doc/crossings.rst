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

Running them
------------

The comparator, divider and test load results come from::

    make crossings CROSSING_BENCHES="comparator_unit divider_unit testload_unit"

and the clock generator and pump core results from the same target with
``CROSSING_BENCHES="clkgen_unit pump_unit"``. The target runs two simulations at a time
and benches/crossings/table.tcl writes every printed figure into
build/crossings/table.md, with the worst stress pair of each run and every failed run.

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
     - guard 1.85 ns, window closes 1.24 ns before its plate falls, main edges 2.47 to
       4.45 ns, park 17.9 cycles, disabled 0.78 uA
   * - clkgen_unit
     - slow_hot
     - pass
     - guard 1.09 ns, window close 1.60 ns, park 19.7 cycles, disabled 0.80 uA
   * - clkgen_unit
     - fast_hot_low_supply
     - open
     - guard 0.60 ns, park 19.6 cycles, disabled 0.84 uA; window_close_ns is -39.1,
       which is not a timing the plates can have, so the bench's edge pairing failed
       there and the figure was not read further
   * - clkgen_unit
     - slow_passives_fast
     - pass
     - guard 1.93 ns, window close 1.26 ns, park 17.3 cycles, disabled 0.78 uA
   * - clkgen_unit
     - fast_passives_slow
     - miss
     - guard 0.29 ns, under the 0.4 ns that the plan asks at fast; window close
       0.94 ns, park 20.2 cycles, disabled 0.93 uA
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
