// ----------------------------------------------------------------------------
// sequencer_tb.sv -- self-checking cycle testbench for the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_tb;

  localparam real HALF_PERIOD = 500.0;

  logic CLK   = 1'b0;
  logic RST_N;
  logic POR_N;
  logic TEST;
  logic CAR, RST, CLP, TDP, TDN, DEM, DEN;

  // The design's own frame length, or another one given at compile time
`ifdef OTHER_FRAME
  sequencer #(.FRAME(`OTHER_FRAME)) dut (.*);
`else
  sequencer dut (.*);
`endif

  int frame;
  initial frame = dut.FRAME;

  // Either reset input holds the sequencer
  logic reset_in_n;
  assign reset_in_n = RST_N & POR_N;

  // Clock, bounded by cycle count
  // The budget is read after a delta cycle, once frame holds the design's
  // value.
  int clock_cycles = 0;
  initial begin
    #0;
    repeat (2 * (600 + 12 * frame)) begin
      #(HALF_PERIOD) CLK = ~CLK;
      if (CLK) clock_cycles++;
    end
    $display("FAIL clock budget spent before the stimulus ended");
    $finish;
  end

  // Reference cycle index
  int  errors         = 0;
  int  checks         = 0;
  int  unknowns       = 0;
  int  edges_released = -1;
  bit  framed         = 0;
  int  n              = 0;
  int  frames_seen    = 0;
  bit  reset_seen      = 1;
  real reset_fall_time = 0.0;

  task automatic fail(input string what);
    errors++;
    if (errors <= 40) $display("FAIL %0t ns  %s", $realtime, what);
  endtask

  always @(negedge reset_in_n) begin
    framed          = 0;
    edges_released  = -1;
    reset_seen      = 1;
    reset_fall_time = $realtime;
  end

  always @(posedge reset_in_n) edges_released = 0;

  always @(posedge CLK) begin
    if (reset_in_n && !framed && edges_released >= 0) begin
      edges_released++;
      if (edges_released == 3) begin
        framed = 1;
        n      = 0;
      end
    end else if (framed) begin
      n = (n + 1) % frame;
      if (n == 0) frames_seen++;
    end
  end

  // Test state of the frame
  // The synchronised TEST that the plate change reads is TEST at the rising
  // edge that starts the last cycle of the frame before, so the first frame
  // after a reset carries no test. The state runs from the falling CLK edge
  // of cycle 0 to the next one: 0 none, 1 TDP, 2 TDN.
  int  frame_kind  = 0;
  bit  test_wanted = 0;
  bit  frame_whole = 0;
  real change_time = -1.0e9;
  int  test_frames[3];

  initial test_frames = '{0, 0, 0};

  always @(negedge reset_in_n) begin
    frame_kind  = 0;
    test_wanted = 0;
    frame_whole = 0;
  end

  always @(posedge CLK) begin
    #1;
    if (framed && n == frame - 1) test_wanted = TEST;
  end

  // Expected levels at mid-phase samples
  int por_only_checks = 0;

  task automatic check_levels(input bit high_phase);
    bit car_x, rst_x, clp_x, den_x, tdp_x, tdn_x;
    checks++;
    if (RST_N && !POR_N) por_only_checks++;
    if ((^{CAR, RST, CLP, TDP, TDN, DEM, DEN}) === 1'bx) begin
      unknowns++;
      fail($sformatf("unknown output CAR=%b RST=%b CLP=%b TDP=%b TDN=%b DEM=%b DEN=%b",
                     CAR, RST, CLP, TDP, TDN, DEM, DEN));
    end
    if (!framed) begin
      car_x = 1; rst_x = 0; clp_x = 1; den_x = 0;
      if (TDP || TDN) fail("test drive active before the first frame");
    end else begin
      car_x = high_phase ? 1'b1 : (n <= 1);
      rst_x = high_phase ? 1'b0 : (n == 1);
      clp_x = (n == 0);
      den_x = (n >= 3);
      tdp_x = car_x & (frame_kind == 1);
      tdn_x = car_x & (frame_kind == 2);
      if (TDP !== tdp_x) fail($sformatf("TDP=%b expected %b (cycle %0d, %s)", TDP, tdp_x, n, high_phase ? "high" : "low"));
      if (TDN !== tdn_x) fail($sformatf("TDN=%b expected %b (cycle %0d, %s)", TDN, tdn_x, n, high_phase ? "high" : "low"));
    end
    if (CAR !== car_x) fail($sformatf("CAR=%b expected %b (cycle %0d, %s)", CAR, car_x, n, high_phase ? "high" : "low"));
    if (RST !== rst_x) fail($sformatf("RST=%b expected %b (cycle %0d, %s)", RST, rst_x, n, high_phase ? "high" : "low"));
    if (CLP !== clp_x) fail($sformatf("CLP=%b expected %b (cycle %0d)", CLP, clp_x, n));
    if (DEN !== den_x) fail($sformatf("DEN=%b expected %b (cycle %0d)", DEN, den_x, n));
    if (DEM !== CAR)   fail("DEM differs from CAR");
    if (RST && CLP)    fail("RST and CLP both high");
    if (TDP && !CAR)   fail("TDP high while CAR low");
    if (TDN && !CAR)   fail("TDN high while CAR low");
    if (TDP && TDN)    fail("TDP and TDN both high");
  endtask

  always @(posedge CLK) if (reset_seen) begin #250; check_levels(1); end
  always @(negedge CLK) if (reset_seen) begin #250; check_levels(0); end

  // Edge timing and glitches
  real car_time = -1.0e9, rst_time = -1.0e9, tdp_time = -1.0e9, tdn_time = -1.0e9;
  real clp_time = -1.0e9, den_time = -1.0e9;
  real car_rise_time = -1.0e9, car_fall_time = -1.0e9;

  function automatic bit at_reset(input real t);
    return t == reset_fall_time;
  endfunction

  always @(CAR) if (reset_seen) begin
    if ($realtime == car_time) fail("CAR glitch");
    if (!at_reset($realtime) && !at_reset(car_time) && $realtime - car_time < 400.0)
      fail($sformatf("CAR pulse of %0.1f ns", $realtime - car_time));
    if (!at_reset($realtime) && $realtime - rst_time < 100.0)
      fail($sformatf("CAR edge %0.1f ns after an RST edge", $realtime - rst_time));
    car_time = $realtime;
    if (CAR) car_rise_time = $realtime; else car_fall_time = $realtime;
  end

  // Reset closed for at most 1/16 of a frame
  real rst_rise_time = -1.0;
  always @(RST) if (reset_seen) begin
    if (RST) rst_rise_time = $realtime;
    else if (framed && !at_reset($realtime) && $realtime - rst_rise_time > frame * 2.0 * HALF_PERIOD / 16.0)
      fail($sformatf("RST closed for %0.1f ns in a frame of %0d cycles", $realtime - rst_rise_time, frame));
  end

  always @(RST) if (reset_seen) begin
    if ($realtime == rst_time) fail("RST glitch");
    if (!at_reset($realtime) && $realtime - car_time < 100.0)
      fail($sformatf("RST edge %0.1f ns after a CAR edge", $realtime - car_time));
    rst_time = $realtime;
  end

  always @(CLP) if (reset_seen) begin
    if ($realtime == clp_time) fail("CLP glitch");
    clp_time = $realtime;
  end

  always @(DEN) if (reset_seen) begin
    if ($realtime == den_time) fail("DEN glitch");
    den_time = $realtime;
  end

  // Plate change at the falling CLK edge of cycle 0
  // The plates take turns a frame each while TEST is wanted, TDP first.
  always @(negedge CLK) if (framed && n == 0) begin
    change_time = $realtime;
    if (frame_whole) test_frames[frame_kind]++;
`ifdef MODEL
    if (frame_whole && frame_kind != 0) model_test_frame(frame_kind);
`endif
    frame_kind  = !test_wanted ? 0 : ((frame_kind == 1) ? 2 : 1);
    frame_whole = 1;
    #1;
    if (dut.enable_p !== (frame_kind == 1) || dut.enable_n !== (frame_kind == 2))
      fail($sformatf("enables %b%b after the plate change, expected test state %0d",
                     dut.enable_p, dut.enable_n, frame_kind));
  end

  // Test drives move with PM or at the plate change
  always @(TDP) if (reset_seen) begin
    if ($realtime == tdp_time) fail("TDP glitch");
    tdp_time = $realtime;
    #0.001;
    if (TDP && car_rise_time != tdp_time && change_time != tdp_time)
      fail("TDP rise off a CAR rise and off the plate change");
    if (!TDP && car_fall_time != tdp_time && change_time != tdp_time && !at_reset(tdp_time))
      fail("TDP fall off a CAR fall and off the plate change");
  end

  always @(TDN) if (reset_seen) begin
    if ($realtime == tdn_time) fail("TDN glitch");
    tdn_time = $realtime;
    #0.001;
    if (TDN && car_rise_time != tdn_time && change_time != tdn_time)
      fail("TDN rise off a CAR rise and off the plate change");
    if (!TDN && car_fall_time != tdn_time && change_time != tdn_time && !at_reset(tdn_time))
      fail("TDN fall off a CAR fall and off the plate change");
  end

  // Enables move only inside the hold, before the clamp opens
  int enable_changes = 0;
  always @(dut.enable_p or dut.enable_n) if (reset_seen) begin
    real t;
    t = $realtime;
    enable_changes++;
    #0.001;
    if (!at_reset(t) && !(change_time == t && CAR === 1'b1 && CLP === 1'b1 && RST === 1'b0))
      fail("enable changed off the falling CLK edge of cycle 0");
  end

  // Holds met with a test drive high
  int holds_with_tdp = 0;
  int holds_with_tdn = 0;
  always @(posedge CLK) begin
    #1;
    if (framed && n == 1 && TDP) holds_with_tdp++;
    if (framed && n == 1 && TDN) holds_with_tdn++;
  end

`ifdef MODEL
  // ----------------------------------------------------------------------------
  // Front-end model driven by the sequencer
  // ----------------------------------------------------------------------------

  real delta_c_ff = 0.0;
  real pm, sp, sn, outp, outn, vop, von;

  afe_model front_end (
    .CAR        (CAR),
    .RST        (RST),
    .CLP        (CLP),
    .TDP        (TDP),
    .TDN        (TDN),
    .DEM        (DEM),
    .DEN        (DEN),
    .delta_c_ff (delta_c_ff),
    .pm         (pm),
    .sp         (sp),
    .sn         (sn),
    .outp       (outp),
    .outn       (outn),
    .vop        (vop),
    .von        (von)
  );

  // Model parameters that the checks use
  function automatic real model_arg(input string name);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "model parameter +%s is missing or not a number", name);
    return value;
  endfunction

  real vdd_v, vc_v, vocm_v, cfb_ff, ctest_ff, pm_delay_ns;
  real test_level_v;

  initial begin
    vdd_v        = model_arg("vdd_v");
    vc_v         = model_arg("vc_v");
    vocm_v       = model_arg("vocm_v");
    cfb_ff       = model_arg("cfb_ff");
    ctest_ff     = model_arg("ctest_ff");
    pm_delay_ns  = model_arg("pm_delay_ns");
    test_level_v = vc_v * ctest_ff / cfb_ff;
  end

  // The model has no switch injection, so a reset that lasts its half
  // cycle must land within 1 mV of VOCM.
  localparam real RESET_TOLERANCE_V = 1.0e-3;
  localparam real HOLD_TOLERANCE_V  = 1.0e-6;

  int model_resets = 0;
  int model_holds  = 0;
  int model_tests  = 0;
  int model_pm     = 0;

  // Inputs and outputs at VOCM as each reset opens
  always @(negedge RST) if (framed && !at_reset($realtime)) begin
    model_resets++;
    if ($abs(sp - vocm_v) > RESET_TOLERANCE_V || $abs(sn - vocm_v) > RESET_TOLERANCE_V)
      fail($sformatf("model inputs SP %.4f V, SN %.4f V at the end of a reset, VOCM %.4f V",
                     sp, sn, vocm_v));
    if ($abs(outp - vocm_v) > RESET_TOLERANCE_V || $abs(outn - vocm_v) > RESET_TOLERANCE_V)
      fail($sformatf("model outputs OUTP %.4f V, OUTN %.4f V at the end of a reset, VOCM %.4f V",
                     outp, outn, vocm_v));
  end

  // PM parked at mid-supply while the reset is closed
  always @(RST) begin
    #(pm_delay_ns + 0.01);
    if (RST === 1'b1) begin
      model_pm++;
      if ($abs(pm - vdd_v / 2.0) > RESET_TOLERANCE_V)
        fail($sformatf("model PM at %.3f V with the reset closed, VDD/2 %.3f V", pm, vdd_v / 2.0));
    end
  end

  // Demodulator output held through the reset cycle
  real held_v    = 0.0;
  real held_time = -1.0;

  always @(posedge CLK) begin
    #1;
    if (framed && n == 1) begin
      held_v    = vop - von;
      held_time = $realtime;
    end else if (framed && n == 2 && held_time > reset_fall_time) begin
      model_holds++;
      if ($abs((vop - von) - held_v) > HOLD_TOLERANCE_V)
        fail($sformatf("model VOP - VON moved %.3g V in the reset cycle", (vop - von) - held_v));
      held_time = -1.0;
    end
  end

  // Self-test level held through the hold after each whole test frame
  // DEN falls as the frame's last cycle ends, so at the plate change the
  // low-pass holds the level of the frame's carrier periods. A TDP frame
  // must leave it above half of Vc * Ctest / Cfb, and a TDN frame as far
  // below.
  task automatic model_test_frame(input int kind);
    real level;
    level = vop - von;
    model_tests++;
    if (kind == 1 && level < 0.5 * test_level_v)
      fail($sformatf("model VOP - VON %.4f V after a TDP frame, Vc * Ctest / Cfb %.4f V",
                     level, test_level_v));
    if (kind == 2 && level > -0.5 * test_level_v)
      fail($sformatf("model VOP - VON %.4f V after a TDN frame, Vc * Ctest / Cfb %.4f V",
                     level, test_level_v));
  endtask

  task automatic model_summary();
    $display("model: resets %0d, held reset cycles %0d, test frames %0d, PM checks %0d",
             model_resets, model_holds, model_tests, model_pm);
    if (model_resets < 3) fail("model: fewer than three resets checked");
    if (model_holds  < 3) fail("model: fewer than three reset cycles checked");
    if (model_tests  < 4) fail("model: fewer than four test frames checked");
  endtask
`endif

  // Stimulus
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic wait_frame_cycle(input int target);
    int guard;
    guard = 0;
    do begin
      @(posedge CLK);
      #1;
      guard++;
    end while (!(framed && n == target) && guard < 2 * frame + 20);
    if (guard >= 2 * frame + 20) fail("frame cycle never reached");
  endtask

  task automatic pulse_reset(input real offset, input real width, input string label);
    #(offset) RST_N = 1'b0;
    #(width)  RST_N = 1'b1;
    $display("RST_N pulse %-24s at %0.1f ns, %0.0f ns wide", label, reset_fall_time, width);
  endtask

  int por_pulses = 0;

  task automatic pulse_por(input real offset, input real width, input string label);
    #(offset) POR_N = 1'b0;
    #(width)  POR_N = 1'b1;
    por_pulses++;
    $display("POR_N pulse %-24s at %0.1f ns, %0.0f ns wide", label, reset_fall_time, width);
  endtask

  // Overlapping resets, released in the given order
  task automatic pulse_both(input real offset, input real first, input real second,
                            input bit por_last, input string label);
    #(offset) begin RST_N = 1'b0; POR_N = 1'b0; end
    #(first)  if (por_last) RST_N = 1'b1; else POR_N = 1'b1;
    #(second) if (por_last) POR_N = 1'b1; else RST_N = 1'b1;
    por_pulses++;
    $display("both pulse  %-24s at %0.1f ns, %s released last", label, reset_fall_time,
             por_last ? "POR_N" : "RST_N");
  endtask

  initial begin
    $timeformat(-9, 1, "", 10);
    RST_N = 1'b0;
    POR_N = 1'b0;
    TEST  = 1'b0;

    // Supply still low when RST_N is released
    #5200  RST_N = 1'b1;
    #12340 POR_N = 1'b1;

    // Test pattern across four frame boundaries
    wait_frame_cycle(frame / 2);
    #(300) TEST = 1'b1;
    repeat (4) wait_frame_cycle(0);
    wait_frame_cycle(frame * 3 / 4);
    #(170) TEST = 1'b0;
    wait_frame_cycle(0);
    wait_cycles(20);

    // Reset pulses in each phase, test pattern running
    #(130) TEST = 1'b1;
    wait_frame_cycle(0);
    pulse_reset(200, 150, "cycle 0, CLK high");
    wait_frame_cycle(1);
    pulse_reset(700, 100, "cycle 1, RST closed");
    wait_frame_cycle(2);
    pulse_reset(200, 100, "cycle 2, CLK high");
    wait_frame_cycle(2);
    pulse_reset(650, 100, "cycle 2, CLK low");
    wait (dut.enable_p);
    wait_frame_cycle(frame / 4);
    pulse_reset(720, 2300, "TDP frame, CLK low");
    wait (dut.enable_n);
    @(posedge CLK);
    pulse_reset(100, 20, "TDN frame hold, CLK high");
    wait_frame_cycle(frame - 1);
    pulse_reset(900, 40, "last cycle, CLK low");
    wait_frame_cycle(frame / 2);
    #(410) TEST = 1'b0;

    // Supply-good pulses and overlaps with RST_N
    wait_frame_cycle(2);
    pulse_por(650, 100, "cycle 2, CLK low");
    wait_frame_cycle(1);
    pulse_por(200, 1300, "cycle 1, CLK high");
    wait_frame_cycle(frame / 4);
    pulse_both(300, 900, 1450, 1'b1, "quarter frame");
    wait_frame_cycle(frame / 4);
    pulse_both(800, 2100, 30, 1'b0, "quarter frame");

    // TEST high across one last-cycle edge only: one TDP frame
    wait_frame_cycle(frame - 2);
    #(620) TEST = 1'b1;
    wait_frame_cycle(frame - 1);
    #(380) TEST = 1'b0;
    repeat (2) wait_frame_cycle(0);
    wait_cycles(2);

    // TEST high between two last-cycle edges: no test frame
    #(380) TEST = 1'b1;
    wait_frame_cycle(frame - 2);
    #(620) TEST = 1'b0;
    repeat (2) wait_frame_cycle(0);
    wait_cycles(2);

    // Summary
    $display("frame %0d cycles", frame);
    $display("frames %0d, cycles %0d, level checks %0d, enable changes %0d",
             frames_seen, clock_cycles, checks, enable_changes);
    $display("whole test frames: TDP %0d, TDN %0d, none %0d",
             test_frames[1], test_frames[2], test_frames[0]);
    $display("holds with TDP high %0d, with TDN high %0d", holds_with_tdp, holds_with_tdn);
    if (holds_with_tdp == 0 || holds_with_tdn == 0) fail("hold not covered in both test phases");
    if (frames_seen < 3) fail("fewer than three frames");
    if (test_frames[1] < 2 || test_frames[2] < 2) fail("fewer than two whole test frames of each plate");
    $display("POR_N pulses %0d, level checks with only POR_N low %0d", por_pulses, por_only_checks);
    if (por_pulses < 3)          fail("fewer than three POR_N pulses");
    if (por_only_checks < 20)    fail("POR_N alone held the reset for under ten cycles");
`ifdef MODEL
    model_summary();
`endif
    $display("summary frame=%0d checks=%0d failures=%0d unknowns=%0d",
             frame, checks, errors, unknowns);
    if (errors == 0) $display("PASS");
    else             $display("FAIL %0d errors", errors);
    $finish;
  end

endmodule
