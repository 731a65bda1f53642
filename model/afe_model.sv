// ----------------------------------------------------------------------------
// afe_model.sv -- real-number model of the front end
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_model (
  input  logic CAR, RST, CLP, TDP, TDN, DEM, DEN,
  input  real  delta_c_ff,
  output real  pm,
  output real  sp, sn,
  output real  outp, outn,
  output real  vop, von
);

  real q_test_p;
  real q_test_n;
  real q_p;
  real q_n;
  real seg_start;
  real seg_final;
  real seg_time;
  real seg_tau;
  int  seg_count;

  afe_driver driver (
    .CAR (CAR),
    .DEN (DEN),
    .pm  (pm)
  );

  afe_testcap testcap (
    .TDP (TDP),
    .TDN (TDN),
    .DEN (DEN),
    .q_p (q_test_p),
    .q_n (q_test_n)
  );

  // Sensor charge onto each input, fC
  // Each stator carries half of delta C. The stators' common 50 fF and the
  // cancellation capacitors move no differential charge and are left out.
  always @* begin
    q_p = q_test_p + 0.5 * delta_c_ff * (pm - sp);
    q_n = q_test_n - 0.5 * delta_c_ff * (pm - sn);
  end

  afe_charge_amp amp (
    .RST       (RST),
    .CLP       (CLP),
    .pm        (pm),
    .q_p       (q_p),
    .q_n       (q_n),
    .sp        (sp),
    .sn        (sn),
    .outp      (outp),
    .outn      (outn),
    .seg_start (seg_start),
    .seg_final (seg_final),
    .seg_time  (seg_time),
    .seg_tau   (seg_tau),
    .seg_count (seg_count)
  );

  afe_demod demod (
    .DEM       (DEM),
    .DEN       (DEN),
    .seg_start (seg_start),
    .seg_final (seg_final),
    .seg_time  (seg_time),
    .seg_tau   (seg_tau),
    .seg_count (seg_count),
    .vop       (vop),
    .von       (von)
  );

endmodule
