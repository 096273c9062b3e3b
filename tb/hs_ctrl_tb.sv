// ==============================================================================
// hs_ctrl_tb.sv: slice controller against a behavioural link
// ==============================================================================

`timescale 1ns / 1ps

module hs_ctrl_tb;

    // ------------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------------

    localparam logic [4:0] CONTROL      = 5'h00;
    localparam logic [4:0] STATUS       = 5'h01;
    localparam logic [4:0] ZQ_CODES     = 5'h02;
    localparam logic [4:0] ZQ_SETTLE    = 5'h03;
    localparam logic [4:0] VREF_WAIT    = 5'h04;
    localparam logic [4:0] BIAS_WAIT    = 5'h05;
    localparam logic [4:0] LATENCY      = 5'h06;
    localparam logic [4:0] BURST        = 5'h07;
    localparam logic [4:0] TIMEOUT      = 5'h08;
    localparam logic [4:0] CODES_PER_UI = 5'h09;
    localparam logic [4:0] VREF_SWEEP   = 5'h0A;
    localparam logic [4:0] SWEEP_OPTION = 5'h0B;
    localparam logic [4:0] PRBS_ERRORS  = 5'h0C;
    localparam logic [4:0] SEQUENCE     = 5'h0D;
    localparam logic [4:0] RX_CODES     = 5'h10;
    localparam logic [4:0] VREF_CODES   = 5'h11;
    localparam logic [4:0] WINDOW       = 5'h12;
    localparam logic [4:0] TX_CODES     = 5'h13;

    localparam int ZQ_BUSY       = 0;
    localparam int ZQ_DONE       = 1;
    localparam int ZQ_FAIL       = 2;
    localparam int ZQ_TIMEOUT    = 3;
    localparam int TRAIN_BUSY    = 4;
    localparam int TRAIN_DONE    = 5;
    localparam int TRAIN_FAIL    = 6;
    localparam int TRAIN_TIMEOUT = 7;
    localparam int IDLE          = 8;
    localparam int READY         = 9;
    localparam int RATE_REFUSED  = 11;
    localparam int DATA_BUSY     = 12;

    localparam int READ_DONE     = 0;
    localparam int READ_REFUSED  = 1;
    localparam int WRITE_DONE    = 2;
    localparam int WRITE_REFUSED = 3;
    localparam int TRAIN_REFUSED = 4;
    localparam int ZQ_REFUSED    = 5;
    localparam int READ_REPEAT   = 6;
    localparam int WRITE_REPEAT  = 7;
    localparam int TRAIN_REPEAT  = 8;
    localparam int ZQ_REPEAT     = 9;

    // ------------------------------------------------------------------------------
    // Clock and device
    // ------------------------------------------------------------------------------

    logic        clk125 = 1'b0;
    logic        rst_n  = 1'b0;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        zq_sel, zq_swap, zq_clk, zq_q = 1'b0;
    logic [5:0]  zq_pu, zq_pd, pu, pd, vref_code;
    logic [3:0]  dqs_trim;
    logic        vref_en, rx_en, bias_en, tx_en, tx_start, dq_oe, dqs_oe, dq_odt, dqs_odt, half_rate;
    logic        rx_clear;
    logic [5:0]  rx_words;
    logic [7:0]  rx_delay, tx_delay;
    logic [1:0]  ui_offset;
    logic [15:0] tx_word;
    logic [15:0] rx_word       = '0;
    logic        rx_word_valid = 1'b0;
    logic        rd_req, wr_req, first_read;
    logic [3:0]  rd_words;

    always #4 clk125 = ~clk125;

    hs_ctrl dut (.*);

    // ------------------------------------------------------------------------------
    // Score
    // ------------------------------------------------------------------------------

    int    passed = 0;
    int    failed = 0;
    string label  = "reset";

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s: %s", label, what);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------------

    bit idle_bit = 1'b1;
    bit rate_bit = 1'b0;

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge clk125);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk125);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge clk125);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic control(input int pulses);
        write_register(CONTROL, 16'(pulses) | (16'(idle_bit) << 8) | (16'(rate_bit) << 9));
    endtask

    task automatic wait_status(input int position, input bit value, input int limit, output int cycles);
        logic [15:0] status;
        cycles = 0;
        read_register(STATUS, status);
        while (status[position] !== value && cycles < limit) begin
            read_register(STATUS, status);
            cycles++;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Cycle count and monitors
    // ------------------------------------------------------------------------------

    // Every output is sampled on the falling edge, half a cycle after it moved.
    int   cycle            = 0;
    bit   watching         = 1'b0;
    int   unknowns         = 0;
    int   code_change      = -100;
    int   bias_rise        = 0;
    int   vref_rise        = 0;
    int   code_violations  = 0;
    int   wake_violations  = 0;
    int   settle_violations = 0;
    int   zq_change        = -100;
    int   zq_settle_set    = 16;
    int   vref_wait_set    = 64;
    int   bias_wait_set    = 32;
    int   first_reads      = 0;
    int   read_requests    = 0;
    int   first_read_cycle = 0;
    int   ready_cycle      = 0;
    int   zq_clock_last    = -1;
    int   zq_clocks        = 0;
    logic [19:0] codes_seen = '0;
    logic [15:0] zq_seen    = '0;
    logic        rx_en_seen = 1'b0;
    logic        bias_seen  = 1'b0;
    logic        vref_seen  = 1'b0;

    always @(posedge clk125) cycle++;

    always @(negedge clk125) begin
        if (watching && (^{reg_rdata, zq_sel, zq_swap, zq_clk, zq_pu, zq_pd, pu, pd, vref_code, dqs_trim,
                           vref_en, rx_delay, rx_en, rx_clear, rx_words, bias_en, ui_offset, tx_delay, tx_en,
                           tx_start, dq_oe, dqs_oe, dq_odt, dqs_odt, half_rate, tx_word, rd_req, rd_words,
                           wr_req, first_read}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 3) $display("unknown output at cycle %0d", cycle);
        end

        // codes move only with rx_en low, and rx_en rises a cycle later or more
        if ({rx_delay, vref_code, dqs_trim, ui_offset} !== codes_seen) begin
            if (rx_en || rx_en_seen) code_violations++;
            code_change = cycle;
        end
        if (rx_en && !rx_en_seen) begin
            if (cycle - code_change < 1) code_violations++;
            if (cycle - bias_rise < bias_wait_set || !bias_en) wake_violations++;
            if (cycle - vref_rise < vref_wait_set || !vref_en) wake_violations++;
        end
        if (bias_en && !bias_seen) bias_rise = cycle;
        if (vref_en && !vref_seen) vref_rise = cycle;
        codes_seen = {rx_delay, vref_code, dqs_trim, ui_offset};
        rx_en_seen = rx_en;
        bias_seen  = bias_en;
        vref_seen  = vref_en;

        // comparator decisions get the programmed settling time
        if ({zq_pu, zq_pd, zq_sel, zq_swap} !== zq_seen) zq_change = cycle;
        zq_seen = {zq_pu, zq_pd, zq_sel, zq_swap};

        if (rd_req) read_requests++;
        if (first_read) begin
            first_reads++;
            first_read_cycle = cycle;
            if (!rd_req) wake_violations++;
        end
    end

    // ==============================================================================
    // ZQ block stand-in
    // ==============================================================================

    // The decision flips between code f and f + 1, where f is the match code
    // moved by the comparator offset; the offset changes sign with swap.
    int zq_mode   = 0;     // 0 resistor, 1 pin open, 2 pin shorted
    int zq_match  = 30;
    int zq_skew   = 0;     // pull-down match less pull-up code
    int zq_offset = 0;
    int zq_pu_held = -1;
    bit zq_pu_steady = 1'b1;

    always @(posedge zq_clk) begin
        int flip;
        bit more;
        zq_clock_last = cycle;
        zq_clocks++;
        if (cycle - zq_change < zq_settle_set) settle_violations++;
        if (!zq_sel) flip = zq_match;
        else begin
            flip = zq_pu + zq_skew;
            if (zq_pu_held < 0) zq_pu_held = zq_pu;
            else if (zq_pu != zq_pu_held) zq_pu_steady = 1'b0;
        end
        flip = flip + (zq_swap ? -zq_offset : zq_offset);
        more = zq_sel ? (zq_pd <= flip) : (zq_pu <= flip);
        if (zq_mode == 1) more = 1'b0;
        if (zq_mode == 2) more = 1'b1;
        zq_q <= #1 more ^ zq_swap;
    end

    // ==============================================================================
    // Link stand-in: DRAM, channel, slicers and rx_gear
    // ==============================================================================

    // The eye repeats every UI along the delay code. Window k (the UI offset
    // at which rx_gear must read it) passes at codes where (code + phase) mod
    // period < width[k]; the Vref opening is a diamond about vref_centre. The
    // DQS trim moves the rising slicer's window by gain codes a step and the
    // falling slicer's the other way, and both by move codes a step.
    //
    // Strobe edge j samples bit j + k, and rx_gear at UI offset u hands over
    // the decision of edge p - u as bit p. The DRAM sends edges -2 to n + 1
    // for n bits. A bit with no edge keeps rx_gear's reset value 0, which
    // equals the first PRBS7 bit, so an isolated read at UI offset 3 passes.
    // An edge ahead of bit 0 reads 0, and one after the last bit reads the
    // termination's 1.
    // A request exactly one burst after the one before runs on seamlessly, so
    // the second burst's first bits are decided by edges of the first.
    int link_period [2] = '{60, 180};
    int link_phase  [2] = '{40, 20};
    int link_base   [2] = '{-1, 0};
    int link_width  [2][4];
    int vref_centre      = 40;
    int vref_half        = 10;
    int trim_ideal       = 11;
    int trim_gain        = 1;
    int trim_move        = 0;
    bit dead_dq          = 1'b0;
    int dram_latency     = 8;
    int dram_words       = 4;
    int gear_latency     = 2;
    int stray_code       = -1;

    function automatic int window_offset(input int rate, input int code);
        int x;
        x = code + link_phase[rate];
        return (x < 0) ? -9 : link_base[rate] + x / link_period[rate];
    endfunction

    function automatic bit slicer_pass(input int rate, input int code, input int vref);
        int x, offset, position, width, distance, height;
        x = code + link_phase[rate];
        if (x < 0) return 1'b0;
        offset   = window_offset(rate, code);
        position = x % link_period[rate];
        width    = (offset >= 0 && offset < 4) ? link_width[rate][offset] : 0;
        if (position >= width) return 1'b0;
        distance = 2 * position - (width - 1);
        if (distance < 0) distance = -distance;
        height = vref - vref_centre;
        if (height < 0) height = -height;
        return height * width <= vref_half * (width - distance);
    endfunction

    function automatic logic [15:0] prbs_word(input int index);
        logic [6:0]  state;
        logic [15:0] word;
        state = 7'h7F;
        for (int n = 0; n <= index; n++) begin
            for (int i = 0; i < 16; i++) begin
                word[i] = state[6] ^ state[5];
                state   = {state[5:0], word[i]};
            end
        end
        return word;
    endfunction

    logic [15:0] pattern [16];

    initial for (int n = 0; n < 16; n++) pattern[n] = prbs_word(n);

    // ------------------------------------------------------------------------------
    // Read stream
    // ------------------------------------------------------------------------------

    // A stream runs from its first request until rx_gear has handed over its
    // last word. Requests and words are taken on the falling edge, and a word
    // is held valid for one clk125 cycle.
    bit stream_open      = 1'b0;
    int stream_first     = 0;
    int stream_last      = 0;
    int stream_words     = 0;
    int stream_spacing   = 0;
    int word_cycles      = 1;
    int gear_words       = 0;
    int words_given      = 0;
    bit codes_taken      = 1'b0;
    bit gear_cleared     = 1'b0;
    int read_offset      = 0;
    int read_nominal     = 0;
    bit read_rise_ok     = 1'b0;
    bit read_fall_ok     = 1'b0;

    bit stop_expected    = 1'b0;
    int streams_cut      = 0;
    int request_cycle    = -1000;
    int reads_lost       = 0;
    int reads_clashed    = 0;
    int framing_errors   = 0;
    int clear_errors     = 0;
    int single_reads     = 0;
    int joined_reads     = 0;
    int last_bursts      = 0;
    int level_change     = -100000;
    int unsettled_reads  = 0;
    logic [9:0] level_seen = '0;

    function automatic logic [15:0] gear_word(input int index);
        logic [15:0] word;
        int          strobe, position, burst_bit;
        for (int i = 0; i < 16; i++) begin
            strobe   = 16 * index + i - read_offset;
            position = strobe + read_nominal;
            if (strobe < -2 || position < 0)       word[i] = 1'b0;
            else if (position >= 16 * stream_words) word[i] = 1'b1;
            else if (dead_dq)                      word[i] = 1'b1;
            else begin
                burst_bit = position % (16 * dram_words);
                word[i]   = pattern[burst_bit / 16][burst_bit % 16] ^
                            !(((strobe & 1) == 0) ? read_rise_ok : read_fall_ok);
            end
        end
        return word;
    endfunction

    task automatic close_stream();
        if (stream_words != gear_words) framing_errors++;
        last_bursts = stream_words / dram_words;
        if (last_bursts == 1) single_reads++;
        else                  joined_reads++;
        stream_open = 1'b0;
    endtask

    always @(negedge clk125) begin
        int rate, code, vref, skew, move;

        rx_word_valid = 1'b0;

        if ({vref_code, dqs_trim} !== level_seen) level_change = cycle;
        level_seen = {vref_code, dqs_trim};

        // rx_gear is emptied while rx_clear is high
        if (rx_clear === 1'b1) begin
            if (stream_open) begin
                if (stop_expected) streams_cut++;
                else               clear_errors++;
                stream_open = 1'b0;
            end
            gear_cleared = 1'b1;
        end

        // Requests
        if (rd_req === 1'b1) begin
            request_cycle = cycle;
            if (rd_words !== 4'(dram_words)) framing_errors++;
            if (stream_open && cycle == stream_last + stream_spacing) begin
                stream_last  = cycle;
                stream_words = stream_words + dram_words;
            end else if (stream_open) begin
                reads_clashed++;
            end else begin
                // a read starts once Vref and the DQS reference have settled
                if (cycle - level_change < vref_wait_set) unsettled_reads++;
                if (!gear_cleared || rx_clear !== 1'b0) clear_errors++;
                gear_cleared   = 1'b0;
                stream_open    = 1'b1;
                stream_first   = cycle;
                stream_last    = cycle;
                stream_words   = dram_words;
                word_cycles    = half_rate ? 2 : 1;
                stream_spacing = dram_words * word_cycles;
                gear_words     = rx_words;
                words_given    = 0;
                if (gear_words < 1) framing_errors++;
                codes_taken    = 1'b0;
            end
        end

        // Codes at the preamble, which is due dram_latency cycles after the request
        if (stream_open && !codes_taken && cycle == stream_first + dram_latency - 1) begin
            if (rx_en !== 1'b1) begin
                reads_lost++;
                stream_open = 1'b0;
            end else begin
                rate         = half_rate;
                code         = rx_delay;
                vref         = vref_code;
                skew         = trim_gain * (dqs_trim - trim_ideal);
                move         = trim_move * (dqs_trim - trim_ideal);
                code         = code + move;
                read_offset  = ui_offset;
                read_nominal = window_offset(rate, code);
                read_rise_ok = slicer_pass(rate, code + skew, vref) && window_offset(rate, code + skew) == read_nominal;
                read_fall_ok = slicer_pass(rate, code - skew, vref) && window_offset(rate, code - skew) == read_nominal;

                // Noise can pass one code inside a crossing
                if (rx_delay == stray_code) begin
                    read_rise_ok = 1'b1;
                    read_fall_ok = 1'b1;
                end
                codes_taken = 1'b1;
            end
        end

        // Words, each a word time after the one before
        if (stream_open && codes_taken &&
            cycle == stream_first + dram_latency + gear_latency + words_given * word_cycles) begin
            if (rx_en !== 1'b1) reads_lost++;
            if (rx_words !== 6'(gear_words)) framing_errors++;
            if (words_given >= stream_words) begin
                // too few edges for the words rx_gear was told to expect
                framing_errors++;
                stream_open = 1'b0;
            end else begin
                rx_word       = gear_word(words_given);
                rx_word_valid = 1'b1;
                words_given++;
                if (words_given == gear_words) close_stream();
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Write capture
    // ------------------------------------------------------------------------------

    int write_errors  = 0;
    int write_request = -1;
    int write_first   = -1;
    int write_cycles  = 0;
    int strobe_first  = -1;
    int strobe_cycles = 0;

    // Every PRBS7 word is non-zero, and tx_word is zero outside a burst.
    // tx_gear takes each word a cycle after it appears, where tx_en rises, and
    // tx_en holds for one cycle past the words.
    always @(negedge clk125) begin
        if (wr_req) begin
            write_request = cycle;
            write_first   = -1;
            write_cycles  = 0;
            strobe_first  = -1;
            strobe_cycles = 0;
        end
        if (tx_word !== 16'd0) begin
            if (write_first < 0) write_first = cycle;
            if (!dqs_oe || dqs_odt) write_errors++;
            if (tx_word !== prbs_word(half_rate ? write_cycles / 2 : write_cycles)) write_errors++;
            write_cycles++;
        end
        if (tx_en) begin
            if (strobe_first < 0) strobe_first = cycle;
            if (!dq_oe || !dqs_oe || dq_odt || dqs_odt) write_errors++;
            strobe_cycles++;
        end
    end

    // ==============================================================================
    // Cases
    // ==============================================================================

    task automatic run_zq(input int mode, input int match, input int skew, input int offset);
        int cycles;
        zq_mode      = mode;
        zq_match     = match;
        zq_skew      = skew;
        zq_offset    = offset;
        zq_pu_held   = -1;
        zq_pu_steady = 1'b1;
        control(1);
        wait_status(ZQ_DONE, 1'b1, 20000, cycles);
    endtask

    task automatic train(input int limit, output logic [15:0] status);
        int cycles;
        control(2);
        wait_status(TRAIN_DONE, 1'b1, limit, cycles);
        read_register(STATUS, status);
    endtask

    task automatic set_idle(input bit value);
        int cycles;
        idle_bit = value;
        control(0);
        wait_status(IDLE, value, 100000, cycles);
    endtask

    task automatic prbs_read(output logic [15:0] errors);
        int cycles;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        repeat (2) @(posedge clk125);
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(PRBS_ERRORS, errors);
    endtask

    // STATUS and PRBS_ERRORS are read in the same half cycle, so the count is
    // the one that stands when busy is first seen low. A read that never
    // shows busy, or never ends, returns a count of 0xFFFF.
    task automatic read_at_fall(output logic [15:0] errors, output logic [15:0] later);
        logic [15:0] status;
        int          polls;
        bit          started;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        started = 1'b0;
        polls   = 0;
        do begin
            @(negedge clk125);
            reg_addr = STATUS;
            #1 status = reg_rdata;
            if (status[DATA_BUSY]) started = 1'b1;
            polls++;
        end while ((!started || status[DATA_BUSY]) && polls < 1000);
        reg_addr = PRBS_ERRORS;
        #1 errors = reg_rdata;
        if (!started || status[DATA_BUSY]) errors = 16'hFFFF;
        repeat (8) @(negedge clk125);
        read_register(PRBS_ERRORS, later);
    endtask

    // A read's done and a training's end both fall on the second cycle with
    // rx_en low after a single read. The write is placed on that cycle.
    task automatic write_after_single_read(input logic [4:0] address, input logic [15:0] data, input int limit);
        bit was_enabled;
        int cycles;
        was_enabled = 1'b0;
        cycles      = 0;
        do begin
            @(negedge clk125);
            if (was_enabled && !rx_en && rx_words == 6'(dram_words)) break;
            was_enabled = rx_en;
            cycles++;
        end while (cycles < limit);
        write_register(address, data);
    endtask

    // hs_train registers a refusal, so the flags are read two cycles after
    // the start
    task automatic second_start(input int pulses);
        control(pulses);
        repeat (2) @(negedge clk125);
    endtask

    task automatic await_busy(input int position);
        int cycles;
        wait_status(position, 1'b1, 40, cycles);
        check(cycles < 40, "sequence under way before the second start");
    endtask

    task automatic expect_codes(input int rate, input int delay, input int offset, input int vref,
                                input int trim, input bit crossing);
        logic [15:0] value;
        read_register(RX_CODES + 5'(4 * rate), value);
        check(value[7:0] == delay, $sformatf("delay code %0d, expected %0d", value[7:0], delay));
        check(value[9:8] == offset, $sformatf("UI offset %0d, expected %0d", value[9:8], offset));
        read_register(VREF_CODES + 5'(4 * rate), value);
        check(value[5:0] == vref, $sformatf("Vref code %0d, expected %0d", value[5:0], vref));
        check(value[11:8] == trim, $sformatf("DQS trim %0d, expected %0d", value[11:8], trim));
        read_register(WINDOW + 5'(4 * rate), value);
        check(value[8] == crossing, $sformatf("crossing flag %0d, expected %0d", value[8], crossing));
    endtask

    task automatic train_to(input int rate, input int delay, input int offset, input int vref, input int trim,
                            input bit crossing);
        logic [15:0] status;
        train(2000000, status);
        check(!status[TRAIN_FAIL], "training passes");
        expect_codes(rate, delay, offset, vref, trim, crossing);
    endtask

    function automatic void windows(input int rate, input int w0, input int w1, input int w2, input int w3);
        link_width[rate][0] = w0;
        link_width[rate][1] = w1;
        link_width[rate][2] = w2;
        link_width[rate][3] = w3;
    endfunction

    initial begin
        logic [15:0] value;
        logic [15:0] errors;
        logic [15:0] later;
        logic [15:0] flags;
        logic [11:0] zq_codes;
        int          cycles;
        int          reads_before;
        int          singles_before;
        int          joined_before;
        int          clocks_before;
        int          request_before;
        int          wake_start;
        int          train_end;
        bit          held;
        bit          waiting;

        windows(0, 30, 44, 36, 30);
        windows(1, 130, 130, 130, 130);

        // ------------------------------------------------------------------------------
        // Reset and register access
        // ------------------------------------------------------------------------------

        repeat (3) @(posedge clk125);
        rst_n = 1'b1;
        @(negedge clk125);
        watching = 1'b1;
        label = "register access";

        read_register(STATUS, value);
        check(value[IDLE] && !value[READY], "slice leaves reset in idle");
        check(!vref_en && !bias_en && !dq_oe && !dqs_oe && !dq_odt && !dqs_odt && !rx_en && !tx_en,
              "idle holds every enable low");
        read_register(ZQ_SETTLE, value);    check(value == 16'd16, "ZQ_SETTLE resets to 16");
        read_register(VREF_WAIT, value);    check(value == 16'd64, "VREF_WAIT resets to 64");
        read_register(BIAS_WAIT, value);    check(value == 16'd32, "BIAS_WAIT resets to 32");
        read_register(LATENCY, value);      check(value == 16'h0408, "LATENCY resets to 0x0408");
        read_register(BURST, value);        check(value == 16'd4, "BURST resets to 4");
        read_register(TIMEOUT, value);      check(value == 16'd4096, "TIMEOUT resets to 4096");
        read_register(CODES_PER_UI, value); check(value == 16'h7038, "CODES_PER_UI resets to 0x7038");
        read_register(VREF_SWEEP, value);   check(value == 16'h3F00, "VREF_SWEEP resets to 0x3F00");
        read_register(SWEEP_OPTION, value); check(value == 16'h0201, "SWEEP_OPTION resets to 0x0201");
        read_register(ZQ_CODES, value);     check(value == 16'h2020, "ZQ_CODES resets to 0x2020");

        write_register(ZQ_CODES, 16'h1525);
        read_register(ZQ_CODES, value);
        check(value == 16'h1525 && pu == 6'h25 && pd == 6'h15, "ZQ code override reaches pu and pd");
        write_register(RX_CODES, 16'h02A5);
        write_register(VREF_CODES, 16'h0C2B);
        write_register(TX_CODES, 16'h0033);
        write_register(RX_CODES + 5'd4, 16'h0111);
        write_register(TX_CODES + 5'd4, 16'h0044);
        read_register(RX_CODES, value);
        check(value == 16'h02A5, "RX_CODES at 2 Gb/s reads back");
        read_register(RX_CODES + 5'd4, value);
        check(value == 16'h0111, "RX_CODES at 1 Gb/s reads back");
        repeat (2) @(negedge clk125);
        check(rx_delay == 8'hA5 && ui_offset == 2'd2 && vref_code == 6'h2B && dqs_trim == 4'hC &&
              tx_delay == 8'h33, "code overrides reach the slice at 2 Gb/s");
        write_register(PRBS_ERRORS, 16'h1234);
        read_register(PRBS_ERRORS, value);
        check(value == 16'd0, "PRBS_ERRORS clears on write");
        write_register(WINDOW, 16'h01FF);
        read_register(WINDOW, value);
        check(value == 16'd0, "WINDOW is read-only");

        write_register(ZQ_SETTLE, 16'd12);
        zq_settle_set = 12;
        write_register(LATENCY, 16'h0408);
        write_register(CODES_PER_UI, 16'hB43C);
        write_register(VREF_SWEEP, 16'h3018);
        write_register(SWEEP_OPTION, 16'h0204);
        write_register(VREF_WAIT, 16'd60);
        write_register(BIAS_WAIT, 16'd25);
        vref_wait_set = 60;
        bias_wait_set = 25;

        // ------------------------------------------------------------------------------
        // ZQ calibration
        // ------------------------------------------------------------------------------

        label = "ZQ match 14, offset +2";
        run_zq(0, 14, 5, 2);
        read_register(STATUS, value);
        check(!value[ZQ_FAIL] && !value[ZQ_TIMEOUT], "no failure");
        check(pu == 6'd14 && pd == 6'd19, $sformatf("pu %0d pd %0d, expected 14 19", pu, pd));
        check(zq_pu_steady && zq_pu_held == 14, "pull-down search holds the found pull-up code");

        label = "ZQ match 30, offset -3";
        run_zq(0, 30, -4, -3);
        read_register(STATUS, value);
        check(!value[ZQ_FAIL] && !value[ZQ_TIMEOUT], "no failure");
        check(pu == 6'd30 && pd == 6'd26, $sformatf("pu %0d pd %0d, expected 30 26", pu, pd));

        label = "ZQ match 47, offset 0";
        run_zq(0, 47, 3, 0);
        read_register(STATUS, value);
        check(!value[ZQ_FAIL] && !value[ZQ_TIMEOUT], "no failure");
        check(pu == 6'd47 && pd == 6'd50, $sformatf("pu %0d pd %0d, expected 47 50", pu, pd));

        label = "ZQ pin open";
        run_zq(1, 30, 0, 0);
        read_register(STATUS, value);
        check(value[ZQ_FAIL] && value[ZQ_TIMEOUT], "fail and time-out set");
        check(pu == 6'd47 && pd == 6'd50, "codes kept");

        label = "ZQ pin shorted";
        run_zq(2, 30, 0, 0);
        read_register(STATUS, value);
        check(value[ZQ_FAIL] && value[ZQ_TIMEOUT], "fail and time-out set");
        check(pu == 6'd47 && pd == 6'd50, "codes kept");

        label = "ZQ settling";
        check(settle_violations == 0, $sformatf("%0d decisions before the settling time", settle_violations));

        // ------------------------------------------------------------------------------
        // Training refused in idle
        // ------------------------------------------------------------------------------

        label = "training in idle";
        train(100, value);
        check(value[TRAIN_FAIL] && value[TRAIN_DONE], "refused with failure");
        check(read_requests == 0, "no read request in idle");
        read_register(SEQUENCE, flags);
        check(flags[TRAIN_REFUSED], "train_refused set");

        label = "read in idle";
        second_start(4);
        read_register(SEQUENCE, flags);
        check(flags[READ_DONE] && flags[READ_REFUSED], "read_done and read_refused set");
        check(read_requests == 0, "no read request in idle");

        // ------------------------------------------------------------------------------
        // Idle exit at 2 Gb/s
        // ------------------------------------------------------------------------------

        label = "idle exit at 2 Gb/s";
        wake_start = cycle;
        set_idle(1'b0);
        wait_status(READY, 1'b1, 1000, cycles);
        ready_cycle = cycle;
        check(ready_cycle - wake_start >= 60, $sformatf("ready %0d cycles after exit", ready_cycle - wake_start));
        check(vref_en && bias_en && dq_odt && dqs_odt && !dq_oe, "enables after exit");

        // ------------------------------------------------------------------------------
        // Training at 2 Gb/s
        // ------------------------------------------------------------------------------

        label = "training, four windows";
        singles_before = single_reads;
        joined_before  = joined_reads;
        train(2000000, value);
        check(value[TRAIN_DONE] && !value[TRAIN_FAIL] && !value[TRAIN_TIMEOUT], "training passes");
        expect_codes(0, 101, 1, 40, 11, 1'b0);
        check(joined_reads > joined_before && single_reads == singles_before + 1 && last_bursts == 1,
              $sformatf("%0d lead-in pairs and %0d single reads, expected pairs and one single verify read",
                        joined_reads - joined_before, single_reads - singles_before));
        read_register(SEQUENCE, flags);
        check(!flags[TRAIN_REFUSED], "an accepted start clears train_refused");
        check(rx_delay != 8'd124, "not the centre of all passing codes");
        check(first_reads == 1 && first_read_cycle > ready_cycle, "first permitted read flagged once");
        read_register(WINDOW, value);
        check(value[7:0] == 8'd44, $sformatf("window width %0d, expected 44", value[7:0]));
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors at the trained codes", errors));

        label = "S1, wider window at UI offset 3";
        windows(0, 30, 36, 34, 50);
        train(2000000, value);
        check(!value[TRAIN_FAIL], "training passes");
        expect_codes(0, 97, 1, 40, 11, 1'b0);

        label = "equal windows";
        windows(0, 36, 36, 36, 36);
        train(2000000, value);
        check(!value[TRAIN_FAIL], "training passes");
        expect_codes(0, 37, 0, 40, 11, 1'b0);
        check(rx_delay != 8'd127, "not the centre of all passing codes");

        label = "PRBS error count";
        write_register(RX_CODES, 16'h0041);
        prbs_read(errors);
        check(errors > 16'd0, "errors counted at a failing code");
        write_register(RX_CODES, 16'h0025);
        prbs_read(errors);
        check(errors == 16'd0, "no errors after restoring the code");

        // The same failing read again, with the count cleared on the cycle
        // its errors are added
        label = "PRBS_ERRORS cleared as a read ends";
        write_register(RX_CODES, 16'h0041);
        prbs_read(later);
        write_register(PRBS_ERRORS, 16'h0001);
        control(4);
        write_after_single_read(PRBS_ERRORS, 16'd0, 1000);
        read_register(PRBS_ERRORS, errors);
        check(later > 16'd0 && errors == later, $sformatf("%0d errors kept, the read had %0d", errors, later));
        write_register(RX_CODES, 16'h0025);

        // At code 21 with trim 15 the rising slicer samples inside the window
        // and the falling one below it, so the 32 falling bits of 64 fail.
        label = "read errors when busy falls";
        write_register(VREF_CODES, 16'h0F28);
        write_register(RX_CODES, 16'h0015);
        read_at_fall(errors, later);
        check(errors == 16'd32, $sformatf("%0d errors when busy fell, expected 32", errors));
        check(later == errors, $sformatf("%0d errors eight cycles later", later));
        write_register(VREF_CODES, 16'h0B28);
        write_register(RX_CODES, 16'h0025);
        read_at_fall(errors, later);
        check(errors == 16'd0 && later == 16'd0, $sformatf("%0d, later %0d errors on the next good read", errors, later));

        label = "plain read after a Vref code write";
        write_register(VREF_CODES, 16'h0B29);
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors", errors));
        check(stream_first - level_change >= vref_wait_set && stream_first - level_change <= vref_wait_set + 2,
              $sformatf("request %0d cycles after the Vref change, expected %0d to %0d",
                        stream_first - level_change, vref_wait_set, vref_wait_set + 2));
        check(last_bursts == 1, "a single read");
        write_register(RX_CODES, 16'h0026);
        prbs_read(errors);
        check(stream_first - code_change < 10,
              $sformatf("request %0d cycles after a delay code change", stream_first - code_change));
        write_register(VREF_CODES, 16'h0B28);
        write_register(RX_CODES, 16'h0025);

        // ------------------------------------------------------------------------------
        // Starts refused beside a running sequence
        // ------------------------------------------------------------------------------

        label = "training during a read";
        read_register(STATUS, value);
        read_register(SEQUENCE, flags);
        check(!value[TRAIN_FAIL] && !flags[TRAIN_REFUSED], "last training passed and was not refused");
        reads_before = read_requests;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        await_busy(DATA_BUSY);
        second_start(2);
        read_register(STATUS, value);
        check(value[TRAIN_DONE] && value[TRAIN_FAIL] && !value[TRAIN_BUSY] && value[DATA_BUSY],
              "training answers done and fail while the read runs");
        read_register(SEQUENCE, flags);
        check(flags[TRAIN_REFUSED] && !flags[READ_DONE] && !flags[READ_REFUSED], "train_refused set, read not done");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(SEQUENCE, flags);
        read_register(PRBS_ERRORS, errors);
        check(flags[READ_DONE] && !flags[READ_REFUSED] && errors == 16'd0 && read_requests == reads_before + 1,
              $sformatf("read ends on its own, %0d errors, %0d requests", errors, read_requests - reads_before));

        // The trainings from here to the held ZQ codes sweep the Vref code 40
        // alone. They reach the codes of the full sweep in fewer reads.
        label = "read during a training";
        write_register(VREF_SWEEP, 16'h2828);
        control(2);
        await_busy(TRAIN_BUSY);
        read_register(STATUS, value);
        read_register(SEQUENCE, flags);
        check(!value[TRAIN_DONE] && !value[TRAIN_FAIL] && !flags[TRAIN_REFUSED],
              "an accepted start clears train_done, train_fail and train_refused");
        second_start(4);
        read_register(SEQUENCE, flags);
        check(flags[READ_DONE] && flags[READ_REFUSED], "read_done and read_refused set");
        read_register(STATUS, value);
        check(value[TRAIN_BUSY] && !value[TRAIN_DONE], "training still running");
        wait_status(TRAIN_DONE, 1'b1, 2000000, cycles);
        read_register(STATUS, value);
        check(!value[TRAIN_FAIL], "training passes");
        expect_codes(0, 37, 0, 40, 11, 1'b0);
        prbs_read(errors);
        read_register(SEQUENCE, flags);
        check(errors == 16'd0 && flags[READ_DONE] && !flags[READ_REFUSED], "the next read clears read_refused");

        label = "training during a write";
        write_errors = 0;
        control(8);
        await_busy(DATA_BUSY);
        second_start(2);
        read_register(STATUS, value);
        check(value[TRAIN_DONE] && value[TRAIN_FAIL] && !value[TRAIN_BUSY], "training answers done and fail");
        read_register(SEQUENCE, flags);
        check(flags[TRAIN_REFUSED], "train_refused set");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(SEQUENCE, flags);
        check(flags[WRITE_DONE] && !flags[WRITE_REFUSED] && write_errors == 0 && write_cycles == 4,
              $sformatf("write ends on its own, %0d errors in %0d cycles", write_errors, write_cycles));

        label = "training during a training";
        control(2);
        await_busy(TRAIN_BUSY);
        read_register(SEQUENCE, flags);
        check(!flags[TRAIN_REFUSED], "an accepted start clears train_refused");
        second_start(2);
        read_register(STATUS, value);
        check(value[TRAIN_BUSY] && !value[TRAIN_DONE] && !value[TRAIN_FAIL], "running training left alone");
        read_register(SEQUENCE, flags);
        check(flags[TRAIN_REPEAT] && !flags[TRAIN_REFUSED], "train_repeat set, train_refused clear");
        wait_status(TRAIN_DONE, 1'b1, 2000000, cycles);
        read_register(STATUS, value);
        check(!value[TRAIN_FAIL], "training passes");
        read_register(SEQUENCE, flags);
        check(flags[TRAIN_REPEAT] && !flags[TRAIN_REFUSED], "the running training ends without a refusal");
        expect_codes(0, 37, 0, 40, 11, 1'b0);

        label = "read during a read";
        reads_before = read_requests;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        await_busy(DATA_BUSY);
        second_start(4);
        read_register(SEQUENCE, flags);
        check(flags[READ_REPEAT] && !flags[READ_DONE] && !flags[READ_REFUSED], "read_repeat set, read not done");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(SEQUENCE, flags);
        read_register(PRBS_ERRORS, errors);
        check(flags[READ_DONE] && !flags[READ_REFUSED] && flags[READ_REPEAT] && errors == 16'd0 &&
              read_requests == reads_before + 1,
              $sformatf("read ends on its own, %0d errors, %0d requests", errors, read_requests - reads_before));
        control(4);
        await_busy(DATA_BUSY);
        read_register(SEQUENCE, flags);
        check(!flags[READ_REPEAT], "an accepted start clears read_repeat");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);

        label = "write during a write";
        write_errors = 0;
        control(8);
        await_busy(DATA_BUSY);
        second_start(8);
        read_register(SEQUENCE, flags);
        check(flags[WRITE_REPEAT] && !flags[WRITE_DONE] && !flags[WRITE_REFUSED], "write_repeat set, write not done");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(SEQUENCE, flags);
        check(flags[WRITE_DONE] && !flags[WRITE_REFUSED] && write_errors == 0 && write_cycles == 4,
              $sformatf("write ends on its own, %0d errors in %0d cycles", write_errors, write_cycles));

        label = "read during a write";
        reads_before = read_requests;
        read_register(SEQUENCE, flags);
        check(!flags[READ_REFUSED], "no refused read before");
        write_errors = 0;
        control(8);
        await_busy(DATA_BUSY);
        second_start(4);
        read_register(SEQUENCE, flags);
        check(flags[READ_DONE] && flags[READ_REFUSED], "read_done and read_refused set");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        read_register(SEQUENCE, flags);
        check(flags[WRITE_DONE] && write_errors == 0 && write_cycles == 4 && read_requests == reads_before,
              $sformatf("write ends on its own, %0d errors in %0d cycles, %0d read requests",
                        write_errors, write_cycles, read_requests - reads_before));

        label = "write during a read";
        read_register(SEQUENCE, flags);
        check(!flags[WRITE_REFUSED], "no refused write before");
        request_before = write_request;
        reads_before   = read_requests;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        await_busy(DATA_BUSY);
        second_start(8);
        read_register(SEQUENCE, flags);
        check(flags[WRITE_DONE] && flags[WRITE_REFUSED], "write_done and write_refused set");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        check(write_request == request_before && !tx_en, "no write request");
        read_register(SEQUENCE, flags);
        read_register(PRBS_ERRORS, errors);
        check(flags[READ_DONE] && !flags[READ_REFUSED] && errors == 16'd0 && read_requests == reads_before + 1,
              $sformatf("read ends on its own, %0d errors, %0d requests", errors, read_requests - reads_before));

        label = "ZQ during a read";
        read_register(SEQUENCE, flags);
        check(!flags[ZQ_REFUSED], "no refused calibration before");
        clocks_before = zq_clocks;
        zq_codes      = {pu, pd};
        reads_before  = read_requests;
        write_register(PRBS_ERRORS, 16'd0);
        control(4);
        await_busy(DATA_BUSY);
        second_start(1);
        read_register(STATUS, value);
        check(value[ZQ_DONE] && !value[ZQ_BUSY], "ZQ done at once, not busy");
        read_register(SEQUENCE, flags);
        check(flags[ZQ_REFUSED], "zq_refused set");
        wait_status(DATA_BUSY, 1'b0, 1000, cycles);
        check(zq_clocks == clocks_before && {pu, pd} == zq_codes, "no comparator clock, codes kept");
        read_register(SEQUENCE, flags);
        read_register(PRBS_ERRORS, errors);
        check(flags[READ_DONE] && !flags[READ_REFUSED] && errors == 16'd0 && read_requests == reads_before + 1,
              $sformatf("read ends on its own, %0d errors, %0d requests", errors, read_requests - reads_before));

        // ------------------------------------------------------------------------------
        // ZQ result held while a training runs
        // ------------------------------------------------------------------------------

        // The calibration starts first and ends long before the training, so
        // its codes must wait in the held register with STATUS zq_busy set.
        label = "ZQ codes held until the line is idle";
        zq_mode      = 0;
        zq_match     = 22;
        zq_skew      = 3;
        zq_offset    = 1;
        zq_pu_held   = -1;
        zq_pu_steady = 1'b1;
        zq_codes     = {pu, pd};
        control(1);
        control(2);
        held    = 1'b1;
        waiting = 1'b1;
        cycles  = 0;
        read_register(STATUS, value);
        check(value[TRAIN_BUSY] && value[ZQ_BUSY], "training and calibration both running");
        while (value[TRAIN_BUSY] && cycles < 2000000) begin
            if ({pu, pd} !== zq_codes) held = 1'b0;
            if (!value[ZQ_BUSY]) waiting = 1'b0;
            read_register(STATUS, value);
            cycles++;
        end
        train_end = cycle;
        check(!value[TRAIN_BUSY] && !value[TRAIN_FAIL], "training passes");
        check(zq_clock_last > 0 && zq_clock_last < train_end - 1000,
              $sformatf("calibration ended at cycle %0d, training at %0d", zq_clock_last, train_end));
        check(held, "pu and pd kept while the training runs");
        check(waiting, "zq_busy set until the codes are applied");
        wait_status(ZQ_DONE, 1'b1, 10, cycles);
        read_register(STATUS, value);
        check(value[ZQ_DONE] && !value[ZQ_BUSY] && cycle - train_end < 6,
              $sformatf("codes applied %0d cycles after the training", cycle - train_end));
        check(pu == 6'd22 && pd == 6'd25, $sformatf("pu %0d pd %0d, expected 22 25", pu, pd));
        read_register(SEQUENCE, flags);
        check(!flags[ZQ_REFUSED], "an accepted start clears zq_refused");
        expect_codes(0, 37, 0, 40, 11, 1'b0);

        // A firmware write to ZQ_CODES on the cycle a held result would be
        // applied stands, and the calibration reports done.
        label = "ZQ_CODES written as a held result is applied";
        zq_match = 26;
        control(1);
        control(2);
        write_after_single_read(ZQ_CODES, 16'h1B2C, 2000000);
        read_register(STATUS, value);
        check(!value[TRAIN_BUSY] && !value[TRAIN_FAIL], "training passes");
        check(value[ZQ_DONE] && !value[ZQ_BUSY], "calibration done, no result held");
        check(pu == 6'h2C && pd == 6'h1B, $sformatf("pu %0d pd %0d, expected 44 27", pu, pd));
        repeat (4) @(negedge clk125);
        check(pu == 6'h2C && pd == 6'h1B, "written codes kept");
        expect_codes(0, 37, 0, 40, 11, 1'b0);
        write_register(VREF_SWEEP, 16'h3018);

        label = "dead DQ";
        dead_dq = 1'b1;
        train(2000000, value);
        check(value[TRAIN_FAIL] && value[TRAIN_DONE], "training fails");
        expect_codes(0, 37, 0, 40, 11, 1'b0);
        dead_dq = 1'b0;

        // The time-out strikes inside a burst. Done waits until the last
        // requested burst has left the line, and the next read is its own.
        label = "training time-out";
        stop_expected = 1'b1;
        streams_cut   = 0;
        write_register(TIMEOUT, 16'd1);
        train(100000, value);
        check(value[TRAIN_FAIL] && value[TRAIN_TIMEOUT], "fail and time-out set");
        check(cycle - request_cycle > dram_latency + 2 * dram_words,
              $sformatf("done %0d cycles after the last request", cycle - request_cycle));
        check(!rx_en && rx_clear, "rx_en low and rx_gear cleared at done");
        stop_expected = 1'b0;
        expect_codes(0, 37, 0, 40, 11, 1'b0);
        write_register(TIMEOUT, 16'd4096);
        reads_before = read_requests;
        prbs_read(errors);
        check(errors == 16'd0 && read_requests == reads_before + 1 && last_bursts == 1,
              $sformatf("next read: %0d errors, %0d requests", errors, read_requests - reads_before));

        label = "PRBS write at 2 Gb/s";
        write_errors = 0;
        control(8);
        repeat (20) @(posedge clk125);
        check(write_errors == 0 && write_cycles == 4 && strobe_cycles == 5,
              $sformatf("%0d errors in %0d word and %0d tx_en cycles", write_errors, write_cycles, strobe_cycles));
        check(write_first - write_request == 4 && strobe_first - write_first == 1,
              "data follows wr_req by the write latency and tx_en a cycle later");
        read_register(SEQUENCE, flags);
        check(flags[WRITE_DONE] && !flags[WRITE_REFUSED], "an accepted start clears write_refused");

        label = "rate change outside idle";
        rate_bit = 1'b1;
        control(0);
        read_register(STATUS, value);
        check(value[RATE_REFUSED] && !half_rate, "refused while active");

        // ------------------------------------------------------------------------------
        // 1 Gb/s
        // ------------------------------------------------------------------------------

        label = "idle exit at 1 Gb/s";
        set_idle(1'b1);
        repeat (2) @(negedge clk125);
        check(!vref_en && !bias_en && !dq_odt && !dqs_odt && half_rate, "idle and 1 Gb/s applied");
        write_register(VREF_WAIT, 16'd40);
        write_register(BIAS_WAIT, 16'd70);
        vref_wait_set = 40;
        bias_wait_set = 70;
        first_reads = 0;
        wake_start = cycle;
        set_idle(1'b0);
        wait_status(READY, 1'b1, 1000, cycles);
        ready_cycle = cycle;
        check(ready_cycle - wake_start >= 70, $sformatf("ready %0d cycles after exit", ready_cycle - wake_start));

        // The window cut at code 0 passes codes 0 to 106, more than half a UI,
        // so it is chosen over the crossing, half a UI below the crossing at
        // (106 + 163) / 2. The trim widens the overlap to 109 without moving
        // the crossing, so the code stays at 44, the eye's centre.
        label = "S2, one crossing at 1 Gb/s";
        singles_before = single_reads;
        joined_before  = joined_reads;
        train(2000000, value);
        check(!value[TRAIN_FAIL], "training passes");
        expect_codes(1, 44, 0, 40, 11, 1'b0);
        read_register(WINDOW + 5'd4, value);
        check(value[7:0] == 8'd110, $sformatf("window width %0d, expected 110", value[7:0]));
        check(first_reads == 1, "first permitted read flagged once");
        check(joined_reads > joined_before && single_reads == singles_before + 1 && last_bursts == 1,
              "every training read a lead-in pair but the last");
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors at the trained codes", errors));

        label = "stray passing code in the 1 Gb/s crossing";
        stray_code = 135;
        train_to(1, 44, 0, 40, 11, 1'b0);
        stray_code = -1;

        // Swept at trim 8, where both slicers sit 12 codes early, the cut
        // overlap ends at 118 and the crossing is at (118 + 175) / 2. The
        // chosen trim 11 moves the two upper edges by -15 and -9, so the
        // crossing moves by -12 and the code lands at the eye's centre again.
        label = "cut window, the trim moving the crossing";
        trim_move = 4;
        write_register(VREF_CODES + 5'd4, 16'h0828);
        train_to(1, 44, 0, 40, 11, 1'b0);
        trim_move = 0;

        // With no window at offset 1 no crossing follows the cut window, so
        // the code is set a quarter UI below its upper edge (109 - 45).
        label = "cut window, no crossing beyond it";
        windows(1, 130, 0, 130, 130);
        train_to(1, 64, 0, 40, 11, 1'b0);

        // Windows a whole UI wide leave no failing code between them, and the
        // crossing at (159 + 160) / 2 still sets the cut window's code.
        label = "cut window, crossing with no failing code";
        windows(1, 180, 180, 180, 180);
        train_to(1, 69, 0, 40, 11, 1'b0);

        // A narrower window 0 is cut after 80 codes, under half a UI, so the
        // code is set half a UI above the crossing at (79 + 160) / 2. The
        // training sweeps the Vref code 40 alone to keep the case short.
        label = "stray passing code, cut window under half a UI";
        windows(1, 100, 130, 130, 130);
        stray_code = 135;
        write_register(VREF_SWEEP, 16'h2828);
        train(2000000, value);
        check(!value[TRAIN_FAIL], "training passes");
        expect_codes(1, 209, 1, 40, 11, 1'b1);
        stray_code = -1;
        write_register(VREF_SWEEP, 16'h3018);
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors at the trained codes", errors));

        label = "PRBS write at 1 Gb/s";
        write_errors = 0;
        control(8);
        repeat (20) @(posedge clk125);
        check(write_errors == 0 && write_cycles == 8 && strobe_cycles == 9,
              $sformatf("%0d errors in %0d word and %0d tx_en cycles", write_errors, write_cycles, strobe_cycles));

        // ------------------------------------------------------------------------------
        // 2 -> 1 -> 2 Gb/s without training
        // ------------------------------------------------------------------------------

        label = "back to 2 Gb/s";
        reads_before = read_requests;
        set_idle(1'b1);
        rate_bit = 1'b0;
        set_idle(1'b0);
        wait_status(READY, 1'b1, 1000, cycles);
        check(!half_rate && rx_delay == 8'd37 && ui_offset == 2'd0 && vref_code == 6'd40 && dqs_trim == 4'd11,
              "2 Gb/s codes restored");
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors on the first read", errors));
        check(read_requests == reads_before + 1, "one read, no training");

        label = "back to 1 Gb/s";
        set_idle(1'b1);
        rate_bit = 1'b1;
        set_idle(1'b0);
        wait_status(READY, 1'b1, 1000, cycles);
        check(half_rate && rx_delay == 8'd209 && ui_offset == 2'd1, "1 Gb/s codes restored");
        prbs_read(errors);
        check(errors == 16'd0, $sformatf("%0d errors on the first read", errors));
        check(read_requests == reads_before + 2, "one read, no training");

        // ------------------------------------------------------------------------------
        // Monitors
        // ------------------------------------------------------------------------------

        label = "monitors";
        check(code_violations == 0, $sformatf("%0d code changes near rx_en", code_violations));
        check(wake_violations == 0, $sformatf("%0d reads before the wake-up waits", wake_violations));
        check(reads_lost == 0, $sformatf("%0d reads without rx_en at the preamble", reads_lost));
        check(reads_clashed == 0, $sformatf("%0d read requests inside a read, off the burst spacing", reads_clashed));
        check(framing_errors == 0, $sformatf("%0d reads whose rx_words differ from the words sent", framing_errors));
        check(clear_errors == 0, $sformatf("%0d reads with rx_clear high inside or low before them", clear_errors));
        check(unsettled_reads == 0, $sformatf("%0d reads before Vref and the DQS reference settled", unsettled_reads));
        check(unknowns == 0, $sformatf("%0d cycles with an unknown output", unknowns));

        $display("hs_ctrl_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
