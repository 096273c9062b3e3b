// ==============================================================================
// hs_ctrl.sv: slice controller, idle and rate sequencing
// ==============================================================================

module hs_ctrl (
    input  logic        clk125,
    input  logic        rst_n,

    // Register bus
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // ZQ block
    output logic        zq_sel,
    output logic        zq_swap,
    output logic        zq_clk,
    output logic [5:0]  zq_pu,
    output logic [5:0]  zq_pd,
    input  logic        zq_q,

    // Slice
    output logic [5:0]  pu,
    output logic [5:0]  pd,
    output logic [5:0]  vref_code,
    output logic [3:0]  dqs_trim,
    output logic        vref_en,
    output logic [7:0]  rx_delay,
    output logic        rx_en,
    output logic        rx_clear,
    output logic [5:0]  rx_words,
    output logic        bias_en,
    output logic [1:0]  ui_offset,
    output logic [7:0]  tx_delay,
    output logic        tx_en,
    output logic        tx_start,
    output logic        dq_oe,
    output logic        dqs_oe,
    output logic        dq_odt,
    output logic        dqs_odt,
    output logic        half_rate,
    output logic [15:0] tx_word,
    input  logic [15:0] rx_word,
    input  logic        rx_word_valid,

    // DRAM side
    output logic        rd_req,
    output logic [3:0]  rd_words,
    output logic        wr_req,
    output logic        first_read
);

    // ------------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------------

    localparam logic [4:0] ZQ_CODES = 5'h02;

    logic        zq_start;
    logic        train_start;
    logic        read_start;
    logic        write_start;
    logic        idle_request;
    logic        rate_request;
    logic [7:0]  zq_settle;
    logic [15:0] vref_wait;
    logic [15:0] bias_wait;
    logic [7:0]  rd_latency;
    logic [7:0]  wr_latency;
    logic [3:0]  burst_words;
    logic [15:0] timeout_limit;
    logic [7:0]  codes_per_ui;
    logic [5:0]  vref_first;
    logic [5:0]  vref_last;
    logic [5:0]  vref_step;
    logic [1:0]  most_offset;
    logic [7:0]  set_delay;
    logic [1:0]  set_offset;
    logic [5:0]  set_vref;
    logic [3:0]  set_trim;
    logic [15:0] status;
    logic [15:0] sequence_status;

    logic        zq_busy;
    logic        zq_done;
    logic        zq_fail;
    logic        zq_timeout;
    logic        zq_write;
    logic [5:0]  zq_pu_found;
    logic [5:0]  zq_pd_found;

    logic        train_busy;
    logic        train_done;
    logic        train_fail;
    logic        train_timeout;
    logic        train_refused;
    logic        read_busy;
    logic        read_refused;
    logic        read_done;
    logic [15:0] read_errors;
    logic        read_timeout;
    logic        result_write;
    logic [7:0]  result_delay;
    logic [1:0]  result_offset;
    logic [5:0]  result_vref;
    logic [3:0]  result_trim;
    logic [7:0]  result_width;
    logic        result_crossing;

    logic        rate;
    logic        permit;
    logic        abort;
    logic        abort_due;
    logic        write_busy;
    logic        line_busy;
    logic        zq_go;
    logic        zq_refused;
    logic        zq_pending;
    logic        zq_apply;
    logic [5:0]  zq_pu_held;
    logic [5:0]  zq_pd_held;
    logic        write_go;
    logic        write_refused;

    hs_regs registers (
        .clk            (clk125),
        .rst_n          (rst_n),
        .reg_addr       (reg_addr),
        .reg_write      (reg_write),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .zq_start       (zq_start),
        .train_start    (train_start),
        .read_start     (read_start),
        .write_start    (write_start),
        .idle_request   (idle_request),
        .rate_request   (rate_request),
        .zq_settle      (zq_settle),
        .vref_wait      (vref_wait),
        .bias_wait      (bias_wait),
        .rd_latency     (rd_latency),
        .wr_latency     (wr_latency),
        .burst_words    (burst_words),
        .timeout_limit  (timeout_limit),
        .codes_per_ui   (codes_per_ui),
        .vref_first     (vref_first),
        .vref_last      (vref_last),
        .vref_step      (vref_step),
        .most_offset    (most_offset),
        .rate           (rate),
        .pu_code        (pu),
        .pd_code        (pd),
        .rx_delay       (set_delay),
        .ui_offset      (set_offset),
        .vref_code      (set_vref),
        .dqs_trim       (set_trim),
        .tx_delay       (tx_delay),
        .status         (status),
        .sequence_status (sequence_status),
        .zq_write       (zq_apply),
        .zq_pu          (zq_pu_held),
        .zq_pd          (zq_pd_held),
        .train_write    (result_write),
        .train_delay    (result_delay),
        .train_offset   (result_offset),
        .train_vref     (result_vref),
        .train_trim     (result_trim),
        .train_width    (result_width),
        .train_crossing (result_crossing),
        .errors_add     (read_done),
        .errors         (read_errors)
    );

    // ------------------------------------------------------------------------------
    // ZQ calibration
    // ------------------------------------------------------------------------------

    // A calibration runs on the replica beside reads and writes, and its
    // codes reach the segments once the line is idle, because the segments
    // are the termination during a read. It does not start while a read,
    // write or training runs.
    //
    // A ZQ_CODES write drops a calibration result that has not yet reached
    // the segments, so the codes written last are the ones that stay.
    logic zq_codes_written;
    logic zq_dropped;

    assign line_busy        = train_busy || read_busy || write_busy;
    assign zq_go            = zq_start && !zq_busy && !zq_pending && !line_busy;
    assign zq_refused       = zq_start && !zq_go;
    assign zq_codes_written = reg_write && reg_addr == ZQ_CODES;
    assign zq_dropped       = zq_codes_written && (zq_pending || zq_write);
    assign zq_apply         = zq_pending && !line_busy && !zq_codes_written;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            zq_pending <= 1'b0;
            zq_pu_held <= '0;
            zq_pd_held <= '0;
        end else if (zq_codes_written) begin
            zq_pending <= 1'b0;
        end else if (zq_write) begin
            zq_pending <= 1'b1;
            zq_pu_held <= zq_pu_found;
            zq_pd_held <= zq_pd_found;
        end else if (zq_apply) begin
            zq_pending <= 1'b0;
        end
    end

    hs_zq calibration (
        .clk          (clk125),
        .rst_n        (rst_n),
        .start        (zq_go),
        .settle       (zq_settle),
        .pd_hold      (pd),
        .zq_sel       (zq_sel),
        .zq_swap      (zq_swap),
        .zq_clk       (zq_clk),
        .zq_pu        (zq_pu),
        .zq_pd        (zq_pd),
        .zq_q         (zq_q),
        .busy         (zq_busy),
        .done         (zq_done),
        .fail         (zq_fail),
        .timeout      (zq_timeout),
        .result_write (zq_write),
        .result_pu    (zq_pu_found),
        .result_pd    (zq_pd_found)
    );

    // ------------------------------------------------------------------------------
    // Read training and PRBS7 check
    // ------------------------------------------------------------------------------

    hs_train training (
        .clk             (clk125),
        .rst_n           (rst_n),
        .train_start     (train_start),
        .read_start      (read_start),
        .abort           (abort_due),
        .permit          (permit),
        .blocked         (write_busy),
        .half_rate       (rate),
        .vref_wait       (vref_wait),
        .rd_latency      (rd_latency),
        .burst_words     (burst_words),
        .timeout_limit   (timeout_limit),
        .codes_per_ui    (codes_per_ui),
        .vref_first      (vref_first),
        .vref_last       (vref_last),
        .vref_step       (vref_step),
        .most_offset_set (most_offset),
        .set_delay       (set_delay),
        .set_offset      (set_offset),
        .set_vref        (set_vref),
        .set_trim        (set_trim),
        .train_busy      (train_busy),
        .train_done      (train_done),
        .train_fail      (train_fail),
        .train_timeout   (train_timeout),
        .train_refused   (train_refused),
        .read_busy       (read_busy),
        .read_refused    (read_refused),
        .read_done       (read_done),
        .read_errors     (read_errors),
        .read_timeout    (read_timeout),
        .result_write    (result_write),
        .result_delay    (result_delay),
        .result_offset   (result_offset),
        .result_vref     (result_vref),
        .result_trim     (result_trim),
        .result_width    (result_width),
        .result_crossing (result_crossing),
        .rx_delay        (rx_delay),
        .ui_offset       (ui_offset),
        .vref_code       (vref_code),
        .dqs_trim        (dqs_trim),
        .rx_en           (rx_en),
        .rx_clear        (rx_clear),
        .rx_words        (rx_words),
        .rd_req          (rd_req),
        .rd_words        (rd_words),
        .rx_word         (rx_word),
        .rx_word_valid   (rx_word_valid)
    );

    // ==============================================================================
    // Idle and rate sequencing
    // ==============================================================================

    typedef enum logic [1:0] {
        SLEEP,
        WAKE,
        ACTIVE,
        DRAIN
    } mode_t;

    mode_t       mode;
    logic [23:0] mode_count;
    logic [15:0] wake_wait;
    logic        first_pending;
    logic        idle_timeout;
    logic        zq_done_seen;
    logic        train_done_seen;

    // An idle time-out aborts every sequence once, and the slice stays in
    // drain until they have stopped, because a read's burst may still be on
    // the line. The abort is decoded from flops a cycle before the abort flag
    // rises, so it reaches every training step on a short path and no read
    // request leaves while the flag is high.
    logic drain_expired;

    assign abort_due = mode == DRAIN && drain_expired && !idle_timeout;
    assign wake_wait = (vref_wait > bias_wait) ? vref_wait : bias_wait;
    assign permit    = mode == ACTIVE && !idle_request;
    assign half_rate = rate;
    assign vref_en   = mode != SLEEP;
    assign bias_en   = mode != SLEEP;

    // The rate changes only in idle. A request made outside idle waits there
    // and shows as refused until the slice next enters idle.
    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= SLEEP;
            mode_count    <= '0;
            rate          <= 1'b0;
            first_pending <= 1'b0;
            idle_timeout  <= 1'b0;
            abort         <= 1'b0;
            drain_expired <= 1'b0;
        end else begin
            abort         <= abort_due && line_busy;
            drain_expired <= mode == DRAIN && mode_count[23:8] >= timeout_limit;
            if (rd_req) first_pending <= 1'b0;

            case (mode)
                SLEEP: begin
                    rate       <= rate_request;
                    mode_count <= '0;
                    if (!idle_request) begin
                        idle_timeout <= 1'b0;
                        mode         <= WAKE;
                    end
                end

                // Vref and receiver bias settle before the first read
                WAKE: begin
                    mode_count <= mode_count + 24'd1;
                    if (idle_request) begin
                        mode <= SLEEP;
                    end else if (mode_count + 24'd1 >= {8'd0, wake_wait}) begin
                        first_pending <= 1'b1;
                        mode          <= ACTIVE;
                    end
                end

                ACTIVE: begin
                    mode_count <= '0;
                    if (idle_request) mode <= DRAIN;
                end

                // A running operation may finish before the slice sleeps
                DRAIN: begin
                    mode_count <= mode_count + 24'd1;
                    if (!line_busy)     mode         <= SLEEP;
                    else if (abort_due) idle_timeout <= 1'b1;
                end

                default: mode <= SLEEP;
            endcase
        end
    end

    assign first_read = rd_req && first_pending;

    // ==============================================================================
    // PRBS7 write burst
    // ==============================================================================

    // tx_gear takes a word one cycle after it appears on tx_word and loads
    // the last byte one cycle after the last word's step. The serializer
    // sends a byte's first bit 3.5 to 7.5 ns after its load, so the last bit
    // has left 11.5 ns after that load. Both drivers hold three cycles past
    // the last step, and tx_en, which gates the strobe clock edges that launch
    // the bits, two. tx_en and the DQ driver rise on the take of the first
    // word and dqs_oe a cycle earlier, so DQS is driven low before it toggles.
    localparam logic [7:0] STROBE_TAIL = 8'd2;
    localparam logic [7:0] DRIVE_TAIL  = 8'd3;

    typedef enum logic [1:0] {
        WRITE_IDLE,
        WRITE_LATENCY,
        WRITE_DATA,
        WRITE_DRAIN
    } write_t;

    write_t      write_state;
    logic [7:0]  write_count;
    logic [3:0]  words_sent;
    logic [3:0]  words_wanted;
    logic        second_half;
    logic        word_last;
    logic        word_step;
    logic        sending;
    logic        drive_dq;
    logic        drive_dqs;
    logic [15:0] pattern_word;

    assign write_busy   = write_state != WRITE_IDLE;

    // A training or read start in the same cycle wins over a write
    assign write_go      = write_start && permit && !line_busy && !train_start && !read_start;
    assign write_refused = write_start && !write_go;
    assign word_step    = write_state == WRITE_DATA && (!half_rate || second_half);
    assign word_last    = word_step && words_sent + 4'd1 == words_wanted;
    assign tx_word      = sending ? pattern_word : 16'd0;
    assign dq_oe        = drive_dq;
    assign dqs_oe       = drive_dqs;
    assign dq_odt       = mode != SLEEP && !drive_dq;
    assign dqs_odt      = mode != SLEEP && !drive_dqs;

    hs_prbs write_pattern (
        .clk     (clk125),
        .rst_n   (rst_n),
        .restart (write_state == WRITE_IDLE),
        .advance (word_step),
        .word    (pattern_word)
    );

    // At 1 Gb/s every word is held for two cycles
    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            write_state  <= WRITE_IDLE;
            write_count  <= '0;
            words_sent   <= '0;
            words_wanted <= 4'd4;
            second_half  <= 1'b0;
            sending      <= 1'b0;
            drive_dq     <= 1'b0;
            drive_dqs    <= 1'b0;
            tx_start     <= 1'b0;
            tx_en        <= 1'b0;
            wr_req       <= 1'b0;
        end else begin
            wr_req   <= 1'b0;
            tx_start <= 1'b0;

            if (abort_due) begin
                write_state <= WRITE_IDLE;
                sending     <= 1'b0;
                drive_dq    <= 1'b0;
                drive_dqs   <= 1'b0;
                tx_en       <= 1'b0;
            end else begin
                case (write_state)
                    WRITE_IDLE: begin
                        if (write_go) begin
                            wr_req       <= 1'b1;
                            words_wanted <= (burst_words == 4'd0) ? 4'd1 : burst_words;
                            write_count  <= 8'd1;
                            write_state  <= WRITE_LATENCY;
                        end
                    end

                    WRITE_LATENCY: begin
                        write_count <= write_count + 8'd1;
                        if (write_count >= wr_latency) begin
                            sending     <= 1'b1;
                            drive_dqs   <= 1'b1;
                            tx_start    <= 1'b1;
                            words_sent  <= '0;
                            second_half <= 1'b0;
                            write_state <= WRITE_DATA;
                        end
                    end

                    WRITE_DATA: begin
                        if (tx_start) begin
                            tx_en    <= 1'b1;
                            drive_dq <= 1'b1;
                        end
                        second_half <= half_rate && !second_half;
                        if (word_step) words_sent <= words_sent + 4'd1;
                        if (word_last) begin
                            sending     <= 1'b0;
                            write_count <= 8'd1;
                            write_state <= WRITE_DRAIN;
                        end
                    end

                    // The last bits are still in tx_gear and the serializer
                    WRITE_DRAIN: begin
                        write_count <= write_count + 8'd1;
                        if (write_count == STROBE_TAIL) tx_en <= 1'b0;
                        if (write_count == DRIVE_TAIL) begin
                            drive_dq    <= 1'b0;
                            drive_dqs   <= 1'b0;
                            write_state <= WRITE_IDLE;
                        end
                    end
                endcase
            end
        end
    end

    // ==============================================================================
    // Status
    // ==============================================================================

    // Done flags stay set until the next accepted start. A refused start sets
    // its done flag and its refused flag, and leaves a running sequence alone.
    // Each busy bit holds until its done flag is set. A start refused because
    // the same sequence is running sets only its repeat flag, so the running
    // sequence's done and refused flags stay its own.
    logic read_repeat_seen;
    logic write_repeat_seen;
    logic train_repeat_seen;
    logic zq_repeat_seen;
    logic read_repeat;
    logic train_repeat;
    logic zq_repeat_now;
    logic write_repeat_now;
    logic read_done_seen;
    logic write_done_seen;
    logic read_refused_seen;
    logic write_refused_seen;
    logic train_refused_seen;
    logic zq_refused_seen;
    logic write_end;
    logic write_was_busy;
    logic train_refused_now;
    logic read_refused_now;

    assign write_end         = write_was_busy && !write_busy;
    assign zq_repeat_now     = zq_start && (zq_busy || zq_pending);
    assign write_repeat_now  = write_start && write_busy;
    assign train_refused_now = line_busy || !permit;
    assign read_refused_now  = line_busy || !permit || train_start;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            zq_done_seen       <= 1'b0;
            train_done_seen    <= 1'b0;
            read_done_seen     <= 1'b0;
            write_done_seen    <= 1'b0;
            read_refused_seen  <= 1'b0;
            write_refused_seen <= 1'b0;
            train_refused_seen <= 1'b0;
            zq_refused_seen    <= 1'b0;
            write_was_busy     <= 1'b0;
            read_repeat_seen   <= 1'b0;
            write_repeat_seen  <= 1'b0;
            train_repeat_seen  <= 1'b0;
            zq_repeat_seen     <= 1'b0;
            read_repeat        <= 1'b0;
            train_repeat       <= 1'b0;
        end else begin
            write_was_busy <= write_busy;

            // hs_train answers a refusal a cycle after the start
            read_repeat  <= read_start && read_busy;
            train_repeat <= train_start && train_busy;

            if (zq_go) begin
                zq_done_seen    <= 1'b0;
                zq_refused_seen <= 1'b0;
                zq_repeat_seen  <= 1'b0;
            end else begin
                if ((zq_done && !zq_write) || zq_apply || zq_dropped || (zq_refused && !zq_repeat_now))
                    zq_done_seen <= 1'b1;
                if (zq_refused && !zq_repeat_now) zq_refused_seen <= 1'b1;
                if (zq_repeat_now) zq_repeat_seen <= 1'b1;
            end

            if (train_start && !train_refused_now) begin
                train_done_seen    <= 1'b0;
                train_refused_seen <= 1'b0;
                train_repeat_seen  <= 1'b0;
            end else begin
                if (train_done) train_done_seen <= 1'b1;
                if (train_refused && !train_repeat) train_refused_seen <= 1'b1;
                if (train_repeat) train_repeat_seen <= 1'b1;
            end

            if (read_start && !read_refused_now) begin
                read_done_seen    <= 1'b0;
                read_refused_seen <= 1'b0;
                read_repeat_seen  <= 1'b0;
            end else begin
                if (read_done || (read_refused && !read_busy)) read_done_seen <= 1'b1;
                if (read_refused && !read_repeat) read_refused_seen <= 1'b1;
                if (read_repeat) read_repeat_seen <= 1'b1;
            end

            if (write_go) begin
                write_done_seen    <= 1'b0;
                write_refused_seen <= 1'b0;
                write_repeat_seen  <= 1'b0;
            end else begin
                if (write_end || (write_refused && !write_busy)) write_done_seen <= 1'b1;
                if (write_refused && !write_repeat_now) write_refused_seen <= 1'b1;
                if (write_repeat_now) write_repeat_seen <= 1'b1;
            end
        end
    end

    assign sequence_status = {
        6'd0,
        zq_repeat_seen,
        train_repeat_seen,
        write_repeat_seen,
        read_repeat_seen,
        zq_refused_seen,
        train_refused_seen,
        write_refused_seen,
        write_done_seen,
        read_refused_seen,
        read_done_seen
    };

    assign status = {
        1'b0,
        half_rate,
        read_timeout,
        read_busy || write_busy || write_end,
        mode != SLEEP && rate_request != rate,
        idle_timeout,
        mode == ACTIVE,
        mode == SLEEP,
        train_timeout,
        train_fail,
        train_done_seen,
        train_busy || train_done,
        zq_timeout,
        zq_fail,
        zq_done_seen,
        zq_busy || zq_write || zq_pending || zq_done
    };

endmodule
