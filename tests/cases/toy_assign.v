module toy(a, y);
  input a;
  output y;
  assign y = a;
endmodule
