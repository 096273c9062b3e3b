// ==============================================================================
// hs_train.sv: read bursts, PRBS7 check and read training
// ==============================================================================

module hs_train (
    input  logic        clk,
    input  logic        rst_n,

    // Requests
    input  logic        train_start,
    input  logic        read_start,
    input  logic        abort,
    input  logic        permit,
    input  logic        blocked,
    input  logic        half_rate,

    // Settings
    input  logic [15:0] vref_wait,
    input  logic [7:0]  rd_latency,
    input  logic [3:0]  burst_words,
    input  logic [15:0] timeout_limit,
    input  logic [7:0]  codes_per_ui,
    input  logic [5:0]  vref_first,
    input  logic [5:0]  vref_last,
    input  logic [5:0]  vref_step,
    input  logic [1:0]  most_offset_set,

    // Codes of the current rate
    input  logic [7:0]  set_delay,
    input  logic [1:0]  set_offset,
    input  logic [5:0]  set_vref,
    input  logic [3:0]  set_trim,

    // Results
    output logic        train_busy,
    output logic        train_done,
    output logic        train_fail,
    output logic        train_timeout,
    output logic        train_refused,
    output logic        read_busy,
    output logic        read_refused,
    output logic        read_done,
    output logic [15:0] read_errors,
    output logic        read_timeout,
    output logic        result_write,
    output logic [7:0]  result_delay,
    output logic [1:0]  result_offset,
    output logic [5:0]  result_vref,
    output logic [3:0]  result_trim,
    output logic [7:0]  result_width,
    output logic        result_crossing,

    // Receive path
    output logic [7:0]  rx_delay,
    output logic [1:0]  ui_offset,
    output logic [5:0]  vref_code,
    output logic [3:0]  dqs_trim,
    output logic        rx_en,
    output logic        rx_clear,
    output logic [5:0]  rx_words,
    output logic        rd_req,
    output logic [3:0]  rd_words,
    input  logic [15:0] rx_word,
    input  logic        rx_word_valid
);

    localparam logic [1:0]  OFFSET_SEARCH = 2'd3;
    localparam logic [15:0] RISE_BITS     = 16'hAAAA;
    localparam logic [15:0] FALL_BITS     = 16'h5555;
    localparam logic [15:0] SETTLE_MIN    = 16'd2;
    localparam logic [1:0]  OFFSET_MOST   = 2'd2;
    localparam logic [3:0]  TRAIN_WORDS   = 4'd4;     // training's own read length, whatever BURST holds
    localparam logic [8:0]  LINE_TAIL     = 9'd2;

    // A window at UI offset 3 puts bit 0 of a burst ahead of the preamble
    // toggle, where no strobe edge decides it, so the register's limit is
    // capped at 2.
    logic [1:0] most_offset;

    assign most_offset = (most_offset_set > OFFSET_MOST) ? OFFSET_MOST : most_offset_set;

    // ==============================================================================
    // Burst engine
    // ==============================================================================

    typedef enum logic [2:0] {
        BURST_IDLE,
        BURST_SETTLE,
        BURST_LATENCY,
        BURST_WORDS,
        BURST_END
    } burst_t;

    burst_t      burst;
    logic        launch;
    logic [7:0]  launch_delay;
    logic [1:0]  launch_offset;
    logic [5:0]  launch_vref;
    logic [3:0]  launch_trim;
    logic        launch_lead;
    logic [3:0]  launch_words;
    logic        lead;
    logic [15:0] wait_count;
    logic [15:0] settle_left;
    logic [7:0]  follow_count;
    logic [7:0]  follow_spacing;
    logic [4:0]  words_total;
    logic        compare;
    logic [7:0]  latency_count;
    logic [7:0]  word_timer;
    logic [4:0]  words_seen;
    logic [3:0]  words_wanted;
    logic [7:0]  latency_target;
    logic        first_word;
    logic [15:0] expected_prev;
    logic [3:0]  rise_error;
    logic [3:0]  fall_error;
    logic [15:0] error_total;
    logic        burst_timeout;
    logic        burst_done;
    logic        idle_follow;
    logic        halt;
    logic [8:0]  line_left;
    logic        line_clear;

    assign rd_words       = words_wanted;
    assign latency_target = (rd_latency < 8'd2) ? 8'd0 : rd_latency - 8'd2;
    assign words_total    = lead ? {words_wanted, 1'b0} : {1'b0, words_wanted};
    assign rx_words       = {1'b0, words_total};
    assign compare        = !lead || words_seen >= {1'b0, words_wanted};
    assign line_clear     = burst == BURST_IDLE && follow_count == '0 && !rd_req && line_left == '0;

    // A second read follows the first one burst later, so the DRAM runs on
    // seamlessly from the first burst into the second.
    assign follow_spacing = half_rate ? {3'd0, words_wanted, 1'b0} : {4'd0, words_wanted};

    // ------------------------------------------------------------------------------
    // Expected pattern and comparison
    // ------------------------------------------------------------------------------

    logic [15:0] expected;
    logic        pattern_restart;

    assign pattern_restart = launch || (lead && burst == BURST_WORDS && rx_word_valid &&
                                        words_seen + 5'd1 == {1'b0, words_wanted});

    hs_prbs pattern (
        .clk     (clk),
        .rst_n   (rst_n),
        .restart (pattern_restart),
        .advance (burst == BURST_WORDS && rx_word_valid),
        .word    (expected)
    );

    // Candidate s holds expected bits 16n - s to 16n - s + 15, so a burst
    // read with ui_offset 3 matches exactly one s, and the UI offset of the
    // window is 3 - s. The first s bits of the first word precede the burst.
    // With ui_offset 3 the odd bits of every word come from the rising slicer.
    logic [31:0] joined;
    logic [15:0] difference [4];
    logic [3:0]  rise_miss;
    logic [3:0]  fall_miss;
    logic [4:0]  miss_count;

    assign joined = {expected, expected_prev};

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            difference[s] = (joined[31 - s -: 16] ^ rx_word) & (first_word ? (16'hFFFF << s) : 16'hFFFF);
            rise_miss[s]  = |(difference[s] & RISE_BITS);
            fall_miss[s]  = |(difference[s] & FALL_BITS);
        end
        miss_count = '0;
        for (int i = 0; i < 16; i++) miss_count = miss_count + {4'd0, difference[0][i]};
    end

    // ------------------------------------------------------------------------------
    // Burst sequence
    // ------------------------------------------------------------------------------

    // Codes are loaded with rx_en low, and the read request follows two
    // cycles later or, while the ladder or the DQS reference is still
    // settling from a change, once it has settled. rx_en rises one cycle
    // before the preamble is due. rx_clear holds rx_gear empty between reads
    // and is released with the request, long before the first strobe edge.
    //
    // Training reads run as a lead-in read and the compared read, back to
    // back, so that the compared bits have strobe edges before and after
    // them at every UI offset. Lead-in words are not compared.
    //
    // A halt drops the burst and any follow-up request at once, but the DRAM
    // still sends what it was asked for. line_left counts each request out to
    // its release at the pads: the read latency, the words, and two cycles
    // for the preamble, the postamble and the flight time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            burst         <= BURST_IDLE;
            lead          <= 1'b0;
            words_wanted  <= TRAIN_WORDS;
            line_left     <= '0;
            settle_left   <= '0;
            follow_count  <= '0;
            rx_clear      <= 1'b1;
            rx_delay      <= '0;
            ui_offset     <= '0;
            vref_code     <= 6'd32;
            dqs_trim      <= 4'd8;
            rx_en         <= 1'b0;
            rd_req        <= 1'b0;
            wait_count    <= '0;
            latency_count <= '0;
            word_timer    <= '0;
            words_seen    <= '0;
            first_word    <= 1'b0;
            expected_prev <= '0;
            rise_error    <= '0;
            fall_error    <= '0;
            error_total   <= '0;
            burst_timeout <= 1'b0;
            burst_done    <= 1'b0;
        end else begin
            burst_done <= 1'b0;
            rd_req     <= 1'b0;

            if (settle_left != '0) settle_left <= settle_left - 16'd1;

            if (rd_req)
                line_left <= {1'b0, rd_latency} + (half_rate ? {4'd0, words_wanted, 1'b0} : {5'd0, words_wanted}) +
                             LINE_TAIL;
            else if (line_left != '0)
                line_left <= line_left - 9'd1;

            if (halt) begin
                burst        <= BURST_IDLE;
                rx_en        <= 1'b0;
                rx_clear     <= 1'b1;
                follow_count <= '0;
            end else begin
                if (follow_count != '0) begin
                    follow_count <= follow_count - 8'd1;
                    if (follow_count == 8'd1) rd_req <= 1'b1;
                end

                case (burst)
                    BURST_IDLE: begin
                        if (launch) begin
                            rx_delay      <= launch_delay;
                            ui_offset     <= launch_offset;
                            vref_code     <= launch_vref;
                            dqs_trim      <= launch_trim;
                            lead          <= launch_lead;
                            words_wanted  <= launch_words;
                            if (launch_vref != vref_code || launch_trim != dqs_trim) begin
                                settle_left <= vref_wait;
                                wait_count  <= vref_wait > SETTLE_MIN ? vref_wait : SETTLE_MIN;
                            end else begin
                                wait_count  <= settle_left > SETTLE_MIN ? settle_left : SETTLE_MIN;
                            end
                            rise_error    <= '0;
                            fall_error    <= '0;
                            error_total   <= '0;
                            burst_timeout <= 1'b0;
                            burst         <= BURST_SETTLE;
                        end else if (idle_follow) begin
                            rx_delay  <= set_delay;
                            ui_offset <= set_offset;
                            vref_code <= set_vref;
                            dqs_trim  <= set_trim;
                            if (set_vref != vref_code || set_trim != dqs_trim) settle_left <= vref_wait;
                        end
                    end

                    BURST_SETTLE: begin
                        wait_count <= wait_count - 16'd1;
                        if (wait_count <= 16'd1) begin
                            rd_req        <= 1'b1;
                            rx_clear      <= 1'b0;
                            follow_count  <= lead ? follow_spacing : 8'd0;
                            latency_count <= '0;
                            burst         <= BURST_LATENCY;
                        end
                    end

                    BURST_LATENCY: begin
                        latency_count <= latency_count + 8'd1;
                        if (latency_count >= latency_target) begin
                            rx_en         <= 1'b1;
                            word_timer    <= '0;
                            words_seen    <= '0;
                            first_word    <= 1'b1;
                            expected_prev <= '0;
                            burst         <= BURST_WORDS;
                        end
                    end

                    BURST_WORDS: begin
                        word_timer <= word_timer + 8'd1;
                        if (rx_word_valid) begin
                            first_word    <= 1'b0;
                            expected_prev <= expected;
                            words_seen    <= words_seen + 5'd1;
                            if (compare) begin
                                rise_error  <= rise_error | rise_miss;
                                fall_error  <= fall_error | fall_miss;
                                error_total <= error_total + {11'd0, miss_count};
                            end
                            if (words_seen + 5'd1 == words_total) burst <= BURST_END;
                        end else if (word_timer >= {1'b0, words_total, 2'b00} + 8'd32) begin
                            burst_timeout <= 1'b1;
                            burst         <= BURST_END;
                        end
                    end

                    BURST_END: begin
                        rx_en        <= 1'b0;
                        rx_clear     <= 1'b1;
                        follow_count <= '0;
                        burst_done   <= 1'b1;
                        burst        <= BURST_IDLE;
                    end

                    default: burst <= BURST_IDLE;
                endcase
            end
        end
    end

    // ==============================================================================
    // Training
    // ==============================================================================

    typedef enum logic [3:0] {
        STEP_IDLE,
        STEP_READ,
        STEP_SWEEP,
        STEP_PICK,
        STEP_VREF,
        STEP_TRIM_START,
        STEP_TRIM,
        STEP_TRIM_SUM,
        STEP_TRIM_END,
        STEP_VERIFY_START,
        STEP_VERIFY,
        STEP_READ_END,
        STEP_READ_STOP,
        STEP_TRAIN_STOP
    } step_t;

    step_t       step;
    logic [23:0] train_timer;
    logic [7:0]  code;
    logic [5:0]  vref;
    logic [3:0]  trim;

    // ------------------------------------------------------------------------------
    // Result of the last burst
    // ------------------------------------------------------------------------------

    logic       burst_pass;
    logic [1:0] burst_shift;

    always_comb begin
        burst_pass  = 1'b0;
        burst_shift = '0;
        for (int s = 3; s >= 0; s--) begin
            if (!rise_error[s] && !fall_error[s]) begin
                burst_pass  = !burst_timeout;
                burst_shift = s[1:0];
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Windows along delay at one Vref code
    // ------------------------------------------------------------------------------

    // A window is a run of passing codes with one UI offset, at least a
    // quarter UI wide. It is complete when it opens above code 0 and closes
    // below code 255. A window cut at code 0 still serves when it is at
    // least half a UI wide, since its lower edge lies at least that far below
    // its upper one. A crossing lies between two windows, on the run of
    // failing codes between them, which a sharp edge can leave empty. A
    // narrower run counts as failing codes, because noise passes single codes
    // at the edge of a crossing and would otherwise close the crossing there
    // or be taken as a complete window.
    logic       run_open;
    logic [7:0] run_start;
    logic [1:0] run_shift;
    logic       run_inside;
    logic       prior_valid;
    logic [7:0] prior_end;
    logic [1:0] prior_shift;
    logic       row_valid;
    logic [7:0] row_start;
    logic [7:0] row_end;
    logic [1:0] row_shift;
    logic       row_cut;
    logic       row_cross_valid;
    logic [7:0] row_cross_centre;
    logic [1:0] row_cross_before;
    logic [1:0] row_cross_after;

    logic       next_run_open;
    logic [7:0] next_run_start;
    logic [1:0] next_run_shift;
    logic       next_run_inside;
    logic       next_prior_valid;
    logic [7:0] next_prior_end;
    logic [1:0] next_prior_shift;
    logic       next_row_valid;
    logic [7:0] next_row_start;
    logic [7:0] next_row_end;
    logic [1:0] next_row_shift;
    logic       next_row_cut;
    logic       next_cross_valid;
    logic [7:0] next_cross_centre;
    logic [1:0] next_cross_before;
    logic [1:0] next_cross_after;

    logic       closes;
    logic       opens;
    logic       wide;
    logic       cut_usable;
    logic       confirms;
    logic       open_confirms;
    logic       run_confirms;
    logic [8:0] closed_width;
    logic [8:0] open_width;
    logic [8:0] least_width;
    logic [8:0] row_width;
    logic [8:0] open_sum;
    logic [8:0] run_sum;

    // Registered to keep the rate's register mux off the burst result path.
    // The quarter UI that a cut window is set inside its edge rounds up.
    logic [7:0] quarter_ui;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            least_width <= 9'd1;
            quarter_ui  <= 8'd1;
        end else begin
            least_width <= (codes_per_ui < 8'd8) ? 9'd1 : {3'd0, codes_per_ui[7:2]};
            quarter_ui  <= 8'((({1'b0, codes_per_ui} + 9'd3) >> 2));
        end
    end

    always_comb begin
        next_run_open     = run_open;
        next_run_start    = run_start;
        next_run_shift    = run_shift;
        next_run_inside   = run_inside;
        next_prior_valid  = prior_valid;
        next_prior_end    = prior_end;
        next_prior_shift  = prior_shift;
        next_row_valid    = row_valid;
        next_row_start    = row_start;
        next_row_end      = row_end;
        next_row_shift    = row_shift;
        next_row_cut      = row_cut;
        next_cross_valid  = row_cross_valid;
        next_cross_centre = row_cross_centre;
        next_cross_before = row_cross_before;
        next_cross_after  = row_cross_after;

        closes       = run_open && (!burst_pass || burst_shift != run_shift);
        opens        = burst_pass && (!run_open || burst_shift != run_shift);
        closed_width = {1'b0, code} - {1'b0, run_start};
        wide         = closed_width >= least_width;
        cut_usable   = !run_inside && {1'b0, closed_width} >= {least_width, 1'b0};
        row_width    = {1'b0, row_end} - {1'b0, row_start} + 9'd1;

        // widest usable window, the earliest on a tie
        if (closes) begin
            if (wide && (run_inside || cut_usable) && (OFFSET_SEARCH - run_shift) <= most_offset &&
                (!row_valid || closed_width > row_width)) begin
                next_row_valid = 1'b1;
                next_row_start = run_start;
                next_row_end   = code - 8'd1;
                next_row_shift = run_shift;
                next_row_cut   = !run_inside;
            end
            if (wide) begin
                next_prior_valid = 1'b1;
                next_prior_end   = code - 8'd1;
                next_prior_shift = run_shift;
            end
            next_run_open = 1'b0;
        end

        if (opens) begin
            next_run_open   = 1'b1;
            next_run_start  = code;
            next_run_shift  = burst_shift;
            next_run_inside = code != 8'd0;
        end

        // first crossing of the row, taken once the run after it is wide
        confirms = opens ? (!run_open && open_confirms) : (run_open && burst_pass && run_confirms);
        if (confirms && !row_cross_valid) begin
            next_cross_valid  = 1'b1;
            next_cross_centre = opens ? open_sum[8:1] : run_sum[8:1];
            next_cross_before = prior_shift;
            next_cross_after  = burst_shift;
        end
    end

    // Crossing terms from registers alone, so that only the final choice
    // waits for the burst result
    assign open_width    = {1'b0, code} - {1'b0, run_start} + 9'd1;
    assign open_sum      = {1'b0, prior_end} + {1'b0, code};
    assign run_sum       = {1'b0, prior_end} + {1'b0, run_start};
    assign open_confirms = least_width == 9'd1 && prior_valid && {1'b0, code} > {1'b0, prior_end} + 9'd1;
    assign run_confirms  = open_width == least_width && prior_valid &&
                           {1'b0, run_start} > {1'b0, prior_end};

    // ------------------------------------------------------------------------------
    // Choice over Vref codes
    // ------------------------------------------------------------------------------

    logic       best_valid;
    logic [7:0] best_start;
    logic [7:0] best_end;
    logic [1:0] best_shift;
    logic       best_cut;
    logic       cross_valid;
    logic [7:0] cross_centre;
    logic [1:0] cross_before;
    logic [1:0] cross_after;
    logic [8:0] best_width;
    logic [6:0] vref_next;
    logic       vref_last_done;

    logic       row_kept;
    logic [8:0] row_count;
    logic [8:0] row_count_next;
    logic [8:0] kept_count;

    assign row_count_next = row_count + {8'd0, burst_pass};
    assign best_width     = {1'b0, best_end} - {1'b0, best_start} + 9'd1;
    assign vref_next      = {1'b0, vref} + {1'b0, (vref_step == 6'd0) ? 6'd1 : vref_step};
    assign vref_last_done = vref_next > {1'b0, vref_last};

    // ------------------------------------------------------------------------------
    // Vref range and DQS trim
    // ------------------------------------------------------------------------------

    logic       level_open;
    logic [5:0] level_start;
    logic [5:0] level_end;
    logic       level_valid;
    logic [5:0] level_best_start;
    logic [5:0] level_best_end;
    logic [6:0] level_sum;

    logic [7:0] sweep_low;
    logic [7:0] sweep_high;
    logic [8:0] high_sum;
    logic       rise_ok;
    logic       fall_ok;
    logic       upward;
    logic       rise_live;
    logic       fall_live;
    logic [7:0] rise_low;
    logic [7:0] rise_high;
    logic [7:0] fall_low;
    logic [7:0] fall_high;
    logic       trim_valid;
    logic [3:0] trim_best;
    logic [8:0] trim_difference;
    logic [7:0] trim_low;
    logic [7:0] trim_high;
    logic       trim_fault;
    logic [8:0] centre_gap;
    logic [7:0] overlap_low;
    logic [7:0] overlap_high;

    logic       rise_live_next;
    logic       fall_live_next;
    logic       walk_on;
    logic [7:0] rise_low_now;
    logic [7:0] rise_high_now;
    logic [7:0] fall_low_now;
    logic [7:0] fall_high_now;
    logic [8:0] rise_sum;
    logic [8:0] fall_sum;
    logic [8:0] difference_now;
    logic [7:0] both_low;
    logic [7:0] both_high;
    logic [8:0] both_sum;

    logic [7:0] delay;
    logic [1:0] shift;
    logic [7:0] width;
    logic       crossing;

    assign rise_ok = !burst_timeout && !rise_error[shift];
    assign fall_ok = !burst_timeout && !fall_error[shift];

    // Each slicer's window is walked down from the chosen code and then up
    // from it, until both slicers fail or the walk reaches a UI away.
    always_comb begin
        rise_live_next = rise_live && rise_ok && (upward || code != delay || fall_ok);
        fall_live_next = fall_live && fall_ok && (upward || code != delay || rise_ok);
        walk_on        = (rise_live_next || fall_live_next) && code != (upward ? sweep_high : sweep_low);

        rise_low_now  = (!upward && rise_live_next) ? code : rise_low;
        rise_high_now = (upward && rise_live_next) ? code : rise_high;
        fall_low_now  = (!upward && fall_live_next) ? code : fall_low;
        fall_high_now = (upward && fall_live_next) ? code : fall_high;

    end

    // The comparison of window centres takes two further cycles after the
    // walk, so that it stays off the path from the burst result.
    assign rise_sum       = {1'b0, rise_low} + {1'b0, rise_high};
    assign fall_sum       = {1'b0, fall_low} + {1'b0, fall_high};
    assign difference_now = (rise_sum > fall_sum) ? rise_sum - fall_sum : fall_sum - rise_sum;
    assign both_low       = (rise_low > fall_low) ? rise_low : fall_low;
    assign both_high      = (rise_high < fall_high) ? rise_high : fall_high;

    assign both_sum  = {1'b0, trim_low} + {1'b0, trim_high};

    assign level_sum = {1'b0, level_best_start} + {1'b0, level_best_end};
    assign high_sum  = {1'b0, delay} + {1'b0, codes_per_ui};

    // ------------------------------------------------------------------------------
    // Training sequence
    // ------------------------------------------------------------------------------

    // At 1 Gb/s the delay range may hold no complete window. The code is then
    // set half a UI from the first crossing, on the side that is in range.
    logic [8:0] half_ui;
    logic [8:0] after_crossing;
    logic       timed_out;

    assign half_ui        = {2'b0, codes_per_ui[7:1]};
    assign after_crossing = {1'b0, cross_centre} + half_ui;
    assign idle_follow    = step == STEP_IDLE;
    assign read_busy      = step == STEP_READ || step == STEP_READ_END || step == STEP_READ_STOP;
    assign train_busy     = step != STEP_IDLE && !read_busy;
    assign launch_lead    = train_busy && step != STEP_VERIFY;
    assign halt           = abort || (train_busy && timed_out);

    // ------------------------------------------------------------------------------
    // Window cut at code 0
    // ------------------------------------------------------------------------------

    // A cut window is set half a UI below the crossing beyond it, as a
    // complete window is, wherever the sweep saw that crossing, and a quarter
    // UI inside its measured edge only where it did not. The row's first
    // crossing is the one beyond the window when it follows the window's own
    // bit shift.
    logic       beyond_seen;
    logic [7:0] beyond_code;
    logic [7:0] cut_code;

    assign beyond_seen = best_valid && cross_valid && cross_before == best_shift && cross_centre >= best_end;
    assign beyond_code = ({1'b0, cross_centre} > half_ui) ? cross_centre - half_ui[7:0] : 8'd0;
    assign cut_code    = beyond_seen ? beyond_code : best_end - quarter_ui;

    // The trim moves each slicer's window whole, so the crossing moves by the
    // mean shift of the two slicers' upper edges between the sweep's trim and
    // the chosen one, both walked at the final Vref. The overlap's upper edge
    // follows the later slicer alone and would move it too far. Where both
    // windows reach code 0 the chosen trim's pair of edges is the overlap's
    // edge twice plus the centre difference, so no register holds it.
    logic [3:0]         sweep_trim;
    logic               reference_valid;
    logic [8:0]         reference_sum;
    logic [8:0]         high_pair;
    logic signed [10:0] moved_twice;
    logic [7:0]         moved_code;
    logic [7:0]         settled_delay;

    assign high_pair   = {1'b0, rise_high} + {1'b0, fall_high};
    assign moved_twice = $signed({2'b0, cross_centre, 1'b0}) + $signed({2'b0, trim_high, 1'b0}) +
                         $signed({2'b0, trim_difference}) - $signed({2'b0, reference_sum}) -
                         $signed({1'b0, half_ui, 1'b0});
    assign moved_code  = (moved_twice < 0) ? 8'd0 : (moved_twice > 11'sd510) ? 8'd255 : moved_twice[8:1];

    // Centre of both slicers' windows, or the cut window's rule where they
    // reach code 0
    always_comb begin
        if (trim_low != '0)                      settled_delay = both_sum[8:1];
        else if (beyond_seen && reference_valid) settled_delay = moved_code;
        else if (trim_high >= quarter_ui)        settled_delay = trim_high - quarter_ui;
        else                                     settled_delay = both_sum[8:1];
    end

    // A start that cannot run answers at once: a refused training reports
    // done and fail, unless a training is already running, whose own result
    // is left alone. A read is refused beside a training start.
    logic train_refuse;
    logic read_refuse;

    assign train_refuse = train_start && (step != STEP_IDLE || !permit || blocked);
    assign read_refuse  = read_start && (step != STEP_IDLE || !permit || blocked || train_start);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step             <= STEP_IDLE;
            train_timer      <= '0;
            timed_out        <= 1'b0;
            code             <= '0;
            vref             <= '0;
            trim             <= '0;
            launch           <= 1'b0;
            launch_delay     <= '0;
            launch_offset    <= '0;
            launch_vref      <= '0;
            launch_trim      <= '0;
            launch_words     <= TRAIN_WORDS;
            run_open         <= 1'b0;
            run_start        <= '0;
            run_shift        <= '0;
            run_inside       <= 1'b0;
            prior_valid      <= 1'b0;
            prior_end        <= '0;
            prior_shift      <= '0;
            row_valid        <= 1'b0;
            row_start        <= '0;
            row_end          <= '0;
            row_shift        <= '0;
            row_cut          <= 1'b0;
            row_cross_valid  <= 1'b0;
            row_cross_centre <= '0;
            row_cross_before <= '0;
            row_cross_after  <= '0;
            best_valid       <= 1'b0;
            best_start       <= '0;
            best_end         <= '0;
            best_shift       <= '0;
            best_cut         <= 1'b0;
            cross_valid      <= 1'b0;
            cross_centre     <= '0;
            cross_before     <= '0;
            cross_after      <= '0;
            row_kept         <= 1'b0;
            row_count        <= '0;
            kept_count       <= '0;
            level_open       <= 1'b0;
            level_start      <= '0;
            level_end        <= '0;
            level_valid      <= 1'b0;
            level_best_start <= '0;
            level_best_end   <= '0;
            sweep_low        <= '0;
            sweep_high       <= '0;
            upward           <= 1'b0;
            rise_live        <= 1'b0;
            fall_live        <= 1'b0;
            rise_low         <= '0;
            rise_high        <= '0;
            fall_low         <= '0;
            fall_high        <= '0;
            trim_valid       <= 1'b0;
            trim_best        <= '0;
            trim_difference  <= '0;
            trim_low         <= '0;
            trim_high        <= '0;
            trim_fault       <= 1'b0;
            centre_gap       <= '0;
            overlap_low      <= '0;
            overlap_high     <= '0;
            sweep_trim       <= '0;
            reference_valid  <= 1'b0;
            reference_sum    <= '0;
            delay            <= '0;
            shift            <= '0;
            width            <= '0;
            crossing         <= 1'b0;
            train_done       <= 1'b0;
            train_fail       <= 1'b0;
            train_timeout    <= 1'b0;
            read_done        <= 1'b0;
            read_errors      <= '0;
            read_timeout     <= 1'b0;
            train_refused    <= 1'b0;
            read_refused     <= 1'b0;
            result_write     <= 1'b0;
            result_delay     <= '0;
            result_offset    <= '0;
            result_vref      <= '0;
            result_trim      <= '0;
            result_width     <= '0;
            result_crossing  <= 1'b0;
        end else begin
            launch        <= 1'b0;
            train_done    <= 1'b0;
            read_done     <= 1'b0;
            result_write  <= 1'b0;
            train_refused <= train_refuse;
            read_refused  <= read_refuse;

            if (train_refuse && !train_busy) begin
                train_done    <= 1'b1;
                train_fail    <= 1'b1;
                train_timeout <= 1'b0;
            end

            if (step != STEP_IDLE) train_timer <= train_timer + 24'd1;

            // The limit is compared a cycle ahead, because its result stops every step
            timed_out <= train_busy && train_timer[23:8] >= timeout_limit;

            // A stopped sequence reports done once its last burst has left the line
            if (train_busy && step != STEP_TRAIN_STOP && (abort || timed_out)) begin
                train_timeout <= timed_out;
                step          <= STEP_TRAIN_STOP;
            end else if (step == STEP_READ && abort) begin
                step <= STEP_READ_STOP;
            end else begin
                case (step)

                    // ------------------------------------------------------------------------------
                    // Start
                    // ------------------------------------------------------------------------------

                    STEP_IDLE: begin
                        train_timer <= '0;
                        if (train_start && !train_refuse) begin
                            train_fail      <= 1'b0;
                            train_timeout   <= 1'b0;
                            code            <= '0;
                            vref            <= vref_first;
                            trim            <= set_trim;
                            sweep_trim      <= set_trim;
                            reference_valid <= 1'b0;
                            run_open        <= 1'b0;
                            prior_valid     <= 1'b0;
                            row_valid       <= 1'b0;
                            row_cross_valid <= 1'b0;
                            best_valid      <= 1'b0;
                            cross_valid     <= 1'b0;
                            row_kept        <= 1'b0;
                            row_count       <= '0;
                            launch          <= 1'b1;
                            launch_delay    <= '0;
                            launch_offset   <= OFFSET_SEARCH;
                            launch_vref     <= vref_first;
                            launch_trim     <= set_trim;
                            launch_words    <= TRAIN_WORDS;
                            step            <= STEP_SWEEP;
                        end else if (read_start && !read_refuse) begin
                            launch        <= 1'b1;
                            launch_delay  <= set_delay;
                            launch_offset <= set_offset;
                            launch_vref   <= set_vref;
                            launch_trim   <= set_trim;
                            launch_words  <= (burst_words == 4'd0) ? 4'd1 : burst_words;
                            step          <= STEP_READ;
                        end
                    end

                    // busy holds a cycle more, until the errors are in the count
                    STEP_READ: begin
                        if (burst_done) begin
                            read_done    <= 1'b1;
                            read_errors  <= burst_timeout ? {8'd0, words_wanted, 4'd0} : error_total;
                            read_timeout <= burst_timeout;
                            step         <= STEP_READ_END;
                        end
                    end

                    STEP_READ_END: step <= STEP_IDLE;

                    STEP_READ_STOP: begin
                        if (line_clear) begin
                            read_done    <= 1'b1;
                            read_errors  <= '0;
                            read_timeout <= 1'b1;
                            step         <= STEP_READ_END;
                        end
                    end

                    STEP_TRAIN_STOP: begin
                        if (line_clear) begin
                            train_done <= 1'b1;
                            train_fail <= 1'b1;
                            step       <= STEP_IDLE;
                        end
                    end

                    // ------------------------------------------------------------------------------
                    // Delay sweep at every Vref code
                    // ------------------------------------------------------------------------------

                    STEP_SWEEP: begin
                        if (burst_done) begin
                            run_open         <= next_run_open;
                            run_start        <= next_run_start;
                            run_shift        <= next_run_shift;
                            run_inside       <= next_run_inside;
                            prior_valid      <= next_prior_valid;
                            prior_end        <= next_prior_end;
                            prior_shift      <= next_prior_shift;
                            row_valid        <= next_row_valid;
                            row_start        <= next_row_start;
                            row_end          <= next_row_end;
                            row_shift        <= next_row_shift;
                            row_cut          <= next_row_cut;
                            row_cross_valid  <= next_cross_valid;
                            row_cross_centre <= next_cross_centre;
                            row_cross_before <= next_cross_before;
                            row_cross_after  <= next_cross_after;
                            row_count        <= row_count_next;
                            launch           <= 1'b1;
                            launch_offset    <= OFFSET_SEARCH;
                            launch_trim      <= trim;

                            if (code != 8'hFF) begin
                                code         <= code + 8'd1;
                                launch_delay <= code + 8'd1;
                                launch_vref  <= vref;
                            end else begin
                                // Row finished. The run still open at code 255 is
                                // incomplete. The row with most passing codes is kept,
                                // so that a window cut by the end of the range at the
                                // Vref centre never counts as complete on a row where
                                // the eye has narrowed inside the range.
                                if (!row_kept || row_count_next > kept_count) begin
                                    row_kept     <= 1'b1;
                                    kept_count   <= row_count_next;
                                    best_valid   <= next_row_valid;
                                    best_start   <= next_row_start;
                                    best_end     <= next_row_end;
                                    best_shift   <= next_row_shift;
                                    best_cut     <= next_row_cut;
                                    cross_valid  <= next_cross_valid;
                                    cross_centre <= next_cross_centre;
                                    cross_before <= next_cross_before;
                                    cross_after  <= next_cross_after;
                                end
                                row_count       <= '0;
                                run_open        <= 1'b0;
                                prior_valid     <= 1'b0;
                                row_valid       <= 1'b0;
                                row_cross_valid <= 1'b0;
                                code            <= '0;
                                launch_delay    <= '0;
                                if (vref_last_done) begin
                                    launch <= 1'b0;
                                    step   <= STEP_PICK;
                                end else begin
                                    vref        <= vref_next[5:0];
                                    launch_vref <= vref_next[5:0];
                                end
                            end
                        end
                    end

                    // ------------------------------------------------------------------------------
                    // Delay code and UI offset
                    // ------------------------------------------------------------------------------

                    STEP_PICK: begin
                        level_open  <= 1'b0;
                        level_valid <= 1'b0;
                        vref        <= vref_first;
                        if (best_valid) begin
                            delay        <= best_cut ? cut_code : best_start + ((best_width[7:0] - 8'd1) >> 1);
                            launch_delay <= best_cut ? cut_code : best_start + ((best_width[7:0] - 8'd1) >> 1);
                            shift        <= best_shift;
                            width        <= best_width[7:0];
                            crossing     <= 1'b0;
                            launch       <= 1'b1;
                            step         <= STEP_VREF;
                        end else if (cross_valid && after_crossing <= 9'd255 &&
                                     (OFFSET_SEARCH - cross_after) <= most_offset) begin
                            delay        <= after_crossing[7:0];
                            launch_delay <= after_crossing[7:0];
                            shift        <= cross_after;
                            width        <= '0;
                            crossing     <= 1'b1;
                            launch       <= 1'b1;
                            step         <= STEP_VREF;
                        end else if (cross_valid && {1'b0, cross_centre} >= half_ui &&
                                     (OFFSET_SEARCH - cross_before) <= most_offset) begin
                            delay        <= cross_centre - half_ui[7:0];
                            launch_delay <= cross_centre - half_ui[7:0];
                            shift        <= cross_before;
                            width        <= '0;
                            crossing     <= 1'b1;
                            launch       <= 1'b1;
                            step         <= STEP_VREF;
                        end else begin
                            train_done <= 1'b1;
                            train_fail <= 1'b1;
                            step       <= STEP_IDLE;
                        end
                        launch_offset <= OFFSET_SEARCH;
                        launch_vref   <= vref_first;
                        launch_trim   <= trim;
                    end

                    // ------------------------------------------------------------------------------
                    // Vref range at the chosen delay
                    // ------------------------------------------------------------------------------

                    STEP_VREF: begin
                        if (burst_done) begin
                            if (rise_ok && fall_ok) begin
                                if (!level_open) level_start <= vref;
                                level_open <= 1'b1;
                                level_end  <= vref;
                            end else begin
                                level_open <= 1'b0;
                            end

                            // longest passing range
                            if ((level_open || (rise_ok && fall_ok)) && (!(rise_ok && fall_ok) || vref_last_done)) begin
                                if (!level_valid ||
                                    ((rise_ok && fall_ok ? vref : level_end) - (level_open ? level_start : vref)) >
                                    (level_best_end - level_best_start)) begin
                                    level_valid      <= 1'b1;
                                    level_best_start <= level_open ? level_start : vref;
                                    level_best_end   <= (rise_ok && fall_ok) ? vref : level_end;
                                end
                            end

                            if (!vref_last_done) begin
                                vref          <= vref_next[5:0];
                                launch        <= 1'b1;
                                launch_delay  <= delay;
                                launch_offset <= OFFSET_SEARCH;
                                launch_vref   <= vref_next[5:0];
                                launch_trim   <= trim;
                            end else begin
                                step <= STEP_TRIM_START;
                            end
                        end

                        // Trim sweep spans a UI each side of the chosen code
                        sweep_low  <= (delay > codes_per_ui) ? delay - codes_per_ui : 8'd0;
                        sweep_high <= (high_sum > 9'd255) ? 8'd255 : high_sum[7:0];
                    end

                    // ------------------------------------------------------------------------------
                    // DQS trim, one delay sweep for each trim code
                    // ------------------------------------------------------------------------------

                    STEP_TRIM_START: begin
                        if (!level_valid) begin
                            train_done <= 1'b1;
                            train_fail <= 1'b1;
                            step       <= STEP_IDLE;
                        end else begin
                            vref          <= level_sum[6:1];
                            trim          <= '0;
                            code          <= delay;
                            upward        <= 1'b0;
                            rise_live     <= 1'b1;
                            fall_live     <= 1'b1;
                            rise_low      <= delay;
                            rise_high     <= delay;
                            fall_low      <= delay;
                            fall_high     <= delay;
                            trim_valid    <= 1'b0;
                            launch        <= 1'b1;
                            launch_delay  <= delay;
                            launch_offset <= OFFSET_SEARCH;
                            launch_vref   <= level_sum[6:1];
                            launch_trim   <= '0;
                            step          <= STEP_TRIM;
                        end
                    end

                    STEP_TRIM: begin
                        if (burst_done) begin
                            rise_live <= rise_live_next;
                            fall_live <= fall_live_next;
                            rise_low  <= rise_low_now;
                            rise_high <= rise_high_now;
                            fall_low  <= fall_low_now;
                            fall_high <= fall_high_now;

                            if (walk_on) begin
                                code          <= upward ? code + 8'd1 : code - 8'd1;
                                launch        <= 1'b1;
                                launch_delay  <= upward ? code + 8'd1 : code - 8'd1;
                                launch_offset <= OFFSET_SEARCH;
                                launch_vref   <= vref;
                                launch_trim   <= trim;
                            end else if (!upward && delay != sweep_high &&
                                         !(code == delay && !(rise_ok && fall_ok))) begin
                                upward        <= 1'b1;
                                rise_live     <= 1'b1;
                                fall_live     <= 1'b1;
                                code          <= delay + 8'd1;
                                launch        <= 1'b1;
                                launch_delay  <= delay + 8'd1;
                                launch_offset <= OFFSET_SEARCH;
                                launch_vref   <= vref;
                                launch_trim   <= trim;
                            end else begin
                                trim_fault <= code == delay && !upward && !(rise_ok && fall_ok);
                                step       <= STEP_TRIM_SUM;
                            end
                        end
                    end

                    STEP_TRIM_SUM: begin
                        centre_gap   <= difference_now;
                        overlap_low  <= both_low;
                        overlap_high <= both_high;
                        step         <= STEP_TRIM_END;
                    end

                    // least difference between the two window centres
                    STEP_TRIM_END: begin
                        if (!trim_fault && (!trim_valid || centre_gap < trim_difference)) begin
                            trim_valid      <= 1'b1;
                            trim_best       <= trim;
                            trim_difference <= centre_gap;
                            trim_low        <= overlap_low;
                            trim_high       <= overlap_high;
                        end
                        if (trim == sweep_trim) begin
                            reference_valid <= !trim_fault;
                            reference_sum   <= high_pair;
                        end
                        upward    <= 1'b0;
                        rise_live <= 1'b1;
                        fall_live <= 1'b1;
                        rise_low  <= delay;
                        rise_high <= delay;
                        fall_low  <= delay;
                        fall_high <= delay;
                        if (trim != 4'd15) begin
                            trim          <= trim + 4'd1;
                            code          <= delay;
                            launch        <= 1'b1;
                            launch_delay  <= delay;
                            launch_offset <= OFFSET_SEARCH;
                            launch_vref   <= vref;
                            launch_trim   <= trim + 4'd1;
                            step          <= STEP_TRIM;
                        end else begin
                            step <= STEP_VERIFY_START;
                        end
                    end

                    STEP_VERIFY_START: begin
                        if (!trim_valid) begin
                            train_done <= 1'b1;
                            train_fail <= 1'b1;
                            step       <= STEP_IDLE;
                        end else begin
                            if (!crossing) begin
                                delay <= settled_delay;
                                width <= trim_high - trim_low + 8'd1;
                            end
                            trim          <= trim_best;
                            launch        <= 1'b1;
                            launch_delay  <= crossing ? delay : settled_delay;
                            launch_offset <= OFFSET_SEARCH - shift;
                            launch_vref   <= vref;
                            launch_trim   <= trim_best;
                            step          <= STEP_VERIFY;
                        end
                    end

                    STEP_VERIFY: begin
                        if (burst_done) begin
                            if (!burst_timeout && rise_error[0] == 1'b0 && fall_error[0] == 1'b0) begin
                                result_write    <= 1'b1;
                                result_delay    <= delay;
                                result_offset   <= OFFSET_SEARCH - shift;
                                result_vref     <= vref;
                                result_trim     <= trim;
                                result_width    <= width;
                                result_crossing <= crossing;
                            end else begin
                                train_fail <= 1'b1;
                            end
                            train_done <= 1'b1;
                            step       <= STEP_IDLE;
                        end
                    end

                    default: step <= STEP_IDLE;
                endcase
            end
        end
    end

endmodule
