// ==============================================================================
// hs_zq.sv: ZQ calibration of the pull-up and pull-down codes
// ==============================================================================

module hs_zq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] settle,
    input  logic [5:0] pd_hold,
    output logic       zq_sel,
    output logic       zq_swap,
    output logic       zq_clk,
    output logic [5:0] zq_pu,
    output logic [5:0] zq_pd,
    input  logic       zq_q,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       timeout,
    output logic       result_write,
    output logic [5:0] result_pu,
    output logic [5:0] result_pd
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        CLOCK,
        RESOLVE,
        DECIDE
    } state_t;

    state_t     state;
    logic [5:0] code;
    logic [2:0] position;
    logic [7:0] count;
    logic       first_more;
    logic       changed;
    logic [5:0] first_result;
    logic [5:0] pu_found;

    // ------------------------------------------------------------------------------
    // Decision of the comparator
    // ------------------------------------------------------------------------------

    // q is high when the segment under test needs more conductance, and its
    // sense inverts with swap because swap exchanges the comparator inputs.
    logic       more;
    logic [5:0] trial;
    logic [5:0] decided;
    logic       changed_now;
    logic [6:0] sum;
    logic [5:0] mean;

    assign more        = zq_q ^ zq_swap;
    assign trial       = code | (6'd1 << position);
    assign decided     = more ? trial : code;
    assign changed_now = changed || (position != 3'd5 && more != first_more);
    assign sum         = {1'b0, first_result} + {1'b0, decided} + 7'd1;
    assign mean        = sum[6:1];

    // ------------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------------

    // Each search runs twice, swap low then high, on the pull-up (sel low)
    // and then on the pull-down (sel high). A search that ends at 0 or 63, or
    // whose six decisions all agree, stops the calibration and leaves the
    // driver codes as they were.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            code         <= '0;
            position     <= 3'd5;
            count        <= '0;
            first_more   <= 1'b0;
            changed      <= 1'b0;
            first_result <= '0;
            pu_found     <= '0;
            zq_sel       <= 1'b0;
            zq_swap      <= 1'b0;
            zq_clk       <= 1'b0;
            zq_pu        <= 6'd32;
            zq_pd        <= 6'd32;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            timeout      <= 1'b0;
            result_write <= 1'b0;
            result_pu    <= '0;
            result_pd    <= '0;
        end else begin
            done         <= 1'b0;
            result_write <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        busy     <= 1'b1;
                        fail     <= 1'b0;
                        timeout  <= 1'b0;
                        zq_sel   <= 1'b0;
                        zq_swap  <= 1'b0;
                        code     <= '0;
                        position <= 3'd5;
                        changed  <= 1'b0;
                        zq_pu    <= 6'd32;
                        zq_pd    <= pd_hold;
                        count    <= '0;
                        state    <= SETTLE;
                    end
                end

                SETTLE: begin
                    count <= count + 8'd1;
                    if (count >= settle) state <= CLOCK;
                end

                CLOCK: begin
                    zq_clk <= 1'b1;
                    state  <= RESOLVE;
                end

                RESOLVE: begin
                    zq_clk <= 1'b0;
                    state  <= DECIDE;
                end

                DECIDE: begin
                    if (position == 3'd5) first_more <= more;
                    changed <= changed_now;
                    count   <= '0;

                    if (position != 3'd0) begin
                        code     <= decided;
                        position <= position - 3'd1;
                        if (zq_sel) zq_pd <= decided | (6'd1 << (position - 3'd1));
                        else        zq_pu <= decided | (6'd1 << (position - 3'd1));
                        state    <= SETTLE;
                    end else if (decided == 6'd0 || decided == 6'd63 || !changed_now) begin
                        fail    <= 1'b1;
                        timeout <= !changed_now;
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        zq_sel  <= 1'b0;
                        zq_swap <= 1'b0;
                        state   <= IDLE;
                    end else begin
                        code     <= '0;
                        position <= 3'd5;
                        changed  <= 1'b0;
                        state    <= SETTLE;
                        if (!zq_swap) begin
                            first_result <= decided;
                            zq_swap      <= 1'b1;
                            if (zq_sel) zq_pd <= 6'd32;
                            else        zq_pu <= 6'd32;
                        end else if (!zq_sel) begin
                            pu_found <= mean;
                            zq_pu    <= mean;
                            zq_sel   <= 1'b1;
                            zq_swap  <= 1'b0;
                            zq_pd    <= 6'd32;
                        end else begin
                            result_pu    <= pu_found;
                            result_pd    <= mean;
                            result_write <= 1'b1;
                            busy         <= 1'b0;
                            done         <= 1'b1;
                            zq_sel       <= 1'b0;
                            zq_swap      <= 1'b0;
                            state        <= IDLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
