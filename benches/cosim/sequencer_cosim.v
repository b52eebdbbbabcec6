// The synthesised sequencer inside ngspice's d_cosim: one input and one output vector.
`timescale 1ns/1ps
module sequencer_cosim (
    input  wire [2:0] in,   // clk, rst_n, refresh (d_cosim gives the first port the top bit)
    output wire [3:0] out   // ready, bias_on, p1, guard
);

  // POWER-ON EDGE
  // d_cosim starts its inputs at 0 with no event, so a reset already low at time 0 never reaches
  // the flip-flops and they stay unknown; a 1 ns high on the reset pin gives them its falling edge.
  reg start = 1'b1;
  initial #1 start = 1'b0;

  sequencer u_sequencer (
      .clk     (in[2]),
      .rst_n   (in[1] | start),
      .refresh (in[0]),
      .ready   (out[3]),
      .bias_on (out[2]),
      .p1      (out[1]),
      .guard   (out[0])
  );

endmodule
