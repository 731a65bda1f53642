// ----------------------------------------------------------------------------
// sequencer.sv -- carrier, reset, clamp and self-test timing
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer #(
  // Frame length in carrier cycles
  // The reset is closed for half a cycle of every frame, so any FRAME of 8 or
  // more keeps its duty within 1/16. The inputs float from the reset's
  // release to the next clamp, FRAME - 2 cycles, and may drift 10 mV in that
  // time. The pair's gate leakage (82 pA at fast_hot at VOCM) on the 325 fF
  // that each input carries in common mode gives 0.25 mV per cycle, so
  // FRAME = 24 drifts about 5.5 mV. Rerun the chain bench's drift figure
  // after any change to the pair or the reset switches.
  parameter int unsigned FRAME = 24
) (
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

  localparam int unsigned WIDTH = $clog2(FRAME);
  localparam logic [WIDTH-1:0] LAST = WIDTH'(FRAME - 1);

  logic [WIDTH-1:0] cycle;
  logic [WIDTH-1:0] next_cycle;
  logic       hold;
  logic       reset_window;
  logic       clamp;
  logic       demod_enable;

  logic       reset_arm;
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
  // The counter rests at the last cycle in reset, so the first edge after
  // release starts cycle 0 and every phase below is decoded from the cycle
  // about to begin.
  assign next_cycle = (cycle == LAST) ? '0 : cycle + 1'b1;

  always_ff @(posedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      cycle        <= LAST;
      hold         <= 1'b1;
      reset_window <= 1'b0;
      clamp        <= 1'b1;
      demod_enable <= 1'b0;
    end else begin
      cycle        <= next_cycle;
      hold         <= next_cycle <= 1;
      reset_window <= next_cycle == 1;
      clamp        <= next_cycle == 0;
      demod_enable <= next_cycle >= 3;
    end

  // Reset switch arming
  // The clamp holds cycle 0 and the reset closes half a cycle after it
  // opens, so the amplifier never closes its unity-gain loop onto a clamped
  // input and cannot drag the clamp level.
  always_ff @(negedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) reset_arm <= 1'b0;
    else               reset_arm <= cycle == 1;

  // Test plate enables
  // The plates take turns a frame each, and an enable moves only at the
  // falling edge of cycle 0, while the hold parks PM and the clamp is still
  // closed. The plate's step then lands before the reset stores the inputs,
  // and every frame carries one test state throughout.
  always_ff @(negedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      enable_p <= 1'b0;
      enable_n <= 1'b0;
    end else if (cycle == '0) begin
      enable_p <= test_on & !enable_p;
      enable_n <= test_on &  enable_p;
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
