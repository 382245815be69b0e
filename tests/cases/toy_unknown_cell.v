module toy(a, y);
  input a;
  output y;
  nokit_inv_1 u0 (.Y(y), .A(a));
endmodule
