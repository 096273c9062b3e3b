// ==============================================================================
// hs_prbs.sv: PRBS7 word generator, 16 bits a cycle
// ==============================================================================

module hs_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        advance,
    output logic [15:0] word
);

    localparam logic [6:0] SEED = 7'h7F;

    // x^7 + x^6 + 1, each new feedback bit is the next bit of the word
    function automatic logic [22:0] step16(input logic [6:0] start);
        logic [6:0]  state;
        logic [15:0] bits;
        state = start;
        for (int i = 0; i < 16; i++) begin
            bits[i] = state[6] ^ state[5];
            state   = {state[5:0], bits[i]};
        end
        return {state, bits};
    endfunction

    logic [6:0]  state;
    logic [22:0] next;

    assign next = step16(state);
    assign word = next[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       state <= SEED;
        else if (restart) state <= SEED;
        else if (advance) state <= next[22:16];
    end

endmodule
