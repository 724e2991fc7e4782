// Controller pins as the one input and one output vector that ngspice's d_cosim takes.
`timescale 1ns/1ps

module ctrl_cosim (pins_in, pins_out);
  input  wire [7:0]  pins_in;   // CLK EN TEST RST_N RUN HELD SEL[1:0], first in the instance list at the top
  output wire [12:0] pins_out;  // PUMP_EN LOAD_EN READY COUNT[7:0] LEVEL[1:0]

  ctrl controller (
    .CLK     (pins_in[7]),
    .EN      (pins_in[6]),
    .TEST    (pins_in[5]),
    .RST_N   (pins_in[4]),
    .RUN     (pins_in[3]),
    .HELD    (pins_in[2]),
    .SEL     (pins_in[1:0]),
    .PUMP_EN (pins_out[12]),
    .LOAD_EN (pins_out[11]),
    .READY   (pins_out[10]),
    .COUNT   (pins_out[9:2]),
    .LEVEL   (pins_out[1:0])
  );
endmodule
