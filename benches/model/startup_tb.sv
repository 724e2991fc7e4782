// Start-up of the real-number model from enable at one load.
`timescale 1ns/1ps

module startup_tb;

  logic clock = 1'b1;
  logic enable = 1'b0;
  logic clock_control, run, held;
  real stop_ns;

  nesvolt_model model (
    .CLK(clock), .EN(enable), .TEST(1'b0), .PUMP_EN(enable), .LOAD_EN(1'b0),
    .CLKCTRL(clock_control), .RUN(run), .HELD(held)
  );

  // The transistor decks run a 50 MHz clock that falls at 0 and enable at 100 ns.
  always #10 clock = ~clock;

  initial begin
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      stop_ns = 4000.0;
    #100.1 enable = 1'b1;
    #(stop_ns - 100.1);
    $finish;
  end

endmodule
