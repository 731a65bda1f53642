// ----------------------------------------------------------------------------
// model_sweep_tb.sv -- model on the demodulator bench timing
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_sweep_tb #(
  parameter int POINTS = 2
);

  import afe_plusargs::*;

  // Frame timing of the demodulator bench
  // Every edge after time zero sits at the midpoint of the deck's 1 ns ramp.
  // The level is averaged over the deck's whole frame, its hold included.
  localparam int  FRAME        = 24;
  localparam int  CYCLES       = 33;
  localparam real PERIOD_NS    = 1000.0;
  localparam real EDGE_NS      = 0.5;
  localparam real AVERAGE_FROM = 9 * PERIOD_NS;
  localparam real AVERAGE_TO   = CYCLES * PERIOD_NS;

  logic CAR = 1'b1;
  logic RST = 1'b0;
  logic CLP = 1'b1;
  logic TDP = 1'b0;
  logic TDN = 1'b0;
  logic DEM = 1'b1;
  logic DEN = 1'b0;

  real dc_first_ff;
  real dc_last_ff;

  initial begin
    dc_first_ff = real_arg("dc_first_ff");
    dc_last_ff  = real_arg("dc_last_ff");
  end

  // Controls, cycle by cycle
  // Cycle 0 of the first frame stands from time zero, as in the deck. CAR
  // is held high in cycles 0 and 1, the clamp closes cycle 0, the reset
  // the second half of cycle 1, and DEN runs from cycle 3.
  initial begin
    for (int index = 0; index < CYCLES; index++) begin
      int n;
      n = index % FRAME;
      if (index > 0) begin
        #(index * PERIOD_NS + EDGE_NS - $realtime);
        DEN = n >= 3;
        CLP = n == 0;
        CAR = 1'b1;
        DEM = 1'b1;
      end
      #(index * PERIOD_NS + PERIOD_NS / 2.0 + EDGE_NS - $realtime);
      CAR = n <= 1;
      DEM = n <= 1;
      RST = n == 1;
    end
  end

  // One model a point, each averaging VOP - VON over the same window
  for (genvar point = 0; point < POINTS; point++) begin : sweep
    real delta_c_ff;
    real pm, sp, sn, outp, outn, vop, von;
    real area_from;

    afe_model dut (.*);

    initial begin
      #0;
      delta_c_ff = (POINTS == 1) ? dc_first_ff
                   : dc_first_ff + (dc_last_ff - dc_first_ff) * point / (POINTS - 1);
      #(AVERAGE_FROM);
      area_from = dut.demod.area_at($realtime);
      #(AVERAGE_TO - AVERAGE_FROM);
      $display("model_point %0d %.9g %.9g", point, delta_c_ff,
               1000.0 * (dut.demod.area_at($realtime) - area_from) / (AVERAGE_TO - AVERAGE_FROM));
    end
  end

  initial begin
    #(AVERAGE_TO + 1.0);
    $display("model_done %0d", POINTS);
    $finish;
  end

endmodule
