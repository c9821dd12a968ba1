// Bit 0 generate and propagate with the carry in folded into the generate
module bit_pg_carry (
    input  a,
    input  b,
    input  cin,
    output g,
    output p
);

    assign p = a ^ b;
    assign g = (a & b) | (p & cin);

endmodule
