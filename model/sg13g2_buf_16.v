// ==============================================================================
// sg13g2_buf_16.v: kit buffer stand-in for Verilator
// ==============================================================================

module sg13g2_buf_16 (
    input  wire A,
    output wire X
);

    assign X = A;

endmodule
