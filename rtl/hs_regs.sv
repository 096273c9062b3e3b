// ==============================================================================
// hs_regs.sv: register block of the slice controller
// ==============================================================================

module hs_regs (
    input  logic        clk,
    input  logic        rst_n,

    // Register bus
    input  logic [4:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Control
    output logic        zq_start,
    output logic        train_start,
    output logic        read_start,
    output logic        write_start,
    output logic        idle_request,
    output logic        rate_request,

    // Settings
    output logic [7:0]  zq_settle,
    output logic [15:0] vref_wait,
    output logic [15:0] bias_wait,
    output logic [7:0]  rd_latency,
    output logic [7:0]  wr_latency,
    output logic [3:0]  burst_words,
    output logic [15:0] timeout_limit,
    output logic [7:0]  codes_per_ui,
    output logic [5:0]  vref_first,
    output logic [5:0]  vref_last,
    output logic [5:0]  vref_step,
    output logic [1:0]  most_offset,

    // Codes, the rate's own where there is one
    input  logic        rate,
    output logic [5:0]  pu_code,
    output logic [5:0]  pd_code,
    output logic [7:0]  rx_delay,
    output logic [1:0]  ui_offset,
    output logic [5:0]  vref_code,
    output logic [3:0]  dqs_trim,
    output logic [7:0]  tx_delay,

    // Hardware updates
    input  logic [15:0] status,
    input  logic [15:0] sequence_status,
    input  logic        zq_write,
    input  logic [5:0]  zq_pu,
    input  logic [5:0]  zq_pd,
    input  logic        train_write,
    input  logic [7:0]  train_delay,
    input  logic [1:0]  train_offset,
    input  logic [5:0]  train_vref,
    input  logic [3:0]  train_trim,
    input  logic [7:0]  train_width,
    input  logic        train_crossing,
    input  logic        errors_add,
    input  logic [15:0] errors
);

    // ------------------------------------------------------------------------------
    // Addresses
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
    localparam logic [4:0] RATE_CODES   = 5'h10;   // 0x10 to 0x13 at 2 Gb/s, 0x14 to 0x17 at 1 Gb/s

    // ------------------------------------------------------------------------------
    // Storage
    // ------------------------------------------------------------------------------

    logic [7:0]  per_ui [2];
    logic [7:0]  delay_code [2];
    logic [1:0]  offset_code [2];
    logic [5:0]  vref_stored [2];
    logic [3:0]  trim_stored [2];
    logic [7:0]  window_width [2];
    logic        window_crossing [2];
    logic [7:0]  tx_stored [2];
    logic [15:0] error_count;
    logic [16:0] error_sum;
    logic        rate_slot;
    logic [1:0]  field;

    assign rate_slot = reg_addr[2];
    assign field     = reg_addr[1:0];
    assign error_sum = {1'b0, error_count} + {1'b0, errors};

    // TIMEOUT counts in steps of 256 cycles. Its default, 1,048,576 cycles
    // (8.4 ms), is 1.68 times the longest training measured in the model:
    // 623,683 cycles at 1 Gb/s over all 64 Vref codes at read latency 8.
    // Training reads have a length of their own, so BURST does not move it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_start      <= 1'b0;
            train_start   <= 1'b0;
            read_start    <= 1'b0;
            write_start   <= 1'b0;
            idle_request  <= 1'b1;
            rate_request  <= 1'b0;
            zq_settle     <= 8'd16;
            vref_wait     <= 16'd64;
            bias_wait     <= 16'd32;
            rd_latency    <= 8'd8;
            wr_latency    <= 8'd4;
            burst_words   <= 4'd4;
            timeout_limit <= 16'd4096;
            vref_first    <= 6'd0;
            vref_last     <= 6'd63;
            vref_step     <= 6'd1;
            most_offset   <= 2'd2;
            pu_code       <= 6'd32;
            pd_code       <= 6'd32;
            error_count   <= '0;
            per_ui[0]     <= 8'd56;
            per_ui[1]     <= 8'd112;
            for (int r = 0; r < 2; r++) begin
                delay_code[r]      <= '0;
                offset_code[r]     <= '0;
                vref_stored[r]     <= 6'd32;
                trim_stored[r]     <= 4'd8;
                window_width[r]    <= '0;
                window_crossing[r] <= 1'b0;
                tx_stored[r]       <= '0;
            end
        end else begin
            zq_start    <= 1'b0;
            train_start <= 1'b0;
            read_start  <= 1'b0;
            write_start <= 1'b0;

            // Bus writes
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        zq_start     <= reg_wdata[0];
                        train_start  <= reg_wdata[1];
                        read_start   <= reg_wdata[2];
                        write_start  <= reg_wdata[3];
                        idle_request <= reg_wdata[8];
                        rate_request <= reg_wdata[9];
                    end
                    ZQ_CODES: begin
                        pu_code <= reg_wdata[5:0];
                        pd_code <= reg_wdata[13:8];
                    end
                    ZQ_SETTLE:    zq_settle     <= reg_wdata[7:0];
                    VREF_WAIT:    vref_wait     <= reg_wdata;
                    BIAS_WAIT:    bias_wait     <= reg_wdata;
                    LATENCY: begin
                        rd_latency <= reg_wdata[7:0];
                        wr_latency <= reg_wdata[15:8];
                    end
                    BURST:        burst_words   <= reg_wdata[3:0];
                    TIMEOUT:      timeout_limit <= reg_wdata;
                    CODES_PER_UI: begin
                        per_ui[0] <= reg_wdata[7:0];
                        per_ui[1] <= reg_wdata[15:8];
                    end
                    VREF_SWEEP: begin
                        vref_first <= reg_wdata[5:0];
                        vref_last  <= reg_wdata[13:8];
                    end
                    SWEEP_OPTION: begin
                        vref_step   <= reg_wdata[5:0];
                        most_offset <= reg_wdata[9:8];
                    end
                    default: ;
                endcase

                if (reg_addr[4:3] == RATE_CODES[4:3]) begin
                    case (field)
                        2'd0: begin
                            delay_code[rate_slot]  <= reg_wdata[7:0];
                            offset_code[rate_slot] <= reg_wdata[9:8];
                        end
                        2'd1: begin
                            vref_stored[rate_slot] <= reg_wdata[5:0];
                            trim_stored[rate_slot] <= reg_wdata[11:8];
                        end
                        2'd3:    tx_stored[rate_slot] <= reg_wdata[7:0];
                        default: ;
                    endcase
                end
            end

            // Hardware updates take priority over a bus write in the same cycle
            if (zq_write) begin
                pu_code <= zq_pu;
                pd_code <= zq_pd;
            end

            if (train_write) begin
                delay_code[rate]      <= train_delay;
                offset_code[rate]     <= train_offset;
                vref_stored[rate]     <= train_vref;
                trim_stored[rate]     <= train_trim;
                window_width[rate]    <= train_width;
                window_crossing[rate] <= train_crossing;
            end

            // Errors saturate, and a write to the register clears them. A read
            // that ends on the cycle of the clear keeps its own count.
            if (reg_write && reg_addr == PRBS_ERRORS) error_count <= errors_add ? errors : '0;
            else if (errors_add)                      error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
        end
    end

    // ------------------------------------------------------------------------------
    // Codes of the current rate
    // ------------------------------------------------------------------------------

    assign codes_per_ui = per_ui[rate];
    assign rx_delay     = delay_code[rate];
    assign ui_offset    = offset_code[rate];
    assign vref_code    = vref_stored[rate];
    assign dqs_trim     = trim_stored[rate];
    assign tx_delay     = tx_stored[rate];

    // ------------------------------------------------------------------------------
    // Bus reads
    // ------------------------------------------------------------------------------

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            CONTROL:      reg_rdata = {6'd0, rate_request, idle_request, 8'd0};
            STATUS:       reg_rdata = status;
            ZQ_CODES:     reg_rdata = {2'd0, pd_code, 2'd0, pu_code};
            ZQ_SETTLE:    reg_rdata = {8'd0, zq_settle};
            VREF_WAIT:    reg_rdata = vref_wait;
            BIAS_WAIT:    reg_rdata = bias_wait;
            LATENCY:      reg_rdata = {wr_latency, rd_latency};
            BURST:        reg_rdata = {12'd0, burst_words};
            TIMEOUT:      reg_rdata = timeout_limit;
            CODES_PER_UI: reg_rdata = {per_ui[1], per_ui[0]};
            VREF_SWEEP:   reg_rdata = {2'd0, vref_last, 2'd0, vref_first};
            SWEEP_OPTION: reg_rdata = {6'd0, most_offset, 2'd0, vref_step};
            PRBS_ERRORS:  reg_rdata = error_count;
            SEQUENCE:     reg_rdata = sequence_status;
            default: begin
                if (reg_addr[4:3] == RATE_CODES[4:3]) begin
                    case (field)
                        2'd0: reg_rdata = {6'd0, offset_code[rate_slot], delay_code[rate_slot]};
                        2'd1: reg_rdata = {4'd0, trim_stored[rate_slot], 2'd0, vref_stored[rate_slot]};
                        2'd2: reg_rdata = {7'd0, window_crossing[rate_slot], window_width[rate_slot]};
                        2'd3: reg_rdata = {8'd0, tx_stored[rate_slot]};
                    endcase
                end
            end
        endcase
    end

endmodule
