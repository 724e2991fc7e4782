// Self-checking bench of the controller around the real-number model, with the reset test.
`timescale 1ns/1ps

module ctrl_tb;

  // BENCH SIGNALS
  logic       CLK = 1'b0;
  logic       EN;
  logic       TEST;
  logic       RST_N;
  logic [1:0] SEL;
  logic       clock_running = 1'b1;
  wire        CLKCTRL;
  wire        RUN;
  wire        HELD;
  wire        PUMP_EN;
  wire        LOAD_EN;
  wire        READY;
  wire  [7:0] COUNT;
  wire  [1:0] LEVEL;

  always #10 if (clock_running) CLK = ~CLK;

  ctrl dut (
    .CLK(CLKCTRL), .EN(EN), .TEST(TEST), .RST_N(RST_N), .RUN(RUN), .HELD(HELD),
    .PUMP_EN(PUMP_EN), .LOAD_EN(LOAD_EN), .READY(READY), .COUNT(COUNT), .SEL(SEL), .LEVEL(LEVEL)
  );

  nesvolt_model model (
    .CLK(CLK), .EN(EN), .TEST(TEST), .PUMP_EN(PUMP_EN), .LOAD_EN(LOAD_EN), .LEVEL(LEVEL),
    .CLKCTRL(CLKCTRL), .RUN(RUN), .HELD(HELD)
  );

  // FIGURES
  integer failures = 0;
  integer checks = 0;
  integer unknown_outputs = 0;
  string  case_name = "setup";

  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("MISS %s at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  logic watch_unknowns = 1'b0;

  function automatic logic outputs_unknown();
    return (^{PUMP_EN, LOAD_EN, READY, COUNT, LEVEL}) === 1'bx;
  endfunction

  task automatic note_unknowns();
    if (outputs_unknown()) begin
      unknown_outputs = unknown_outputs + 1;
      if (unknown_outputs <= 5)
        $display("UNKNOWN %s at %0.1f ns: PUMP_EN %b LOAD_EN %b READY %b COUNT %b LEVEL %b",
                 case_name, $realtime, PUMP_EN, LOAD_EN, READY, COUNT, LEVEL);
    end
  endtask

  always @(PUMP_EN or LOAD_EN or READY or COUNT or LEVEL or CLK)
    if (watch_unknowns)
      note_unknowns();

  // EDGE TIMES
  realtime pump_rise = 0, pump_fall = 0, load_rise = 0, held_rise = 0, ready_rise = 0;
  real     ready_vbias = 0;

  always @(posedge PUMP_EN) pump_rise = $realtime;
  always @(negedge PUMP_EN) pump_fall = $realtime;
  always @(posedge LOAD_EN) load_rise = $realtime;
  always @(posedge HELD) held_rise = $realtime;
  always @(posedge READY) begin
    ready_rise = $realtime;
    ready_vbias = model.vbias;
  end

  // LEVEL AT THE RELEASE
  // LEVEL is loaded at the edge that raises PUMP_EN, so it is read just after that
  // edge, and a change at any later time while PUMP_EN is high counts as a move.
  logic [1:0] release_level = 2'b00;
  integer     level_moves = 0;
  real        level_volts [0:3] = '{3.6, 3.3, 3.0, 2.7};  // V for each SEL code

  always @(posedge PUMP_EN) begin
    #0.05;
    release_level = LEVEL;
  end

  always @(LEVEL) begin : level_watch
    realtime changed;
    changed = $realtime;
    #0.01;
    if (PUMP_EN === 1'b1 && changed > pump_rise)
      level_moves = level_moves + 1;
  end

  // REFERENCE SKIP
  // Kept apart from ctrl's own rule: the first skip is the first RUN = 0 that
  // follows a RUN = 1, counted in CLK rising edges after the edge of the release.
  integer  reference_edges = 0;
  integer  reference_count = -1;
  realtime reference_time = 0;
  logic    reference_busy = 1'b0;
  logic    reference_pumped = 1'b0;

  always @(posedge PUMP_EN) begin
    reference_busy = 1'b1;
    reference_pumped = 1'b0;
    reference_edges = 0;
    reference_count = -1;
  end

  always @(negedge PUMP_EN) reference_busy = 1'b0;

  always @(posedge CLK)
    if (reference_busy && PUMP_EN === 1'b1 && $realtime > pump_rise) begin
      reference_edges = reference_edges + 1;
      if (RUN === 1'b1)
        reference_pumped = 1'b1;
      else if (reference_pumped) begin
        reference_count = reference_edges;
        reference_time = $realtime;
        reference_busy = 1'b0;
      end
    end

  // Every release must follow a HELD that rose after the last disable and was
  // high at two clock edges.
  always @(posedge PUMP_EN) begin
    check(held_rise > pump_fall || pump_fall == 0, "PUMP_EN rose with no HELD since the last disable");
    check($realtime - held_rise >= 20.0, "PUMP_EN rose under a period after HELD");
  end

  // WAITS
  task automatic cycles(input integer count);
    repeat (count) @(posedge CLK);
  endtask

  // GATED CLOCK
  integer gated_edges = 0;

  always @(posedge dut.gated_clock) gated_edges = gated_edges + 1;

  function automatic logic [34:0] flops();
    return {dut.release_sync, dut.enable_sync, dut.test_sync, dut.held_sync, dut.select_sync,
            dut.decided, PUMP_EN, LOAD_EN, READY, COUNT, LEVEL};
  endfunction

  // Counts the edges of ctrl's own clock over a count of CLK periods. With
  // none expected, every flop must also hold.
  task automatic check_gated_edges(input integer periods, input integer expected, input string what);
    integer edges_before;
    logic [34:0] held_state;
    edges_before = gated_edges;
    held_state = flops();
    cycles(periods);
    #0.1;
    check(gated_edges - edges_before == expected,
          $sformatf("%s: %0d edges of the gated clock in %0d periods, %0d expected",
                    what, gated_edges - edges_before, periods, expected));
    if (expected == 0)
      check(flops() === held_state, {what, ": every flop held"});
  endtask

  // Waits for a signal to rise, for at most a count of CLK edges.
  `define AWAIT(signal, limit) \
    fork \
      wait (signal === 1'b1); \
      cycles(limit); \
    join_any \
    disable fork; \
    #0.1

  task automatic at_phase(input real offset);
    @(posedge CLK);
    #(offset);
  endtask

  task automatic rest();
    EN = 1'b0;
    TEST = 1'b0;
    RST_N = 1'b1;
    clock_running = 1'b1;
    `AWAIT(HELD, 40);
    cycles(3);
  endtask

  // CHECK GROUPS
  task automatic check_clear(input string what);
    check({PUMP_EN, LOAD_EN, READY, COUNT, LEVEL} === 13'd0, {what, ": every output low"});
    check({dut.release_sync, dut.enable_sync, dut.test_sync, dut.held_sync, dut.select_sync,
           dut.decided} === 13'd0, {what, ": every flop clear"});
  endtask

  // Normal start: PUMP_EN within three periods of EN or of HELD, READY at the reference skip.
  task automatic check_normal_start(input realtime enable_time, output integer edges);
    realtime start;
    `AWAIT(PUMP_EN, 60);
    start = held_rise > enable_time ? held_rise : enable_time;
    check(PUMP_EN === 1'b1, "PUMP_EN rises");
    check(pump_rise - start <= 60.0 + 0.5, $sformatf("PUMP_EN %0.1f ns after EN or HELD", pump_rise - start));
    `AWAIT(READY, 300);
    check(READY === 1'b1 && reference_count > 0 && ready_rise == reference_time,
          $sformatf("READY at the first skip (edge %0d, ready %0.1f ns, skip %0.1f ns)",
                    reference_count, ready_rise, reference_time));
    check(ready_vbias >= 0.95 * level_volts[release_level],
          $sformatf("VBIAS %0.3f V at READY, level %0d", ready_vbias, release_level));
    check(LOAD_EN === 1'b0 && COUNT === 8'd0, "no load and no count in normal mode");
    edges = reference_count;
  endtask

  // Test: LOAD_EN after HELD, PUMP_EN one period later, COUNT at the reference skip and held.
  task automatic check_test(input realtime test_time, output integer count);
    realtime start;
    `AWAIT(LOAD_EN, 80);
    start = held_rise > test_time ? held_rise : test_time;
    check(LOAD_EN === 1'b1 && PUMP_EN === 1'b0, "LOAD_EN rises ahead of PUMP_EN");
    check(load_rise > held_rise && load_rise - start <= 60.0 + 0.5,
          $sformatf("LOAD_EN %0.1f ns after TEST or HELD", load_rise - start));
    `AWAIT(PUMP_EN, 5);
    check(pump_rise - load_rise > 19.5 && pump_rise - load_rise < 20.5,
          $sformatf("PUMP_EN %0.1f ns after LOAD_EN", pump_rise - load_rise));
    `AWAIT(READY, 300);
    check(READY === 1'b1 && COUNT == reference_count && ready_rise == reference_time,
          $sformatf("COUNT %0d against the reference %0d", COUNT, reference_count));
    count = COUNT;
    check_gated_edges(12, 0, "test mode after READY");
    check(COUNT == count && READY === 1'b1 && LOAD_EN === 1'b1, "COUNT and READY held");
  endtask

  // CASES
  integer normal_edges;
  integer rest_count;
  integer count;
  integer edges;
  integer enable_edges;
  integer phase;
  integer delay;
  integer stop;
  realtime enable_time;

  function automatic integer gap(input integer index);
    case (index)
      0: return 10;
      1: return 50;
      2: return 100;
      3: return 150;
      4: return 175;
      5: return 185;
      default: return 250;
    endcase
  endfunction

  task automatic reset_cases();
    // RESET WITH UNKNOWN INPUTS
    case_name = "reset with unknown inputs";
    EN = 1'bx;
    TEST = 1'bx;
    SEL = 2'bxx;
    RST_N = 1'b0;
    force dut.CLK = 1'bx;
    force dut.RUN = 1'bx;
    force dut.HELD = 1'bx;
    #1;
    watch_unknowns = 1'b1;
    repeat (100) begin
      note_unknowns();
      #1;
    end
    check({PUMP_EN, LOAD_EN, READY, COUNT, LEVEL} === 13'd0, "outputs low in reset");
    release dut.CLK;
    release dut.RUN;
    release dut.HELD;
    EN = 1'b0;
    TEST = 1'b0;
    SEL = 2'b00;
    cycles(3);
    RST_N = 1'b1;
    repeat (100) begin
      note_unknowns();
      #1;
    end
    check_clear("after reset");
    rest();
  endtask

  task automatic main_cases();
    // NORMAL START FROM REST
    case_name = "normal start";
    at_phase(5.0);
    enable_time = $realtime;
    EN = 1'b1;
    check_normal_start(enable_time, normal_edges);
    $display("normal start: first skip %0d edges after the release", normal_edges);
    check_gated_edges(20, 0, "normal mode after READY");
    EN = 1'b0;
    #0.1;
    check_clear("disable");
    rest();

    // ENABLE AT EACH CLOCK PHASE
    for (phase = 0; phase < 10; phase = phase + 1) begin
      case_name = $sformatf("enable %0.1f ns after a CLK rise", 0.5 + 2.0 * phase);
      at_phase(0.5 + 2.0 * phase);
      enable_time = $realtime;
      EN = 1'b1;
      check_normal_start(enable_time, edges);
      check(edges == normal_edges, $sformatf("%0d edges to the first skip, %0d from rest", edges, normal_edges));
      rest();
    end

    // RE-ENABLE DURING THE DISCHARGE
    for (delay = 0; delay < 7; delay = delay + 1) begin
      case_name = $sformatf("re-enable %0d ns after a disable", gap(delay));
      EN = 1'b1;
      `AWAIT(READY, 300);
      check_gated_edges(30, 0, "before the disable");
      at_phase(3.0);
      EN = 1'b0;
      #(gap(delay));
      enable_time = $realtime;
      EN = 1'b1;
      check(PUMP_EN === 1'b0, "PUMP_EN low at the re-enable");
      enable_edges = gated_edges;
      check_normal_start(enable_time, edges);
      check(gated_edges > enable_edges, "gated clock running again after the re-enable");
      check_gated_edges(10, 0, "after READY again");
      check(pump_rise > held_rise && held_rise > enable_time - gap(delay),
            "release after the holds engaged");
      check(edges == normal_edges, $sformatf("%0d edges to the first skip, %0d from rest", edges, normal_edges));
      rest();
    end

    // TEST FROM REST
    case_name = "test from rest";
    at_phase(7.0);
    TEST = 1'b1;
    check_test($realtime, rest_count);
    $display("test from rest: COUNT %0d", rest_count);
    rest();

    // TEST ENTERED IN REGULATION
    case_name = "test entered in regulation";
    EN = 1'b1;
    `AWAIT(READY, 300);
    check_gated_edges(50, 0, "normal mode after READY");
    at_phase(4.0);
    enable_time = $realtime;
    TEST = 1'b1;
    check_gated_edges(4, 4, "test started");
    check(PUMP_EN === 1'b0 && READY === 1'b0 && LOAD_EN === 1'b0, "pump stopped for the test");
    check(HELD === 1'b0, "holds still open while VBIAS discharges");
    check_test(enable_time, count);
    check(count == rest_count, $sformatf("COUNT %0d, from rest %0d", count, rest_count));
    rest();

    // TEST AT THE NORMAL RELEASE
    // TEST reaches the mode logic one edge after PUMP_EN has risen in normal
    // mode, so the test must wait for a HELD taken after that short release.
    case_name = "test at the normal release";
    at_phase(5.0);
    EN = 1'b1;
    #25;
    enable_time = $realtime;
    TEST = 1'b1;
    `AWAIT(PUMP_EN, 10);
    check(PUMP_EN === 1'b1 && LOAD_EN === 1'b0, "normal release before the test is seen");
    cycles(2);
    check(PUMP_EN === 1'b0, "short release stopped");
    check_test(enable_time, count);
    check(count == rest_count, $sformatf("COUNT %0d, from rest %0d", count, rest_count));
    rest();

    // TEST DROPPED MID-COUNT, EN LOW
    case_name = "test dropped mid-count";
    TEST = 1'b1;
    `AWAIT(PUMP_EN, 80);
    cycles(rest_count / 2);
    #3;
    TEST = 1'b0;
    #0.1;
    check_clear("TEST dropped");
    #40;
    TEST = 1'b1;
    check_test($realtime, count);
    check(count == rest_count, $sformatf("COUNT %0d, from rest %0d", count, rest_count));
    rest();

    // TEST DROPPED MID-COUNT, EN HIGH
    case_name = "test dropped mid-count with EN high";
    EN = 1'b1;
    TEST = 1'b1;
    `AWAIT(PUMP_EN, 80);
    cycles(rest_count / 2);
    #3;
    TEST = 1'b0;
    cycles(4);
    check(LOAD_EN === 1'b0 && PUMP_EN === 1'b0 && COUNT === 8'd0, "test stopped, count cleared");
    enable_time = $realtime;
    check_normal_start(enable_time, edges);
    check(edges == normal_edges, $sformatf("%0d edges to the first skip, %0d from rest", edges, normal_edges));
    TEST = 1'b1;
    check_test($realtime, count);
    check(count == rest_count, $sformatf("COUNT %0d, from rest %0d", count, rest_count));
    rest();

    // REPEATED TEST
    case_name = "repeated test";
    TEST = 1'b1;
    check_test($realtime, count);
    at_phase(12.0);
    TEST = 1'b0;
    #20;
    TEST = 1'b1;
    check(COUNT === 8'd0 && READY === 1'b0, "count cleared for the new test");
    check_test($realtime, count);
    check(count == rest_count, $sformatf("COUNT %0d, from rest %0d", count, rest_count));
    rest();

    // EN CHANGED AFTER A TEST
    // Only EN's synchroniser moves, for two edges, and the test holds.
    case_name = "EN changed after a test";
    TEST = 1'b1;
    check_test($realtime, count);
    at_phase(6.0);
    EN = 1'b1;
    check_gated_edges(6, 2, "EN raised");
    check(COUNT == count && READY === 1'b1 && LOAD_EN === 1'b1 && PUMP_EN === 1'b1, "test held with EN high");
    at_phase(15.0);
    EN = 1'b0;
    check_gated_edges(6, 2, "EN dropped");
    check(COUNT == count && READY === 1'b1 && LOAD_EN === 1'b1 && PUMP_EN === 1'b1, "test held with EN low");
    EN = 1'b1;
    #37;
    enable_time = $realtime;
    TEST = 1'b0;
    check_gated_edges(3, 3, "test ended with EN high");
    check(LOAD_EN === 1'b0 && PUMP_EN === 1'b0 && COUNT === 8'd0 && READY === 1'b0, "test stopped, count cleared");
    check_normal_start(enable_time, edges);
    check(edges == normal_edges, $sformatf("%0d edges to the first skip, %0d from rest", edges, normal_edges));
    rest();

    // RESET DURING A START
    case_name = "reset during a start";
    EN = 1'b1;
    `AWAIT(PUMP_EN, 80);
    cycles(5);
    #2;
    RST_N = 1'b0;
    #0.1;
    check_clear("RST_N low");
    cycles(10);
    check_clear("RST_N held low");
    enable_time = $realtime;
    RST_N = 1'b1;
    check_normal_start(enable_time, edges);
    rest();

    // CLOCK STOPPED WITH EN OR TEST
    // Each stop comes 2 ns after a CLK edge, with CLK left high or low.
    for (stop = 0; stop < 16; stop = stop + 1) begin : stops
      logic test_mode;
      logic stop_high;
      integer point;
      test_mode = stop >= 8;
      stop_high = stop % 2;
      point = (stop % 8) / 2;
      case_name = $sformatf("%s stopped with CLK %s, %s", test_mode ? "TEST" : "EN", stop_high ? "high" : "low",
                            point == 0 ? "before the release" : point == 1 ? "at the release"
                            : point == 2 ? "mid start-up" : "after READY");
      if (test_mode)
        TEST = 1'b1;
      else
        EN = 1'b1;
      case (point)
        0: cycles(1);
        1: begin
          if (test_mode) begin
            `AWAIT(LOAD_EN, 80);
          end else begin
            `AWAIT(PUMP_EN, 80);
          end
        end
        2: begin `AWAIT(PUMP_EN, 80); cycles(10); end
        3: begin `AWAIT(READY, 300); cycles(5); end
      endcase
      if (stop_high) @(posedge CLK); else @(negedge CLK);
      #2;
      clock_running = 1'b0;
      EN = 1'b0;
      TEST = 1'b0;
      #50;
      check_clear("clock stopped");
      #300;
      check_clear("clock stopped 350 ns");
      rest();
    end

  endtask

  // OUTPUT LEVEL
  task automatic level_cases();
    integer code;

    // EVERY CODE
    // SEL changes with EN, the latest change that a release from rest still takes.
    for (code = 3; code >= 0; code = code - 1) begin
      case_name = $sformatf("level %0d from rest", code);
      at_phase(5.0);
      enable_time = $realtime;
      SEL = code;
      EN = 1'b1;
      check_normal_start(enable_time, edges);
      check(release_level === code && LEVEL === code,
            $sformatf("LEVEL %0d at the release and %0d at READY, SEL %0d", release_level, LEVEL, code));
      EN = 1'b0;
      #0.1;
      check_clear("disable");
      rest();
    end

    // SEL CHANGED WHILE ENABLED
    case_name = "SEL changed while enabled";
    enable_time = $realtime;
    SEL = 2'd1;
    EN = 1'b1;
    `AWAIT(PUMP_EN, 60);
    check(release_level === 2'd1, $sformatf("LEVEL %0d at the release, SEL 1", release_level));
    cycles(5);
    SEL = 2'd2;
    cycles(3);
    #0.1;
    check(dut.select_sync[3:2] === 2'd2 && LEVEL === 2'd1, "SEL synchronised in the start-up, LEVEL held");
    check_normal_start(enable_time, edges);
    at_phase(7.0);
    SEL = 2'd3;
    check_gated_edges(20, 0, "SEL changed after READY");
    check(LEVEL === 2'd1, "LEVEL held after READY");
    EN = 1'b0;
    #0.1;
    check_clear("disable");
    rest();
    enable_time = $realtime;
    EN = 1'b1;
    check_normal_start(enable_time, edges);
    check(release_level === 2'd3, $sformatf("LEVEL %0d at the next enable, SEL 3", release_level));
    rest();

    // SEL CHANGED WHILE DISABLED
    // ctrl has no clock and is cleared, so only the last code counts.
    case_name = "SEL changed while disabled";
    SEL = 2'd2;
    cycles(4);
    SEL = 2'd3;
    cycles(4);
    SEL = 2'd1;
    check({LEVEL, dut.select_sync} === 6'd0, "LEVEL and its synchroniser clear while disabled");
    cycles(4);
    at_phase(11.0);
    enable_time = $realtime;
    EN = 1'b1;
    check_normal_start(enable_time, edges);
    check(release_level === 2'd1, $sformatf("LEVEL %0d at the release, SEL 1", release_level));
    rest();

    // SEL CHANGED BETWEEN A RE-ENABLE AND ITS RELEASE
    // The release waits for the discharge, and SEL changes about 250 ns ahead of it.
    case_name = "SEL changed during the discharge";
    SEL = 2'd0;
    EN = 1'b1;
    `AWAIT(READY, 300);
    at_phase(3.0);
    EN = 1'b0;
    #50;
    enable_time = $realtime;
    EN = 1'b1;
    cycles(2);
    check(PUMP_EN === 1'b0 && HELD === 1'b0, "release waiting for the discharge");
    SEL = 2'd2;
    check_normal_start(enable_time, edges);
    check(release_level === 2'd2, $sformatf("LEVEL %0d at the release, SEL 2", release_level));
    rest();

    // SEL BITS RESOLVED APART
    // The first stage is left at 11 for one edge, as when SEL goes from 01 to 10 and
    // only bit 1 resolves new, and that mixed code must never reach LEVEL.
    case_name = "SEL bits resolved apart";
    SEL = 2'd1;
    EN = 1'b1;
    `AWAIT(READY, 300);
    at_phase(3.0);
    EN = 1'b0;
    #50;
    enable_time = $realtime;
    EN = 1'b1;
    cycles(4);
    #0.1;
    check(PUMP_EN === 1'b0 && LEVEL === 2'd1, "LEVEL 1 while the release waits");
    at_phase(2.0);
    SEL = 2'd2;
    @(posedge CLK);
    #0.1;
    force dut.select_sync = {dut.select_sync[3:2], 2'b11};
    #0.1;
    release dut.select_sync;
    repeat (3) begin
      @(posedge CLK);
      #0.1;
      check(LEVEL !== 2'd3, "no mixed code on LEVEL");
    end
    check(LEVEL === 2'd2, $sformatf("LEVEL %0d once both stages agree, SEL 2", LEVEL));
    check_normal_start(enable_time, edges);
    check(release_level === 2'd2, $sformatf("LEVEL %0d at the release, SEL 2", release_level));
    rest();

    // TEST MODE
    // SEL changes after READY in normal mode and again while the test waits for the
    // discharge, then during the count, which must still meet the reference skip.
    case_name = "SEL changed before the count";
    SEL = 2'd0;
    EN = 1'b1;
    `AWAIT(READY, 300);
    SEL = 2'd3;
    check_gated_edges(10, 0, "SEL changed after READY");
    at_phase(4.0);
    enable_time = $realtime;
    TEST = 1'b1;
    cycles(6);
    check(PUMP_EN === 1'b0 && HELD === 1'b0, "pump stopped for the test");
    SEL = 2'd1;
    check_test(enable_time, count);
    check(release_level === 2'd1 && LEVEL === 2'd1,
          $sformatf("LEVEL %0d at the test's release and %0d at READY, SEL 1", release_level, LEVEL));
    rest();

    case_name = "SEL changed during the count";
    SEL = 2'd2;
    TEST = 1'b1;
    `AWAIT(PUMP_EN, 80);
    check(release_level === 2'd2, $sformatf("LEVEL %0d at the test's release, SEL 2", release_level));
    cycles(4);
    SEL = 2'd0;
    `AWAIT(READY, 300);
    check(READY === 1'b1 && COUNT == reference_count && LEVEL === 2'd2,
          $sformatf("COUNT %0d against the reference %0d, LEVEL %0d", COUNT, reference_count, LEVEL));
    at_phase(12.0);
    TEST = 1'b0;
    #20;
    TEST = 1'b1;
    check(LEVEL === 2'd0, "LEVEL cleared between the tests");
    check_test($realtime, count);
    check(release_level === 2'd0, $sformatf("LEVEL %0d at the next test's release, SEL 0", release_level));
    rest();

    SEL = 2'd0;
    check(level_moves == 0, $sformatf("LEVEL moved %0d times while PUMP_EN was high", level_moves));
  endtask

  // SATURATION
  // Run apart with a load the pump cannot carry, so RUN never falls.
  task automatic saturation_cases();
    case_name = "count saturation";
    TEST = 1'b1;
    `AWAIT(PUMP_EN, 80);
    cycles(254);
    #1;
    check(COUNT == 8'd254 && READY === 1'b0, $sformatf("COUNT %0d after 254 edges", COUNT));
    cycles(1);
    #1;
    check(COUNT == 8'd255, $sformatf("COUNT %0d after 255 edges", COUNT));
    cycles(100);
    #1;
    check(COUNT == 8'd255 && READY === 1'b0, $sformatf("COUNT %0d held at 255", COUNT));
    check(model.vbias < 3.4, $sformatf("VBIAS %0.3f V held under the trip point", model.vbias));
    rest();

    case_name = "no skip in normal mode";
    EN = 1'b1;
    `AWAIT(PUMP_EN, 80);
    cycles(400);
    check(READY === 1'b0 && COUNT === 8'd0, "READY low and no count without a skip");
    rest();
  endtask

  initial begin
    reset_cases();
    if ($test$plusargs("saturation"))
      saturation_cases();
    else begin
      main_cases();
      level_cases();
    end
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #5ms;
    $display("ctrl_tb: no end within 5 ms of simulated time");
    $fatal(1);
  end

endmodule
