// ----------------------------------------------------------------------------
// afe_demod.sv -- switching demodulator and its RC low-pass
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module afe_demod (
  input  logic DEM,
  input  logic DEN,
  input  real  seg_start,
  input  real  seg_final,
  input  real  seg_time,
  input  real  seg_tau,
  input  int   seg_count,
  output real  vop,
  output real  von
);

  import afe_plusargs::*;

  real rc_ns;
  real dem_on_ns;
  real dem_off_ns;
  real vocm_v;

  // amplifier segment in use
  real in_start;
  real in_final;
  real in_time;
  real in_tau;

  // filter state: VOP - VON and its integral (V ns) at last_ns
  real level;
  real area;
  real last_ns;
  int  state;
  int  request;

  initial begin
    rc_ns      = 1000.0 * positive_arg("rc_us");
    dem_on_ns  = real_arg("dem_on_ns");
    dem_off_ns = real_arg("dem_off_ns");
    vocm_v     = positive_arg("vocm_v");
    in_start   = 0.0;
    in_final   = 0.0;
    in_time    = 0.0;
    in_tau     = 1.0;
    level      = 0.0;
    area       = 0.0;
    last_ns    = 0.0;
    state      = 0;
    request    = 0;
    vop        = vocm_v;
    von        = vocm_v;
  end

  // Filter from last_ns to time_ns, closed form
  // With the switches straight (state 1) or crossed (state -1) the filter
  // sees u = state * (A + B exp(-x / tau)) through RC. With both open it
  // holds. which = 0 returns VOP - VON, which = 1 its integral.
  function automatic real filter_at(input real time_ns, input int which);
    real x;
    real c;
    real d;
    real k;
    real rest;
    real value;
    real integral;

    x = time_ns - last_ns;
    if (state == 0) begin
      value    = level;
      integral = area + level * x;
    end else begin
      c = state * in_final;
      d = state * (in_start - in_final) * $exp(-(last_ns - in_time) / in_tau);
      if ($abs(in_tau - rc_ns) > 1.0e-6 * rc_ns) begin
        k        = d * in_tau / (in_tau - rc_ns);
        rest     = level - c - k;
        value    = c + k * $exp(-x / in_tau) + rest * $exp(-x / rc_ns);
        integral = area + c * x + k * in_tau * (1.0 - $exp(-x / in_tau))
                   + rest * rc_ns * (1.0 - $exp(-x / rc_ns));
      end else begin
        rest     = level - c;
        value    = c + (rest + d * x / rc_ns) * $exp(-x / rc_ns);
        integral = area + c * x + rest * rc_ns * (1.0 - $exp(-x / rc_ns))
                   + d * rc_ns * (1.0 - (1.0 + x / rc_ns) * $exp(-x / rc_ns));
      end
    end
    return (which == 0) ? value : integral;
  endfunction

  function automatic real difference_at(input real time_ns);
    return filter_at(time_ns, 0);
  endfunction

  function automatic real area_at(input real time_ns);
    return filter_at(time_ns, 1);
  endfunction

  task automatic advance();
    real now;
    now     = $realtime;
    area    = area_at(now);
    level   = difference_at(now);
    last_ns = now;
    vop     = vocm_v + level / 2.0;
    von     = vocm_v - level / 2.0;
  endtask

  // Switch timing
  // The closed pair opens dem_off_ns after DEM or DEN moves and the next
  // pair closes dem_on_ns after it, never before the other has opened.
  // While DEN is low both pairs stay open and the filter holds.
  always @(DEM or DEN) begin : phase
    int wanted;
    wanted = (DEN === 1'b1) ? ((DEM === 1'b1) ? 1 : -1) : 0;
    request <= #(dem_off_ns) 0;
    if (wanted != 0)
      request <= #((dem_on_ns > dem_off_ns) ? dem_on_ns : dem_off_ns) wanted;
  end

  // A close that was scheduled before DEN fell on the same edge must not
  // land, so DEN is read again when the pair would close.
  always @(request) begin
    advance();
    state = (DEN === 1'b1) ? request : 0;
  end

  // new amplifier segment
  always @(seg_count) begin
    advance();
    in_start = seg_start;
    in_final = seg_final;
    in_time  = seg_time;
    in_tau   = seg_tau;
  end

endmodule
