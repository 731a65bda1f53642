// ----------------------------------------------------------------------------
// afe_testcap.sv -- self-test capacitors and their plate drivers
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_testcap (
  input  logic TDP,
  input  logic TDN,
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

  // Q = Ctest * Vplate, fC
  // Each plate swings from VSS to VDD with its control. The plate drivers'
  // delay is left out, because it only moves the settling that follows.
  always @(TDP) q_p = (TDP === 1'b1) ? ctest_ff * vdd_v : 0.0;
  always @(TDN) q_n = (TDN === 1'b1) ? ctest_ff * vdd_v : 0.0;

endmodule
