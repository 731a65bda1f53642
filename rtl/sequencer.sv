// ----------------------------------------------------------------------------
// sequencer.sv -- carrier, reset, clamp and self-test timing
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer (
  input  logic CLK,
  input  logic RST_N,
  input  logic POR_N,
  input  logic TEST,
  output logic CAR,
  output logic RST,
  output logic CLP,
  output logic TDP,
  output logic TDN,
  output logic DEM,
  output logic DEN
);

  logic       reset_n;
  logic [1:0] reset_pipe;
  logic       reset_n_sync;
  logic [1:0] test_pipe;
  logic       test_on;

  logic [7:0] cycle;
  logic [7:0] next_cycle;
  logic       hold;
  logic       reset_window;
  logic       clamp;
  logic       demod_enable;

  logic       reset_arm;
  logic [4:0] test_count;
  logic       enable_p;
  logic       enable_n;

  // Reset and test synchronisers
  // Either reset input holds the logic, and both release through the same
  // two flops.
  assign reset_n = RST_N & POR_N;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) reset_pipe <= 2'b00;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n_sync = reset_pipe[1];

  always_ff @(posedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) test_pipe <= 2'b00;
    else               test_pipe <= {test_pipe[0], TEST};

  assign test_on = test_pipe[1];

  // Frame counter and rising-edge phases
  // The counter rests at 255 in reset, so the first edge after release starts
  // cycle 0 and every phase below is decoded from the cycle about to begin.
  assign next_cycle = cycle + 8'd1;

  always_ff @(posedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      cycle        <= 8'd255;
      hold         <= 1'b1;
      reset_window <= 1'b0;
      clamp        <= 1'b1;
      demod_enable <= 1'b0;
    end else begin
      cycle        <= next_cycle;
      hold         <= next_cycle <= 8'd1;
      reset_window <= next_cycle <= 8'd1;
      clamp        <= next_cycle == 8'd0;
      demod_enable <= next_cycle >= 8'd3;
    end

  // Reset switch arming
  always_ff @(negedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) reset_arm <= 1'b0;
    else               reset_arm <= cycle <= 8'd1;

  // Test plate enables
  // The enables move only at a falling edge where PM falls. Inside the hold
  // PM stays high, so an enable change there would put a step off a PM edge.
  always_ff @(negedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      test_count <= 5'd0;
      enable_p   <= 1'b0;
      enable_n   <= 1'b0;
    end else if (!hold) begin
      if (test_on) begin
        test_count <= test_count + 5'd1;
        enable_p   <= !test_count[4];
        enable_n   <=  test_count[4];
      end else begin
        test_count <= 5'd0;
        enable_p   <= 1'b0;
        enable_n   <= 1'b0;
      end
    end

  // Gated outputs
  // RST takes its own window register, which clears in reset, rather than
  // hold, which sets. The test drives are also gated by the synchronised
  // reset, because hold rises while an enable clears when reset is asserted.
  assign CAR = CLK | hold;
  assign RST = reset_arm & reset_window;
  assign CLP = clamp;
  assign TDP = CAR & enable_p & reset_n_sync;
  assign TDN = CAR & enable_n & reset_n_sync;
  assign DEM = CAR;
  assign DEN = demod_enable;

endmodule
