// ----------------------------------------------------------------------------
// afe_charge_amp.sv -- charge amplifier with its feedback and reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_charge_amp (
  input  logic RST,
  input  logic CLP,
  input  real  pm,
  input  real  q_p,
  input  real  q_n,
  output real  sp,
  output real  sn,
  output real  outp,
  output real  outn,
  output real  seg_start,
  output real  seg_final,
  output real  seg_time,
  output real  seg_tau,
  output int   seg_count
);

  import afe_plusargs::*;

  real cfb_ff;
  real tau_ns;
  real loop_gain_db;
  real offset_ff;
  real noise_zf;
  real vocm_v;
  real cm_ratio;
  int  seed;

  real gain;
  real charge_ref;
  real pm_ref;
  real noise_v;
  real last_pm;
  real last_edge_ns;
  bit  resetting;

  initial begin
    cfb_ff       = positive_arg("cfb_ff");
    tau_ns       = positive_arg("tau_ns");
    loop_gain_db = real_arg("loop_gain_db");
    offset_ff    = real_arg("offset_ff");
    noise_zf     = real_arg("noise_zf");
    vocm_v       = positive_arg("vocm_v");
    cm_ratio     = real_arg("cm_ratio");
    seed         = int_arg("seed");

    // closed-loop gain T / (1 + T)
    gain = 1.0 / (1.0 + 10.0 ** (-loop_gain_db / 20.0));

    charge_ref   = 0.0;
    pm_ref       = pm;
    noise_v      = 0.0;
    last_pm      = pm;
    last_edge_ns = 0.0;
    resetting    = 1'b1;
    sp           = vocm_v;
    sn           = vocm_v;
    outp         = vocm_v;
    outn         = vocm_v;
    seg_start    = 0.0;
    seg_final    = 0.0;
    seg_time     = 0.0;
    seg_tau      = tau_ns;
    seg_count    = 0;
  end

  // Differential charge onto the inputs, fC
  // The offset is a carrier-synchronous charge, an input delta C that
  // follows PM as the sensor's does.
  function automatic real input_charge();
    return q_p - q_n + offset_ff * (pm - sp);
  endfunction

  // OUTP - OUTN on the present segment
  function automatic real difference_at(input real time_ns);
    return seg_final + (seg_start - seg_final) * $exp(-(time_ns - seg_time) / seg_tau);
  endfunction

  // Every input change starts a new exponential from the present output
  // towards Vout = T / (1 + T) * dQ / Cfb, dQ counted from the reset's
  // release. The loop holds the inputs' difference, but their common mode
  // follows the charge that the cancellation leaves from each PM step,
  // Vcm = VOCM + cm_ratio * (PM - PM at release). Reset and clamp return
  // inputs and outputs to VOCM.
  always @(RST or CLP or pm or q_p or q_n) begin : step
    real now;
    real start;
    real target;
    real half_ns;
    real sigma_v;

    now   = $realtime;
    start = difference_at(now);

    // One noise draw each half period, at the PM edge
    // The draws are independent and held for the half period, so after
    // demodulation they are white with the density noise_zf * Vc / Cfb
    // when sigma = noise_zf * Vc / Cfb / sqrt(2 * half period).
    if (pm != last_pm) begin
      half_ns = now - last_edge_ns;
      if (half_ns > 0.0) begin
        sigma_v = noise_zf * 1.0e-6 * 0.5 * ((pm > last_pm) ? pm - last_pm : last_pm - pm)
                  / cfb_ff / $sqrt(2.0 * half_ns * 1.0e-9);
        noise_v = sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end
      last_pm      = pm;
      last_edge_ns = now;
    end

    if (RST !== 1'b0 || CLP !== 1'b0) begin
      resetting = 1'b1;
      sp        = vocm_v;
      sn        = vocm_v;
      target    = 0.0;
    end else begin
      if (resetting) begin
        pm_ref     = pm;
        charge_ref = input_charge();
      end
      resetting = 1'b0;
      sp        = vocm_v + cm_ratio * (pm - pm_ref);
      sn        = sp;
      target    = gain * (input_charge() - charge_ref) / cfb_ff + noise_v;
    end

    seg_start = start;
    seg_final = target;
    seg_time  = now;
    seg_tau   = tau_ns;
    outp      = vocm_v + start / 2.0;
    outn      = vocm_v - start / 2.0;
    seg_count = seg_count + 1;
  end

  // Outputs again once settled
  // The ports carry the value at the last event, so they are written once
  // more five time constants after the last change.
  initial forever begin : settle
    int stamp;
    @(seg_count);
    do begin
      stamp = seg_count;
      #(5.0 * tau_ns);
    end while (stamp != seg_count);
    outp = vocm_v + difference_at($realtime) / 2.0;
    outn = vocm_v - difference_at($realtime) / 2.0;
  end

endmodule
