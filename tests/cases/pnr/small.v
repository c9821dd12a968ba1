module small (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  wire n1, n3;
  dovik__inv_1 u1 (.A(a), .Y(n1));
  dovik__nand2_1 u2 (.A(d), .B(n1), .Y(y));
  dovik__inv_1 u3 (.A(b), .Y(n3));
  dovik__nand2_1 u4 (.A(n3), .B(c), .Y(z));
endmodule
