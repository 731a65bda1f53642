// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv -- power-up from unknown inputs, every arrival order
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam int  ORDERS      = 24;
  localparam int  STARTS      = 8 * ORDERS;

  // Tallies over every start
  int checks      = 0;
  int unknowns    = 0;
  int failures    = 0;
  int resets_seen = 0;
  int finished    = 0;

  task automatic miss(input int start, input string what);
    if (failures + unknowns <= 40) $display("FAIL %0t ns  start %0d  %s", $realtime, start, what);
  endtask

  // One sequencer for each arrival order, clock level, RST_N level and TEST
  // level. Every input and every flop is x until its own arrival.
  for (genvar start = 0; start < STARTS; start++) begin : power_up

    logic CLK, RST_N, POR_N, TEST;
    logic CAR, RST, CLP, TDP, TDN, DEM, DEN;

    // The design's own frame length, or another one given at compile time
`ifdef OTHER_FRAME
    sequencer #(.FRAME(`OTHER_FRAME)) dut (.*);
`else
    sequencer dut (.*);
`endif

    localparam int  ORDER      = start % ORDERS;
    localparam bit  CLOCK_HIGH = (start / ORDERS) % 2;
    localparam bit  RESET_HIGH = (start / ORDERS / 2) % 2;
    localparam bit  TEST_HIGH  = (start / ORDERS / 4) % 2;

    bit applied  = 0;
    bit clock_running = 0;
    int car_edges_after_release = 0;
    bit released = 0;

    real      car_edge_time = -1.0;
    real      clk_fall_time = -1.0;
    real      reset_time    = -1.0;
    real      release_time  = -1.0;
    real      held_time     = -1.0;
    bit [1:0] held_state    = 2'b00;
    bit       tdp_seen      = 0;
    bit       tdn_seen      = 0;
    bit       tdp_first     = 0;

    function automatic string pins();
      return $sformatf("CAR=%b RST=%b CLP=%b TDP=%b TDN=%b DEM=%b DEN=%b",
                       CAR, RST, CLP, TDP, TDN, DEM, DEN);
    endfunction

    logic [6:0] outputs;
    assign outputs = {CAR, RST, CLP, TDP, TDN, DEM, DEN};

    task automatic check_outputs(input string when);
      int count;
      count = 0;
      for (int index = 0; index < 7; index++)
        if ($isunknown(outputs[index])) count++;
      checks++;
      if (count > 0) begin
        unknowns += count;
        miss(start, $sformatf("%0d unknown outputs %s: %s", count, when, pins()));
      end
    endtask

    // Clock from its arrival on
    always begin
      wait (clock_running);
      #(HALF_PERIOD) CLK = ~CLK;
    end

    // Arrivals
    // Each input arrives 1.7 us after the one before it, so arrivals fall in
    // both clock phases. A reset input arrives asserted unless it is RST_N
    // arriving high, and the supply-good input is low until every input is
    // known, as the detector holds it.
    // The order is the permutation of index ORDER, read in the factorial
    // number system.
    initial begin
      int pool[4];
      int index, radix, pick, input_index;
      pool  = '{0, 1, 2, 3};
      index = ORDER;
      #1000.0;
      for (int slot = 0; slot < 4; slot++) begin
        radix = 1;
        for (int k = 1; k < 4 - slot; k++) radix *= k;
        pick        = index / radix;
        index       = index % radix;
        input_index = pool[pick];
        for (int k = pick; k < 3; k++) pool[k] = pool[k + 1];
        case (input_index)
          0: begin CLK = CLOCK_HIGH; clock_running = 1; end
          1: RST_N = RESET_HIGH;
          2: POR_N = 1'b0;
          3: TEST  = TEST_HIGH;
        endcase
        #1700.3;
      end

      #3000.0  RST_N = 1'b1;
      #2300.7  POR_N = 1'b1;
      released     = 1;
      release_time = $realtime;
      repeat (4 * dut.FRAME) @(posedge CLK);

      // A later reset from RST_N alone
      #210.0   RST_N = 1'b0;
      #1300.0  RST_N = 1'b1;
      repeat (2 * dut.FRAME) @(posedge CLK);

      if (!applied)
        begin failures++; miss(start, "the reset was never applied"); end
      if (car_edges_after_release < 2 * (dut.FRAME - 2))
        begin failures++; miss(start, $sformatf("%0d CAR edges after the release", car_edges_after_release)); end
      if (TEST_HIGH && !(tdp_seen && tdn_seen))
        begin failures++; miss(start, $sformatf("test plates seen: TDP %0d, TDN %0d", tdp_seen, tdn_seen)); end
      finished++;
    end

    always @(RST_N or POR_N)
      if (!applied && (RST_N === 1'b0 || POR_N === 1'b0)) begin
        applied = 1;
        resets_seen++;
        #0.001 check_outputs("as the reset is applied");
      end

    always @(CAR) if (released) car_edges_after_release++;

    // Test pattern after the release
    // A test drive moves on a CAR edge, at a reset, or at the plate change:
    // a falling CLK edge with CAR held high and the clamp closed. The test
    // state that a CAR pulse shows is the one that the last pulse or plate
    // change left. With TEST high the plates start with TDP after each
    // release and both take their turn; with TEST low neither moves.
    always @(CAR) car_edge_time = $realtime;
    always @(negedge CLK) clk_fall_time = $realtime;
    always @(negedge RST_N) begin reset_time = $realtime; tdp_first = 0; end

    always @(TDP or TDN) if (released) begin
      real t;
      t = $realtime;
      #0.001;
      if (t != car_edge_time && t != reset_time
          && !(t == clk_fall_time && CAR === 1'b1 && CLP === 1'b1)) begin
        failures++;
        miss(start, $sformatf("test drive moved off a CAR edge and off the plate change: %s", pins()));
      end
      if ((TDP === 1'b1 || TDN === 1'b1) && !TEST_HIGH) begin
        failures++;
        miss(start, $sformatf("test drive with TEST low: %s", pins()));
      end
      if (TDN === 1'b1 && !tdp_first) begin
        failures++;
        miss(start, $sformatf("TDN before TDP after a release: %s", pins()));
      end
      if (TDP === 1'b1) begin tdp_seen = 1; tdp_first = 1; end
      if (TDN === 1'b1) tdn_seen = 1;
    end

    always @(posedge CAR) begin
      #0.001;
      if (released && held_time > release_time && held_time > reset_time
          && {TDP, TDN} !== held_state) begin
        failures++;
        miss(start, $sformatf("test state moved between two CAR pulses: %s", pins()));
      end
      held_state = {TDP, TDN};
      held_time  = $realtime;
    end

    always @(negedge CLK) if (CAR === 1'b1 && CLP === 1'b1) begin
      #0.001;
      held_state = {TDP, TDN};
      held_time  = $realtime;
    end

    // Checks at every output event and every quarter period
    always @(CAR or RST or CLP or TDP or TDN or DEM or DEN)
      if (applied) #0.001 check_outputs("after an output event");

    always #(HALF_PERIOD / 2) if (applied) check_outputs("at a sample");

  end

  // Budget and summary
  int frame;
  initial begin
    $timeformat(-9, 1, "", 10);
    frame = power_up[0].dut.FRAME;
    #((10.0 + 6 * frame) * 2 * HALF_PERIOD + 30000.0);
    if (finished != STARTS) begin
      failures += STARTS - finished;
      $display("FAIL %0d of %0d starts did not finish", STARTS - finished, STARTS);
    end
    $display("frame %0d cycles, starts %0d, resets applied %0d, checks %0d",
             frame, STARTS, resets_seen, checks);
    $display("summary frame=%0d checks=%0d failures=%0d unknowns=%0d",
             frame, checks, failures, unknowns);
    $finish;
  end

endmodule
