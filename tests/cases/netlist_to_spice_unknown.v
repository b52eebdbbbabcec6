/* netlist_to_spice_tiny.v with one cell that the kit does not have (sg13g2_nokit_1): the conversion must fail */
module tiny(clk, rst_n, a, q);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] a;
  wire [1:0] a;
  output q;
  wire q;
  wire _0_;
  wire one;
  sg13g2_nokit_1 _1_ (
    .B(a[0]),
    .A(a[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \ff.q  (
    .RESET_B(rst_n),
    .D(_0_),
    .Q(q),
    .CLK(clk)
  );
  sg13g2_tiehi _2_ (
    .L_HI(one)
  );
endmodule
