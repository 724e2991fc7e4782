// Nesvolt controller: pump release, ready flag and the start-up count of the test mode.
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
  output logic [7:0] COUNT
);

  // CLEAR
  // The four synchronisers are released straight from the clear, because their
  // first stages may resolve late by design. Every other flop waits for active,
  // which is released on a clock edge and timed for recovery and removal.
  logic       clear_n;
  logic [1:0] release_sync;
  logic       active;

  assign clear_n = RST_N & (EN | TEST);
  assign active  = release_sync[1];

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};

  // INPUT SYNCHRONISERS
  // HELD is taken only while PUMP_EN is low, so no sample from before a disable
  // can count as a hold seen after it.
  logic [1:0] enable_sync;
  logic [1:0] test_sync;
  logic [1:0] held_sync;

  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) begin
      enable_sync <= '0;
      test_sync   <= '0;
      held_sync   <= '0;
    end else begin
      enable_sync <= {enable_sync[0], EN};
      test_sync   <= {test_sync[0], TEST};
      held_sync   <= {held_sync[0], HELD} & {2{~PUMP_EN}};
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

  always_ff @(posedge CLK or negedge active)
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

endmodule
