// 8-bit valency-2 Sklansky adder with carry in and carry out, after the reference study (section III).
// Bit 0 folds the carry in into its generate, so every carry is a group generate down to bit 0 and the tree has
// three levels of prefix operators. At level k every column with bit k-1 of its index set combines with the top
// column of the block of 2^(k-1) below it. Operators whose span reaches bit 0 make only the generate (grey), the
// others also the propagate (black), and each sum bit is the bit propagate XOR the carry into it.
module sklansky8 (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    output [7:0] sum,
    output       cout
);

    wire [7:0] g0, p0;
    wire [7:0] g1, g2, g3;
    wire [7:2] p1;
    wire [7:4] p2;

    // bit generate and propagate
    bit_pg_carry bit0_pg (.a(a[0]), .b(b[0]), .cin(cin), .g(g0[0]), .p(p0[0]));
    bit_pg       bit1_pg (.a(a[1]), .b(b[1]), .g(g0[1]), .p(p0[1]));
    bit_pg       bit2_pg (.a(a[2]), .b(b[2]), .g(g0[2]), .p(p0[2]));
    bit_pg       bit3_pg (.a(a[3]), .b(b[3]), .g(g0[3]), .p(p0[3]));
    bit_pg       bit4_pg (.a(a[4]), .b(b[4]), .g(g0[4]), .p(p0[4]));
    bit_pg       bit5_pg (.a(a[5]), .b(b[5]), .g(g0[5]), .p(p0[5]));
    bit_pg       bit6_pg (.a(a[6]), .b(b[6]), .g(g0[6]), .p(p0[6]));
    bit_pg       bit7_pg (.a(a[7]), .b(b[7]), .g(g0[7]), .p(p0[7]));

    // level 1, spans of 2
    assign g1[0] = g0[0];
    prefix_grey  level1_grey1  (.g_high(g0[1]), .p_high(p0[1]), .g_low(g0[0]), .g(g1[1]));
    assign {g1[2], p1[2]} = {g0[2], p0[2]};
    prefix_black level1_black3 (.g_high(g0[3]), .p_high(p0[3]), .g_low(g0[2]), .p_low(p0[2]), .g(g1[3]), .p(p1[3]));
    assign {g1[4], p1[4]} = {g0[4], p0[4]};
    prefix_black level1_black5 (.g_high(g0[5]), .p_high(p0[5]), .g_low(g0[4]), .p_low(p0[4]), .g(g1[5]), .p(p1[5]));
    assign {g1[6], p1[6]} = {g0[6], p0[6]};
    prefix_black level1_black7 (.g_high(g0[7]), .p_high(p0[7]), .g_low(g0[6]), .p_low(p0[6]), .g(g1[7]), .p(p1[7]));

    // level 2, spans of 4
    assign g2[1:0] = g1[1:0];
    prefix_grey  level2_grey2  (.g_high(g1[2]), .p_high(p1[2]), .g_low(g1[1]), .g(g2[2]));
    prefix_grey  level2_grey3  (.g_high(g1[3]), .p_high(p1[3]), .g_low(g1[1]), .g(g2[3]));
    assign {g2[5:4], p2[5:4]} = {g1[5:4], p1[5:4]};
    prefix_black level2_black6 (.g_high(g1[6]), .p_high(p1[6]), .g_low(g1[5]), .p_low(p1[5]), .g(g2[6]), .p(p2[6]));
    prefix_black level2_black7 (.g_high(g1[7]), .p_high(p1[7]), .g_low(g1[5]), .p_low(p1[5]), .g(g2[7]), .p(p2[7]));

    // level 3, spans of 8
    assign g3[3:0] = g2[3:0];
    prefix_grey  level3_grey4  (.g_high(g2[4]), .p_high(p2[4]), .g_low(g2[3]), .g(g3[4]));
    prefix_grey  level3_grey5  (.g_high(g2[5]), .p_high(p2[5]), .g_low(g2[3]), .g(g3[5]));
    prefix_grey  level3_grey6  (.g_high(g2[6]), .p_high(p2[6]), .g_low(g2[3]), .g(g3[6]));
    prefix_grey  level3_grey7  (.g_high(g2[7]), .p_high(p2[7]), .g_low(g2[3]), .g(g3[7]));

    // sums
    assign sum  = p0 ^ {g3[6:0], cin};
    assign cout = g3[7];

endmodule
