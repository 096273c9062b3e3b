// ==============================================================================
// rx_gear.sv: 2:16 receive gearbox from the slicer pair
// ==============================================================================

module rx_gear (
    input  logic        clk125,
    input  logic        rst_n,
    input  logic        rx_en,
    input  logic [1:0]  ui_offset,
    input  logic        clk,
    input  logic        clkb,
    input  logic        q_rise,
    input  logic        q_fall,
    output logic [15:0] word,
    output logic        word_valid
);

    // Every register on the strobe side is held in reset while rx_en is low,
    // because the strobe has no edges between bursts. rx_en rises a clk125
    // cycle ahead of the preamble, while the termination still holds DQS
    // high, so the receiver gate passes one clk rise as rx_en rises and one
    // clkb rise at the preamble's first fall. Each phase drops its first edge,
    // and the preamble toggle then gives the first clk rise that counts.

    // ------------------------------------------------------------------------------
    // First edge of each phase (clk, clkb)
    // ------------------------------------------------------------------------------

    // The flag holds each phase's divider synchronously, because an
    // asynchronous release on the same edge races in a zero-delay netlist.
    // The capture flops need no hold, since a pair is taken only on a
    // divider edge and holds just the last two decisions.
    logic clk_armed;
    logic clkb_armed;

    always_ff @(posedge clk or negedge rx_en) begin
        if (!rx_en) clk_armed <= 1'b0;
        else        clk_armed <= 1'b1;
    end

    always_ff @(posedge clkb or negedge rx_en) begin
        if (!rx_en) clkb_armed <= 1'b0;
        else        clkb_armed <= 1'b1;
    end

    // ------------------------------------------------------------------------------
    // Slicer capture (clk, clkb)
    // ------------------------------------------------------------------------------

    // Each slicer output is taken on the next edge of its own clock, a full
    // strobe period after its decision, never on the opposite phase.
    logic rise_new, rise_old;
    logic fall_new, fall_old;

    always_ff @(posedge clk or negedge rx_en) begin
        if (!rx_en) begin
            rise_new <= 1'b0;
            rise_old <= 1'b0;
        end else begin
            rise_new <= q_rise;
            rise_old <= rise_new;
        end
    end

    always_ff @(posedge clkb or negedge rx_en) begin
        if (!rx_en) begin
            fall_new <= 1'b0;
            fall_old <= 1'b0;
        end else begin
            fall_new <= q_fall;
            fall_old <= fall_new;
        end
    end

    // ------------------------------------------------------------------------------
    // Toggle dividers (clk, clkb)
    // ------------------------------------------------------------------------------

    logic half_clk;
    logic half_clkb;
    logic word_clk;

    always_ff @(posedge clk or negedge rx_en) begin
        if (!rx_en)         half_clk <= 1'b0;
        else if (clk_armed) half_clk <= ~half_clk;
    end

    // The divided side holds about 90 flops. A kit buffer drives them, so
    // the divider's own loop stays light and timing before the flow's clock
    // tree is not set by a single flop's output.
    sg13g2_buf_16 word_clock_buffer (
        .A (half_clk),
        .X (word_clk)
    );

    always_ff @(posedge clkb or negedge rx_en) begin
        if (!rx_en)          half_clkb <= 1'b0;
        else if (clkb_armed) half_clkb <= ~half_clkb;
    end

    // ------------------------------------------------------------------------------
    // Pair hand-off (word_clk, half_clkb)
    // ------------------------------------------------------------------------------

    // The rise pair is taken by the divider of clkb and the fall pair by the
    // divider of clk. Each hand-off then gets half a strobe period plus the
    // divider's own clock-to-q, on the setup and the hold side alike.
    logic [1:0] rise_pair;
    logic [1:0] fall_pair;

    always_ff @(posedge half_clkb or negedge rx_en) begin
        if (!rx_en) rise_pair <= '0;
        else        rise_pair <= {rise_new, rise_old};
    end

    always_ff @(posedge word_clk or negedge rx_en) begin
        if (!rx_en) fall_pair <= '0;
        else        fall_pair <= {fall_new, fall_old};
    end

    // ------------------------------------------------------------------------------
    // Word window (word_clk)
    // ------------------------------------------------------------------------------

    // stream holds 20 decisions in time order, the oldest in bit 0. Four new
    // ones arrive every word_clk cycle, so a word boundary falls on every
    // fourth cycle and the UI offset picks the first of its 16 bits.
    logic [15:0] window;
    logic [3:0]  nibble;
    logic [19:0] stream;
    logic [15:0] next_word;
    logic [1:0]  phase;
    logic        primed;

    assign nibble = {rise_pair[1], fall_pair[1], rise_pair[0], fall_pair[0]};
    assign stream = {nibble, window};

    always_ff @(posedge word_clk or negedge rx_en) begin
        if (!rx_en) begin
            window <= '0;
            phase  <= '0;
            primed <= 1'b0;
        end else begin
            window <= stream[19:4];
            phase  <= phase + 2'd1;
            if (phase == 2'd2) primed <= 1'b1;
        end
    end

    always_comb begin
        case (ui_offset)
            2'd0:    next_word = stream[18:3];
            2'd1:    next_word = stream[17:2];
            2'd2:    next_word = stream[16:1];
            default: next_word = stream[15:0];
        endcase
    end

    // ------------------------------------------------------------------------------
    // FIFO write (word_clk)
    // ------------------------------------------------------------------------------

    // Words are written when phase is 2, except the first time, which still
    // holds decisions from before the burst. The write strobes are decoded a
    // cycle ahead, because each one-hot enable drives the 16 bits of its entry.
    //
    // A word is written eight strobe bits after its last bit, and the DQS
    // postamble has no edge, so the last word of a burst reaches the FIFO only
    // if the burst carries at least eight more bits (a following read).
    //
    // clk125 reads a word in every cycle that one is waiting, at least as fast
    // as words arrive at either rate, so the writer never checks for a full
    // FIFO. At most three entries were seen filled in the testbench.
    logic [15:0] entry [4];
    logic        write;
    logic [3:0]  write_enable;
    logic [2:0]  write_count;
    logic [2:0]  write_next;
    logic [2:0]  write_gray;

    assign write_next = write_count + 3'd1;

    always_ff @(posedge word_clk or negedge rx_en) begin
        if (!rx_en) begin
            write        <= 1'b0;
            write_enable <= '0;
            write_count  <= '0;
            write_gray   <= '0;
        end else begin
            write <= primed && phase == 2'd1;
            for (int index = 0; index < 4; index++) begin
                write_enable[index] <= primed && phase == 2'd1 && write_count[1:0] == index;
            end
            if (write) begin
                write_count <= write_next;
                write_gray  <= write_next ^ (write_next >> 1);
            end
        end
    end

    for (genvar index = 0; index < 4; index++) begin : store
        always_ff @(posedge word_clk) begin
            if (write_enable[index]) entry[index] <= next_word;
        end
    end

    // ------------------------------------------------------------------------------
    // FIFO read (clk125)
    // ------------------------------------------------------------------------------

    // An entry is read two clk125 cycles or more after its pointer changed,
    // so its bits have long settled. The pointer is Gray coded and crosses
    // through two flops. write_seen takes no gating on its input, and holds
    // zero within a cycle of rx_en falling because write_gray is then reset.
    logic [2:0] write_seen;
    logic [2:0] write_sync;
    logic [2:0] read_count;
    logic [2:0] read_gray;
    logic       available;

    assign read_gray = read_count ^ (read_count >> 1);
    assign available = write_sync != read_gray;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            write_seen <= '0;
            write_sync <= '0;
            read_count <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else if (!rx_en) begin
            write_seen <= write_gray;
            write_sync <= '0;
            read_count <= '0;
            word_valid <= 1'b0;
        end else begin
            write_seen <= write_gray;
            write_sync <= write_seen;
            word_valid <= available;
            if (available) begin
                word       <= entry[read_count[1:0]];
                read_count <= read_count + 3'd1;
            end
        end
    end

endmodule
