// ==============================================================================
// write_frame_tb.sv: write bits and strobe against the pad enables
// ==============================================================================

`timescale 1ns / 1ps

module write_frame_tb;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam logic [4:0] CONTROL   = 5'h00;
    localparam logic [4:0] STATUS    = 5'h01;
    localparam logic [4:0] VREF_WAIT = 5'h04;
    localparam logic [4:0] BIAS_WAIT = 5'h05;
    localparam logic [4:0] LATENCY   = 5'h06;
    localparam logic [4:0] BURST     = 5'h07;
    localparam int         READY     = 9;

    localparam int  WRITE_LATENCY = 4;      // wr_req to the first word, clk125 cycles
    localparam int  LONGEST_BURST = 4;      // words; the bursts double from one
    localparam real SLOT          = 0.5;    // serializer slot, ns
    localparam real CLK250_HIGH   = 2.0;    // ns
    localparam real LAUNCH        = 3.5;    // clk250 load to the ck1g edge of a byte's first bit, ns
    localparam real PAD_DELAY     = 1.0;    // hs_ctrl flop to the driver and termination at the pad, ns
    localparam int  WAIT_CYCLES   = 400;

    // ------------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------------

    // Every clock changes in one statement, so all four rise together and no
    // flop runs between the edges of a shared rise.
    logic clk125 = 1'b0;
    logic clk250 = 1'b0;
    logic ck500  = 1'b0;
    logic ck1g   = 1'b0;
    int   tick   = 0;

    initial begin
        forever begin
            {clk125, clk250, ck500, ck1g} = {tick % 16 < 8, tick % 8 < 4, tick % 4 < 2, tick % 2 < 1};
            #(SLOT) tick++;
        end
    end

    // ------------------------------------------------------------------------------
    // Slice logic
    // ------------------------------------------------------------------------------

    logic        rst_n     = 1'b0;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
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
    logic        rd_req, wr_req, first_read;
    logic [7:0]  d;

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
        .zq_q          (1'b0),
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
        .rx_word       (16'd0),
        .rx_word_valid (1'b0),
        .rd_req        (rd_req),
        .wr_req        (wr_req),
        .first_read    (first_read)
    );

    tx_gear transmit (
        .clk125    (clk125),
        .clk250    (clk250),
        .rst_n     (rst_n),
        .half_rate (half_rate),
        .start     (tx_start),
        .word      (tx_word),
        .d         (d)
    );

    // ------------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------------

    int  rate_gbps;
    int  parity;
    int  latency_ps;
    real latency;
    real strobe_shift;

    // The TX DQS code centres every strobe edge on a bit at the pad. An edge is
    // taken to centre the bit that its own ck1g edge launches at 2 Gb/s, and
    // the bit whose two slots straddle its ck500 edge at 1 Gb/s, so it follows
    // any serializer latency beyond the mux tree's own 3.5 ns.
    task automatic settings();
        string text;
        if (!$value$plusargs("rate=%d", rate_gbps) || (rate_gbps != 1 && rate_gbps != 2))
            $fatal(1, "write_frame_tb: +rate=2 or +rate=1 (Gb/s) is needed");
        if (!$value$plusargs("parity=%s", text) || (text != "even" && text != "odd"))
            $fatal(1, "write_frame_tb: +parity=even or +parity=odd is needed");
        parity = text == "odd";
        if (!$value$plusargs("latency_ps=%d", latency_ps) || latency_ps < 0)
            $fatal(1, "write_frame_tb: +latency_ps=N is needed");
        latency      = latency_ps / 1000.0;
        strobe_shift = latency - LAUNCH + (rate_gbps == 2 ? SLOT / 2 : 0.0);
    endtask

    // ------------------------------------------------------------------------------
    // Pad record
    // ------------------------------------------------------------------------------

    bit   recording = 1'b0;
    real  byte_time[$];
    logic [7:0] byte_value[$];
    real  dq_time[$];
    bit   dq_on[$];
    real  dqs_time[$];
    bit   dqs_on[$];
    real  strobe_time[$];
    bit   strobe_level[$];

    // Bytes enter the mux tree on the clk250 low phase after tx_gear loads them
    always @(negedge clk250) begin
        if (recording) begin
            byte_time.push_back($realtime - CLK250_HIGH);
            byte_value.push_back(d);
        end
    end

    // A zero-time glitch between oe and odt leaves two entries at one time,
    // and the later one counts.
    always @(dq_oe, dq_odt) begin
        if (recording) begin
            dq_time.push_back($realtime + PAD_DELAY);
            dq_on.push_back(dq_oe && !dq_odt);
        end
    end

    always @(dqs_oe, dqs_odt) begin
        if (recording) begin
            dqs_time.push_back($realtime + PAD_DELAY);
            dqs_on.push_back(dqs_oe && !dqs_odt);
        end
    end

    // tx_en retimed on the falling edge of the strobe clock, so every pulse
    // that passes the gate is whole
    logic gate = 1'b0;
    logic strobe;

    always @(negedge ck1g)  if (!half_rate) gate <= tx_en;
    always @(negedge ck500) if (half_rate)  gate <= tx_en;

    assign strobe = gate & (half_rate ? ck500 : ck1g);

    always @(strobe) begin
        if (recording) begin
            strobe_time.push_back($realtime + strobe_shift);
            strobe_level.push_back(strobe);
        end
    end

    task automatic start_record();
        byte_time.delete();
        byte_value.delete();
        dq_time.delete();
        dq_on.delete();
        dqs_time.delete();
        dqs_on.delete();
        strobe_time.delete();
        strobe_level.delete();
        dq_time.push_back($realtime);
        dq_on.push_back(dq_oe && !dq_odt);
        dqs_time.push_back($realtime);
        dqs_on.push_back(dqs_oe && !dqs_odt);
        recording = 1'b1;
    endtask

    // ------------------------------------------------------------------------------
    // Window and pattern
    // ------------------------------------------------------------------------------

    function automatic bit level_at(input bit dqs, input real when);
        bit level = 1'b0;
        if (dqs) begin
            foreach (dqs_time[k]) if (dqs_time[k] <= when) level = dqs_on[k];
        end else begin
            foreach (dq_time[k]) if (dq_time[k] <= when) level = dq_on[k];
        end
        return level;
    endfunction

    // On at first and not turned off before last
    function automatic bit covered(input bit dqs, input real first, input real last);
        if (!level_at(dqs, first)) return 1'b0;
        if (dqs) begin
            foreach (dqs_time[k]) if (dqs_time[k] > first && dqs_time[k] < last && !dqs_on[k]) return 1'b0;
        end else begin
            foreach (dq_time[k]) if (dq_time[k] > first && dq_time[k] < last && !dq_on[k]) return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic real window_edge(input bit dqs, input bit on, input real after);
        if (dqs) begin
            foreach (dqs_time[k]) if (dqs_time[k] > after && dqs_on[k] == on) return dqs_time[k];
        end else begin
            foreach (dq_time[k]) if (dq_time[k] > after && dq_on[k] == on) return dq_time[k];
        end
        return -1.0;
    endfunction

    // x^7 + x^6 + 1 from 0x7F, bit 0 of word 0 first, as hs_prbs sends it
    bit  pattern[$];
    real slot_time[$];
    bit  slot_value[$];

    task automatic make_pattern(input int count);
        logic [6:0] state = 7'h7F;
        bit         next;
        pattern.delete();
        repeat (count) begin
            next  = state[6] ^ state[5];
            state = {state[5:0], next};
            pattern.push_back(next);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------------

    int  cycle     = 0;
    real rise_time = 0.0;

    always @(posedge clk125) begin
        cycle++;
        rise_time = $realtime;
    end

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge clk125);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk125);
        reg_write = 1'b0;
    endtask

    function automatic logic [15:0] control(input bit idle, input bit start);
        return {6'd0, rate_gbps == 1, idle, 4'd0, start, 3'd0};
    endfunction

    task automatic wait_ready();
        int polls = 0;
        do begin
            @(negedge clk125);
            reg_addr = STATUS;
            #1;
            polls++;
            if (polls > WAIT_CYCLES) $fatal(1, "write_frame_tb: the slice never became ready");
        end while (reg_rdata[READY] !== 1'b1);
    endtask

    // ------------------------------------------------------------------------------
    // One write
    // ------------------------------------------------------------------------------

    // The start is written on a falling edge of the wanted parity and taken two
    // rising edges later. If a change in the start path moves that, the write
    // is repeated once from the other parity.
    task automatic write_burst(input int words);
        int  start_cycle;
        real start_time;
        int  waited;

        write_register(BURST, 16'(words));
        for (int attempt = 0; attempt < 2; attempt++) begin
            do @(negedge clk125); while ((cycle + attempt) % 2 != parity);
            start_record();
            reg_addr  = CONTROL;
            reg_wdata = control(1'b0, 1'b1);
            reg_write = 1'b1;
            @(negedge clk125);
            reg_write = 1'b0;

            waited = 0;
            while (wr_req !== 1'b1) begin
                @(negedge clk125);
                if (++waited > WAIT_CYCLES) $fatal(1, "write_frame_tb: no wr_req");
            end
            start_cycle = cycle;
            start_time  = rise_time;

            waited = 0;
            while (dqs_oe !== 1'b1) begin
                @(negedge clk125);
                if (++waited > WAIT_CYCLES) $fatal(1, "write_frame_tb: dqs_oe never rose");
            end
            while (dq_oe !== 1'b0 || dqs_oe !== 1'b0 || tx_en !== 1'b0) begin
                @(negedge clk125);
                if (++waited > WAIT_CYCLES) $fatal(1, "write_frame_tb: the write never ended");
            end
            repeat (4) @(negedge clk125);
            recording = 1'b0;

            if (start_cycle % 2 == parity) begin
                report(words, start_time);
                return;
            end
        end
        $fatal(1, "write_frame_tb: no write started on an %s cycle", parity ? "odd" : "even");
    endtask

    // ------------------------------------------------------------------------------
    // Figures of one write
    // ------------------------------------------------------------------------------

    task automatic report(input int words, input real start_time);
        int  repeats = rate_gbps == 2 ? 1 : 2;
        int  bits    = 16 * words;
        int  first_one = -1;
        int  first_slot;
        int  outside = 0, delivered = 0, errors = 0, unstrobed = 0;
        int  pulses = 0, strobe_outside = 0;
        real first_bit, last_end, last_fall = -1.0, first_rise = -1.0;
        real dq_on_time, dq_off_time, dqs_on_time, dqs_off_time;
        logic [7:0] value;
        int  slot;
        real begin_time, end_time;
        bit  right, strobed;
        string name;

        slot_time.delete();
        slot_value.delete();
        foreach (byte_time[k]) begin
            value = byte_value[k];
            for (int i = 0; i < 8; i++) begin
                slot_time.push_back(byte_time[k] + latency + i * SLOT);
                slot_value.push_back(value[i]);
            end
        end

        // The burst begins with six zeros, and no one leaves before it
        for (int s = 0; s < slot_value.size(); s++) begin
            if (first_one < 0 && slot_value[s] === 1'b1) first_one = s;
        end
        first_slot = first_one - 6 * repeats;
        if (first_one < 0 || first_slot < 0 || first_slot + bits * repeats > slot_time.size()) begin
            $display("words%0d_burst_found = 0", words);
            return;
        end
        make_pattern(bits);

        // Burst bits
        for (int b = 0; b < bits; b++) begin
            slot       = first_slot + b * repeats;
            begin_time = slot_time[slot];
            end_time   = slot_time[slot + repeats - 1] + SLOT;
            right      = 1'b1;
            strobed    = 1'b0;
            for (int r = 0; r < repeats; r++) if (slot_value[slot + r] !== pattern[b]) right = 1'b0;
            if (!right) errors++;
            if (!covered(1'b0, begin_time, end_time)) outside++;
            else if (right) delivered++;
            foreach (strobe_time[k]) if (strobe_time[k] > begin_time && strobe_time[k] < end_time) strobed = 1'b1;
            if (!strobed) unstrobed++;
        end

        // Ones after the burst
        for (int s = first_slot + bits * repeats; s < slot_value.size(); s++) begin
            if (slot_value[s] !== 1'b0) errors++;
        end

        // Strobe at the pad
        foreach (strobe_time[k]) begin
            if (!covered(1'b1, strobe_time[k], strobe_time[k])) strobe_outside++;
            else if (strobe_level[k]) pulses++;
            if (strobe_level[k] && first_rise < 0.0) first_rise = strobe_time[k];
            if (!strobe_level[k]) last_fall = strobe_time[k];
        end

        first_bit    = slot_time[first_slot];
        last_end     = slot_time[first_slot + bits * repeats - 1] + SLOT;
        dq_on_time   = window_edge(1'b0, 1'b1, start_time);
        dq_off_time  = window_edge(1'b0, 1'b0, dq_on_time);
        dqs_on_time  = window_edge(1'b1, 1'b1, start_time);
        dqs_off_time = window_edge(1'b1, 1'b0, dqs_on_time);

        name = $sformatf("words%0d", words);
        $display("%s_burst_found = 1", name);
        $display("%s_outside = %0d", name, outside);
        $display("%s_bits = %0d", name, delivered);
        $display("%s_errors = %0d", name, errors);
        $display("%s_unstrobed = %0d", name, unstrobed);
        $display("%s_pulses = %0d", name, pulses);
        $display("%s_strobe_outside = %0d", name, strobe_outside);
        $display("%s_first_bit_ps = %0d", name, $rtoi(1000.0 * (first_bit - start_time) + 0.5));
        $display("%s_dq_lead_ps = %0d", name, $rtoi(1000.0 * (first_bit - dq_on_time) + 0.5));
        $display("%s_dq_lag_ps = %0d", name, $rtoi(1000.0 * (dq_off_time - last_end) + 0.5));
        $display("%s_dqs_lead_ps = %0d", name, $rtoi(1000.0 * (first_rise - dqs_on_time) + 0.5));
        $display("%s_dqs_lag_ps = %0d", name, $rtoi(1000.0 * (dqs_off_time - last_fall) + 0.5));
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    initial begin
        settings();

        repeat (4) @(negedge clk125);
        rst_n = 1'b1;

        write_register(VREF_WAIT, 16'd4);
        write_register(BIAS_WAIT, 16'd4);
        write_register(LATENCY, 16'(WRITE_LATENCY << 8) | 16'd8);
        write_register(CONTROL, control(1'b1, 1'b0));
        repeat (2) @(negedge clk125);
        write_register(CONTROL, control(1'b0, 1'b0));
        wait_ready();
        if (half_rate !== (rate_gbps == 1)) $fatal(1, "write_frame_tb: rate not applied");

        $display("rate_gbps = %0d", rate_gbps);
        $display("start_parity = %0d", parity);
        $display("latency_ps = %0d", latency_ps);
        $display("write_latency = %0d", WRITE_LATENCY);
        for (int words = 1; words <= LONGEST_BURST; words *= 2) write_burst(words);
        $finish(0);
    end

endmodule
