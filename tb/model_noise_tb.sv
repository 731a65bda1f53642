// ----------------------------------------------------------------------------
// model_noise_tb.sv -- long seeded output record of the model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_noise_tb;

  import afe_plusargs::*;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real START_NS       = 50000.0;

  logic CLK   = 1'b0;
  logic RST_N = 1'b0;
  logic POR_N = 1'b1;
  logic TEST  = 1'b0;
  logic CAR, RST, CLP, TDP, TDN, DEM, DEN;

  real delta_c_ff;
  real pm, sp, sn, outp, outn, vop, von;

  real sample_ns;
  int  samples;

  sequencer sequencer (.*);
  afe_model dut (.*);

  always #(HALF_PERIOD_NS) CLK = !CLK;

  // Each sample is the mean of VOP - VON over its own interval, taken from
  // the filter's exact integral, so the record carries no aliased ripple.
  initial begin : record
    real area_from;
    real area_to;

    delta_c_ff = 0.0;
    sample_ns  = positive_arg("sample_ns");
    samples    = int_arg("samples");
    #(4.0 * HALF_PERIOD_NS) RST_N = 1'b1;
    #(START_NS);
    area_from = dut.demod.area_at($realtime);
    for (int index = 0; index < samples; index++) begin
      #(sample_ns);
      area_to = dut.demod.area_at($realtime);
      $display("sample %.9e", (area_to - area_from) / sample_ns);
      area_from = area_to;
    end
    $display("record_done %0d", samples);
    $finish;
  end

endmodule
