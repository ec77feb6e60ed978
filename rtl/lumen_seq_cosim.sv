// Sequencer with one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module lumen_seq_cosim (
  input  logic [31:0] inputs,
  output logic [14:0] controls
);

  // The ngspice shim builds each bit mask from a 32-bit int, so the input
  // vector holds 32 bits at most. tint is limited here to 10 bits and the
  // trim to 3, which leaves phase 3 room to be doubled for settling runs.
  lumen_seq sequencer (
    .clk       (inputs[31]),
    .reset_n   (inputs[30]),
    .tint      ({1'b0, inputs[29:20]}),
    .tint_trim ({1'b0, inputs[19:17]}),
    .t3        (inputs[16:10]),
    .t5        (inputs[9:5]),
    .pd_mask   (inputs[4:1]),
    .test_in   (inputs[0]),
    .rst       (controls[13]),
    .sel       (controls[12:9]),
    .ref1      (controls[14]),
    .trk1      (controls[8]),
    .trk2      (controls[7]),
    .clr       (controls[6]),
    .xfer      (controls[5]),
    .rd        (controls[4]),
    .test      (controls[3]),
    .phase     (controls[2:0])
  );

endmodule
