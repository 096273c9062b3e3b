// ==============================================================================
// rx_gear_tb.sv: PRBS7 read sequences through rx_gear
// ==============================================================================

`timescale 1ps / 1ps

module rx_gear_tb;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam int CLK125_PS   = 8000;
    localparam int RESOLVE_MIN = 60;      // fastest slicer decision (ps)
    localparam int RESOLVE_MAX = 412;     // 10 mV at ss, slicer bench (ps)
    localparam int STROBE_MIN  = 200;     // receiver, delay line and strobe buffer (ps)
    localparam int STROBE_MAX  = 3000;
    localparam int LEAD_MIN    = 4000;    // gate opening to the preamble's first fall (ps)
    localparam int LEAD_MAX    = 12000;
    localparam int FLUSH_LIMIT = 8;       // clk125 cycles from the last counted edge to the last word
    localparam int DRAIN_LIMIT = 16;      // clk125 cycles waited for it

    // ------------------------------------------------------------------------------
    // Clocks, strobe and device
    // ------------------------------------------------------------------------------

    logic        clk125    = 1'b0;
    logic        rst_n     = 1'b1;
    logic        clear     = 1'b0;
    logic        rx_en     = 1'b0;
    logic [5:0]  words     = 6'd1;
    logic [1:0]  ui_offset = '0;
    logic        dqs       = 1'b1;
    logic        q_rise    = 1'b0;
    logic        q_fall    = 1'b0;
    logic        gated;
    logic        clk       = 1'b0;
    logic        clkb;
    logic [15:0] word;
    logic        word_valid;
    int          strobe_ps = STROBE_MIN;
    int          cycle     = 0;

    always #(CLK125_PS / 2) clk125 = ~clk125;

    always @(posedge clk125) cycle++;

    // DQS idles high on the termination. The receiver gate passes it while
    // rx_en is high, and the delay line and strobe buffer then delay every
    // edge alike (transport delay, since several edges are in flight).
    assign gated = rx_en & dqs;
    assign clkb  = ~clk;

    always @(gated) clk <= #(strobe_ps) gated;

    rx_gear dut (
        .clk125     (clk125),
        .rst_n      (rst_n),
        .clear      (clear),
        .words      (words),
        .ui_offset  (ui_offset),
        .clk        (clk),
        .clkb       (clkb),
        .q_rise     (q_rise),
        .q_fall     (q_fall),
        .word       (word),
        .word_valid (word_valid)
    );

    // ------------------------------------------------------------------------------
    // Slicer pair
    // ------------------------------------------------------------------------------

    // Every edge through the gate makes one decision on its own phase, queued
    // in edge order and settled a random resolve time after the edge reaches
    // rx_gear. An edge that the gate makes, not DQS, decides at random.
    logic rise_queue[$];
    logic fall_queue[$];
    logic dqs_decision;
    time  dqs_moved = -1;

    function automatic logic decision_now();
        return ($time == dqs_moved) ? dqs_decision : logic'($urandom_range(1));
    endfunction

    always @(posedge gated) rise_queue.push_back(decision_now());
    always @(negedge gated) fall_queue.push_back(decision_now());

    always @(posedge clk) begin
        logic decision;
        decision = (rise_queue.size() > 0) ? rise_queue.pop_front() : logic'($urandom_range(1));
        q_rise <= #($urandom_range(RESOLVE_MAX, RESOLVE_MIN)) decision;
    end

    always @(posedge clkb) begin
        logic decision;
        decision = (fall_queue.size() > 0) ? fall_queue.pop_front() : logic'($urandom_range(1));
        q_fall <= #($urandom_range(RESOLVE_MAX, RESOLVE_MIN)) decision;
    end

    task automatic move_dqs(input logic level, input logic decision);
        dqs_decision = decision;
        dqs_moved    = $time;
        dqs          = level;
    endtask

    // ------------------------------------------------------------------------------
    // Pattern and score
    // ------------------------------------------------------------------------------

    logic [6:0]  prbs_state  = 7'h7F;
    logic [15:0] expected[$];
    int          passed      = 0;
    int          failed      = 0;
    int          unknowns    = 0;
    bit          checking    = 1'b0;
    bit          scoring     = 1'b1;
    int          last_edge   = 0;
    bit          edge_passed = 1'b0;
    int          last_word   = 0;
    int          latency_max [2] = '{0, 0};
    string       label;

    function automatic logic prbs_next();
        logic feedback;
        feedback   = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], feedback};
        return feedback;
    endfunction

    // Outputs are read half a clk125 cycle after they move, so the RTL and
    // the gate netlist are sampled alike.
    always @(negedge clk125) begin
        if (checking && (^{word, word_valid}) === 1'bx) begin
            unknowns++;
            failed++;
            if (unknowns <= 5) $display("%s: unknown output at %0t ps", label, $time);
        end else if (checking && word_valid) begin
            if (expected.size() == 0) begin
                failed++;
                $display("%s: word %h delivered outside a read", label, word);
            end else begin
                if (word !== expected[0]) begin
                    failed++;
                    $display("%s: word %h, expected %h", label, word, expected[0]);
                end else if (scoring) passed++;
                void'(expected.pop_front());
                last_word = cycle;
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Read sequence
    // ------------------------------------------------------------------------------

    // clear falls on the request with words and ui_offset settled, and the
    // gate opens three clk125 cycles later while DQS is still high.
    task automatic request(input int count, input int offset);
        @(posedge clk125);
        words     <= count[5:0];
        ui_offset <= offset[1:0];
        @(posedge clk125);
        clear <= 1'b0;
        open_gate();
    endtask

    task automatic open_gate();
        repeat (3) @(posedge clk125);
        rise_queue.delete();
        fall_queue.delete();
        strobe_ps = $urandom_range(STROBE_MAX, STROBE_MIN);
        rx_en <= 1'b1;
    endtask

    // The DRAM's strobe from the gate opening on: the preamble's first fall,
    // its toggle at -2 and -1, an edge for every bit, the postamble toggle at
    // 16 * count and 16 * count + 1, and the release to the termination one
    // UI later. Edge j decides bit j + offset, and a bit with no edge (bit 0
    // at offset 3) reads 0. The gate closes on the first or second clk125
    // edge after the release.
    task automatic send(input int count, input int offset, input int ui_ps);
        int   bits;
        logic pattern[];
        int   lead_ps;

        bits    = 16 * count;
        pattern = new[bits];
        foreach (pattern[k]) pattern[k] = prbs_next();
        for (int w = 0; w < count; w++) begin
            logic [15:0] value;
            for (int i = 0; i < 16; i++) value[i] = pattern[16 * w + i];
            if (w == 0 && offset == 3) value[0] = 1'b0;
            expected.push_back(value);
        end

        edge_passed = 1'b0;
        lead_ps     = $urandom_range(LEAD_MAX - 1, LEAD_MIN);
        #(lead_ps);
        move_dqs(1'b0, logic'($urandom_range(1)));
        #(2 * ui_ps);

        for (int j = -2; j <= bits + 1; j++) begin
            int   index;
            logic decision;
            index    = j + offset;
            decision = (index >= 0 && index < bits) ? pattern[index] : logic'($urandom_range(1));
            move_dqs(j % 2 == 0, decision);
            if (j == bits + 1) begin
                fork
                    begin
                        #(strobe_ps);
                        last_edge   = cycle;
                        edge_passed = 1'b1;
                    end
                join_none
            end
            #(ui_ps);
        end
        move_dqs(1'b1, logic'($urandom_range(1)));

        repeat ($urandom_range(2, 1)) @(posedge clk125);
        rx_en <= 1'b0;
    endtask

    // Words are awaited for DRAIN_LIMIT clk125 cycles after the last counted
    // edge, and a few more cycles show any extra word before clear rises.
    task automatic finish(input int rate);
        int latency;

        wait (edge_passed);
        while (expected.size() > 0 && cycle - last_edge < DRAIN_LIMIT) @(posedge clk125);
        repeat (4) @(posedge clk125);

        if (expected.size() > 0) begin
            $display("%s: %0d words not delivered", label, expected.size());
            failed += expected.size();
            expected.delete();
        end else begin
            latency = last_word - last_edge;
            if (latency > latency_max[rate]) latency_max[rate] = latency;
            if (latency > FLUSH_LIMIT) begin
                failed++;
                $display("%s: last word %0d clk125 cycles after the last counted edge", label, latency);
            end
        end

        @(posedge clk125);
        clear <= 1'b1;
        repeat (2) @(posedge clk125);
    endtask

    task automatic read(input int count, input int offset, input int rate);
        int ui_ps;
        ui_ps = rate ? 1000 : 500;
        request(count, offset);
        send(count, offset, ui_ps);
        finish(rate);
    endtask

    // A read of 15 words is aborted after some clk125 cycles: clear rises and
    // the gate closes on one edge, while the DRAM finishes its burst behind
    // the closed gate. clear is a single-cycle pulse or held until the next
    // request. The words delivered before the abort are checked but not
    // counted, and the next read of 4 words must deliver exactly its own.
    task automatic aborted(input int rate, input bit pulse, input int next_offset);
        int ui_ps;
        int stop;

        ui_ps = rate ? 1000 : 500;
        stop  = rate ? $urandom_range(30, 4) : $urandom_range(16, 4);

        scoring = 1'b0;
        request(15, (next_offset + 2) % 4);
        fork
            send(15, (next_offset + 2) % 4, ui_ps);
            begin
                repeat (stop) @(posedge clk125);
                clear <= 1'b1;
                rx_en <= 1'b0;
                if (pulse) begin
                    words     <= 6'd4;
                    ui_offset <= next_offset[1:0];
                end
                @(posedge clk125);
                expected.delete();
                if (pulse) clear <= 1'b0;
            end
        join
        scoring = 1'b1;

        label = $sformatf("%0s, %0s abort, next read at offset %0d", rate ? "1 Gb/s" : "2 Gb/s",
                          pulse ? "pulse" : "level", next_offset);
        if (pulse) open_gate();
        else       request(4, next_offset);
        send(4, next_offset, ui_ps);
        finish(rate);
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // Exact reads of 1, 2, 4 and 15 words, two reads of 4 words back to back
    // and the longest sequence, at both rates and every UI offset, then
    // aborted reads.
    initial begin
        // Both resets are asserted after time zero, so every flop sees the edge.
        label = "reset";
        #1000;
        rst_n = 1'b0;
        clear = 1'b1;
        @(negedge clk125);
        checking = 1'b1;
        repeat (3) @(posedge clk125);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk125);

        for (int rate = 0; rate < 2; rate++) begin
            for (int offset = 0; offset < 4; offset++) begin
                for (int size = 0; size < 4; size++) begin
                    int count;
                    count = (size == 3) ? 15 : 1 << size;
                    for (int start = 0; start < 2; start++) begin
                        label = $sformatf("%0s offset %0d, %0d words", rate ? "1 Gb/s" : "2 Gb/s", offset, count);
                        read(count, offset, rate);
                    end
                end
                label = $sformatf("%0s offset %0d, two reads of 4 words back to back",
                                  rate ? "1 Gb/s" : "2 Gb/s", offset);
                read(8, offset, rate);
                label = $sformatf("%0s offset %0d, 63 words", rate ? "1 Gb/s" : "2 Gb/s", offset);
                read(63, offset, rate);
            end
        end

        for (int rate = 0; rate < 2; rate++) begin
            for (int pulse = 0; pulse < 2; pulse++) begin
                label = $sformatf("%0s, %0s abort", rate ? "1 Gb/s" : "2 Gb/s", pulse ? "pulse" : "level");
                aborted(rate, pulse[0], (2 * rate + pulse) % 4);
            end
        end

        $display("last word after the last counted edge: %0d clk125 cycles at 2 Gb/s, %0d at 1 Gb/s",
                 latency_max[0], latency_max[1]);
        $display("rx_gear_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
