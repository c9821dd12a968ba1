// The routed block: the adder, one of every row logic cell, and both tie levels
module dovik_block (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    output [7:0] sum,
    output       cout,

    input        inv_a,
    output       inv_y,
    input        nand2_a,
    input        nand2_b,
    output       nand2_y,
    input        nor2_a,
    input        nor2_b,
    output       nor2_y,
    input        aoi21_a1,
    input        aoi21_a2,
    input        aoi21_b1,
    output       aoi21_y,
    input        oai21_a1,
    input        oai21_a2,
    input        oai21_b1,
    output       oai21_y,
    input        nand3_a,
    input        nand3_b,
    input        nand3_c,
    output       nand3_y,
    input        nor3_a,
    input        nor3_b,
    input        nor3_c,
    output       nor3_y,
    input        aoi22_a1,
    input        aoi22_a2,
    input        aoi22_b1,
    input        aoi22_b2,
    output       aoi22_y,
    input        oai22_a1,
    input        oai22_a2,
    input        oai22_b1,
    input        oai22_b2,
    output       oai22_y,
    input        inv4_a,
    output       inv4_y,
    input        buf2_a,
    output       buf2_x,

    output       high,
    output       low
);

    sklansky8 adder (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));

    // One of every row cell, kept whether or not the adder maps onto it
    (* keep *) dovik__inv_1   extra_inv   (.A(inv_a), .Y(inv_y));
    (* keep *) dovik__nand2_1 extra_nand2 (.A(nand2_a), .B(nand2_b), .Y(nand2_y));
    (* keep *) dovik__nor2_1  extra_nor2  (.A(nor2_a), .B(nor2_b), .Y(nor2_y));
    (* keep *) dovik__aoi21_1 extra_aoi21 (.A1(aoi21_a1), .A2(aoi21_a2), .B1(aoi21_b1), .Y(aoi21_y));
    (* keep *) dovik__oai21_1 extra_oai21 (.A1(oai21_a1), .A2(oai21_a2), .B1(oai21_b1), .Y(oai21_y));
    (* keep *) dovik__nand3_1 extra_nand3 (.A(nand3_a), .B(nand3_b), .C(nand3_c), .Y(nand3_y));
    (* keep *) dovik__nor3_1  extra_nor3  (.A(nor3_a), .B(nor3_b), .C(nor3_c), .Y(nor3_y));
    (* keep *) dovik__aoi22_1 extra_aoi22 (.A1(aoi22_a1), .A2(aoi22_a2), .B1(aoi22_b1), .B2(aoi22_b2), .Y(aoi22_y));
    (* keep *) dovik__oai22_1 extra_oai22 (.A1(oai22_a1), .A2(oai22_a2), .B1(oai22_b1), .B2(oai22_b2), .Y(oai22_y));
    (* keep *) dovik__inv_4   extra_inv4  (.A(inv4_a), .Y(inv4_y));
    (* keep *) dovik__buf_2   extra_buf2  (.A(buf2_a), .X(buf2_x));

    // tie levels, mapped onto dovik__tie_1 by hilomap
    assign high = 1'b1;
    assign low  = 1'b0;

endmodule
