* ==============================================================================
* slice_tx.spice: serializer and TX DQS line
* ==============================================================================

.subckt slice_tx ck250 ck500 ck1g rst_n half_rate
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7
+ tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2
+ ser_q dqs_tx vdd vss vdd_dqs

* ------------------------------------------------------------------------------
* DQ bits
* ------------------------------------------------------------------------------

* d_0 to d_7 come from tx_gear's output flops (slice_launch).
Xser    d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck250 ck500 ck1g ser_q vdd vss serializer

* ------------------------------------------------------------------------------
* DQS clock
* ------------------------------------------------------------------------------

Xstrobe ck1g ck500 half_rate rst_n tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd_dqs vss tx_strobe

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cserq   ser_q   0  10f
Cd0     d_0     0  4f
Cd1     d_1     0  4f
Cd2     d_2     0  4f
Cd3     d_3     0  4f
Cd4     d_4     0  4f
Cd5     d_5     0  4f
Cd6     d_6     0  4f
Cd7     d_7     0  4f

.ends slice_tx

* ==============================================================================
* TX DQS line: clock select, strobe gate and delay line
* ==============================================================================

* tx_en comes from a clk125 flop and changes while the strobe clock is high,
* so it is retimed on the falling edge of dqs_ck (ck1g, or ck500 at 1 Gb/s)
* and gates the clock ahead of the delay line. The line's own en also gates
* its output, which still carries the last pulse for up to a UI plus the
* insertion delay after the gate closes, so the line stays enabled one strobe
* cycle longer.
.subckt tx_strobe ck1g ck500 half_rate rst_n tx_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd vss

Xdqssel   ck1g ck500 half_rate dqs_ck vdd vss dqs_clock_select

* retiming
Xckn      dqs_ckn   dqs_ck                       vdd vss  sg13g2_inv_1     $ one clock pin each side, minimum load on dqs_ck
Xgate_en  gate_en   dqs_ckn   tx_en     rst_n    vdd vss  sg13g2_dfrbpq_1  $ clock to q well inside the 0.5 ns low phase at 2 Gb/s
Xline_hold line_hold dqs_ckn  gate_en   rst_n    vdd vss  sg13g2_dfrbpq_1  $ gate_en one strobe cycle later
Xline_en  line_en   gate_en   line_hold          vdd vss  sg13g2_or2_1     $ static, drives the line's enable inverter only

* strobe gate
* The driver's rising and falling delays differ, so DQS crossed the DRAM's
* 0.75 VDDQ reference with 462 to 464 ps of high time from a balanced gate.
* The gate's weak second stage slows the line input's edge and lengthens the
* high time at the line output, which puts the DRAM's high time at 495, 509
* and 490 ps at tt, ss and ff (1 GHz, after the first pulses).
Xgate     gated_n   dqs_ck    gate_en            vdd vss  sg13g2_nand2_2   $ two NANDs, so each edge crosses one NMOS stack and one PMOS; a kit AND loses 19 ps of high time
Xgate_out gated     gated_n   vdd                vdd vss  sg13g2_nand2_1   $ weak edge into the line input: +33 ps of DQS high time at the DRAM against nand2_2 at tt

Xtxdly    gated line_en tc0 tc1 tc2 tc3 tc4 tf0 tf1 tf2 dqs_tx vdd vss delay_line

* wire loads
Cdqsck    dqs_ck    0  5f
Cgated    gated     0  5f
Cdqstx    dqs_tx    0  10f

.ends tx_strobe
