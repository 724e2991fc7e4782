// Nesvolt controller: pump release, output level, ready flag and the start-up count of the test mode.
module ctrl (
  input  logic       CLK,      // CLKCTRL, the gated clock from clkgen
  input  logic       EN,
  input  logic       TEST,
  input  logic       RST_N,
  input  logic       RUN,
  input  logic       HELD,
  output logic       PUMP_EN,
  output logic       LOAD_EN,
  output logic       READY,
  output logic [7:0] COUNT,
  input  logic [1:0] SEL,
  output logic [1:0] LEVEL     // SEL as taken at the release, read only while released
);

  // CLEAR
  // The five synchronisers are released straight from the clear, because their
  // first stages may resolve late by design. Every other flop waits for active,
  // which is released on a clock edge and timed for recovery and removal.
  logic       clear_n;
  logic [1:0] release_sync;
  logic       active;
  logic       gated_clock;  // CLK, stopped while READY holds

  assign clear_n = RST_N & (EN | TEST);
  assign active  = release_sync[1];

  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};

  // INPUT SYNCHRONISERS
  // HELD is taken only while PUMP_EN is low, so no sample from before a disable
  // can count as a hold seen after it.
  logic [1:0] enable_sync;
  logic [1:0] test_sync;
  logic [1:0] held_sync;
  logic [3:0] select_sync;  // SEL, first stage in [1:0]

  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) begin
      enable_sync <= '0;
      test_sync   <= '0;
      held_sync   <= '0;
      select_sync <= '0;
    end else begin
      enable_sync <= {enable_sync[0], EN};
      test_sync   <= {test_sync[0], TEST};
      held_sync   <= {held_sync[0], HELD} & {2{~PUMP_EN}};
      select_sync <= {select_sync[1:0], SEL};
    end

  // MODE
  // A sequence left running by the other mode is stopped and starts again from HELD.
  logic test_mode;
  logic normal_mode;
  logic restart;
  logic held_seen;

  assign test_mode   = test_sync[1];
  assign normal_mode = enable_sync[1] & ~test_sync[1];
  assign held_seen   = held_sync[1];
  assign restart     = normal_mode ? LOAD_EN
                     : test_mode   ? PUMP_EN & ~LOAD_EN
                     : 1'b1;

  // SEQUENCE AND COUNT
  // The comparator makes its first decision only after the first whole clock
  // pulse that follows the release, so RUN at the first edge after PUMP_EN rises
  // is still the value held while disabled; decided marks the edges from the
  // second one on, and COUNT gives the index of that edge from the release.
  logic decided;

  always_ff @(posedge gated_clock or negedge active)
    if (!active) begin
      PUMP_EN <= 1'b0;
      LOAD_EN <= 1'b0;
      READY   <= 1'b0;
      decided <= 1'b0;
      COUNT   <= '0;
    end else if (restart) begin
      PUMP_EN <= 1'b0;
      LOAD_EN <= 1'b0;
      READY   <= 1'b0;
      decided <= 1'b0;
      COUNT   <= '0;
    end else begin
      LOAD_EN <= LOAD_EN | (test_mode & held_seen);
      PUMP_EN <= PUMP_EN | (test_mode ? LOAD_EN : held_seen);
      decided <= PUMP_EN;
      READY   <= READY | (decided & ~RUN);
      if (LOAD_EN & PUMP_EN & ~READY & (COUNT != 8'd255))
        COUNT <= COUNT + 8'd1;
    end

  // OUTPUT LEVEL
  // LEVEL follows the synchronised SEL up to the edge that raises PUMP_EN and holds
  // until the next disable or restart. The clock gate ignores SEL, because READY is
  // low whenever PUMP_EN is. A code is loaded only while both synchroniser stages
  // agree, because the two bits resolve apart and a change of both could otherwise
  // hand the release a code that SEL never had.
  logic select_steady;

  assign select_steady = select_sync[3:2] == select_sync[1:0];

  always_ff @(posedge gated_clock or negedge active)
    if (!active)                       LEVEL <= '0;
    else if (!PUMP_EN & select_steady) LEVEL <= select_sync[3:2];

  // CLOCK GATE
  // Once READY is set and no restart is pending, every flop holds its value and
  // only EN or TEST can move the state. Each raw input is compared with both of
  // its synchroniser stages, so a change opens the gate without a clock and keeps
  // it open until the restart has cleared READY. A disable clears READY directly.
  // An input that changes at a CLK rise can shorten the first pulse, when only the
  // first synchroniser stages have an input that differs from their output.
  logic settled;
  logic clock_on;

  assign settled  = (enable_sync == {2{EN}}) & (test_sync == {2{TEST}});
  assign clock_on = ~READY | restart | ~settled;

  // The kit's integrated gate is placed rather than a latch and an AND from the
  // RTL, because its Liberty times GATE against CLK with its own setup and hold,
  // which the flow then checks at both corners like any other flop.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(clock_on), .GCLK(gated_clock));

endmodule

// Yosys defines SYNTHESIS, so the flow takes the kit's cell from its Liberty and
// Icarus takes this model of it.
`ifndef SYNTHESIS
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
`endif
