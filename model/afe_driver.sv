// ----------------------------------------------------------------------------
// afe_driver.sv -- carrier driver onto the proof mass
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_driver (
  input  logic CAR,
  input  logic DEN,
  output real  pm
);

  import afe_plusargs::*;

  real vdd_v;
  real vc_v;
  real pm_delay_ns;

  initial begin
    vdd_v       = positive_arg("vdd_v");
    vc_v        = positive_arg("vc_v");
    pm_delay_ns = real_arg("pm_delay_ns");
    pm          = level(CAR, DEN);
  end

  // PM = VDD/2 +- Vc with DEN high, VDD/2 with DEN low
  // The driver parks PM at mid-supply while the demodulator is held, so the
  // reset stores the inputs at the middle of the swing.
  function automatic real level(input logic car, input logic den);
    if (den !== 1'b1) return vdd_v / 2.0;
    return (car === 1'b1) ? vdd_v / 2.0 + vc_v : vdd_v / 2.0 - vc_v;
  endfunction

  // A CAR set by its declaration moves before this block waits, so the
  // initial level above is taken from the controls as they stand.
  always @(CAR or DEN)
    pm <= #(pm_delay_ns) level(CAR, DEN);

endmodule
