module small(clk, d, rst_n, q, y);
  input clk;
  input d;
  input rst_n;
  output q;
  output y;
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(q)
  sg13g2_inv_1 _2_ .A(q) .Y(y);
endmodule
