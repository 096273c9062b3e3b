// ==============================================================================
// reset_tb.sv: unknown outputs of the slice logic around reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam int RESET_CYCLES  = 6;     // clk125 cycles with rst_n low
    localparam int SETTLE_CYCLES = 16;    // clk125 cycles from release to the last check
    localparam int ADDRESSES     = 32;

    // ------------------------------------------------------------------------------
    // Clocks and inputs
    // ------------------------------------------------------------------------------

    logic        clk125    = 1'b0;
    logic        clk250    = 1'b0;
    logic        rst_n;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic        zq_q      = 1'b0;

    // Between bursts the strobe path passes no edge, so the slicer clocks rest
    // with clk low and clkb high.
    logic        strobe_clk  = 1'b0;
    logic        strobe_clkb = 1'b1;
    logic        q_rise      = 1'b0;
    logic        q_fall      = 1'b0;

    // Both clocks change in one statement, so no flop runs between the two
    // edges of a shared rise.
    initial begin
        forever begin
            #2 {clk250, clk125} = 2'b11;
            #2 {clk250, clk125} = 2'b01;
            #2 {clk250, clk125} = 2'b11;
            #2 {clk250, clk125} = 2'b00;
        end
    end

    // ------------------------------------------------------------------------------
    // Slice logic
    // ------------------------------------------------------------------------------

    logic [15:0] reg_rdata;
    logic        zq_sel, zq_swap, zq_clk;
    logic [5:0]  zq_pu, zq_pd, pu, pd, vref_code;
    logic [3:0]  dqs_trim;
    logic        vref_en, rx_en, bias_en, tx_en, tx_start;
    logic        rx_clear;
    logic [5:0]  rx_words;
    logic        dq_oe, dqs_oe, dq_odt, dqs_odt, half_rate;
    logic [7:0]  rx_delay, tx_delay;
    logic [1:0]  ui_offset;
    logic [15:0] tx_word;
    logic [15:0] rx_word;
    logic        rx_word_valid;
    logic        rd_req, wr_req, first_read;
    logic [3:0]  rd_words;
    logic [7:0]  tx_d;

    hs_ctrl controller (
        .clk125        (clk125),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_write     (reg_write),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .zq_sel        (zq_sel),
        .zq_swap       (zq_swap),
        .zq_clk        (zq_clk),
        .zq_pu         (zq_pu),
        .zq_pd         (zq_pd),
        .zq_q          (zq_q),
        .pu            (pu),
        .pd            (pd),
        .vref_code     (vref_code),
        .dqs_trim      (dqs_trim),
        .vref_en       (vref_en),
        .rx_delay      (rx_delay),
        .rx_en         (rx_en),
        .rx_clear      (rx_clear),
        .rx_words      (rx_words),
        .bias_en       (bias_en),
        .ui_offset     (ui_offset),
        .tx_delay      (tx_delay),
        .tx_en         (tx_en),
        .tx_start      (tx_start),
        .dq_oe         (dq_oe),
        .dqs_oe        (dqs_oe),
        .dq_odt        (dq_odt),
        .dqs_odt       (dqs_odt),
        .half_rate     (half_rate),
        .tx_word       (tx_word),
        .rx_word       (rx_word),
        .rx_word_valid (rx_word_valid),
        .rd_req        (rd_req),
        .rd_words      (rd_words),
        .wr_req        (wr_req),
        .first_read    (first_read)
    );

    rx_gear receive (
        .clk125     (clk125),
        .rst_n      (rst_n),
        .clear      (rx_clear),
        .words      (rx_words),
        .ui_offset  (ui_offset),
        .clk        (strobe_clk),
        .clkb       (strobe_clkb),
        .q_rise     (q_rise),
        .q_fall     (q_fall),
        .word       (rx_word),
        .word_valid (rx_word_valid)
    );

    tx_gear transmit (
        .clk125    (clk125),
        .clk250    (clk250),
        .rst_n     (rst_n),
        .half_rate (half_rate),
        .start     (tx_start),
        .word      (tx_word),
        .d         (tx_d)
    );

    // ------------------------------------------------------------------------------
    // Unknown bit record
    // ------------------------------------------------------------------------------

    string flagged[$];
    int    checked;
    int    found;

    function automatic bit listed(input string name);
        foreach (flagged[k]) if (flagged[k] == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic inspect(input string phase, input string port, input int width, input logic [15:0] value);
        string name;
        for (int i = 0; i < width; i++) begin
            // Icarus returns an empty string from ?: on strings
            if (width == 1) name = port;
            else            name = $sformatf("%s[%0d]", port, i);
            checked++;
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                $display("unknown %s %s is %b", phase, name, value[i]);
                if (!listed(name)) flagged.push_back(name);
                found++;
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // One check of every output
    // ------------------------------------------------------------------------------

    // reg_rdata is checked at every address, so a register that missed reset
    // shows even where the slice does not use it yet. The sweep takes 3.2 ns
    // and ends before the next clk125 rise.
    task automatic check_outputs(input string phase);
        string port;

        checked = 0;
        found   = 0;

        inspect(phase, "hs_ctrl.zq_sel",        1, zq_sel);
        inspect(phase, "hs_ctrl.zq_swap",       1, zq_swap);
        inspect(phase, "hs_ctrl.zq_clk",        1, zq_clk);
        inspect(phase, "hs_ctrl.zq_pu",         6, zq_pu);
        inspect(phase, "hs_ctrl.zq_pd",         6, zq_pd);
        inspect(phase, "hs_ctrl.pu",            6, pu);
        inspect(phase, "hs_ctrl.pd",            6, pd);
        inspect(phase, "hs_ctrl.vref_code",     6, vref_code);
        inspect(phase, "hs_ctrl.dqs_trim",      4, dqs_trim);
        inspect(phase, "hs_ctrl.vref_en",       1, vref_en);
        inspect(phase, "hs_ctrl.rx_delay",      8, rx_delay);
        inspect(phase, "hs_ctrl.rx_en",         1, rx_en);
        inspect(phase, "hs_ctrl.rx_clear",      1, rx_clear);
        inspect(phase, "hs_ctrl.rx_words",      6, rx_words);
        inspect(phase, "hs_ctrl.bias_en",       1, bias_en);
        inspect(phase, "hs_ctrl.ui_offset",     2, ui_offset);
        inspect(phase, "hs_ctrl.tx_delay",      8, tx_delay);
        inspect(phase, "hs_ctrl.tx_en",         1, tx_en);
        inspect(phase, "hs_ctrl.tx_start",      1, tx_start);
        inspect(phase, "hs_ctrl.dq_oe",         1, dq_oe);
        inspect(phase, "hs_ctrl.dqs_oe",        1, dqs_oe);
        inspect(phase, "hs_ctrl.dq_odt",        1, dq_odt);
        inspect(phase, "hs_ctrl.dqs_odt",       1, dqs_odt);
        inspect(phase, "hs_ctrl.half_rate",     1, half_rate);
        inspect(phase, "hs_ctrl.tx_word",      16, tx_word);
        inspect(phase, "hs_ctrl.rd_req",        1, rd_req);
        inspect(phase, "hs_ctrl.rd_words",      4, rd_words);
        inspect(phase, "hs_ctrl.wr_req",        1, wr_req);
        inspect(phase, "hs_ctrl.first_read",    1, first_read);
        inspect(phase, "rx_gear.word",         16, rx_word);
        inspect(phase, "rx_gear.word_valid",    1, rx_word_valid);
        inspect(phase, "tx_gear.d",             8, tx_d);

        for (int address = 0; address < ADDRESSES; address++) begin
            port     = $sformatf("hs_ctrl.reg_rdata@0x%02h", 8'(address));
            reg_addr = 5'(address);
            #0.1 inspect(phase, port, 16, reg_rdata);
        end
        reg_addr = '0;

        $display("checked %s: %0d bits, %0d unknown", phase, checked, found);
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    // rst_n goes low at time zero and every flop starts unknown. Each check
    // is made at a clk125 fall, half a cycle after the outputs last moved.
    initial begin
        rst_n = 1'b0;

        repeat (RESET_CYCLES) @(negedge clk125);
        check_outputs("in_reset");

        @(negedge clk125);
        rst_n = 1'b1;
        #0.5 check_outputs("released");

        @(negedge clk125);
        check_outputs("first_cycle");

        repeat (SETTLE_CYCLES) @(negedge clk125);
        check_outputs("settled");

        $display("unknown_outputs = %0d", flagged.size());
        $finish(0);
    end

endmodule
