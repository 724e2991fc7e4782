// Start-up of the real-number model from enable at one load.
`timescale 1ns/1ps

module startup_tb;

  logic clock = 1'b1;
  logic enable = 1'b0;
  logic clock_control, run, held;
  logic [1:0] level = 2'b00;
  string level_text;
  real stop_ns;

  nesvolt_model model (
    .CLK(clock), .EN(enable), .TEST(1'b0), .PUMP_EN(enable), .LOAD_EN(1'b0), .LEVEL(level),
    .CLKCTRL(clock_control), .RUN(run), .HELD(held)
  );

  // The transistor decks run a 50 MHz clock that falls at 0 and enable at 100 ns.
  always #10 clock = ~clock;

  // The SEL code of the run, 0 to 3, latched before the release.
  initial begin
    if ($value$plusargs("level=%s", level_text)) begin
      if (level_text.len() != 1 || level_text[0] < "0" || level_text[0] > "3") begin
        $display("startup_tb: +level=%s is not a SEL code from 0 to 3", level_text);
        $fatal(1);
      end
      level = level_text[0] - "0";
    end
    if (!$value$plusargs("stop_ns=%f", stop_ns))
      stop_ns = 4000.0;
    #100.1 enable = 1'b1;
    #(stop_ns - 100.1);
    $finish;
  end

endmodule
