// ----------------------------------------------------------------------------
// sequencer_preset.sv -- sequencer powering up inside a reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_preset (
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

  logic armed = 1'b0;

  // The reset inputs reach the logic only once the preset is in place,
  // because d_cosim drives every input low at time 0.
  sequencer core (
    .CLK   (CLK),
    .RST_N (RST_N | !armed),
    .POR_N (POR_N | !armed),
    .TEST  (TEST),
    .CAR   (CAR),
    .RST   (RST),
    .CLP   (CLP),
    .TDP   (TDP),
    .TDN   (TDN),
    .DEM   (DEM),
    .DEN   (DEN)
  );

  // Power-up state
  // The flops come up in cycle 1 of a frame, with the reset closed and the
  // clamp open, as they can before any reset reaches them.
  initial begin
    force core.reset_pipe   = 2'b11;
    force core.test_pipe    = 2'b00;
    force core.cycle        = 1;
    force core.hold         = 1'b1;
    force core.reset_window = 1'b1;
    force core.clamp        = 1'b0;
    force core.demod_enable = 1'b0;
    force core.reset_arm    = 1'b1;
    force core.enable_p     = 1'b0;
    force core.enable_n     = 1'b0;
    #0.001;
    release core.reset_pipe;
    release core.test_pipe;
    release core.cycle;
    release core.hold;
    release core.reset_window;
    release core.clamp;
    release core.demod_enable;
    release core.reset_arm;
    release core.enable_p;
    release core.enable_n;
    #2 armed = 1'b1;
  end

endmodule
