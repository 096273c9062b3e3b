// ==============================================================================
// hs_logic.sv: slice logic top for the OpenROAD flow
// ==============================================================================

module hs_logic (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        clk,
    input  logic        clkb,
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
    output logic        bias_en,
    output logic [7:0]  tx_delay,
    output logic        tx_en,
    output logic        dq_oe,
    output logic        dqs_oe,
    output logic        dq_odt,
    output logic        dqs_odt,
    output logic        half_rate,
    input  logic        q_rise,
    input  logic        q_fall,
    output logic [7:0]  d,

    // DRAM side
    output logic        rd_req,
    output logic [3:0]  rd_words,
    output logic        wr_req,
    output logic        first_read
);

    logic        rx_clear;
    logic [5:0]  rx_words;
    logic [1:0]  ui_offset;
    logic [15:0] rx_word;
    logic        rx_word_valid;
    logic        tx_start;
    logic [15:0] tx_word;

    hs_ctrl control (.*);

    rx_gear receive (
        .clear      (rx_clear),
        .words      (rx_words),
        .word       (rx_word),
        .word_valid (rx_word_valid),
        .*
    );

    tx_gear transmit (
        .start (tx_start),
        .word  (tx_word),
        .*
    );

endmodule
