module toy(a, clk, rb, y);
  input a;
  input clk;
  input rb;
  output y;
  wire [1:0] n;
  sg13g2_inv_1 u0 (.Y(n[0]), .A(a));
  sg13g2_dfrbpq_1 u1 (.D(n[0]), .CLK(clk), .RESET_B(rb), .Q(y));
endmodule
