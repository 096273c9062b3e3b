// ==============================================================================
// rx_gear.sv: 2:16 receive gearbox from the slicer pair
// ==============================================================================

module rx_gear (
    input  logic        clk125,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [5:0]  words,
    input  logic [1:0]  ui_offset,
    input  logic        clk,
    input  logic        clkb,
    input  logic        q_rise,
    input  logic        q_fall,
    output logic [15:0] word,
    output logic        word_valid
);

    // ------------------------------------------------------------------------------
    // Strobe-side reset
    // ------------------------------------------------------------------------------

    // clear reaches about 60 reset pins, so a kit buffer drives them.
    logic strobe_reset_n;

    sg13g2_buf_16 clear_buffer (
        .A (~clear),
        .X (strobe_reset_n)
    );

    // ------------------------------------------------------------------------------
    // Edge count (clk, clkb)
    // ------------------------------------------------------------------------------

    // Each phase drops its first edge (the gate opening on clk, the
    // preamble's first fall on clkb) and then counts 8 * words + 2 edges.
    // take also skips the first counted edge, whose capture holds the
    // dropped edge's decision, so a bit before the preamble toggle reads 0.
    //
    // ending settles about one strobe period after a divided rise, so
    // closing samples it only where the divider is low, two strobe periods
    // after launch (a multicycle path). The phase stops one edge later.
    logic counting_clk,  take_clk,  closing_clk,  half_clk;
    logic counting_clkb, take_clkb, closing_clkb, half_clkb;
    logic ending_clk, ending_clkb;

    always_ff @(posedge clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            counting_clk <= 1'b0;
            take_clk     <= 1'b0;
            closing_clk  <= 1'b0;
            half_clk     <= 1'b0;
        end else begin
            counting_clk <= !closing_clk;
            take_clk     <= counting_clk && !closing_clk;
            half_clk     <= half_clk ^ counting_clk;
            if (!half_clk) closing_clk <= ending_clk;
        end
    end

    always_ff @(posedge clkb or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            counting_clkb <= 1'b0;
            take_clkb     <= 1'b0;
            closing_clkb  <= 1'b0;
            half_clkb     <= 1'b0;
        end else begin
            counting_clkb <= !closing_clkb;
            take_clkb     <= counting_clkb && !closing_clkb;
            half_clkb     <= half_clkb ^ counting_clkb;
            if (!half_clkb) closing_clkb <= ending_clkb;
        end
    end

    // ------------------------------------------------------------------------------
    // Slicer capture (clk, clkb)
    // ------------------------------------------------------------------------------

    // The last clkb decision is taken on the last counted clkb edge and must
    // outlive the gate closing, so the capture flops hold once counting ends.
    logic rise_new, rise_old;
    logic fall_new, fall_old;

    always_ff @(posedge clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            rise_new <= 1'b0;
            rise_old <= 1'b0;
        end else if (take_clk) begin
            rise_new <= q_rise;
            rise_old <= rise_new;
        end
    end

    always_ff @(posedge clkb or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            fall_new <= 1'b0;
            fall_old <= 1'b0;
        end else if (take_clkb) begin
            fall_new <= q_fall;
            fall_old <= fall_new;
        end
    end

    // ------------------------------------------------------------------------------
    // Divided clocks (word_clk, word_clkb)
    // ------------------------------------------------------------------------------

    // A kit buffer drives each divided clock, so the divider's own loop stays
    // light before the flow builds a clock tree.
    logic word_clk;
    logic word_clkb;

    sg13g2_buf_16 word_clock_buffer (
        .A (half_clk),
        .X (word_clk)
    );

    sg13g2_buf_16 word_clockb_buffer (
        .A (half_clkb),
        .X (word_clkb)
    );

    // ------------------------------------------------------------------------------
    // Pair count (word_clk, word_clkb)
    // ------------------------------------------------------------------------------

    // Each divided clock rises 4 * words + 1 times, and ending is set on the
    // last rise but one.
    logic [7:0] final_pair;
    logic [7:0] pair_count_clk;
    logic [7:0] pair_count_clkb;

    assign final_pair = {words - 6'd1, 2'd3};

    always_ff @(posedge word_clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            pair_count_clk <= '0;
            ending_clk     <= 1'b0;
        end else begin
            pair_count_clk <= pair_count_clk + 8'd1;
            if (pair_count_clk == final_pair) ending_clk <= 1'b1;
        end
    end

    always_ff @(posedge word_clkb or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            pair_count_clkb <= '0;
            ending_clkb     <= 1'b0;
        end else begin
            pair_count_clkb <= pair_count_clkb + 8'd1;
            if (pair_count_clkb == final_pair) ending_clkb <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------------
    // Pair hand-off (word_clkb, word_clk)
    // ------------------------------------------------------------------------------

    // Each pair is taken on the other phase's divided clock, so the hand-off
    // gets half a strobe period plus the divider's delay on both sides.
    logic [1:0] rise_pair;
    logic [1:0] fall_pair;

    always_ff @(posedge word_clkb or negedge strobe_reset_n) begin
        if (!strobe_reset_n) rise_pair <= '0;
        else                 rise_pair <= {rise_new, rise_old};
    end

    always_ff @(posedge word_clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) fall_pair <= '0;
        else                 fall_pair <= {fall_new, fall_old};
    end

    // ------------------------------------------------------------------------------
    // Word window (word_clk)
    // ------------------------------------------------------------------------------

    // stream holds 20 decisions in time order, the oldest in bit 0. Four new
    // ones arrive every word_clk cycle, so a word boundary falls on every
    // fourth cycle and the UI offset picks the first of its 16 bits.
    logic [15:0] window;
    logic [19:0] stream;

    assign stream = {rise_pair[1], fall_pair[1], rise_pair[0], fall_pair[0], window};

    always_ff @(posedge word_clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) window <= '0;
        else                 window <= stream[19:4];
    end

    function automatic logic [15:0] aligned(input logic [18:0] decisions, input logic [1:0] offset);
        case (offset)
            2'd0:    return decisions[18:3];
            2'd1:    return decisions[17:2];
            2'd2:    return decisions[16:1];
            default: return decisions[15:0];
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // FIFO write (word_clk)
    // ------------------------------------------------------------------------------

    // Word w is complete in stream on divided rise 4 * w + 6, so every word
    // but the last is written here and the last is left to the flush. The
    // enables are decoded a cycle ahead because each drives 16 bits. clk125
    // reads at least as fast as words arrive, so the FIFO is never full.
    logic [15:0] entry [4];
    logic        write;
    logic [3:0]  write_enable;
    logic [2:0]  write_count;
    logic [2:0]  write_next;
    logic [2:0]  write_gray;
    logic        write_due;

    assign write_next = write_count + 3'd1;
    assign write_due  = pair_count_clk[1:0] == 2'd1 && pair_count_clk[7:2] != 6'd0;

    always_ff @(posedge word_clk or negedge strobe_reset_n) begin
        if (!strobe_reset_n) begin
            write        <= 1'b0;
            write_enable <= '0;
            write_count  <= '0;
            write_gray   <= '0;
        end else begin
            write <= write_due;
            for (int index = 0; index < 4; index++) begin
                write_enable[index] <= write_due && write_count[1:0] == index;
            end
            if (write) begin
                write_count <= write_next;
                write_gray  <= write_next ^ (write_next >> 1);
            end
        end
    end

    for (genvar index = 0; index < 4; index++) begin : store
        always_ff @(posedge word_clk) begin
            if (write_enable[index]) entry[index] <= aligned(stream[18:0], ui_offset);
        end
    end

    // ------------------------------------------------------------------------------
    // Sequence end and flush
    // ------------------------------------------------------------------------------

    // Once both phases stop, nothing on the strobe side changes until clear.
    // tail extends stream by the three decisions left in the capture flops.
    // ended gates four flags that each move once, in turn, so it cannot
    // glitch into its synchronizer.
    logic [18:0] tail;
    logic        ended;

    assign tail  = {fall_new, rise_new, fall_old, stream[19:4]};
    assign ended = closing_clk && closing_clkb && !counting_clk && !counting_clkb;

    // ------------------------------------------------------------------------------
    // FIFO read (clk125)
    // ------------------------------------------------------------------------------

    // The Gray write pointer and ended each cross through two flops. The
    // last FIFO write comes 11 UI before the end, so the flush never
    // overtakes it.
    logic [2:0] write_seen;
    logic [2:0] write_sync;
    logic [2:0] read_count;
    logic [2:0] read_gray;
    logic       ended_seen;
    logic       ended_sync;
    logic       flushed;
    logic       available;
    logic       flush;

    assign read_gray = read_count ^ (read_count >> 1);
    assign available = write_sync != read_gray;
    assign flush     = ended_sync && !flushed && !available;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            write_seen <= '0;
            write_sync <= '0;
            ended_seen <= 1'b0;
            ended_sync <= 1'b0;
            read_count <= '0;
            flushed    <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            write_seen <= write_gray;
            ended_seen <= ended;
            if (clear) begin
                write_sync <= '0;
                ended_sync <= 1'b0;
                read_count <= '0;
                flushed    <= 1'b0;
                word_valid <= 1'b0;
            end else begin
                write_sync <= write_seen;
                ended_sync <= ended_seen;
                word_valid <= available || flush;
                if (available) begin
                    word       <= entry[read_count[1:0]];
                    read_count <= read_count + 3'd1;
                end else if (flush) begin
                    word    <= aligned(tail, ui_offset);
                    flushed <= 1'b1;
                end
            end
        end
    end

endmodule
