// ----------------------------------------------------------------------------
// model_sweep_tb.sv -- model on the demodulator bench timing
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_sweep_tb #(
  parameter int POINTS = 2
);

  import afe_plusargs::*;

  // Control edges at the midpoints of the demodulator bench's 1 ns ramps
  localparam real CLAMP_OFF_NS  = 1000.5;
  localparam real RESET_ON_NS   = 1500.5;
  localparam real RESET_OFF_NS  = 2000.5;
  localparam real CARRIER_NS    = 2500.5;
  localparam real ENABLE_NS     = 3000.5;
  localparam real PERIOD_NS     = 1000.0;
  localparam real AVERAGE_FROM  = 11000.0;
  localparam real AVERAGE_TO    = 13000.0;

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

  // controls
  initial begin
    #(CLAMP_OFF_NS) CLP = 1'b0;
    #(RESET_ON_NS - CLAMP_OFF_NS) RST = 1'b1;
    #(RESET_OFF_NS - RESET_ON_NS) RST = 1'b0;
    #(CARRIER_NS - RESET_OFF_NS);
    forever begin
      CAR = 1'b0;
      DEM = 1'b0;
      #(PERIOD_NS / 2.0);
      CAR = 1'b1;
      DEM = 1'b1;
      #(PERIOD_NS / 2.0);
    end
  end

  initial begin
    #(ENABLE_NS) DEN = 1'b1;
  end

  // One model a point, each averaging VOP - VON over whole carrier periods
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
