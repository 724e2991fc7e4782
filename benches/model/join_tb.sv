// Effective OUT1 capacitance of the model, fitted to the join of stage 1 in the pump run.
`timescale 1ns/1ps

module join_tb;

  logic clock_control, run, held;
  real deficit, output_voltage, seconds, low, high, capacitance;
  integer cycles, step;

  nesvolt_model model (
    .CLK(1'b0), .EN(1'b0), .TEST(1'b0), .PUMP_EN(1'b0), .LOAD_EN(1'b0), .LEVEL(2'b00),
    .CLKCTRL(clock_control), .RUN(run), .HELD(held)
  );

  // Charge short of the settled output current over the cycles after the join,
  // with OUT1 starting where its hold left it.
  function automatic real model_deficit(input real trial);
    real settled, current, total, parked;
    integer half;
    model.out1_capacitance = 0.0;
    settled = model.pump_current(output_voltage, 1'b1, seconds);
    parked = model.pump_current(output_voltage, 1'b0, seconds);
    parked = model.middle;
    model.out1 = parked;
    model.out1_capacitance = trial;
    total = 0.0;
    for (half = 0; half < 2 * cycles; half = half + 1) begin
      current = model.pump_current(output_voltage, 1'b1, seconds);
      model.out1 = model.middle;
      total = total + (settled - current) * seconds;
    end
    return total;
  endfunction

  initial begin
    #1;
    if (!$value$plusargs("deficit=%f", deficit) || !$value$plusargs("output=%f", output_voltage)
        || !$value$plusargs("cycles=%d", cycles) || cycles < 1) begin
      $display("join_tb: needs +deficit=COULOMBS +output=VOLTS +cycles=N");
      $fatal(1);
    end
    seconds = 10e-9;
    low = 0.0;
    high = 100e-12;
    if (deficit <= model_deficit(low)) begin
      capacitance = 0.0;
    end else if (deficit > model_deficit(high)) begin
      $display("join_tb: a deficit of %g C needs more than %g F on OUT1", deficit, high);
      $fatal(1);
    end else begin
      for (step = 0; step < 40; step = step + 1) begin
        capacitance = 0.5 * (low + high);
        if (model_deficit(capacitance) < deficit)
          low = capacitance;
        else
          high = capacitance;
      end
      capacitance = 0.5 * (low + high);
    end
    $display("out1_capacitance = %.6g", capacitance);
    $finish;
  end

endmodule
