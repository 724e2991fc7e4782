// Controller pins as the one input and one output vector that ngspice's d_cosim takes.
`timescale 1ns/1ps

module ctrl_cosim (pins_in, pins_out);
  input  wire [5:0]  pins_in;   // CLK EN TEST RST_N RUN HELD, first in the instance list at the top
  output wire [10:0] pins_out;  // PUMP_EN LOAD_EN READY COUNT[7:0]

  ctrl controller (
    .CLK     (pins_in[5]),
    .EN      (pins_in[4]),
    .TEST    (pins_in[3]),
    .RST_N   (pins_in[2]),
    .RUN     (pins_in[1]),
    .HELD    (pins_in[0]),
    .PUMP_EN (pins_out[10]),
    .LOAD_EN (pins_out[9]),
    .READY   (pins_out[8]),
    .COUNT   (pins_out[7:0])
  );
endmodule
