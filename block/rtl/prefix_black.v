// Black prefix operator: group generate and propagate
module prefix_black (
    input  g_high,
    input  p_high,
    input  g_low,
    input  p_low,
    output g,
    output p
);

    assign g = g_high | (p_high & g_low);
    assign p = p_high & p_low;

endmodule
