// ----------------------------------------------------------------------------
// afe_testcap.sv -- self-test capacitors and their plate drivers
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_testcap (
  input  logic TDP,
  input  logic TDN,
  input  logic DEN,
  output real  q_p,
  output real  q_n
);

  import afe_plusargs::*;

  real vdd_v;
  real ctest_ff;

  initial begin
    vdd_v    = positive_arg("vdd_v");
    ctest_ff = real_arg("ctest_ff");
    q_p      = 0.0;
    q_n      = 0.0;
  end

  // Plate voltage
  // VDD with the control and DEN high, VDD/2 with the control high and DEN
  // low, VSS with the control low.
  function automatic real plate(input logic control, input logic den);
    if (control !== 1'b1) return 0.0;
    return (den === 1'b1) ? vdd_v : vdd_v / 2.0;
  endfunction

  // Q = Ctest * Vplate, fC
  // The plate drivers' delay is left out, because it only moves the settling
  // that follows.
  always @(TDP or DEN) q_p = ctest_ff * plate(TDP, DEN);
  always @(TDN or DEN) q_n = ctest_ff * plate(TDN, DEN);

endmodule
