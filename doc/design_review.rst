Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table
keeps each finding, the fix taken into the design and the run that covers it. A second
set of cases (S1 to S4) was read against the plan later. "Run" names a ``signoff sim``
bench and corner. Where a covering run has not been made yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and state
   * - R1
     - serious
     - Main plates allowed to overlap high while the NMOS gates are cross-coupled to
       the flying nodes, so neither stage boosts.
     - clkgen keeps CK1 and CK2 apart with a guard sensed at the plates and keeps each
       PMOS window inside its own plate's high time.
     - clkgen_unit at tt, slow and fast: smallest guard 1.33, 1.85 and 0.91 ns.
       pump_unit at tt, open loop at 100 uA: OUT1 3.25 V, VBIAS 4.75 V. Run.
   * - R2
     - serious
     - A PMOS gate referenced to one rail only reaches 2.3 to 2.4 V against its
       flying node at the fast corner.
     - Each gate is a cross-coupled latch between stage input and stage output, kicked
       on both nodes by the auxiliary plate and its complement.
     - startup at tt, 0 and 100 uA: the pump's largest pair is the stage 2 NMOS
       gate-drain at 2.20 to 2.21 V, not the PMOS gate. Run at tt, unmet, open.
       Corners follow.
   * - R3
     - serious
     - OUT1 leads VBIAS at start-up and puts about 2.7 V across a stage 2 PMOS.
     - Stage 1 is parked for 24 cycles with OUT1 held at VDD. OUT1 also has a 2 pF
       reservoir (see the failure notes).
     - startup at slow and fast with OUT1 - VBIAS printed. Not run yet.
   * - R4
     - serious
     - Guards set at logic outputs, so a 4 pF plate still moving lets VBIAS flow back.
     - The plate drivers are inside clkgen and its phase latch takes feedback from the
       plate nodes through sense inverters.
     - clkgen_unit at three corners (window margins 0.50, 0.63 and 0.43 ns). The same
       margins with pump_core as the load at fast and slow are not run yet.
   * - R5
     - serious
     - On disable, small nodes reach VDD while VBIAS is still high, and an opened
       divider bottom lets TAP float up to VBIAS.
     - The divider switch is at the top and TAP is pulled to VSS. VBIAS has its own
       hold that engages at once, and the stage holds engage about 180 ns later
       through an RC delay that needs no clock.
     - off at tt and fast: the pump's largest pair stays at its start-up value
       (2.20 V at tt, 2.25 V at fast). The run with VREF 5 % high is not made yet.
   * - R6
     - serious
     - A stale RUN after disable gives a false READY, or pumps before the holds open.
     - RUN is forced to 0 while PUMP_EN is low. The comparator clock is armed by two
       flip-flops, so the first pumped cycle comes 2.3 cycles after release.
     - clkgen_unit first_pump_cycles 2.28 at tt. comparator_unit checks RUN while
       disabled. testmode after a disable is not built yet.
   * - R7
     - serious
     - ctrl clocked while disabled draws about 15 uA at the fast corner.
     - ctrl is not built yet. clkgen passes CLK through one gate only.
     - off at fast gives 0.13 uA without ctrl. The run with ctrl's netlist is open.
   * - R8
     - serious
     - No-load runs hold no regulated pulse and do not fit the CPU budget.
     - No-load runs last 5 us and the measurement fails on fewer than two pulses in
       its window. The divider draws 6 uA, which brings the no-load skip period to
       about 1 us.
     - tests/run.tcl (single-pulse case fails as it must). startup and regulation at
       tt with no load give a window. Run.
   * - R9
     - minor
     - The test load draws current from VREF at all times.
     - LOAD_EN switches the bias branch and the cascode gate.
     - testload_unit: VREF carries leakage only when disabled. Run.
   * - R10
     - minor
     - A deep n-well on the stage output forms an NPN that returns output charge.
     - The NMOS bodies (p-well and deep n-well) sit on the stage input.
     - The comparison with the well junctions added is not run yet.
   * - R11
     - minor
     - A hold gated at VBIAS leaks while its flying node overshoots VBIAS.
     - Hold gates and n-wells come from the stage output. A separate highest-node
       supply was not added.
     - Hold currents over a 5 us skip at fast are not recorded yet.
   * - S1
     - serious
     - The PMOS opens only after its flying node has overshot, so the PMOS drain
       junction and its vertical PNP carry part of the transfer, which the MOS model
       returns to the output.
     - Still open. The window opens after the plate's high sense. Opening it during
       the plate's rise and adding the kit's PNP to the simulated netlist are listed.
     - Open and listed.
   * - S2
     - serious
     - A re-enable during the discharge restarts the park count with VBIAS high.
     - Still open and listed. It needs the discharge to finish before a release.
     - Open and listed.
   * - S3
     - serious
     - A clock stopped with EN or TEST leaves ctrl active.
     - ctrl is not built yet. Its outputs must clear asynchronously while EN and TEST
       are low.
     - Not built yet, listed.
   * - S4
     - serious
     - A test started with VBIAS already up returns a count of about one.
     - ctrl is not built yet. Test mode must hold PUMP_EN low until VBIAS has
       discharged to VDD before counting.
     - Not built yet, listed.
