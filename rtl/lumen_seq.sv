// Frame sequencer for the dibble-lumen readout channel.

`timescale 1ns / 1ps

module lumen_seq (
  input  logic        clk,        // 1 MHz
  input  logic        reset_n,    // asynchronous, frames run freely once released
  input  logic [10:0] tint,       // integration time in clocks
  input  logic [3:0]  tint_trim,  // clocks by which the integration ends early
  input  logic [6:0]  t3,         // phase 3 length in clocks, 1 to 127
  input  logic [4:0]  t5,         // phase 5 length in clocks, 12 to 31
  input  logic [3:0]  pd_mask,    // photodiodes converted in turn
  input  logic        test_in,    // test mode, no photodiode selected
  output logic        rst,
  output logic [3:0]  sel,
  output logic        ref1,       // C1's plate to vref
  output logic        trk1,
  output logic        trk2,
  output logic        clr,
  output logic        xfer,
  output logic        rd,
  output logic        test,
  output logic [2:0]  phase       // 1 to 5, 0 in reset
);

  // PHASE LENGTHS
  localparam logic [10:0] RESET_C2_LAST  = 11'd9;
  localparam logic [10:0] RESET_CFB_LAST = 11'd19;
  localparam logic [4:0]  T5_MIN         = 5'd12;
  localparam logic [10:0] RD_LEAD        = 11'd8;   // clocks from rd rising to the end sample
  // rd rises RD_LEAD clocks before t2 and clear of the three edges of the
  // start sample, so phase 4 is never shorter than RD_LEAD + 3.
  localparam logic [10:0] INTEGRATE_MIN  = RD_LEAD + 11'd3;
  localparam logic [10:0] SAMPLE_FIRST   = 11'd8;   // phase 1 clock at which the buffer's reference sample starts
  localparam logic [10:0] SAMPLE_LAST    = 11'd6;   // phase 2 clock at which it ends

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    RESET_C2  = 3'd1,
    RESET_CFB = 3'd2,
    TRACK     = 3'd3,
    INTEGRATE = 3'd4,
    READ      = 3'd5
  } state_t;

  state_t      state;
  logic [10:0] count;
  logic [10:0] track_last;      // phase 3 length less one
  logic [10:0] integrate_last;  // phase 4 length less one
  logic [10:0] read_last;       // phase 5 length less one
  logic [10:0] rd_first;        // phase 4 clock at which the buffer is switched on
  logic [3:0]  sel_next;        // selection of the frame, applied in phase 1
  logic        test_next;
  logic [1:0]  pd_index;        // photodiode of the latest frame

  // NEXT PHOTODIODE
  // Search the mask from the photodiode after the latest one, wrapping round.
  logic [1:0] pd_found;
  logic [1:0] candidate;
  logic       pd_any;

  always_comb begin
    pd_found  = pd_index;
    pd_any    = 1'b0;
    candidate = pd_index;
    for (int step = 0; step < 4; step++) begin
      candidate = candidate + 2'd1;
      if (!pd_any && pd_mask[candidate]) begin
        pd_found = candidate;
        pd_any   = 1'b1;
      end
    end
  end

  // FRAME LENGTHS
  logic [10:0] track_clocks;
  logic [10:0] integrate_clocks;
  logic [4:0]  read_clocks;

  always_comb begin
    track_clocks     = (t3 == 7'd0) ? 11'd1 : {4'd0, t3};
    integrate_clocks = (tint > {7'd0, tint_trim} + INTEGRATE_MIN) ? tint - {7'd0, tint_trim} : INTEGRATE_MIN;
    read_clocks      = (t5 < T5_MIN) ? T5_MIN : t5;
  end

  // PHASE COUNTER
  logic frame_start;

  assign frame_start = (state == IDLE) || (state == READ && count == read_last);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      count          <= '0;
      track_last     <= '0;
      integrate_last <= '0;
      read_last      <= '0;
      rd_first       <= '0;
      sel_next       <= '0;
      test_next      <= 1'b0;
      pd_index       <= 2'd3;
    end else begin
      count <= count + 11'd1;

      if (frame_start) begin
        state          <= RESET_C2;
        count          <= '0;
        track_last     <= track_clocks - 11'd1;
        integrate_last <= integrate_clocks - 11'd1;
        read_last      <= {6'd0, read_clocks} - 11'd1;
        rd_first       <= (integrate_clocks > RD_LEAD) ? integrate_clocks - RD_LEAD : 11'd0;
        test_next      <= test_in;
        if (!test_in && pd_any) begin
          sel_next <= 4'b0001 << pd_found;
          pd_index <= pd_found;
        end else begin
          sel_next <= '0;
        end
      end else begin
        case (state)
          RESET_C2:  if (count == RESET_C2_LAST)  begin state <= RESET_CFB; count <= '0; end
          RESET_CFB: if (count == RESET_CFB_LAST) begin state <= TRACK;     count <= '0; end
          TRACK:     if (count == track_last)     begin state <= INTEGRATE; count <= '0; end
          INTEGRATE: if (count == integrate_last) begin state <= READ;      count <= '0; end
          default:   ;
        endcase
      end
    end
  end

  // CONTROL OUTPUTS
  // Every control is a flip-flop, so the switches never see a decode glitch.
  // Each edge lands on its own clock, except clr with trk2, and rd with xfer.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      // The channel is held as in phase 1 after the read: vo in reset, C2
      // cleared and the buffer off, so that its current source follows the
      // bias line and the first frame starts as every later one does.
      rst   <= 1'b1;
      sel   <= '0;
      ref1  <= 1'b1;
      trk1  <= 1'b0;
      trk2  <= 1'b1;
      clr   <= 1'b1;
      xfer  <= 1'b0;
      rd    <= 1'b0;
      test  <= 1'b0;
      phase <= 3'd0;
    end else begin
      phase <= state;
      case (state)
        RESET_C2: begin
          // The read ends, and rst brings vo back from whatever the last
          // frame left on it, so that the shield's level is sampled below
          // with vo, p2 and the bias lines at their reset levels in every
          // frame.
          if (count == 11'd0) begin
            rd   <= 1'b0;
            xfer <= 1'b0;
          end
          if (count == 11'd1) rst <= 1'b1;
          if (count == 11'd2) begin
            clr  <= 1'b1;
            trk2 <= 1'b1;
          end
          // The old photodiode is released before test changes and the new
          // one taken after it, so no photodiode is selected in test mode.
          if (count == 11'd3) sel <= sel & sel_next;
          if (count == 11'd4) test <= test_next;
          if (count == 11'd5) sel <= sel_next;
          // The buffer's current source takes its gate level afresh while rd
          // is low, then the buffer settles 1 pF to its reference level with
          // clr holding cds at vref, and holds that level for the shield.
          if (count == SAMPLE_FIRST) begin
            rd   <= 1'b1;
            xfer <= 1'b1;
          end
        end
        RESET_CFB: begin
          if (count == 11'd0) trk1 <= 1'b1;
          if (count == SAMPLE_LAST) begin
            rd   <= 1'b0;
            xfer <= 1'b0;
          end
        end
        TRACK: begin
          if (count == 11'd0) rst <= 1'b0;
        end
        INTEGRATE: begin
          // ref1 opening is the start sample. trk1 opens a clock later, when
          // p1 is a high-impedance node, and ref1 closes again before the
          // transfer.
          if (count == 11'd0) ref1 <= 1'b0;
          if (count == 11'd1) trk1 <= 1'b0;
          if (count == 11'd2) ref1 <= 1'b1;
          // The buffer's bias tap needs about 7 us, so the buffer is switched
          // on before the end sample and the shield it drives sits at the
          // same level at every end sample.
          if (count == rd_first) rd <= 1'b1;
        end
        READ: begin
          // clr opening is the end sample. trk2 opens a clock later, when
          // cds floats and p2 is a high-impedance node, so its channel
          // charge leaves through vo and does not depend on the level.
          if (count == 11'd0) clr  <= 1'b0;
          if (count == 11'd1) trk2 <= 1'b0;
          if (count == 11'd3) xfer <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
