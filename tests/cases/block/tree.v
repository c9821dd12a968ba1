// Prefix operators of the Sklansky tree, one inverter or nand2 for each of its outputs

module dovik_block(a, sum, high);
  input [7:0] a;
  wire [7:0] a;
  output [7:0] sum;
  wire [7:0] sum;
  output high;
  wire high;
  wire \adder.level1_grey1.g ;
  wire \adder.level1_black3.g ;
  wire \adder.level1_black3.p ;
  wire \adder.level1_black5.g ;
  wire \adder.level1_black5.p ;
  wire \adder.level1_black7.g ;
  wire \adder.level1_black7.p ;
  wire \adder.level2_grey2.g ;
  wire \adder.level2_grey3.g ;
  wire \adder.level2_black6.g ;
  wire \adder.level2_black6.p ;
  wire \adder.level2_black7.g ;
  wire \adder.level2_black7.p ;
  wire \adder.level3_grey4.g ;
  wire \adder.level3_grey5.g ;
  wire \adder.level3_grey6.g ;
  wire \adder.level3_grey7.g ;
  dovik__inv_1 \adder.level1_grey1.g_dovik__inv_1_Y  (
    .A(a[1]),
    .VPWR(),
    .Y(\adder.level1_grey1.g )
  );
  dovik__inv_1 \adder.level1_black3.g_dovik__inv_1_Y  (
    .A(a[3]),
    .VPWR(),
    .Y(\adder.level1_black3.g )
  );
  dovik__nand2_1 \adder.level1_black3.p_dovik__nand2_1_Y  (
    .A(a[3]),
    .B(a[2]),
    .Y(\adder.level1_black3.p )
  );
  dovik__inv_1 \adder.level1_black5.g_dovik__inv_1_Y  (
    .A(a[5]),
    .VPWR(),
    .Y(\adder.level1_black5.g )
  );
  dovik__nand2_1 \adder.level1_black5.p_dovik__nand2_1_Y  (
    .A(a[5]),
    .B(a[4]),
    .Y(\adder.level1_black5.p )
  );
  dovik__inv_1 \adder.level1_black7.g_dovik__inv_1_Y  (
    .A(a[7]),
    .VPWR(),
    .Y(\adder.level1_black7.g )
  );
  dovik__nand2_1 \adder.level1_black7.p_dovik__nand2_1_Y  (
    .A(a[7]),
    .B(a[6]),
    .Y(\adder.level1_black7.p )
  );
  dovik__inv_1 \adder.level2_grey2.g_dovik__inv_1_Y  (
    .A(a[2]),
    .VPWR(),
    .Y(\adder.level2_grey2.g )
  );
  dovik__inv_1 \adder.level2_grey3.g_dovik__inv_1_Y  (
    .A(a[3]),
    .VPWR(),
    .Y(\adder.level2_grey3.g )
  );
  dovik__inv_1 \adder.level2_black6.g_dovik__inv_1_Y  (
    .A(a[6]),
    .VPWR(),
    .Y(\adder.level2_black6.g )
  );
  dovik__nand2_1 \adder.level2_black6.p_dovik__nand2_1_Y  (
    .A(a[6]),
    .B(a[5]),
    .Y(\adder.level2_black6.p )
  );
  dovik__inv_1 \adder.level2_black7.g_dovik__inv_1_Y  (
    .A(a[7]),
    .VPWR(),
    .Y(\adder.level2_black7.g )
  );
  dovik__nand2_1 \adder.level2_black7.p_dovik__nand2_1_Y  (
    .A(a[7]),
    .B(a[6]),
    .Y(\adder.level2_black7.p )
  );
  dovik__inv_1 \adder.level3_grey4.g_dovik__inv_1_Y  (
    .A(a[4]),
    .VPWR(),
    .Y(\adder.level3_grey4.g )
  );
  dovik__inv_1 \adder.level3_grey5.g_dovik__inv_1_Y  (
    .A(a[5]),
    .VPWR(),
    .Y(\adder.level3_grey5.g )
  );
  dovik__inv_1 \adder.level3_grey6.g_dovik__inv_1_Y  (
    .A(a[6]),
    .VPWR(),
    .Y(\adder.level3_grey6.g )
  );
  dovik__inv_1 \adder.level3_grey7.g_dovik__inv_1_Y  (
    .A(a[7]),
    .VPWR(),
    .Y(\adder.level3_grey7.g )
  );
  dovik__nand2_1 \adder.sum_dovik__nand2_1_Y  (
    .A(\adder.level3_grey7.g ),
    .B(\adder.level2_black7.p ),
    .Y(sum[7])
  );
  dovik__inv_1 extra_inv (
    .A(a[0]),
    .Y(sum[0])
  );
  assign high = a[1];
endmodule
