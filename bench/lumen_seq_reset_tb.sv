// Reset test of the sequencer, asserted at time zero and in every phase.

`timescale 1ns / 1ps

module lumen_seq_reset_tb;

  // RESET LEVELS
  // No photodiode on x, Ct and C1 on vref, cds held at vref with C2
  // tracking, and the buffer on with xfer high so that it samples its
  // reference level before the first frame.
  localparam logic        RST_RESET   = 1'b1;
  localparam logic [3:0]  SEL_RESET   = 4'b0000;
  localparam logic        REF1_RESET  = 1'b1;
  localparam logic        TRK1_RESET  = 1'b0;
  localparam logic        TRK2_RESET  = 1'b1;
  localparam logic        CLR_RESET   = 1'b1;
  localparam logic        XFER_RESET  = 1'b0;
  localparam logic        RD_RESET    = 1'b0;
  localparam logic        TEST_RESET  = 1'b0;
  localparam logic [2:0]  PHASE_RESET = 3'd0;
  localparam int          OUTPUTS     = 15;

  localparam logic [OUTPUTS-1:0] RESET_LEVELS =
    {RST_RESET, SEL_RESET, REF1_RESET, TRK1_RESET, TRK2_RESET, CLR_RESET, XFER_RESET, RD_RESET, TEST_RESET, PHASE_RESET};

  // SEQUENCER
  logic        clk;
  logic        reset_n;
  logic [10:0] tint;
  logic [3:0]  tint_trim;
  logic [6:0]  t3;
  logic [4:0]  t5;
  logic [3:0]  pd_mask;
  logic        test_in;
  logic        rst, ref1, trk1, trk2, clr, xfer, rd, test;
  logic [3:0]  sel;
  logic [2:0]  phase;

  initial begin
    clk = 1'b0;
    forever #500 clk = ~clk;
  end

  lumen_seq sequencer (
    .clk       (clk),
    .reset_n   (reset_n),
    .tint      (tint),
    .tint_trim (tint_trim),
    .t3        (t3),
    .t5        (t5),
    .pd_mask   (pd_mask),
    .test_in   (test_in),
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

  wire [OUTPUTS-1:0] outputs = {rst, sel, ref1, trk1, trk2, clr, xfer, rd, test, phase};

  // CHECKS
  int                checks   = 0;
  int                failures = 0;
  logic [OUTPUTS-1:0] unknown_seen = '0;  // output bits found x or z after reset

  function automatic void check_known(input string where);
    logic [OUTPUTS-1:0] unknown;

    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      unknown[bit_index] = (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
    checks++;
    if (unknown != '0) begin
      unknown_seen |= unknown;
      $display("FAIL %0.1f us %s: unknown output bits %b (rst sel ref1 trk1 trk2 clr xfer rd test phase = %b)",
               $realtime / 1000.0, where, unknown, outputs);
    end
  endfunction

  function automatic void check_reset_levels(input string where);
    check_known(where);
    checks++;
    if (outputs !== RESET_LEVELS) begin
      failures++;
      $display("FAIL %0.1f us %s: outputs %b, reset levels %b", $realtime / 1000.0, where, outputs, RESET_LEVELS);
    end
  endfunction

  // SETTINGS
  task automatic set_registers(input logic [10:0] tint_value, input logic [6:0] t3_value,
                               input logic [3:0] mask_value, input logic test_value);
    tint      = tint_value;
    tint_trim = 4'd2;
    t3        = t3_value;
    t5        = 5'd12;
    pd_mask   = mask_value;
    test_in   = test_value;
  endtask

  task automatic set_unknown_registers();
    {tint, tint_trim, t3, t5, pd_mask, test_in} = 'x;
  endtask

  // RESET HELD
  // Outputs must sit at their reset levels a moment after reset_n falls,
  // whatever the clock, and on every clock while it is held.
  task automatic hold_reset(input int clocks_held, input string where);
    #1 check_reset_levels({where, ", asserted"});
    repeat (clocks_held) begin
      @(negedge clk);
      check_reset_levels({where, ", held"});
    end
  endtask

  // RELEASE
  // reset_n rises between clock edges. The first frame must start within
  // two clocks, and every output stays known until the next reset.
  task automatic release_reset(input string where);
    int waited;

    reset_n = 1'b1;
    waited = 0;
    while (phase !== 3'd1 && waited < 2) begin
      @(negedge clk);
      check_known({where, ", released"});
      waited++;
    end
    checks++;
    if (phase !== 3'd1) begin
      failures++;
      $display("FAIL %0.1f us %s: no phase 1 after release (phase %b)", $realtime / 1000.0, where, phase);
    end
  endtask

  // Runs until the given clock of the given phase, checking every clock.
  task automatic run_to(input logic [2:0] target, input int clock_in_phase, input string where);
    int in_phase;
    int guard;

    in_phase = 0;
    guard = 0;
    while (in_phase < clock_in_phase && guard < 5000) begin
      @(negedge clk);
      check_known(where);
      if (phase === target) in_phase++;
      else in_phase = 0;
      guard++;
    end
    checks++;
    if (in_phase < clock_in_phase) begin
      failures++;
      $display("FAIL %0.1f us %s: phase %0d never reached", $realtime / 1000.0, where, target);
    end
  endtask

  // FIRST FRAME
  // After reset the turn starts again at the lowest photodiode of the mask.
  task automatic check_first_selection(input string where);
    logic [3:0] expected;

    run_to(3'd3, 1, where);
    expected = 4'b0000;
    if (!test_in)
      for (int index = 3; index >= 0; index--)
        if (pd_mask[index]) expected = 4'b0001 << index;
    checks++;
    if (sel !== expected || test !== test_in) begin
      failures++;
      $display("FAIL %0.1f us %s: sel %b and test %b in the first frame, expected %b and %b",
               $realtime / 1000.0, where, sel, test, expected, test_in);
    end
  endtask

  // RUN
  string where;

  initial begin
    // TIME ZERO
    reset_n = 1'b0;
    set_unknown_registers();
    hold_reset(2, "reset at time zero with the registers unknown");
    set_registers(11'd40, 7'd5, 4'b0011, 1'b0);
    hold_reset(1, "reset at time zero");
    release_reset("reset at time zero");
    check_first_selection("first frame");
    run_to(3'd5, 12, "first frame");

    // MID-FRAME RESETS
    // Each phase is cut a few clocks in, on the falling clock and 250 ns
    // after it, with the registers changed or unknown while reset is held.
    for (int target = 1; target <= 5; target++) begin
      for (int offset = 0; offset < 2; offset++) begin
        where = $sformatf("reset in phase %0d, %0s", target, offset != 0 ? "250 ns after the falling clock" : "on the falling clock");
        run_to(target[2:0], (target == 1) ? 7 : 3, where);
        if (offset != 0) #250;
        reset_n = 1'b0;
        if (target == 4) set_unknown_registers();
        hold_reset(2, where);
        set_registers(11'(40 + target), 7'd5, 4'(9 + target), target == 3);
        release_reset(where);
        check_first_selection({where, ", next frame"});
        run_to(3'd4, 2, {where, ", next frame"});
      end
    end

    // RESET ON THE RISING CLOCK
    // reset_n falls in the same time step as the clock edge that moves rd,
    // so the reset must win whatever the order of the two events.
    where = "reset on the rising clock that raises rd";
    set_registers(11'd40, 7'd5, 4'b0001, 1'b0);
    run_to(3'd4, 30, where);
    @(posedge clk);
    reset_n = 1'b0;
    hold_reset(2, where);
    release_reset(where);

    // SHORT PULSE
    where = "reset pulse of 100 ns in phase 2";
    run_to(3'd2, 4, where);
    #200 reset_n = 1'b0;
    #1 check_reset_levels({where, ", asserted"});
    #99 reset_n = 1'b1;
    @(negedge clk);
    check_known({where, ", released"});
    run_to(3'd5, 2, {where, ", next frame"});

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
