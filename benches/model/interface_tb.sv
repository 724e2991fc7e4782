// Self-checking bench of the model's ports: clock gate, release, first cycle and holds.
`timescale 1ns/1ps

module interface_tb;

  logic clock = 1'b1;
  logic clock_running = 1'b1;
  logic enable = 1'b0;
  logic test = 1'b0;
  logic pump_enable = 1'b0;
  logic load_enable = 1'b0;
  logic [1:0] output_level = 2'b00;
  logic clock_control, run, held;
  integer failures = 0;
  integer checks = 0;
  integer pulses;
  real level;
  realtime disable_time, held_time;

  nesvolt_model model (
    .CLK(clock), .EN(enable), .TEST(test), .PUMP_EN(pump_enable), .LOAD_EN(load_enable), .LEVEL(output_level),
    .CLKCTRL(clock_control), .RUN(run), .HELD(held)
  );

  always #10 if (clock_running) clock = ~clock;

  task automatic check(input logic condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL at %0t ns: %s", $realtime, message);
    end
  endtask

  always @(posedge clock_control) pulses = pulses + 1;

  // A pulse must be whole: CLKCTRL never rises after CLK or falls before it.
  always @(clock_control)
    if ($realtime > 0)
      check(clock_control === clock, "CLKCTRL moves apart from CLK");

  initial begin
    pulses = 0;

    // CLOCK GATE
    #1;
    check(held === 1'b1 && run === 1'b0, "not held at power-up");
    check(clock_control === 1'b0, "CLKCTRL not low at power-up");
    #4 enable = 1'b1;                   // in a high half, so this pulse is not passed
    #5;
    check(clock_control === 1'b0, "CLKCTRL passes the rest of a high half");
    #30;
    check(pulses == 1, "CLKCTRL does not pass the first whole pulse");
    #3 enable = 1'b0;                   // in a high half, so this pulse completes
    #3;
    check(clock_control === 1'b1, "CLKCTRL cut inside a pulse");
    #20;
    check(clock_control === 1'b0 && pulses == 2, "CLKCTRL passes a pulse after EN fell");
    test = 1'b1;
    #40;
    check(pulses == 4, "TEST does not open the clock gate");
    test = 1'b0;

    // RELEASE AND FIRST CYCLE
    @(negedge clock) #2 pump_enable = 1'b1;
    #1;
    check(held === 1'b0, "HELD high with PUMP_EN high");
    check(run === 1'b0, "RUN high before the first decision");
    @(posedge clock) #1;
    check(model.cycle == 0 && model.pump_cycle === 1'b0, "the first cycle after release is pumped");
    @(negedge clock) #1;
    check(run === 1'b1, "the first decision does not ask for a pulse with VBIAS low");
    @(posedge clock) #1;
    check(model.pump_cycle === 1'b1 && model.vbias > model.vbias_start, "RUN = 1 does not pump the next cycle");
    check(model.joined === 1'b0, "stage 1 joins at once");
    repeat (model.park_cycles + 1) @(posedge clock);
    #1;
    check(model.joined === 1'b1, "stage 1 never joins");
    repeat (200) @(posedge clock);
    level = model.vbias;
    check(level > 3.3 && level < 3.8, $sformatf("VBIAS %.3f V after 4 us, not regulated", level));

    // DISABLE WITH THE CLOCK STOPPED
    @(negedge clock) #1;
    clock_running = 1'b0;
    pump_enable = 1'b0;
    disable_time = $realtime;
    #1;
    check(run === 1'b0, "RUN stays high after the disable");
    check(held === 1'b0, "HELD rises before the discharge");
    @(posedge held);
    held_time = $realtime;
    check(held_time - disable_time > 0.99 * model.discharge_ns
          && held_time - disable_time < 1.01 * model.discharge_ns + 1.0,
          $sformatf("HELD after %.1f ns, the discharge takes %.1f ns", held_time - disable_time, model.discharge_ns));
    check(model.vbias < model.vdd + 0.01, "VBIAS not discharged by the time HELD rises");

    // TEST LOAD WHILE HELD
    load_enable = 1'b1;
    #1;
    check(model.vbias < model.vdd - 0.5 * model.testload_current * model.hold_resistance,
          "LOAD_EN draws nothing from VBIAS");
    load_enable = 1'b0;
    #1;

    // RELEASE DURING THE DISCHARGE
    clock_running = 1'b1;
    #5 pump_enable = 1'b1;
    repeat (100) @(posedge clock);
    @(negedge clock) #1 pump_enable = 1'b0;
    disable_time = $realtime;
    #50 pump_enable = 1'b1;
    #1;
    check(held === 1'b0 && model.released === 1'b0, "a release is accepted during the discharge");
    wait (model.released === 1'b1);
    check($realtime - disable_time > 0.99 * model.discharge_ns,
          "the release is accepted before the holds engaged");
    check(run === 1'b0, "RUN high at the delayed release");

    // DOUBLER
    // At 2.7 V stage 1 never joins and OUT1 stays on its hold.
    @(negedge clock) #1 pump_enable = 1'b0;
    @(posedge held);
    output_level = 2'b11;
    #5 pump_enable = 1'b1;
    repeat (model.park_cycles + 5) @(posedge clock);
    #1;
    check(model.joined === 1'b0, "stage 1 joins at level 11");
    check(model.out1 < model.vdd && model.out1 > model.vdd - 0.1, "OUT1 leaves its hold at level 11");
    repeat (200) @(posedge clock);
    level = model.vbias;
    check(level > 2.55 && level < 2.8, $sformatf("VBIAS %.3f V at level 11, not regulated near 2.7 V", level));

    // TRIPLER AT 3.3 V
    @(negedge clock) #1 pump_enable = 1'b0;
    @(posedge held);
    output_level = 2'b01;
    #5 pump_enable = 1'b1;
    repeat (model.park_cycles + 5) @(posedge clock);
    #1;
    check(model.joined === 1'b1, "stage 1 never joins at level 01");
    repeat (200) @(posedge clock);
    level = model.vbias;
    check(level > 3.15 && level < 3.4, $sformatf("VBIAS %.3f V at level 01, not regulated near 3.3 V", level));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
