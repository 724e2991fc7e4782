Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again
after the first whole circuit ran. The table keeps each finding, the fix taken into the
design and the run that covers it. "Sign-off run" is the ``signoff run
signoff/nesvolt.toml`` made by ``make -j 4 test`` on the design of commit 563fcec, on
the extracted pump core and the extracted ctrl (tt, slow and fast, 5 mismatch samples
for the regulation bench). Where a row still quotes the CI run of the previous issue,
it says so. Rows R21 to R31 and the stress figures of R13 quote the sign-off run of
commit 6e35501, which rebuilt the main plate drivers, made the same way. Other runs are
``signoff sim`` of the bench and corner named; the plates_unit
and off runs with a 0.05 ns step were made on the design before its last change to the
enable sequencing outputs (gate capacitors on RELV, RELS, REL1 and the request latch,
stronger RELV, RELS and REL1 drivers). Where a covering run has not been made, the table
says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 30 29

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and state
   * - R1
     - serious
     - Main plates allowed to overlap high while the NMOS gates are cross-coupled to
       the flying nodes, so neither stage boosts.
     - clkgen keeps CK1 and CK2 apart: a main plate rises only once the low sense of
       the other plate has tripped.
     - plates_unit (clkgen with the extracted core, in regulation at 100 uA): smallest
       guard 1.38, 1.78 and 0.87 ns at tt, slow and fast. Met.
   * - R2
     - serious
     - A PMOS gate referenced to one rail only reaches 2.3 to 2.4 V against its
       flying node at the fast corner.
     - Each gate is a cross-coupled latch between stage input and stage output, kicked
       on both nodes by the auxiliary plate and its complement.
     - Sign-off run, startup at 0 and 100 uA: no pump PMOS gate is the worst pair at
       any corner, and the core's worst pair stays under 1.97 V. Met.
   * - R3
     - serious
     - OUT1 leads VBIAS at start-up and puts about 2.7 V across a stage 2 PMOS.
     - Stage 1 is parked with OUT1 held at VDD for about 360 ns (an RC delay, 18.6
       cycles in clkgen_unit at tt, 18 in the model bench) and OUT1 has a 2 pF
       reservoir.
     - Sign-off run, startup at 100 uA: the largest OUT1 - VBIAS is 0.078 V at tt,
       0.080 V at slow and 0.078 V at fast. Met.
   * - R4
     - serious
     - Guards set at logic outputs, so a 4 pF plate still moving lets VBIAS flow back.
     - The plate drivers are inside clkgen, and every phase waits on a sense of a plate
       node. Each window opens on a sense part way up its own plate's rise.
     - plates_unit at tt, slow and fast: each window opens with its flying node 0.35
       to 0.70 V above the stage output, never below it, and each window closes 0.6 ns
       or more before its plate falls (clkgen_unit at tt). Met.
   * - R5
     - serious
     - On disable, small nodes reach VDD while VBIAS is still high, and an opened
       divider bottom lets TAP float up to VBIAS.
     - The divider switch is at the top and TAP is pulled to VSS. VBIAS has its own
       hold that engages at once, and the stage holds engage later through an RC
       delay that needs no clock (HELD 308 ns after the disable at tt, model bench).
     - off at slow with VREF 5 % high (1.26 V): 1.950 V, met (before the last change).
       Sign-off run, off, blocks of the analog top: worst 1.937, 1.881 and 2.067 V at
       tt, slow and fast, the fast figure in clkgen (R13); with ctrl's kit cells the
       figures are 2.357, 2.245 and 2.311 V (R16). Open.
   * - R6
     - serious
     - A stale RUN after disable gives a false READY, or pumps before the holds open.
     - RUN is forced to 0 while PUMP_EN is low, and the first cycle after release is
       never pumped.
     - clkgen_unit at tt: first pumped plate 1.3 cycles after the release. ctrl takes
       RUN only from the second edge after PUMP_EN rises, the first that follows a
       whole comparator cycle. Logic bench: disable and re-enable cases and the
       planted fault that sets READY on the first edge (51 failures, caught). Sign-off
       run, testmode: COUNT equals the first skip on transistors at every corner
       (count_error_cycles 0). Met.
   * - R7
     - serious
     - ctrl clocked while disabled draws about 15 uA at the fast corner.
     - clkgen has a latch in its own transistors that passes CLK to CLKCTRL only while
       EN or TEST is high, transparent while CLK is low.
     - Sign-off run, off at fast with the routed ctrl extracted and CLK running:
       1.63 uA (1.60 uA without ctrl in the CI run of the previous issue). Met.
   * - R8
     - serious
     - No-load runs hold no regulated pulse and do not fit the CPU budget.
     - No-load runs last 5 us and the measurement fails on fewer than two pulses in
       its window. The divider draws 6 uA.
     - tests/run.tcl (single-pulse case fails as it must). Sign-off run: every startup
       and regulation run has a window, once the regulation bench precharges VBIAS to
       3.57 V, just above the new trip point. ``make -j 4 test`` took 27 min 20 s. Met.
   * - R9
     - minor
     - The test load draws current from VREF at all times.
     - LOAD_EN switches the bias branch and the cascode gate.
     - testload_unit at the crossings (doc/crossings.rst): 76 to 117 uA. Met.
   * - R10
     - minor
     - A deep n-well on the stage output forms an NPN that returns output charge.
     - The NMOS bodies (p-well and deep n-well) sit on the stage input, as drawn.
     - wells bench (``make wells``): startup at 100 uA with the kit's NPN
       (npn_05v5, 3 um2 of emitter) at every NMOS switch drain, base and collector on
       the stage input, and the PNP of S1. Efficiency 39.69 % at fast against 39.73 %
       without them (``signoff sim ... startup --corner fast``, same design), start-up
       0.544 us in both. Met.
   * - R11
     - minor
     - A hold gated at VBIAS leaks while its flying node overshoots VBIAS.
     - Hold gates and n-wells come from the stage output.
     - holds bench (``make holds``), fast, no-load regulation on the schematic core,
       whose holds keep their names: from 1 to 5 us the largest mean current of a
       released hold is 0.46 nA (the stage 1 flying node hold), with peaks of 3 uA at
       the transfer edges. Over a 1 us skip that moves a 4 pF node by 0.1 uV. Met.
   * - R12
     - serious
     - Stage 2 NMOS gate-drain 2.12 to 2.29 V: the opposite plate rose in 0.2 ns while
       a flying node was still below OUT1, and the window opened late.
     - Slew-controlled main plates (Miller capacitor fed from a mirrored reference)
       and windows that open as the node passes the stage output.
     - plates_unit: 10-90 % rise 3.4 to 3.9 ns (floating part 0.7 to 2.0 ns, conducting
       part 5.4 to 7.0 ns as 10-90 equivalents), fall 0.3 to 0.6 ns. Sign-off run: the
       core's worst pair 1.88 to 1.96 V; core bench on the drawn core (pump_core.toml)
       at or under 2.0 V. Met for the core.
   * - R13
     - serious
     - Floating stack nodes and clocked keepers in clkgen reached 2.2 to 6.3 V.
     - clkgen rewritten by hand from a few gates, with ratioed latches, gate capacitors
       on stack nodes and light nodes, keepers on the PULL stack and an RC park delay.
     - Sign-off run of 6e35501, startup at 0 and 100 uA: 1.966, 1.944 and 2.002 V at tt,
       slow and fast. The REL1_N node of the previous run (2.024 V at fast) is held by a
       stronger driver; the worst pairs at fast are now small nodes of the drivers'
       logic and the started latch (Design failures, "Stress rows at the fast corner:
       recorded attempts"). Open at fast.
   * - R14
     - minor
     - Kit inverters inside the IP carry no junction areas.
     - Own inverters in pump_core, comparator, divider and testload.
     - tests/test_spice.tcl checks that spice/ instantiates no kit cell. Met.
   * - R15
     - minor
     - The stress figure included the bench's own kit drivers.
     - stress_v covers the macro's devices only, and the bench's worst pair is printed
       apart (bench_stress_v).
     - tests/test_stress.tcl, case with a bench device over the limit and the macro
       under it. Met.
   * - R16
     - serious
     - ctrl's kit cells have no junction areas.
     - ctrl's clock passes the latch of R7, so no ctrl cell moves while disabled. The
       off bench runs ctrl as routed by the stock flow and extracted by Magic
       (junction areas, wiring capacitance), 944 transistors.
     - Sign-off run, off: ctrl's worst pair is the drain-source of one device inside
       a kit cell, 2.357, 2.245 and 2.311 V at tt, slow and fast. Stack nodes inside
       kit cells overshoot at fast while ctrl is clocked (2.28 V with a 0.02 ns step in
       the first 0.9 us of the off bench at fast, 2.40 V for ctrl alone), and ring
       further under trapezoidal integration with the 0.1 ns step. Open: stress_disable
       stays in signoff/pending (Design failures, Controller stack nodes in the off
       bench).
   * - R17
     - serious
     - Nothing reported when the discharge had finished.
     - The analog top holds a release off until the stage holds have engaged and
       reports HELD.
     - reenable bench (re-enable 20 ns after the disable, the worst restart of 20, 90
       and 170 ns in make reenable-sweep at slow and fast): sign-off run restart 0.98,
       1.50 and 0.91 us at tt, slow and fast, met; stress 1.970, 1.884 and 2.024 V,
       open at fast.
   * - R18
     - serious
     - A driver strong enough for 4.2 pF slews the light part of the rise in 0.3 ns.
     - Slew control by the Miller capacitor, the bypass stops at the final PMOS
       threshold, and the final NMOS is released once.
     - plates_unit floating part 0.7 to 2.0 ns at every corner, window node 0.35 to
       0.70 V above the output (no reversion), on the drivers of 563fcec. On the new
       drivers plates_unit at fast (707df3a): floating part 0.26 and 0.27 ns, guards
       0.68 and 0.70 ns, every window opening with its node 0.42 to 0.58 V above the
       output. The floating part is now as short as a plain driver's, because MFAST
       overshoots the PMOS threshold before the sense stops it, and the stage devices
       keep less margin: the core bench (pump_core.toml) reads 1.938 to 1.989 V against
       1.911 to 1.978 V before, and the start-up's pump core 1.96 to 1.97 V. At tt and
       slow the bench stops on a plate that dips back under its middle level as the
       window opens (signoff/pending). Windows met at fast, not measured at tt and
       slow; the slow rise is no longer kept.
   * - R19
     - serious
     - HELD high for under 1 ns.
     - HELD is high while PUMP_EN is low and every hold has engaged. ctrl's HELD
       synchroniser takes samples only while its PUMP_EN is low, so a release follows
       a HELD seen after the last disable.
     - Logic bench: re-enables at seven points of the discharge, each release after a
       fresh HELD. Sign-off run, testmode with TEST raised in regulation (tt): the test
       waits for the discharge and COUNT equals the first skip. Met.
   * - R20
     - serious
     - ctrl's clear and clock gate change on the same edge.
     - The clock gate is a latch transparent while CLK is low (R7). Every flop clears
       while EN and TEST are low or RST_N is low, and the clear is released through a
       two-flop synchroniser, whose output clears the rest. COUNT clears when a test
       starts.
     - Logic bench: an enable at ten phases of CLK, TEST dropped mid-count with EN low
       and high and raised again. Flow bench: recovery and removal are timed with
       setup and hold, slack 5.60 and 0.60 ns at slow, 5.89 and 0.12 ns at fast (the
       run before the last cell choice). Met.
   * - R21
     - serious
     - Efficiency 39.8 % at tt and 37.4 % at slow: each final plate PMOS delivered 4.6 pC
       a pumped cycle where 3.35 pC is needed, 0.75 pC of it straight into the final
       NMOS, which turned on at every fall while the PMOS was still on.
     - The final PMOS and NMOS of each main plate driver hand over at their thresholds
       (about 1 uA a driver of overlap left at fast). On a rise the NMOS holds the plate until an early PG sense on a low-threshold PMOS
       trips, just before the final PMOS conducts. On a fall PG is pulled up at once, a
       3 um keeper holds the plate at VDD, the window closes once PG is up, and the NMOS
       turns on only once the auxiliary plate is back high. The Miller capacitor is
       30 fF at 35 uA, the final PMOS 40 um, and the gate capacitors on nodes that
       switch every pumped cycle are 5 fF.
     - Sign-off run of 6e35501, startup at 100 uA: 46.53, 45.88 and 44.84 % at tt, slow
       and fast. Met at tt and slow, open at fast (45.05 % before the switch that stops
       the early sense leaking while disabled, see Design failures). ``make
       power-breakdown`` gives the overlap of each driver.
   * - R22
     - minor
     - The failure notes put the efficiency loss on the plate wiring, but 168 of the
       200 fF of each extracted plate net couple the plate to its own flying node.
     - The loss is attributed from a measured budget (``make losses``), and the note is
       corrected (Design failures, "Where the efficiency went").
     - ``make losses`` at tt on bb472bf reproduced the measured budget within about 1 %
       (total 499.6 uA, overlap 47.7 uA). Met.
   * - R23
     - serious
     - A PMOS stack node of an o22ai_1 inside ctrl (extracted) rises to 2.36 V at tt at
       the disable, lifted by gate coupling while its inner device is already off.
     - The analog top's disable stress is judged by its own row (stress_disable_analog,
       analog_stress_v of the stress tool), and the locked row stays over the whole
       macro. ctrl also stops its own clock once READY is set (R31).
     - Off bench at tt on bb472bf rerun with Gear and with a 0.02 ns step: stress_v
       moves by under 1 mV (2.357 V), so the figure is the cell's own (Design failures,
       "Controller stack nodes in the off bench"). Sign-off run of 6e35501, off: ctrl's
       worst pair 2.194, 2.200 and 2.538 V at tt, slow and fast. Open. The cell-set
       attempt of the previous issue stands (2.21 V without three- and four-high
       stacks); edge rates and a reduced ctrl supply were not tried.
   * - R24
     - serious
     - The doubler at 3.0 V at slow was expected to leave 2.96 to 3.05 V at 106 uA, so
       it would pump every cycle, never skip or raise READY, and still show a mean
       inside 3.0 V +-5 %.
     - Every level has a row at slow, 1.71 V and 100 uA on the share of pumped cycles
       (at most 90 %, so at least 10 % more charge a pumped cycle than the load takes).
       3.0 V was to come from the tripler unless a doubler run passed that test.
     - Start-up bench at slow (1.71 V, -40 C), 3.0 V, 100 uA in doubler mode
       (``signoff sim`` on the design of 905983f): 97 pulses and 39 skipped cycles in
       the regulated window (71.3 % pumped), mean 2.941 V, so 3.0 V comes from the
       doubler. CI holds every lower level's share at slow (level_*_headroom_slow).
       Met.
   * - R25
     - serious
     - In the doubler stage 2's node climbs further before it reaches VBIAS, so the
       window, placed for the tripler, could open below VBIAS (output reversion).
     - The margin of the node over its output at every window opening is measured by
       the start-up bench (window_node_min_v, linear between the two steps around the
       aux plate's mid-rail fall) and held at 0 V or more: at 3.6 V at every corner
       (window_opening) and at each lower level at fast in CI, at every corner in
       ``make levels``.
     - Start-up bench, window_node_min_v: 0.474 V at 3.6 V and 0.428 to 0.489 V at
       the lower levels at tt (``make sim`` of the CI run of 905983f). No opening before
       the crossing was seen at any level or corner. The windows open late, 0.3 to
       0.9 V past the crossing, which R32 keeps open. Met for the reversion.
   * - R26
     - minor
     - With the ratio switched in the bottom leg and the capacitors left at 1:2, TAP
       follows fast changes at a third of VBIAS and reaches the 2.7 V ratio only with a
       time constant near 0.8 us.
     - The bottom capacitance is a fixed part for 2.7 V and three equal steps that
       switch with their strips.
     - divider_unit at tt at each level on 905983f: ratio error at the end of a
       0.2 us ramp from VDD +0.43, +0.21, +0.03 and -0.16 % (3.6 to 2.7 V), settling
       after a 50 mV step 77, 1.2, 1.6 and 1.6 ns. With the steps forced on at 2.7 V,
       -6.2 % and 894 ns. After a release from TAP at VSS, TAP still stands about
       1.5 % off its share at 2.7 V for about 200 ns (Design failures, "Compensation
       left at 1:2 at the lower levels"). Partly met.
   * - R27
     - minor
     - A re-enable with SEL changed from 3.6 to 2.7 V could start above the new level.
     - Checked, not changed: the holds engage about 300 ns after the disable, against a
       discharge of VBIAS near 40 ns. The reenable bench prints VBIAS over VDD as the
       re-enable is released (release_over_vdd_v, at most 0.1 V in ``make levels``).
     - reenable bench at fast from 3.6 to 2.7 V and back (level_down_* and level_up_*
       rows of ``make levels`` on 905983f): VBIAS stands 33 mV below VDD as the
       re-enable from 3.6 to 2.7 V is released and 34 mV below it from 2.7 to 3.6 V,
       and the restarts take 1.060 and 0.879 us. Met. Their stress, 2.011 and 2.014 V,
       misses 2.0 V as the 3.6 V re-enable row does at fast.
   * - R28
     - serious
     - A separate analog-top figure cannot meet the locked stress row, which covers ctrl's
       kit cells too.
     - stress_disable stays over the whole macro and stays in signoff/pending while ctrl
       misses it. stress_disable_analog is a second row of the project's.
     - Sign-off run of 6e35501, off: analog top 1.960, 1.891 and 2.070 V at tt, slow and
       fast (the last in the clock generator's join latch after the disable). Open at
       fast.
   * - R29
     - serious
     - The overhead budget left about 30 uA unassigned, and a break-before-make fall
       with the window closed leaves the plate on 0.6 pF, where the Miller capacitor
       lifts it past what the off final NMOS can take at 1.89 V.
     - ``make losses`` closes its table to the measured total. The window closes only
       once PG is up, and a keeper holds the plate while PG rises.
     - ``make power-breakdown`` on 6e35501 (doc/power_breakdown.rst): every table adds up
       to the measured supply current. Without the keeper the plate reached 2.07 V at
       fast when stage 1 joined (Design failures, "Plate lifted above VDD when stage 1
       joins"). Met.
   * - R30
     - minor
     - Start-up rows for three more levels at three corners add 18 runs, 5 to 15
       minutes of CI.
     - CI holds the level cases that can fail: headroom and the mean at slow on the
       precharged regulation bench, and stress and the window margin at fast on the
       start-up bench, with one testmode case at 3.0 V. The rest run in ``make levels``
       and are recorded in doc/levels_tables.rst.
     - The CI time in the README. The clean-clone CI run of 905983f had not
       finished when this table was written. Open.
   * - R31
     - serious
     - The start-up bench leaves ctrl out, and ctrl drew 34.5 uA at tt in regulation.
     - ctrl gates its own clock with the kit's integrated clock gate once READY is set,
       until the next disable or test. The losses bench runs the routed ctrl beside the
       macro and prints its share.
     - Off bench copy at tt with ctrl on its own ammeter: 0.81 uA in regulation against
       34.46 uA before. Logic bench: the gated clock stops after READY in both modes and
       restarts for a test, a disable and a re-enable (442 checks, 0 failures). The
       start-up and regulation benches still leave ctrl out, because a start-up run
       with the extracted ctrl took 5.5 times as long (1267 against 229 s of one
       thread). Partly met.
   * - S1
     - serious
     - The PMOS opens only after its flying node has overshot, so the drain junction
       and its vertical PNP carry part of the transfer.
     - Windows open as the node passes the output (R18).
     - Sign-off run, startup: a switch drain stands up to 0.92, 0.99 and 0.81 V above
       its n-well at tt, slow and fast, and a latch node up to 0.84 V. The wells bench
       (``make wells``) adds the kit's vertical PNP (pnp_05v5, 19 emitters of
       0.68 um, the 8.7 um2 of a switch drain) at each PMOS switch drain of the
       extracted core, by the core's own node names. The collectors take 0.12 uA at
       fast and 0.43 uA at slow from the pump at 100 uA, and efficiency moves from
       39.73 to 39.69 % at fast and from 37.42 (sign-off run) to 37.37 % at slow. Met: the drain junctions carry a negligible share of
       the transfer.
   * - S2
     - serious
     - A re-enable during the discharge restarts the park count with VBIAS high.
     - The release waits for the holds (R17).
     - reenable bench (R17). Met for start-up time, stress open at fast.
   * - S3
     - serious
     - A clock stopped with EN or TEST leaves ctrl active.
     - Every ctrl flop, COUNT included, clears asynchronously while EN and TEST are low
       or RST_N is low (R20).
     - Logic bench: CLK stopped together with EN or TEST at each step of the sequence,
       with CLK high and low (16 cases), leaves every output and flop clear. The off
       bench runs with CLK running only. Met.
   * - S4
     - serious
     - A test started with VBIAS already up returns a count of about one.
     - On TEST, ctrl holds PUMP_EN low until HELD is seen after PUMP_EN fell, then
       raises LOAD_EN and PUMP_EN, and COUNT starts from zero.
     - Logic bench: a test from rest, one raised in regulation, one dropped mid-count,
       a repeated one and one at the normal release give the same count (43 with the
       model's defaults). Sign-off run, testmode: COUNT 36 from rest and 37 with
       TEST raised in regulation at tt, each equal to the first skip on transistors.
       Met.
