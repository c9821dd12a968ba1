// Grey prefix operator: group generate only
module prefix_grey (
    input  g_high,
    input  p_high,
    input  g_low,
    output g
);

    assign g = g_high | (p_high & g_low);

endmodule
