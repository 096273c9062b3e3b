// ==============================================================================
// rx_gear_tb.sv: PRBS7 read bursts through rx_gear
// ==============================================================================

`timescale 1ps / 1ps

module rx_gear_tb;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam int CLK125_PS   = 8000;
    localparam int RESOLVE_MIN = 60;    // fastest slicer decision (ps)
    localparam int RESOLVE_MAX = 412;   // 10 mV at ss, slicer bench (ps)
    localparam int TRAIL_BITS  = 8;     // strobe bits after the last word
    localparam int DRAIN_LIMIT = 24;    // clk125 cycles to wait for the last word

    // ------------------------------------------------------------------------------
    // Clocks, strobe and device
    // ------------------------------------------------------------------------------

    logic        clk125    = 1'b0;
    logic        rst_n     = 1'b1;
    logic        rx_en     = 1'b1;
    logic [1:0]  ui_offset = '0;
    logic        dqs       = 1'b0;
    logic        q_rise    = 1'b0;
    logic        q_fall    = 1'b0;
    logic        clk;
    logic        clkb;
    logic [15:0] word;
    logic        word_valid;

    always #(CLK125_PS / 2) clk125 = ~clk125;

    // The receiver and delay line pass DQS only while rx_en is high, and the
    // strobe buffer makes clkb the complement of clk. The gate sees rx_en a
    // little after rx_gear's reset does, so a clk rise made by rx_en itself
    // never meets the reset release in a zero-delay netlist.
    logic rx_en_gate;

    assign #50 rx_en_gate = rx_en;
    assign clk = rx_en_gate & dqs;
    assign clkb = ~clk;

    rx_gear dut (
        .clk125     (clk125),
        .rst_n      (rst_n),
        .rx_en      (rx_en),
        .ui_offset  (ui_offset),
        .clk        (clk),
        .clkb       (clkb),
        .q_rise     (q_rise),
        .q_fall     (q_fall),
        .word       (word),
        .word_valid (word_valid)
    );

    // ------------------------------------------------------------------------------
    // Pattern and score
    // ------------------------------------------------------------------------------

    logic [6:0]  prbs_state = 7'h7F;
    logic [15:0] expected[$];
    int          passed     = 0;
    int          failed     = 0;
    int          unknowns   = 0;
    bit          checking   = 1'b0;
    string       label;

    function automatic logic prbs_next();
        logic feedback;
        feedback   = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], feedback};
        return feedback;
    endfunction

    always @(posedge clk125) begin
        if (checking && (^{word, word_valid}) === 1'bx) begin
            unknowns++;
            failed++;
            if (unknowns <= 5) $display("%s: unknown output at %0t ps", label, $time);
        end else if (checking && word_valid) begin
            if (expected.size() == 0) begin
                failed++;
                $display("%s: word %h delivered beyond the burst", label, word);
            end else begin
                if (word === expected[0]) passed++;
                else begin
                    failed++;
                    $display("%s: word %h, expected %h", label, word, expected[0]);
                end
                void'(expected.pop_front());
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Read burst
    // ------------------------------------------------------------------------------

    // DQS follows the DRAM's read strobe: high from the termination, low for
    // a clock, one preamble toggle, an edge with every bit, a low postamble
    // and then the termination pulls it high.
    // Strobe edge j decides bit j + offset; edges -2 and -1 are the preamble.
    task automatic burst(input int words, input int offset, input int ui_ps, input int lead_ps,
                         input bit termination_edge);
        int   count;
        logic bits[];
        logic decision;
        int   bit_index;
        int   waited;

        count = 16 * words + TRAIL_BITS;
        bits  = new[count];
        for (int k = 0; k < count; k++) begin
            bits[k] = (k < 16 * words) ? prbs_next() : logic'($urandom_range(1));
        end
        for (int w = 0; w < words; w++) begin
            logic [15:0] value;
            for (int i = 0; i < 16; i++) value[i] = bits[16 * w + i];
            expected.push_back(value);
        end

        // Offset and delay code change with rx_en low. rx_en rises while the
        // termination holds DQS high, so the gate passes a clk rise at once
        // and a clkb rise where the preamble starts.
        @(posedge clk125);
        rx_en     <= 1'b0;
        ui_offset <= offset[1:0];
        dqs       <= 1'b1;
        repeat (2) @(posedge clk125);
        rx_en <= 1'b1;
        #(lead_ps);
        dqs = 1'b0;
        q_fall <= #($urandom_range(RESOLVE_MAX, RESOLVE_MIN)) logic'($urandom_range(1));
        #(2 * ui_ps);

        for (int j = -2; j < count; j++) begin
            bit_index = j + offset;
            decision  = (bit_index >= 0 && bit_index < count) ? bits[bit_index] : logic'($urandom_range(1));
            dqs = (j % 2 == 0);
            if (dqs) q_rise <= #($urandom_range(RESOLVE_MAX, RESOLVE_MIN)) decision;
            else     q_fall <= #($urandom_range(RESOLVE_MAX, RESOLVE_MIN)) decision;
            #(ui_ps);
        end

        // Postamble, then the termination's rising edge in some cases. That
        // edge clocks the slicers once more, and no word may depend on it.
        #(ui_ps);
        dqs = termination_edge;

        waited = 0;
        while (expected.size() > 0 && waited < DRAIN_LIMIT) begin
            @(posedge clk125);
            waited++;
        end
        repeat (4) @(posedge clk125);
        if (expected.size() > 0) begin
            $display("%s: %0d words not delivered", label, expected.size());
            failed += expected.size();
            expected.delete();
        end
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // Both rates, every UI offset, bursts of one to eight words, and starting
    // phases spread over a clk125 period.
    initial begin
        #1000;
        rst_n = 1'b0;
        rx_en = 1'b0;
        @(posedge clk125);
        checking = 1'b1;
        #(3 * CLK125_PS);
        rst_n = 1'b1;

        for (int rate = 0; rate < 2; rate++) begin
            int ui_ps;
            ui_ps = rate ? 1000 : 500;
            for (int offset = 0; offset < 3; offset++) begin
                for (int size = 0; size < 3; size++) begin
                    int words;
                    words = (size == 0) ? 1 : (size == 1) ? 3 : 8;
                    for (int start = 0; start < 3; start++) begin
                        int lead_ps;
                        lead_ps = 400 + $urandom_range(CLK125_PS - 1);
                        label = $sformatf("%0s offset %0d, %0d words, lead %0d ps",
                                          rate ? "1 Gb/s" : "2 Gb/s", offset, words, lead_ps);
                        burst(words, offset, ui_ps, lead_ps, start[0]);
                    end
                end
            end
        end

        @(posedge clk125);
        rx_en <= 1'b0;
        repeat (4) @(posedge clk125);
        $display("rx_gear_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
