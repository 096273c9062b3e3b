// ==============================================================================
// tx_gear.sv: 16:8 transmit gearbox into the serializer
// ==============================================================================

module tx_gear (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        half_rate,
    input  logic        start,
    input  logic [15:0] word,
    output logic [7:0]  d
);

    // ------------------------------------------------------------------------------
    // Word capture (clk125)
    // ------------------------------------------------------------------------------

    logic [15:0] held;
    logic        held_half;
    logic        beat;
    logic        second;
    logic        take;

    // At half rate a word fills two clk125 cycles, and the logic must hold it
    // for both. start marks the edge that takes a write's first word, so the
    // word phase begins with the write whatever the parity of its start. With
    // start low the phase runs free from reset or from the rise of half_rate.
    assign take = start | ~second;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            held      <= '0;
            held_half <= 1'b0;
            beat      <= 1'b0;
            second    <= 1'b0;
        end else begin
            if (take) begin
                held      <= word;
                held_half <= half_rate;
                beat      <= ~beat;
            end
            second <= half_rate & take;
        end
    end

    // ------------------------------------------------------------------------------
    // Beat detect (clk250)
    // ------------------------------------------------------------------------------

    // Both clocks come from one source and rise together. beat toggles with
    // each new held word, and clk250 loads held on its next edge, half a clk125
    // period later, when held and beat have been stable for a full clk250
    // cycle. On the shared edge clk250 sees only hold paths from clk125, which
    // the common source keeps safe.
    logic beat_seen;
    logic load;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) beat_seen <= 1'b0;
        else        beat_seen <= beat;
    end

    assign load = beat ^ beat_seen;

    // ------------------------------------------------------------------------------
    // Byte shifter (clk250)
    // ------------------------------------------------------------------------------

    logic [15:0] rest;
    logic        rest_half;
    logic [15:0] source;
    logic        source_half;

    assign source      = load ? held : rest;
    assign source_half = load ? held_half : rest_half;

    // word[0] leaves first, as d[0]; at half rate every bit fills two slots
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            d         <= '0;
            rest      <= '0;
            rest_half <= 1'b0;
        end else begin
            rest_half <= source_half;
            if (source_half) begin
                d    <= {{2{source[3]}}, {2{source[2]}}, {2{source[1]}}, {2{source[0]}}};
                rest <= {4'b0, source[15:4]};
            end else begin
                d    <= source[7:0];
                rest <= {8'b0, source[15:8]};
            end
        end
    end

endmodule
