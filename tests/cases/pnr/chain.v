module dovik_block (a, y, high, low);
  input a;
  output y, high, low;
  wire [11:0] n;
  dovik__inv_1 stage0 (.A(a), .Y(n[0]));
  dovik__inv_1 stage1 (.A(n[0]), .Y(n[1]));
  dovik__inv_1 stage2 (.A(n[1]), .Y(n[2]));
  dovik__inv_1 stage3 (.A(n[2]), .Y(n[3]));
  dovik__inv_1 stage4 (.A(n[3]), .Y(n[4]));
  dovik__inv_1 stage5 (.A(n[4]), .Y(n[5]));
  dovik__inv_1 stage6 (.A(n[5]), .Y(n[6]));
  dovik__inv_1 stage7 (.A(n[6]), .Y(n[7]));
  dovik__inv_1 stage8 (.A(n[7]), .Y(n[8]));
  dovik__inv_1 stage9 (.A(n[8]), .Y(n[9]));
  dovik__inv_1 stage10 (.A(n[9]), .Y(n[10]));
  dovik__inv_1 stage11 (.A(n[10]), .Y(n[11]));
  dovik__nand2_1 last (.A(n[11]), .B(n[10]), .Y(y));
  dovik__tie_1 tie (.HI(high), .LO(low));
endmodule
