// Frames of the channel model driven by the sequencer, one line of figures a frame.

`timescale 1ns / 1ps

module lumen_model_tb;

  // REGISTERS AND FRAMES
  int  tint   = 40;
  int  trim   = 0;
  int  t3     = 60;
  int  t5     = 15;
  int  mask   = 1;
  int  test   = 0;
  int  frames = 2;
  real vtest_step = 0.0;   // V, vtest moves by this in phase 4 of every frame
  real iph [0:255];        // photocurrent on pd1 in each frame, A

  // STIMULUS
  logic clk     = 1'b0;
  logic reset_n = 1'b0;
  real  pd1 = 0.0, pd2 = 0.0, pd3 = 0.0, pd4 = 0.0;
  real  vref  = 0.8;
  real  vtest = 0.8;
  real  out;

  logic       rst, ref1, trk1, trk2, clr, xfer, rd, test_out;
  logic [3:0] sel;
  logic [2:0] phase;

  lumen_seq sequencer (
    .clk(clk), .reset_n(reset_n),
    .tint(11'(tint)), .tint_trim(4'(trim)), .t3(7'(t3)), .t5(5'(t5)),
    .pd_mask(4'(mask)), .test_in(test[0]),
    .rst(rst), .sel(sel), .ref1(ref1), .trk1(trk1), .trk2(trk2), .clr(clr),
    .xfer(xfer), .rd(rd), .test(test_out), .phase(phase)
  );

  lumen_channel dut (
    .pd1(pd1), .pd2(pd2), .pd3(pd3), .pd4(pd4), .vref(vref), .vtest(vtest), .out(out),
    .rst(rst), .sel1(sel[0]), .sel2(sel[1]), .sel3(sel[2]), .sel4(sel[3]),
    .ref1(ref1), .trk1(trk1), .trk2(trk2), .clr(clr), .xfer(xfer), .rd(rd), .test(test_out)
  );

  // CLOCK AND RESET
  // The same instants as the d_cosim bench: first rising edge at 0.5 us,
  // reset released at 2 us.
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  initial #2000 reset_n = 1'b1;

  // FRAME RECORD
  int    frame = -1;
  real   t1, t2, vo_t1, vo_t2;
  string key;
  real   value;

  initial begin
    void'($value$plusargs("tint=%d", tint));
    void'($value$plusargs("trim=%d", trim));
    void'($value$plusargs("t3=%d", t3));
    void'($value$plusargs("t5=%d", t5));
    void'($value$plusargs("mask=%d", mask));
    void'($value$plusargs("test=%d", test));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("vtest_step=%f", vtest_step));
    if (frames < 1 || frames > 256)
      $fatal(1, "lumen_model_tb: frames must be 1 to 256");
    for (int i = 0; i < 256; i++) begin
      value = 0.0;
      key = $sformatf("iph%0d=%%f", i);
      void'($value$plusargs(key, value));
      iph[i] = value;
    end
  end

  // The photocurrent of a frame is applied when trk1 rises in its reset, so
  // it is constant from rst falling to the end sample. rst itself is high
  // from the sequencer's reset into the first frame.
  always @(posedge trk1) begin
    frame = frame + 1;
    if (frame < frames) begin
      pd1   = iph[frame];
      vtest = vref;
    end
  end

  always @(negedge ref1) if (!rst && frame >= 0) begin
    t1    = $realtime * 1e-9;
    vo_t1 = dut.vo;
  end

  always @(negedge clr) if (frame >= 0) begin
    t2    = $realtime * 1e-9;
    vo_t2 = dut.vo;
  end

  // Test-mode step in the middle of phase 4.
  always @(negedge trk1) if (frame >= 0 && vtest_step != 0.0) begin
    #(tint * 500.0);
    vtest = vref + vtest_step;
  end

  // Out is held through the read, which ends when xfer falls at the start of
  // the next frame.
  logic read_pending = 1'b0;

  real  out_read;

  always @(posedge xfer) if (!clr && frame >= 0) read_pending = 1'b1;
  always @(out) if (!clr) out_read = out;

  always @(negedge xfer) if (read_pending) begin
    read_pending = 1'b0;
    $display("frame = %0d iph = %g tint_s = %g vo_t1 = %.6f vo_t2 = %.6f out = %.6f expected = %.6f",
             frame, iph[frame], t2 - t1, vo_t1, vo_t2, out_read, dut.expected_out(iph[frame], t2 - t1));
    if (frame + 1 >= frames) $finish;
  end

endmodule
