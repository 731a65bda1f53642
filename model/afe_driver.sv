// ----------------------------------------------------------------------------
// afe_driver.sv -- carrier driver onto the proof mass
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_driver (
  input  logic CAR,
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
    pm          = level(CAR);
  end

  // PM = VDD/2 +- Vc, one driver delay after CAR
  // The sequencer holds CAR high through the hold, so PM is held high there.
  function automatic real level(input logic car);
    return (car === 1'b1) ? vdd_v / 2.0 + vc_v : vdd_v / 2.0 - vc_v;
  endfunction

  // A CAR set by its declaration moves before this block waits, so the
  // initial level above is taken from CAR as it stands.
  always @(CAR)
    pm <= #(pm_delay_ns) level(CAR);

endmodule
