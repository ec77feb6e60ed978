// Self-checking testbench of the sequencer driving the channel model.

`timescale 1ns / 1ps

module lumen_seq_tb;

  // SETTINGS
  localparam real CLOCK_NS      = 1000.0;
  localparam real VREF          = 0.8;
  localparam real TEST_STEP     = 0.3;    // V, vtest falls by this in phase 4 of a test frame
  // The model's charge is exact between events, so out must meet its closed
  // form to rounding. 50 uV is under half of what one clock of integration
  // moves out in any light frame of the plan.
  localparam real OUT_TOLERANCE = 50e-6;  // V
  localparam real SWING         = 0.6;    // share of the amplifier's range used by pd4
  localparam int  RD_LEAD_MIN   = 5;      // clocks from rd rising to clr falling
  localparam int  RESET_C2      = 10;
  localparam int  RESET_CFB     = 20;
  localparam int  T5_MIN        = 12;
  // The sequencer's own floor on phase 4, applied once tint less the trim
  // falls to it.
  localparam int  INTEGRATE_MIN = 11;

  // FRAME PLAN
  typedef struct packed {
    logic [10:0] tint;
    logic [3:0]  trim;
    logic [6:0]  t3;
    logic [4:0]  t5;
    logic [3:0]  mask;
    logic        test;
  } setting_t;

  localparam int FRAMES = 40;
  setting_t plan [0:FRAMES-1];

  initial begin
    //                tint      trim    t3       t5      mask      test
    plan[0]  = '{11'd40,   4'd0,  7'd60,  5'd15, 4'b0001, 1'b0};
    plan[1]  = '{11'd1000, 4'd0,  7'd60,  5'd15, 4'b0001, 1'b0};
    plan[2]  = '{11'd2047, 4'd0,  7'd127, 5'd31, 4'b1111, 1'b0};
    plan[3]  = '{11'd2047, 4'd15, 7'd127, 5'd31, 4'b1111, 1'b0};
    plan[4]  = '{11'd40,   4'd15, 7'd1,   5'd12, 4'b1111, 1'b0};
    plan[5]  = '{11'd1000, 4'd5,  7'd0,   5'd0,  4'b1111, 1'b0};
    plan[6]  = '{11'd0,    4'd0,  7'd60,  5'd15, 4'b0010, 1'b0};
    plan[7]  = '{11'd18,   4'd15, 7'd60,  5'd11, 4'b0100, 1'b0};
    plan[8]  = '{11'd19,   4'd15, 7'd2,   5'd15, 4'b1000, 1'b0};
    plan[9]  = '{11'd26,   4'd15, 7'd60,  5'd15, 4'b1000, 1'b0};
    plan[10] = '{11'd100,  4'd7,  7'd60,  5'd13, 4'b0000, 1'b0};
    plan[11] = '{11'd100,  4'd0,  7'd60,  5'd15, 4'b1010, 1'b1};
    plan[12] = '{11'd40,   4'd0,  7'd60,  5'd15, 4'b1010, 1'b1};
    plan[13] = '{11'd1000, 4'd3,  7'd60,  5'd15, 4'b1010, 1'b0};
    plan[14] = '{11'd200,  4'd0,  7'd30,  5'd20, 4'b1010, 1'b0};
    plan[15] = '{11'd200,  4'd0,  7'd30,  5'd20, 4'b1010, 1'b0};
    plan[16] = '{11'd200,  4'd0,  7'd30,  5'd20, 4'b0100, 1'b0};
    plan[17] = '{11'd200,  4'd0,  7'd30,  5'd20, 4'b1001, 1'b1};
    plan[18] = '{11'd200,  4'd0,  7'd30,  5'd20, 4'b1001, 1'b0};
    plan[19] = '{11'd9,    4'd0,  7'd30,  5'd20, 4'b1001, 1'b0};
    plan[20] = '{11'd12,   4'd2,  7'd30,  5'd20, 4'b1001, 1'b0};
    plan[21] = '{11'd300,  4'd1,  7'd127, 5'd31, 4'b0000, 1'b1};
    plan[22] = '{11'd300,  4'd1,  7'd60,  5'd15, 4'b0000, 1'b0};
    plan[23] = '{11'd300,  4'd1,  7'd60,  5'd15, 4'b0111, 1'b0};
    plan[24] = '{11'd300,  4'd1,  7'd60,  5'd15, 4'b0111, 1'b0};
    plan[25] = '{11'd300,  4'd1,  7'd60,  5'd15, 4'b0111, 1'b0};
    plan[26] = '{11'd300,  4'd1,  7'd60,  5'd15, 4'b0111, 1'b0};
    plan[27] = '{11'd60,   4'd2,  7'd127, 5'd12, 4'b1110, 1'b0};
    plan[28] = '{11'd60,   4'd2,  7'd1,   5'd31, 4'b1101, 1'b0};
    plan[29] = '{11'd60,   4'd2,  7'd60,  5'd15, 4'b1011, 1'b0};
    plan[30] = '{11'd1000, 4'd6,  7'd60,  5'd15, 4'b0111, 1'b1};
    plan[31] = '{11'd1000, 4'd6,  7'd60,  5'd15, 4'b0111, 1'b0};
    plan[32] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0011, 1'b0};
    plan[33] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0011, 1'b0};
    plan[34] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0101, 1'b0};
    plan[35] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0101, 1'b0};
    plan[36] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0110, 1'b0};
    plan[37] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b0110, 1'b0};
    plan[38] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b1100, 1'b0};
    plan[39] = '{11'd40,   4'd0,  7'd20,  5'd15, 4'b1100, 1'b0};
  end

  // SEQUENCER AND CHANNEL
  logic        clk;
  logic        reset_n;
  setting_t    driven;
  logic        rst, ref1, trk1, trk2, clr, xfer, rd, test;
  logic [3:0]  sel;
  logic [2:0]  phase;
  real         photocurrent [0:3];
  real         vtest;
  real         vref;
  real         out;

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  lumen_seq sequencer (
    .clk       (clk),
    .reset_n   (reset_n),
    .tint      (driven.tint),
    .tint_trim (driven.trim),
    .t3        (driven.t3),
    .t5        (driven.t5),
    .pd_mask   (driven.mask),
    .test_in   (driven.test),
    .rst       (rst),
    .sel       (sel),
    .ref1      (ref1),
    .trk1      (trk1),
    .trk2      (trk2),
    .clr       (clr),
    .xfer      (xfer),
    .rd        (rd),
    .test      (test),
    .phase     (phase)
  );

  lumen_channel dut (
    .pd1   (photocurrent[0]),
    .pd2   (photocurrent[1]),
    .pd3   (photocurrent[2]),
    .pd4   (photocurrent[3]),
    .vref  (vref),
    .vtest (vtest),
    .out   (out),
    .rst   (rst),
    .sel1  (sel[0]),
    .sel2  (sel[1]),
    .sel3  (sel[2]),
    .sel4  (sel[3]),
    .ref1  (ref1),
    .trk1  (trk1),
    .trk2  (trk2),
    .clr   (clr),
    .xfer  (xfer),
    .rd    (rd),
    .test  (test)
  );

  // CHECK COUNT
  int checks   = 0;
  int failures = 0;
  int frame;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f us frame %0d phase %0d: %s", $realtime / 1000.0, frame, phase, what);
    end
  endfunction

  // EXPECTED FRAME
  setting_t    current;
  int          turn = 3;           // photodiode of the latest light frame
  logic [3:0]  expected_sel;
  int          expected_length [1:5];

  function automatic int integrate_clocks(input int tint, input int trim);
    return (tint > trim + INTEGRATE_MIN) ? tint - trim : INTEGRATE_MIN;
  endfunction

  task automatic start_frame();
    int         candidate;
    logic [3:0] mask;

    current = driven;
    expected_length[1] = RESET_C2;
    expected_length[2] = RESET_CFB;
    expected_length[3] = (current.t3 == 0) ? 1 : int'(current.t3);
    expected_length[4] = integrate_clocks(int'(current.tint), int'(current.trim));
    expected_length[5] = (int'(current.t5) < T5_MIN) ? T5_MIN : int'(current.t5);

    // The search starts from the photodiode after the latest one, so the
    // first frame after reset takes the lowest one in the mask.
    expected_sel = 4'b0000;
    mask = current.mask;
    if (!current.test) begin
      for (int step = 1; step <= 4; step++) begin
        candidate = (turn + step) % 4;
        if (expected_sel == 4'b0000 && mask[candidate]) begin
          expected_sel = 4'b0001 << candidate;
          turn = candidate;
        end
      end
    end
  endtask

  // Each photodiode gets its own share of the range over phases 3 and 4,
  // so a wrong selection moves out by a quarter of the swing.
  task automatic set_photocurrents();
    real window;

    window = (expected_length[3] + expected_length[4]) * CLOCK_NS * 1e-9 + dut.lag_s;
    for (int index = 0; index < 4; index++)
      photocurrent[index] = (index + 1) / 4.0 * SWING * (dut.vo_max - dut.vg) * dut.cfb / window;
  endtask

  // MONITOR
  // Outputs are sampled on the falling clock, half a period after the
  // rising edge that moved them.
  logic [2:0]  phase_last;
  logic        rst_last, ref1_last, trk1_last, trk2_last, clr_last, xfer_last, rd_last, test_last;
  logic [3:0]  sel_last;
  int          phase_clocks;
  int          clocks;
  int          rd_rise_clock, ref1_fall_clock, clr_fall_clock;
  realtime     t1, t2;
  real         out_read;
  bit          stepped;
  int          edges_ref1, edges_trk1, edges_clr, edges_trk2, edges_xfer, edges_rd, edges_rst;
  int          frames_done = 0;
  bit          running;

  task automatic check_levels(input int ended);
    case (ended)
      1: check({rst, trk1, trk2, clr, xfer, rd, ref1} == 7'b1011111, "levels at the end of phase 1");
      2: check({rst, trk1, trk2, clr, xfer, rd, ref1} == 7'b1111001, "levels at the end of phase 2");
      3: check({rst, trk1, trk2, clr, xfer, rd, ref1} == 7'b0111001, "levels at the end of phase 3");
      4: check({rst, trk1, trk2, clr, xfer, rd, ref1} == 7'b0011011, "levels at the end of phase 4");
      5: check({rst, trk1, trk2, clr, xfer, rd, ref1} == 7'b0000111, "levels at the end of phase 5");
      default: ;
    endcase
  endtask

  task automatic end_frame();
    real expected;
    real tint_s;

    // The first frame starts from the reset levels, with rst high and the
    // buffer off, so it misses the first rise of rst and the first fall of
    // rd and xfer.
    check(edges_rst == (frame == 0 ? 1 : 2), $sformatf("rst moved %0d times in the frame", edges_rst));
    check(edges_ref1 == 2, $sformatf("ref1 moved %0d times in the frame, not 2", edges_ref1));
    check(edges_trk1 == 2, $sformatf("trk1 moved %0d times in the frame, not 2", edges_trk1));
    check(edges_rd == (frame == 0 ? 3 : 4), $sformatf("rd moved %0d times in the frame", edges_rd));
    check(edges_xfer == (frame == 0 ? 3 : 4), $sformatf("xfer moved %0d times in the frame", edges_xfer));
    check(edges_clr == (frame == 0 ? 1 : 2), $sformatf("clr moved %0d times in the frame", edges_clr));
    check(edges_trk2 == (frame == 0 ? 1 : 2), $sformatf("trk2 moved %0d times in the frame", edges_trk2));

    tint_s = expected_length[4] * CLOCK_NS * 1e-9;
    check(t2 - t1 == expected_length[4] * CLOCK_NS,
          $sformatf("t2 - t1 is %0.0f ns, not %0d clocks", t2 - t1, expected_length[4]));

    // The test step reaches Cfb through the closed loop, as the charge does.
    if (current.test)
      expected = dut.expected_out(0.0, tint_s)
               - dut.follower_gain * dut.stack_gain * TEST_STEP * dut.ct / dut.cfb
                 / (1.0 + 1.0 / (dut.loop_gain * dut.beta));
    else if (expected_sel == 4'b0000)
      expected = dut.expected_out(0.0, tint_s);
    else
      expected = dut.expected_out(photocurrent[turn], tint_s);
    $display("frame %0d: tint %0d trim %0d t3 %0d t5 %0d mask %b test %b sel %b, out %0.6f V, expected %0.6f V",
             frame, current.tint, current.trim, current.t3, current.t5, current.mask, current.test,
             expected_sel, out_read, expected);
    check(out_read - expected <= OUT_TOLERANCE && expected - out_read <= OUT_TOLERANCE,
          $sformatf("out %0.5f V against %0.5f V expected", out_read, expected));
    frames_done++;
  endtask

  always @(negedge clk) if (running) begin
    clocks++;

    // UNKNOWN OUTPUTS
    check((^{rst, sel, ref1, trk1, trk2, clr, xfer, rd, test, phase}) !== 1'bx,
          $sformatf("unknown output (rst sel ref1 trk1 trk2 clr xfer rd test phase = %b %b %b%b%b%b%b%b%b %b)",
                    rst, sel, ref1, trk1, trk2, clr, xfer, rd, test, phase));
    check(out == out, "out is not a number");

    // PHASE ORDER AND LENGTHS
    if (phase != phase_last) begin
      check(phase == phase_last + 3'd1 || (phase == 3'd1 && (phase_last == 3'd5 || phase_last == 3'd0)),
            $sformatf("phase %0d follows phase %0d", phase, phase_last));
      if (phase_last >= 3'd1 && phase_last <= 3'd5 && frame >= 0) begin
        check(phase_clocks == expected_length[phase_last],
              $sformatf("phase %0d lasted %0d clocks, not %0d", phase_last, phase_clocks, expected_length[phase_last]));
      end
      if (phase == 3'd1) begin
        if (frame >= 0) end_frame();
        frame++;
        if (frame == FRAMES) begin
          running = 1'b0;
          finish_bench();
        end
        start_frame();
        {edges_ref1, edges_trk1, edges_clr, edges_trk2, edges_xfer, edges_rd, edges_rst} = '0;
        stepped = 1'b0;
      end
      if (phase == 3'd2) begin
        vtest = VREF;
        set_photocurrents();
      end
      // The next frame's registers are written in this frame's phase 3, so
      // phases 4 and 5 show that a frame keeps the registers it started with.
      if (phase == 3'd3 && frame + 1 < FRAMES) driven = plan[frame + 1];
      phase_clocks = 1;
    end else begin
      phase_clocks++;
    end
    if (frame >= 0) check(phase >= 3'd1 && phase <= 3'd5, $sformatf("phase %0d out of range", phase));

    // PHASE END LEVELS
    // Checked on the last clock of a phase, known from its expected length.
    if (phase >= 3'd1 && phase <= 3'd5 && phase_clocks == expected_length[phase])
      check_levels(int'(phase));

    // SELECTION
    if (sel != sel_last)
      check(rst && rst_last, $sformatf("sel moved from %b to %b while rst was low", sel_last, sel));
    check($countones(sel) <= 1, $sformatf("sel %b selects more than one photodiode", sel));
    if (test) check(sel == 4'b0000, $sformatf("sel %b while test is high", sel));
    if (phase >= 3'd3) begin
      check(sel == expected_sel, $sformatf("sel %b, expected %b", sel, expected_sel));
      check(test == current.test, $sformatf("test %b in a frame set to %b", test, current.test));
    end

    // EDGE SPACING
    // Different controls move on different clocks, except the pairs that
    // the sequencer documents: clr with trk2 rising, and rd with xfer at
    // each end of the buffer's reference sample and at the end of the read.
    begin : spacing
      logic [8:0] moved;
      moved = {rst != rst_last, sel != sel_last, ref1 != ref1_last, trk1 != trk1_last, trk2 != trk2_last,
               clr != clr_last, xfer != xfer_last, rd != rd_last, test != test_last};
      if ($countones(moved) > 1)
        check((moved == 9'b000011000 && clr && trk2) ||
              (moved == 9'b000000110 && rd == xfer),
              $sformatf("controls moved on one clock (rst sel ref1 trk1 trk2 clr xfer rd test = %b)", moved));
    end

    // SAMPLE ORDER
    if (ref1 != ref1_last) begin
      edges_ref1++;
      check(phase == 3'd4, "ref1 moved outside phase 4");
      if (!ref1) begin
        check(trk1, "ref1 fell while trk1 was low");
        ref1_fall_clock = clocks;
        t1 = $realtime;
        if (current.test && !stepped) begin
          vtest = VREF - TEST_STEP;
          stepped = 1'b1;
        end
      end
    end
    if (trk1 != trk1_last) begin
      edges_trk1++;
      if (!trk1)
        check(!ref1 && clocks - ref1_fall_clock >= 1 && edges_ref1 == 1, "trk1 fell before ref1");
    end
    if (rd != rd_last) begin
      edges_rd++;
      if (rd) rd_rise_clock = clocks;
    end
    if (clr != clr_last) begin
      edges_clr++;
      if (!clr) begin
        check(trk2, "clr fell while trk2 was low");
        check(rd && clocks - rd_rise_clock >= RD_LEAD_MIN,
              $sformatf("rd rose %0d clocks before clr fell, fewer than %0d", clocks - rd_rise_clock, RD_LEAD_MIN));
        clr_fall_clock = clocks;
        t2 = $realtime;
      end
    end
    if (trk2 != trk2_last) begin
      edges_trk2++;
      if (!trk2) check(!clr && clocks - clr_fall_clock >= 1, "trk2 fell before clr");
    end
    if (xfer != xfer_last) begin
      edges_xfer++;
      // xfer rises for the transfer in phase 5, and for the buffer's
      // reference sample only while rst and clr hold vo and cds.
      if (xfer && phase == 3'd5) check(!clr && !trk1 && !trk2 && ref1, "xfer rose before both samples were taken");
      if (xfer && phase != 3'd5) check(rst && clr && trk2, "xfer rose outside the read with vo or cds free");
    end
    if (rst != rst_last) edges_rst++;

    if (phase == 3'd5) out_read = out;

    {phase_last, rst_last, sel_last, ref1_last, trk1_last, trk2_last, clr_last, xfer_last, rd_last, test_last} =
      {phase, rst, sel, ref1, trk1, trk2, clr, xfer, rd, test};
  end

  // RUN
  int clock_limit;

  task automatic finish_bench();
    check(frames_done == FRAMES, $sformatf("%0d of %0d frames completed", frames_done, FRAMES));
    $display("frames = %0d", frames_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    clock_limit = 100;
    for (int index = 0; index < FRAMES; index++)
      clock_limit += RESET_C2 + RESET_CFB + 127 + 2047 + 31;

    frame   = -1;
    clocks  = 0;
    running = 1'b0;
    reset_n = 1'b0;
    vref    = VREF;
    vtest   = VREF;
    for (int index = 0; index < 4; index++) photocurrent[index] = 0.0;
    #1;
    driven = plan[0];
    repeat (3) @(negedge clk);
    {phase_last, rst_last, sel_last, ref1_last, trk1_last, trk2_last, clr_last, xfer_last, rd_last, test_last} =
      {phase, rst, sel, ref1, trk1, trk2, clr, xfer, rd, test};
    check(phase == 3'd0, "phase not 0 in reset");
    reset_n = 1'b1;
    running = 1'b1;

    // A frame that never ends is a failure too, so the run is bounded by
    // clocks rather than by time.
    repeat (clock_limit) @(negedge clk);
    running = 1'b0;
    check(1'b0, $sformatf("run stopped after %0d clocks", clock_limit));
    finish_bench();
  end

endmodule
