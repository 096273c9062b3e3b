=======================
hush-strobe datasheet
=======================

1 Description
=============

hush-strobe is the controller end of a DDR-style data slice on IHP SG13G2 1.2 V CMOS. It carries one DQ and
its DQS at 2 Gb/s over a pseudo-open-drain link: a 40 ohm driver pulls against a 40 ohm termination to VDDQ
at the far end, so a bit swings between VDDQ and about 0.5 VDDQ. The same six driver segments form the
40 ohm on-die termination on reads.

The transmit path takes the logic's 16-bit word at 125 MHz into a 16:8 gearbox at 250 MHz, then an 8:1
tree of 2:1 muxes clocked at 250 MHz, 500 MHz and 1 GHz, then a pre-driver with four slew settings and six
ZQ-calibrated segments. DQS is a second driver fed through a delay line set a quarter clock after DQ, from
ck1g at 2 Gb/s and from ck500 at 1 Gb/s, chosen by a static clock select. The receive path takes DQS through an NMOS-input receiver, a delay line and a strobe buffer to two
StrongARM slicers, which capture DQ on both strobe edges against a reference from a 6-bit resistor ladder.
The delay line is one chain of 32 tristate stages into which the strobe is injected at the stage that the
coarse code selects, followed by 3-bit fine loads, so its insertion at code 0 is a single stage.

The design rests on pre-driver slew-rate control, with on-die decoupling for each buffer sized against that
slew rate and against the package resonance, as in the SSO simulation methodology paper (Figure 6), and
damped by a kit resistor. The pre-driver crosses from VDD to VDDQ through averaged NMOS and PMOS paths to cut
delay push-out, as in the graphics DRAM noise-reduction paper (Figures 8.2.1 and 8.2.2). Its effect,
measured against a single-path crossing, is given in section 4.3.

The ZQ block compares a pull-up segment against the 240 ohm board resistor, and a pull-down segment against
a pull-up copy, with a PMOS-input StrongARM comparator whose inputs can be swapped. The logic is
SystemVerilog at 125 MHz: hs_ctrl holds the registers, ZQ calibration, read training, PRBS7 and the idle and
rate sequencing, and rx_gear turns the slicer decisions into 16-bit words.

Every circuit figure in this datasheet comes from ngspice runs of the schematics with the kit's models,
junction areas and estimated wire loads, apart from the slicer pair. It is drawn (section 4.2), and the
lane, the slicer, strobe and pad benches and the model's block runs simulate its extracted netlist with
wire capacitance.
The figures of section 7 and the ZQ codes of section 5 come from the C++ link model around the Verilated
logic, whose parameters are measured on those schematics at the same corner.

2 Blocks
========

The blocks are listed below with their device counts.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Devices
     - Function
   * - tx_gear
     - ``rtl/tx_gear.sv``
     - 103 kit cells, 2,961 um2
     - 16:8 gearbox at 250 MHz, synthesised by Yosys to sg13g2 cells, word phase started by each write
   * - tx_strobe
     - ``cells/slice_tx.spice``
     - dqs_clock_select, delay_line, 2 kit flops, inverter, OR and 2 NANDs
     - TX DQS line: clock select, tx_en retimed on the falling edge of the strobe clock, strobe gate and
       delay line
   * - slice_launch
     - ``cells/slice_launch.spice``
     - 13 kit flops
     - tx_gear's eight output flops and the flops of tx_en, dq_oe, dqs_oe, dq_odt and dqs_odt, as the
       lane's write decks take them from the Verilated logic
   * - serializer
     - ``cells/serializer.spice``
     - 7 mux2 cells and 3 clock splitters, 240 transistors
     - 8:1 tree, d0 first
   * - predriver
     - ``cells/predriver.spice``
     - 118 transistors
     - Averaging VDD to VDDQ crossing, four slew settings balanced for the pad's duty cycle, hi-Z and
       termination modes. The slew setting is slew0 + 2 x slew1, on pins that the logic does not drive.
       The lane runs at setting 2 and the sso bench at setting 3. Setting 0 closes the write eye at 2 Gb/s
       at tt and ss, and setting 1 was not run in the lane.
   * - segment
     - ``cells/segment.spice``
     - 40 transistors, 14 rhigh resistors
     - 240 ohm at code 21 at tt, base leg and six binary legs on each side
   * - pad_esd
     - ``cells/pad_esd.spice``
     - Two kit ESD diodes
     - 200 fF of pad and ESD at 0.5 VDDQ
   * - decap
     - ``cells/decap.spice``
     - Two MOS capacitors in pairs of 10 by 2 um fingers on the non-quasi-static model, one rsil resistor
     - 445 pF at tt (423 at ss), 61 % behind 3 ohm
   * - dqs_receiver
     - ``cells/dqs_receiver.spice``
     - 13 transistors, one rhigh resistor, one MIM capacitor
     - NMOS-input amplifier with mirror load, biased tail and a 60 fF kick capacitor onto the mirror gate;
       bias_en runs the bias, en releases the stage
   * - delay_line
     - ``cells/delay_line.spice``
     - 584 transistors
     - 32 injected coarse stages and 3-bit fine loads, code = 8 x coarse + fine; output held low while en
       is low
   * - strobe_buffer
     - ``cells/strobe_buffer.spice``
     - 14 transistors
     - One input inverter, then a pass gate ahead of clk's output inverter and an inverter ahead of clkb's
       identical one, with small cross-coupled output ties
   * - slicer_pair
     - ``cells/slicer_pair.spice``, ``layout/slicer_pair.py``
     - 55 transistors (one a MOS capacitor of ten fingers), 1 rsil; drawn, 726.0 um2
     - Two StrongARM latches with SR outputs; ref reaches the gates through a copy of the data input's
       source impedance
   * - vref_ladder
     - ``cells/vref_ladder.spice``
     - 333 transistors, 290 rppd, 4 MIM
     - 64 DQ taps from 0.50 to 0.95 VDDQ, 16 DQS taps from 0.707 to 0.807 VDDQ, each output decoupled
       0.87 to VDDQ and 0.13 to VSSQ
   * - dqs_clock_select
     - ``cells/dqs_clock_select.spice``
     - 16 transistors
     - NAND-NAND select of ck1g or ck500 ahead of the TX DQS line
   * - zq_comparator
     - ``cells/zq_comparator.spice``
     - 43 transistors, 2 MIM
     - PMOS-input StrongARM with input swap and NAND SR latch
   * - zq
     - ``cells/zq.spice``
     - 3 segments, the comparator, 16 transistors, 2 rppd, 2 MIM
     - Pull-up against the ZQ resistor, pull-down against a pull-up copy, VDDQ/2 from a kit divider
   * - rx_gear
     - ``rtl/rx_gear.sv``
     - 453 kit cells, 11,908 um2
     - 2:16 receive gearbox with a 4-entry FIFO into clk125, counted reads and a flush
   * - hs_ctrl
     - ``rtl/hs_ctrl.sv``
     - 5,697 kit cells, 91,673 um2
     - Registers, ZQ calibration, read training, PRBS7, idle and rate sequencing

3 Operating conditions
======================

The corners below are those of the specification, with VDDQ following VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 25 C
     - typical
   * - ss
     - slow
     - 1.14 V
     - 95 C
     - worst case
   * - ff
     - fast
     - 1.26 V
     - 0 C
     - best case

VDDQ and VSSQ each reach the die through 0.5 nH and 0.1 ohm. The DRAM end is a bench model with a 40 ohm POD
driver and termination, 60 ps edges and 200 fF pads.

The channel is the project's own 40 ohm line: controller package (48 ps), board trace (384 ps) and DRAM
package (48 ps), each with a skin-effect resistance that sets in at 40 MHz and rises as the square root of
frequency above it, 1.0 ohm of DC resistance in all, and a causal dielectric (wideband Debye from 50 MHz to
100 GHz, loss tangent 0.306). The dielectric's capacitance falls with frequency and the skin term's internal
inductance offsets it, so the line's |Z0| stays within 39.9 to 42.0 ohm from 100 MHz to 2 GHz. The benches
take it as a vector fit of its loss (scikit-rf, nine poles, largest error 1.2e-5 against the line up to
10 GHz) realised as a matched 40 ohm two-port, a lossless 40 ohm T line for 300 ps of its delay, and the DC
resistance as two series resistors (``benches/channel.spice``, written by ``make channel-fit``). The fit was
taken over a refit ladder of the same line (``benches/reference/channel_ladder.spice``) because it is the
cheaper of the two: on the lane's tt read deck, run one at a time, the earlier 44-section ladder took 321 and
352 CPU s, the fit of the line's first form (skin term down to DC, Debye band from 10 MHz, eleven poles)
236 and 255 s and its ladder 274 and 293 s; the final fit was not timed alone. The table below gives
``benches/channel_check.py`` on the committed channel, which the unit tests hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Insertion loss at 1 GHz, 40 ohm system with 200 fF at each end
     - 6.01 dB
     - 6.0 +- 0.3 dB
   * - Insertion loss at 500 MHz
     - 3.21 dB
     -
   * - Group delay at 1 GHz, with the pads
     - 501 ps
     -
   * - Pulse response against an FFT of its own S21, largest difference
     - 0.002 % of the peak
     - 2 %
   * - |Z0| at 100 MHz, 500 MHz, 1 GHz and 2 GHz (input impedance into 40 ohm)
     - 40.2, 40.2, 40.7, 40.6 ohm
     - 36 to 44 ohm
   * - S11 into 40 ohm, largest from 100 MHz to 2 GHz, no pads
     - -39.7 dB
     - -26 dB

The line itself, before the fit, has |Z0| of 39.9, 40.0, 40.7 and 42.0 ohm at those frequencies and an S11
of at most -26.3 dB; the fitted two-port is matched by construction, so the channel's S11 comes from the DC
resistors alone. The skin term's onset and the Debye band's lower end keep the step response settled within
0.4 mV of 0.49 V 10 ns after an edge, inside the link model's step tables. The read levels at the controller
pad are 0.507 VDDQ and VDDQ at tt, with the DRAM's 40 ohm driver against the termination through the 1 ohm.

4 Characteristics
=================

The lane figures below come from the lane bench (``benches/lane.py``) run by ``signoff sim`` at each corner,
on the schematics with the slicer pair extracted (section 4.2), over the channel of section 3. Each corner writes the 127-bit pattern in two whole
four-word writes of the logic (64 and 63 bits compared, captured by the DRAM model on every strobe edge)
and reads it back in two whole four-word bursts (64 and 64 bits sent, 64 and 63 compared at the capture
flops), each burst in its own deck. A write deck holds the blocks that written bits pass through and the
receivers idle on the pads. A read deck holds the drivers as the termination and the receive path, without
the serializer or TX DQS line, with the Vref ladder reduced to the strings, selected gates and decoupling
of its trained taps (``cells/vref_taps.spice``). Against the whole ladder this moved the eye by at most
0.48 mV and no width at the three corners and cut the read decks' CPU by 17 to 21 % (``make lane-cost`` and
the lane_read_cost bench, run on the tree before the gate change below), and the lumped strings hold every
tap within 0.01 mV of the whole ladder (``make vref-taps``). Both replay the other eight lanes' die-side currents. A corner runs two decks
at once, because the three corners run side by side beside the other benches.

Each read deck receives one whole burst from the DRAM model (pattern bits 0 to 63 in deck a and 64 to 127
in deck b) with the two-clock preamble, the postamble toggle at 64 and 65 UI, DQ released to the termination at 64 UI and DQS at 66 UI. Bits 0 to 126 are compared at rise_new
and fall_new, and each deck stops 1 ns after the later of the last capture edge at the trained UI offset
and the release reaching the pads; no bit is sent past the burst. rx_en and rx_clear come from one
Verilated read of hs_ctrl through kit flops on the deck's clk125 (``cells/slice_gate.spice``), so the gate
opens one clk125 cycle before the preamble while the termination holds DQS high, and the DRAM starts its
burst the read latency (eight clk125 cycles) after the traced rd_req. Each read deck fails unless the
slicer clocks rise exactly once each between the gate's opening and the preamble toggle, first the sclk
rise of the opening and then the sclkb rise of the preamble's first fall, which are the edges rx_gear
drops.

The lane takes its segment, Vref, DQS trim and read delay codes and its UI offset from the link model at the
same corner. The model bench's block runs give the parameter set, and hs_ctrl finds the codes on it
(``hs_link link``). The TX DQS code is an open-loop setting from the model's delay table and one write
strobe run at code 0, until write training exists. The figures below, the CPU row among them, are from
the lane inside the whole sign-off of the clean-clone CI run of commit 004b006. Every deck runs once, as written, with
no node shunts. Before it runs, the bench flattens it as ngspice reads it, with the kit's libraries, the
extracted slicer pair and the kit subcircuits it instantiates, and fails if a net has no DC path to
ground (capacitors, MOS gates, the rsil's body terminal and resistors of 1e15 ohm or more are no path). A
deck that ngspice cannot start fails the lane, whether it reports a failed operating point, a time step
too small or a failed transient solution.
Each write deck is one whole write of the Verilated logic (section 6.3).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Write errors at the DRAM model (bits compared)
     - 0 (127)
     - 0 (127)
     - 0 (127)
     - 0 (127)
   * - Read errors at rise_new and fall_new (bits compared)
     - 0 (127)
     - 0 (127)
     - 0 (127)
     - 0 (127)
   * - First read bit compared, UI offset of the read sample
     - 0, 2
     - 0, 2
     - 0, 2
     - bit 0, at most 2
   * - Setup left at the capture flops' D, smallest over the read (ps)
     - 537
     - 353
     - 653
     -
   * - Read eye on v(dq_in) - v(vref) (mV, UI)
     - 309, 0.855
     - 290, 0.85
     - 328, 0.84
     - 150, 0.6 at ss
   * - Write DQS high time at the DRAM reference, mean (min to max) (ps)
     - 497 (479 to 514)
     - 517 (487 to 539)
     - 489 (446 to 526)
     - 500 +- 25
   * - Write energy with one eighth of DQS (pJ/bit)
     - 6.41
     - 5.66
     - 7.06
     - 20 at tt
   * - Die rail ripple during the read, eight lanes replayed (mV)
     - 36.3
     - 35.9
     - 36.6
     -
   * - Lane CPU time per compared bit (s)
     - 5.55
     - 4.84
     - 6.41
     -

The 1 Gb/s mode was run once at tt with half_rate set (``make lane-1g``, bench lane_1g, schematic, the
tree of commit 691d12b), on the model's 1 Gb/s codes (read delay code 115 at UI offset 1, Vref 36, DQS trim 8, TX DQS code
57). It wrote and read the 127-bit pattern in whole bursts with no error, with a read eye of 466 mV and
0.96 UI (the model's at the same codes 465 mV and 0.96 UI), a write DQS high time of 998 ps (977 to
1,022 ps), 11.4 pJ/bit and 8.1 CPU seconds a compared bit.

The write DQS high time is held by a row of the project's own. At ss v(vref) moves with the die rails'
common-mode bounce against the board (about +-110 mV at DQ edges, from the byte's read current through the
package), as the 0.87 split of its decoupling intends, and the eye is taken on v(dq_in) - v(vref).

The block figures below come from each block's own bench, on the schematic, apart from the strobe and
slicer rows, which load or simulate the extracted slicer pair (section 4.2).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Pull-up / pull-down code nearest 240 ohm
     - 21 / 21
     - 29 / 30
     - 12 / 13
     - segsweep
   * - Driver pull-up / pull-down at 0.5 VDDQ (ohm)
     - 40.0 / 39.8
     - 39.9 / 39.9
     - 39.5 / 40.2
     - drv, codes from the DC sweep; ss and ff before the pre-driver change
   * - Write DQS high time, clean 1 GHz clock, no package (ps)
     - 507.7
     - 496.7
     - 508.6
     - wduty
   * - VDDQ to VSSQ noise, byte toggling PRBS7 (mV pp)
     - 48.80
     - 49.33
     - 49.21
     - sso, slew setting 3, from 10 ns (section 4.3)
   * - Push-out from simultaneous switching (ps)
     - 33.35
     - 38.91
     - 29.24
     - sso, from 10 ns (section 4.3)
   * - Decap |Z| at 100 MHz / 1 GHz (ohm)
     - 3.96 / 0.82
     - 4.39 / 0.90
     - 3.70 / 0.76
     - decap_z
   * - Decap capacitance at 1 MHz / 1 GHz (pF)
     - 445 / 216
     - 423 / 195
     - 468 / 236
     - decap_z
   * - Serializer clock to q (ps)
     - 150
     - 212
     - 111
     - tx
   * - Serializer duty-cycle distortion (ps)
     - 4.0
     - 6.3
     - 1.7
     - tx
   * - DQS clock select delay, ck1g / ck500 (ps)
     - 91.6 / 86.2
     - 126.7 / 118.8
     - 69.1 / 65.5
     - clksel
   * - DQS clock select duty-cycle distortion, ck1g / ck500 (ps)
     - -0.2 / -0.3
     - -0.1 / -0.4
     - -0.6 / -0.9
     - clksel
   * - TX DQS code at 1 Gb/s
     - 81
     - 43
     - 128
     - clksel
   * - Delay-line insertion at code 0, rising edge (ps)
     - 423 (probe deck)
     - 599
     - 318
     - dly
   * - Delay-line range (ps)
     - not run
     - 2,687
     - 1,407
     - dly
   * - Delay-line step, largest / smallest (ps)
     - not run
     - 15.71 / 7.70
     - 6.90 / 1.77
     - dly
   * - Slicer clock edges while en is low, code steps of 1 / 8 / 31
     - not run
     - 0 / 0 / 0
     - 0 / 0 / 0
     - dly_code
   * - Delay-line settling after a code change of 31 (ns)
     - not run
     - 3.6
     - 1.9
     - dly_code
   * - DQS receiver delay, rise / fall (ps)
     - 108 / 110
     - 136 / 137
     - 89 / 88
     - dqs_rx, through the channel
   * - First preamble fall after the gate opens one clk125 cycle early, error at the receiver (ps)
     - +4.3
     - +2.5
     - +4.1
     - dqs_rx_start
   * - Gate-opening clk edge, 20 to 80 % (ps)
     - 27.2
     - 36.6
     - 21.6
     - dqs_rx_start
   * - Receiver bias settling after bias_en, to 1 % (ps)
     - 693
     - 872
     - 568
     - dqs_rx_start
   * - DQS duty-cycle distortion after trim, 36 / 44 ohm DRAM (ps)
     - 3.1 / 2.3
     - 4.8 / 4.5, worst of 20 samples
     - 2.5 / 2.6
     - dqs_trim
   * - Strobe buffer delay / clk to clkb skew (ps)
     - 152 / 0.4
     - 212 / 1.7
     - 114 / 1.6
     - strobe, slice load, extracted slicer pair
   * - Slicer offset, mean +- 3 sigma over 20 samples, extracted (mV)
     - -24.2 to 17.8
     - not run on this pair
     - not run on this pair
     - slicer
   * - Slicer's slowest 10 mV decision, high phase cut to 470 ps, capture stage's load, extracted (ps)
     - 356
     - 527
     - 254
     - slicer
   * - Slicer's fastest clock-to-q, full swing, capture stage's load, extracted (ps)
     - 209
     - 299
     - 152
     - slicer
   * - Vref largest error / kickback ripple (mV)
     - 0.51 / 3.05
     - 0.61 / 2.15
     - 0.53 / 4.09
     - vref
   * - Vref / vref_dqs settling after enable (ns)
     - 339 / 52
     - 473 / 69
     - 245 / 39
     - vref
   * - Vref error under the byte read current, 5 to 300 MHz (ohm)
     - 0.169
     - 0.176
     - 0.165
     - vref_split

4.1 Crossed corners
-------------------

The supply and temperature ranges also allow corners that the locked three do not cover. The shortest
bench of each block was run once at four of them (``make crossed-corners``, configuration
``corners/crossed.toml``, schematic, outside CI): ss_cold (slow, 1.14 V, 0 C, worst-case passives),
ff_hot_low (fast, 1.14 V, 95 C, best-case passives), ss_bcs (slow, 1.14 V, 95 C, best-case passives) and
ff_wcs (fast, 1.26 V, 0 C, worst-case passives). The model bench covers the driver, termination, receiver,
ladder, strobe path, delay table and slicer, the pad bench the ZQ block and the pad figures, dly_fine the
fine steps over taps 0 to 2, and clksel the DQS clock select. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Errors after idle exit, each rate (bits at each rate, model)
     - 0 (1,000,080)
     - 0 (1,000,080)
     - 0 (1,000,080)
     - 0 (1,000,080)
   * - ZQ codes pull-up / pull-down
     - 33 / 32
     - 10 / 14
     - 20 / 22
     - 24 / 25
   * - 2 Gb/s delay code, UI offset, Vref code, DQS trim
     - 34, 2, 40, 10
     - 92, 2, 41, 10
     - 31, 2, 42, 14
     - 135, 2, 39, 6
   * - Pull-up / pull-down at 0.5 VDDQ (ohm)
     - 40.17 / 40.27
     - 40.82 / 41.31
     - 40.48 / 41.18
     - 40.32 / 40.49
   * - Return loss up to 1 GHz, pad at VDDQ (dB)
     - 21.7
     - 20.3
     - 18.2
     - 22.2
   * - Smallest / largest fine step over taps 0 to 2 (ps)
     - 7.3 / 20.0
     - -1.6 / 11.4
     - 7.7 / 12.7
     - 1.8 / 6.6
   * - DQS clock select duty-cycle distortion, ck1g (ps)
     - 0.8
     - -0.9
     - -0.3
     - -0.6
   * - Smallest overdrive resolved in time (mV)
     - 0.63
     - 7.94
     - 3.97
     - 0.79

Two fine-step figures fall outside what the locked corners give. At ff_hot_low the falling edge loses
1.6 ps across the boundary from tap 1 to tap 2 and the rising edge 1.2 ps from tap 0 to tap 1, so the
line is not monotonic there. At ss_cold the falling edge gains 20.0 ps from tap 1 to tap 2, above the
16 ps that the specification sets at the slow corner. The fine steps themselves stay within 6 to 12 ps.
The boundary steps on the two edges move in opposite directions from one tap to the next, and the sign
of that skew reverses between the two corners, because the rise and fall delays of the line's inverting
stages track temperature and supply differently. Both are listed as open. The DQS trim at ss_bcs lands
at 14 of 15. The pad bench at ff_hot_low first stopped on a singular matrix that dynamic gmin stepping
had already resolved, which was a fault of the run's log check, now mended.

The return loss row is taken with the pad at VDDQ, as in section 5. In receive mode the pad also sits at
the read's low level, about 0.5 VDDQ, where the termination's small-signal resistance is higher and the
return loss lower. With the pad held there by a DC current, and the termination at the found codes,
pad_esd, the receiver inputs and the package on the rails, the return loss meets 14 dB at tt, ss and ff
and fails it at ss_bcs. That run is not a committed bench, and the miss is listed in ``signoff/pending``
(crossed_return_loss).

4.2 Slicer layout
-----------------

The slicer pair is drawn by ``layout/slicer_pair.py`` with gdstk and built into ``build/gds`` by
``make layout``; the plot below comes from ``make layout-png``. The falling-edge slicer is the rising-edge
slicer mirrored about the pair's axis, and the reference input's rsil and MOS capacitor sit on that axis
between them. The capacitor is ten 6.2 by 1 um fingers, so its channel resistance stays small (8.7 ohm
at 1 GHz on the kit's non-quasi-static card, where two 5 um fingers gave 134 ohm and 0.54 pF), and the
rsil's body carries a ref label, so Magic joins it to ref instead of leaving it as a net held only by
capacitance. Within each slicer the input pair and every latch device are mirrored about the vertical
axis, the clock reaches the tail and reset gates on a Metal3 spine over the reset devices' shared gate
pad, so both latch nodes see it alike, and both latch crossings twist at the axis so that set and clear
each spend half their run on either track. Each slicer has p-tap rings
round its NMOS and an n-tap ring round its PMOS, and every port is labelled on metal in the top cell. The
cell measures 9.10 by 79.78 um (726.0 um2).

``signoff run signoff/slicer.toml`` on this tree gives zero DRC errors in the kit's deck, an LVS match and
an extracted netlist of 194 wire capacitors (120.4 fF in all). Wire resistance is not extracted. The
extracted wire capacitance on the ports and the reference gate is given below.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire capacitance (fF)
     - Largest parts (fF)
   * - in
     - 5.58
     - 2.63 to vss, 0.55 to ref_gate, 0.44 to clk
   * - ref
     - 2.06
     - 1.71 to vss (the rsil body's 1.32 fF among it)
   * - ref_gate (inside the cell)
     - 19.99
     - 16.29 to vss
   * - clk
     - 7.76
     - 1.37 to vdd, 1.34 to vss, 1.19 to drain_in_rise
   * - clkb
     - 7.75
     - 1.37 to vdd, 1.35 to vss, 1.19 to drain_in_fall

The slicer bench (``benches/slicer.sp``) clocks the pair through strobe_buffer with six flop clock pins and
20 fF of wire on each clock, and feeds in through 20 ohm and 0.8 pF. The table below compares the schematic
with the extracted pair at each corner with no mismatch (``signoff sim signoff/slicer.toml slicer
--schematic`` and ``signoff run signoff/slicer.toml``), and gives the 20-sample spread of the extracted pair
(at tt inside the lane's sign-off of the clean-clone CI run of 004b006), all on this tree. The systematic
offset is held to 5 mV and the spread to 30 mV at three sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Offset, rise / fall slicer, schematic (mV)
     - -1.00 / -0.90
     - -1.93 / -2.22
     - -0.27 / -0.27
   * - Offset, rise / fall slicer, extracted (mV)
     - -1.20 / -1.20
     - -2.17 / -3.34
     - -0.66 / -0.66
   * - Resolve time of a 10 mV step, earlier bench (one flop's D on each output, 500 ps high phase), schematic, pair before the capacitor's redraw (d288968) (ps)
     - 273
     - 395
     - 236
   * - The same, extracted (ps)
     - 326
     - 491
     - 231
   * - Slowest 10 mV decision, capture stage's load, high phase cut to 470 ps, schematic (ps)
     - 305
     - 439
     - 260
   * - The same, extracted (ps)
     - 356
     - 527
     - 254
   * - Fastest clock-to-q, input a quarter of VDDQ either side of Vref, capture stage's load, schematic (ps)
     - 174
     - 245
     - 128
   * - The same, extracted (ps)
     - 209
     - 299
     - 152
   * - Offset of the worse slicer, mean +- 3 sigma over 20 samples, extracted (mV)
     - -24.2 to 17.8
     - not run on this pair (-18.6 to 11.3 on the pair of d288968)
     - not run on this pair (-19.1 to 14.5 on the pair of d288968)

The wiring adds 53 ps to the resolve time at tt and 96 ps at ss, most of it from the 8.1 to 8.3 fF on
each latch node. At ff the extracted pair is 5 ps faster than the schematic, whose drain areas are
estimated for unshared diffusions. The slicer bench loads q_rise and q_fall with the capture stage as the lane does (``cells/slice_capture.spice``:
a mux input and 8 fF on each output, clocked by its own strobe clock) and times the slowest decision with
the slicer's high phase cut to 470 ps, the 500 ps half cycle less the 30 ps duty-cycle budget, with the
input held at the trip point plus or minus 10 mV through the phase. At ss the slowest decision takes 527 ps
on the extracted pair (519 to 535 ps over 20 mismatch samples on the pair before the capacitor's redraw),
past the 470 ps. Every slowest case is a falling q, which needs
two NAND delays in the SR latch and drives the capture load, and falling outputs are 70 to 105 ps slower
than rising ones at every corner, so the excess lies in the output stage rather than in the regeneration.
This is listed in ``signoff/pending`` (slicer_decision). The lane's decisions see the read eye's 290 mV,
far above 10 mV. The fastest clock-to-q (152 ps at ff, the input a quarter of VDDQ either side of Vref;
rx_gear's constraints keep the 151 ps of the earlier pair) is the hold figure of rx_gear's constraints.
The capacitor runs on the kit's quasi-static card (0.78 pF at tt and 0.9 V), because signoff's extraction
carries rfmode onto the input pair's ref_gate fingers as well, which put the ff offset at -7.35 mV, and
because the read decks at tt and ss could not start their operating point with the non-quasi-static card
on ref_gate. That card's simulation of the capacitor stays listed in ``signoff/pending``
(slicer_kick_capacitor).

.. image:: img/slicer_pair_layout.png
   :width: 30%

4.3 Simultaneous switching
--------------------------

The sso bench (``benches/sso.py``) runs one transistor lane at slew setting 3 with the decaps of all nine
lanes on the package, records the lane's die-side VDDQ and VSSQ currents, and then runs it again with eight
replays of those currents. Supply noise is the peak-to-peak VDDQ to VSSQ voltage at the die in the second
run, and push-out is the largest change of any edge's delay from the data input to the pad between the two
runs. The pattern is PRBS7 from seed 0x7F at 2 Gb/s, starting at 2 ns after an idle high lead. Nothing is
measured before 10 ns, because the kit's non-quasi-static decap model kicks the rails at the first time
point and the package rings for about 10 ns. The 16 bits before 10 ns are a lead-in of the same sequence,
and the measured window holds 140 bits, a whole period and 13 more. The seven ones and the six zeros after
them (62 to 68.5 ns) lie inside it with 11.5 ns of bits and the 3 ns tail behind them. Push-out counts the
input edges inside the window only.

Each corner simulates the 156 bits twice on one transistor lane. With the segment sweep, a corner took 405
CPU seconds at tt, 509 at ss and 467 at ff for the design, and 551 at ss and 459 at ff for the reference,
while the two record runs still ran each transient twice (their control blocks ended without quit). With
quit added the design took 225 CPU seconds at tt with the same figures.
The replays stand in for eight more transistor lanes. At tt the replayed noise is 48.80 mV against 47.39 mV
from nine transistor lanes, each with its own decap (+2.97 %, ``make sso-check``, bench sso_byte, 1,677 CPU
seconds).

The design's averaging crossing is compared with a single-path reference, in which one inverter of the
same total width drives the pre-driver's avg node from d_true and every other device is the design's
(``benches/reference/crossing_plain.spice``, bench sso_plain, ``make sso-plain``). The reference is
never used in the lane or in a bench held to the specification. The table below gives both, from
``signoff sim`` of the sso and sso_plain benches on the schematics of this tree.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Supply noise (mV pp)
     - Push-out (ps)
   * - Averaging (design)
     - ss
     - 49.33
     - 38.91
   * - Single path (reference)
     - ss
     - 49.25
     - 49.80
   * - Averaging (design)
     - ff
     - 49.21
     - 29.24
   * - Single path (reference)
     - ff
     - 49.23
     - 29.50

The averaging crossing takes 10.9 ps off the push-out at ss, where the single-path crossing would miss the
40 ps stretch row, and only 0.3 ps at ff. At ff the worst edge is a rising pad edge with the same push-out
in both designs, so it arises after the crossing, in the pull-up's gate drive and output stage. Supply
noise does not depend on the crossing. The limits are 100 mV for supply noise and 40 ps (stretch) for
push-out.

5 ZQ calibration
================

The zq block holds one pull-up segment against the 240 ohm board resistor on the ZQ pad, and a pull-down
segment against a pull-up copy at the found pull-up code. sel routes the selected arm and a VDDQ/2 divider
(two 500 ohm rppd) to the comparator through four pass gates, so that with swap low q is high when the
segment under test needs more conductance. Each arm reaches the comparator through 130 ohm of rppd and 1 pF
of MIM, so both inputs see 250 ohm and 1 pF and the clock kickback decays alike on both. The selected arm
draws about 2.5 mA and the divider 1.2 mA. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - zq
     - ZQ pad, with a 240 ohm 1 % board resistor to ground
   * - sel
     - Low: pull-up segment against the resistor. High: pull-down segment against the pull-up copy
   * - swap
     - Exchanges the comparator's inputs, so q inverts; changed only while clk is low
   * - clk
     - Comparator clock from the logic, one pulse a decision after the settle cycles, evaluating while high
   * - pu0..pu5, pd0..pd5
     - Trial codes of the pull-up (both pull-up segments) and the pull-down
   * - q
     - With swap low, high when the ZQ pin is below the divider (sel low) or the arms' midpoint is above it
       (sel high), that is, when the segment under test needs more conductance
   * - vdd, vss, vddq, vssq
     - Core supply for the comparator, VDDQ for the segments and the divider

hs_ctrl searches each code twice, with swap low and high, and writes the rounded mean. Because the search
keeps the last code that still needs more conductance, it can land one step (about 2.4 %) above 240 ohm.
The comparator and code-sweep figures below come from the zq_comp bench (20 mismatch samples at tt, and
nominal at each corner) and the zq bench (every code of each arm in both swap states, clocked as hs_zq
clocks it), on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Comparator offset, mean and 3 sigma, swap low / high (mV)
     - 0.64 +- 8.63 / -0.63 +- 8.59
     -
     -
   * - Offset left after averaging both swap states, 20 samples: mean (range) (mV)
     - 0.004 (-0.12 to 0.10)
     -
     -
   * - Offset left after averaging, nominal (mV)
     - -0.02
     - -0.05
     - -0.02
   * - Resolution of 1 mV, clk to q (ns)
     - 1.58 to 1.65
     - 2.36
     - 1.11
   * - Pull-up code the search reaches, segment there (ohm), nearest code
     - 21, 240.2, 21
     - 28, 244.3, 29
     - 11, 245.1, 12
   * - Pull-down code the search reaches, segment there (ohm), nearest code
     - 20, 245.3, 21
     - 29, 244.5, 29
     - 12, 248.4, 12

The pad bench (``make pad-bench``, bench pad) runs the calibration through the logic on the link model with
this corner's ZQ tables (segment resistance against code, divider and comparator offset, all from
transistor runs at the corner), and then measures the calibrated driver and termination on transistors at
0.5 VDDQ. The return loss is taken by an AC run at the DQ pad in receive mode, with the pad at VDDQ (the
termination's idle level), the termination at the found codes, pad_esd, the segments' drains and the
receiver and slicer inputs on the pad, referred to 40 ohm up to 1 GHz. The bench also runs the transistor
zq level at the found codes and their two neighbours, and checks that its decisions bracket the code. It
used a 240 ohm ZQ resistor. The figures below are from the clean-clone CI run of 855e6eb, on the schematic,
and DQ and DQS give the same values.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Codes found by the logic, pull-up / pull-down
     - 21 / 20
     - 28 / 29
     - 11 / 12
     -
   * - Pull-up, DQ and DQS (ohm)
     - 40.07
     - 40.73
     - 40.85
     - 36 to 44
   * - Pull-down, DQ and DQS (ohm)
     - 40.84
     - 40.76
     - 41.37
     - 36 to 44
   * - On-die termination, DQ and DQS (ohm)
     - 40.07
     - 40.73
     - 40.85
     - 36 to 44
   * - Worst return loss up to 1 GHz, pad at VDDQ (dB)
     - 20.96
     - 20.61
     - 20.86
     - at least 14
   * - Transistor decisions bracket the code, pull-up / pull-down
     - yes / yes
     - yes / yes
     - yes / yes
     -

The codes hold 36 to 44 ohm at the supply and temperature at which ZQ ran, and ZQ (CONTROL bit 0) must run
again after either moves, because a code held from one end of the supply and temperature ranges to the
other leaves the driver and termination above 44 ohm.

6 Logic
=======

6.1 Receive gearbox
-------------------

rx_gear turns the slicer pair's decisions into 16-bit words on clk125. Each slicer output is taken on the
next edge of its own clock, because a 10 mV decision settles within 528 ps of its edge at ss. The strobe domain
holds only same-edge shift registers, hold muxes and a toggle divider for each phase. The pair counters, the
word window, the 4-entry FIFO and its Gray write pointer run on the two divided clocks. Bit 0 of a word is
the first bit of the read, and ui_offset selects which strobe decision holds it: bit i of word w is the
decision of strobe edge 16w + i - ui_offset, counted from the preamble toggle's rise as edge -2.

rx_gear knows the length of the read from words. clear holds the strobe side and the FIFO empty between
reads and falls with the read request. rx_en then rises while the termination still holds DQS high, so the
gate passes a clk rise as it opens and a clkb rise at the preamble's first fall. Each phase drops that first
edge and counts 8 x words + 2 edges from the preamble toggle to the postamble toggle. The release of DQS to
the termination, one UI after the postamble's last fall, and the clkb rise as rx_en falls are ignored,
because no clk125 edge can close the gate between them. Every word but the last passes through the FIFO.
Once both phases have stopped, the end crosses to clk125 through two flops and the last word is taken from
the stopped strobe-side registers (the flush), 3 to 4 clk125 cycles after the postamble's last edge. Back to
back reads run on as one sequence of their summed words. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk125, rst_n
     - in
     - Logic clock and asynchronous reset
   * - clear
     - in
     - High between reads and on an abort; resets the strobe side and empties the FIFO
   * - words[5:0]
     - in
     - Words in the read sequence (1 to 63), set before clear falls
   * - ui_offset[1:0]
     - in
     - UI offset from training (0 to 2; 3 while training), set before clear falls
   * - clk, clkb
     - in
     - Slicer clocks from the strobe buffer
   * - q_rise, q_fall
     - in
     - Slicer decisions
   * - word[15:0], word_valid
     - out
     - One word a valid cycle, the last one included

OpenSTA on the Yosys netlist (``make rx-gear-sta``, 5 % derate, ideal clocks, no wires) gives the slacks
below, with the extracted slicers' slowest decision at ss (527 ps, taken as 528 ps) as the largest input delay of q_rise
and q_fall and their fastest clock-to-q at ff (151 ps) as the smallest. The netlist holds 153
flops and 453 cells (11,908 um2 at the typical Liberty).

.. list-table::
   :header-rows: 1

   * - Clock
     - Setup, slow (ns)
     - Hold, slow (ns)
     - Setup, fast (ns)
     - Hold, fast (ns)
   * - clk, clkb
     - 0.069
     - 0.347
     - 0.279
     - 0.152
   * - word_clk
     - 0.395
     - 0.112
     - 0.481
     - 0.141
   * - word_clkb
     - 0.408
     - 0.200
     - 0.444
     - 0.158
   * - clk125
     - 1.166
     - 0.395
     - 1.648
     - 0.177

In the lane's read decks, rx_gear's first stage is simulated as the kit's standard cells
(``cells/slice_capture.spice``): the hold muxes, rise_new and fall_new with the cells on their outputs, all
six of rx_gear's flop clocks on each strobe clock, and estimated wires. Read bits are compared at rise_new
and fall_new, each output mapped to the strobe edge whose decision it carries. The table below gives the
margins at the capture flops' D over the read (bench lane, schematic, the runs of section 4). The flop
itself needs about 160 ps of setup at ss (a standalone run of the cell driven by kit inverters at 1 GHz).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Smallest setup left at the capture flops' D (ps)
     - 577
     - 399
     - 680
   * - Smallest time from a flop clock to the next change of D (ps)
     - 263
     - 372
     - 192
   * - Flop outputs differing from the slicer's decision
     - 0
     - 0
     - 0

6.2 Slice controller
--------------------

hs_ctrl runs on clk125 and holds the register block, ZQ calibration, read training, PRBS7 generation and
checking, and the idle and rate sequencing. It is written in SystemVerilog (``rtl/hs_ctrl.sv`` with hs_regs,
hs_zq, hs_train and hs_prbs) and synthesised by ``rtl/synth.tcl`` to 6,201 sg13g2 cells (933 flops,
97,977 um2 of cell area). OpenSTA on that netlist (``make hs-ctrl-sta``, 5 % derate, ideal clock, no wires)
gives 0.688 ns of setup slack and 0.291 ns of hold slack at the slow Liberty, and 3.146 ns and 0.124 ns at
the fast one. Every flop has an asynchronous reset. The routed figures of hs_ctrl with rx_gear and tx_gear
are in section 6.4.

Its ports are listed in the first table below and its registers in the second.

Every output is registered or decoded from registers, and reg_rdata is a
combinational read of the register at reg_addr.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk125, rst_n
     - in
     - 1
     - Logic clock (125 MHz) and asynchronous reset, active low
   * - reg_addr, reg_write, reg_wdata, reg_rdata
     - in, in, in, out
     - 5, 1, 16, 16
     - Register bus, written on the rising edge of clk125 while reg_write is high
   * - zq_sel, zq_swap, zq_clk, zq_pu, zq_pd
     - out
     - 1, 1, 1, 6, 6
     - ZQ block: segment under test, comparator input swap, comparator clock and trial codes
   * - zq_q
     - in
     - 1
     - ZQ comparator decision, high when the segment under test needs more conductance (swap low)
   * - pu, pd
     - out
     - 6, 6
     - Driver and termination codes of every segment
   * - vref_code, dqs_trim, vref_en
     - out
     - 6, 4, 1
     - Slicer reference, DQS receiver reference trim and ladder enable
   * - rx_delay, ui_offset, rx_en, bias_en
     - out
     - 8, 2, 1, 1
     - Read strobe delay code, rx_gear UI offset, receiver enable and receiver bias enable
   * - rx_clear, rx_words
     - out
     - 1, 6
     - rx_gear clear, high between reads, and the words of the read sequence
   * - rx_word, rx_word_valid
     - in
     - 16, 1
     - Words from rx_gear
   * - tx_delay, tx_en, tx_start, tx_word, half_rate
     - out
     - 8, 1, 1, 16, 1
     - Write strobe delay code, write strobe gate, tx_gear's first-word take, PRBS7 word to tx_gear (bit 0
       first) and 1 Gb/s mode
   * - dq_oe, dqs_oe, dq_odt, dqs_odt
     - out
     - 1 each
     - Driver enables and on-die termination of DQ and DQS
   * - rd_req, rd_words, wr_req, first_read
     - out
     - 1, 4, 1, 1
     - One-cycle read and write requests to the DRAM, the words asked for with each read request, and the
       flag on the first read after idle exit

The registers are 16 bits wide. Bits not listed read as zero. The four registers at 0x10 to 0x13 hold the
codes of the 2 Gb/s mode and those at 0x14 to 0x17 the codes of the 1 Gb/s mode; the slice always uses the
set of the rate in force. Times are in clk125 cycles.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - RW
     - 0 start ZQ, 1 start training, 2 start PRBS7 read, 3 start PRBS7 write (pulses, read as 0);
       8 idle request; 9 rate request (1 for 1 Gb/s)
     - 0x0100
   * - 0x01
     - STATUS
     - R
     - 0 ZQ busy, 1 ZQ done, 2 ZQ failed, 3 ZQ time-out, 4 training busy, 5 training done, 6 training
       failed, 7 training time-out, 8 idle, 9 ready for reads, 10 idle entry time-out, 11 rate request
       refused, 12 read or write busy, 13 read time-out, 14 1 Gb/s in force
     - 0x0100
   * - 0x02
     - ZQ_CODES
     - RW
     - 5:0 pull-up code, 13:8 pull-down code
     - 0x2020
   * - 0x03
     - ZQ_SETTLE
     - RW
     - 7:0 cycles between a code change and the comparator clock
     - 16
   * - 0x04
     - VREF_WAIT
     - RW
     - Vref settling time, after idle exit and after each Vref or trim change in training
     - 64
   * - 0x05
     - BIAS_WAIT
     - RW
     - Receiver bias start-up time after idle exit
     - 32
   * - 0x06
     - LATENCY
     - RW
     - 7:0 read latency (rd_req to the read preamble), 15:8 write latency (wr_req to the first word)
     - 0x0408
   * - 0x07
     - BURST
     - RW
     - 3:0 words in a read or write burst, taken when the read or write starts
     - 4
   * - 0x08
     - TIMEOUT
     - RW
     - Training and idle entry limit, in units of 256 cycles (the default is 1.68 times the longest
       training)
     - 4096
   * - 0x09
     - CODES_PER_UI
     - RW
     - 7:0 delay codes in a UI at 2 Gb/s, 15:8 at 1 Gb/s
     - 0x7038
   * - 0x0A
     - VREF_SWEEP
     - RW
     - 5:0 first and 13:8 last Vref code of the training sweep
     - 0x3F00
   * - 0x0B
     - SWEEP_OPTION
     - RW
     - 5:0 Vref step, 9:8 largest UI offset a window may have
     - 0x0201
   * - 0x0C
     - PRBS_ERRORS
     - R, write clears
     - Bit errors of PRBS7 reads, saturating. A read whose errors arrive in the cycle of the clear keeps
       its count
     - 0
   * - 0x0D
     - SEQUENCE
     - R
     - 0 read done, 1 read refused, 2 write done, 3 write refused, 4 training refused, 5 ZQ refused;
       6 read, 7 write, 8 training and 9 ZQ start refused while the same sequence ran
     - 0
   * - 0x10, 0x14
     - RX_CODES
     - RW
     - 7:0 read strobe delay code, 9:8 UI offset
     - 0
   * - 0x11, 0x15
     - VREF_CODES
     - RW
     - 5:0 Vref code, 11:8 DQS trim
     - 0x0820
   * - 0x12, 0x16
     - WINDOW
     - R
     - 7:0 width of the trained window in delay codes, 8 set when the 1 Gb/s crossing rule was used
     - 0
   * - 0x13, 0x17
     - TX_CODES
     - RW
     - 7:0 write strobe delay code
     - 0

The slice leaves reset in idle with every enable low. Clearing the idle bit raises vref_en, bias_en and both
termination enables, and reads are permitted once the larger of VREF_WAIT and BIAS_WAIT has passed; STATUS
bit 9 then rises. The first read request after that carries first_read. Setting the idle bit waits for a
running read, write or training to finish (up to TIMEOUT, then the read is stopped and STATUS bit 10 is
set) and drops every enable once the stopped read's last burst has left the line. Codes are kept through idle. The rate request takes effect only in idle,
and each rate keeps its own delay, UI offset, Vref, trim and write strobe codes, so a return to a trained
rate needs no training.

A read burst loads its codes while rx_en is low and waits two cycles, or until VREF_WAIT has passed since
the last change of the Vref code or the DQS trim, whether that change came from training or from a register
write. It then issues rd_req, drops rx_clear, and raises rx_en one cycle before the preamble is due. It
expects the BURST words of PRBS7 that it asked for with rd_words, restarted from the seed 0x7F for every
burst, and gives up 4 x BURST + 32 cycles after rx_en rises. BURST is taken when a read or write starts, so
a register write during a sequence applies from the next one. STATUS bit 12 holds until the read's errors are in PRBS_ERRORS, so a count read
as busy falls belongs to that read.

A start that cannot run is refused at once. A training start during a read, a write or another training, or
while reads are not permitted, sets training done and training failed (unless a training is running, whose
result is left alone). A read start during a write, a training or a read, beside a training start, or while
not permitted sets read done. A write start during a read or a training, beside a read or training start, or
while not permitted sets write done. A ZQ start during a read, a write, a training or a calibration sets ZQ
done. Each sets its refused bit in SEQUENCE as well, and both bits stay until the next accepted start of
that kind. A start refused because a sequence of the same kind is running sets only that kind's bit among
SEQUENCE bits 6 to 9, so the running sequence's done and refused bits stay its own. Each busy bit holds until its done bit is set. A
write burst sends BURST PRBS7 words from the write latency on, each held for two cycles at 1 Gb/s, and
holds the output enables on and the terminations off until its last bit has left the pad (section 6.3).

ZQ calibration searches the pull-up code (zq_sel low) by successive approximation, once with zq_swap low
and once high, and takes the rounded mean. It then holds zq_pu at that code and searches the pull-down code
(zq_sel high) the same way. A search that ends at code 0 or 63 sets ZQ failed, and one whose six decisions
all agree also sets ZQ time-out. pu and pd change only when both searches succeed, and only while no read,
write or training runs, because the segments form the termination during a read. A ZQ_CODES write
while a result waits for the line to fall idle drops that result and sets ZQ done, so the written codes
stand. Until then ZQ busy stays
set.

Training reads every delay code at every Vref code of the sweep with ui_offset 3 and compares the words
with the pattern at four bit shifts, so that one burst gives pass or fail and the UI offset (3 less the
shift). Each training read is a lead-in read of four words followed back to back by the compared read of four
words, whatever BURST holds, so
the compared bits have strobe edges before and after them at every UI offset and the windows of every
offset show. A window is a run of passing codes with one UI offset that is at least a quarter UI wide
(CODES_PER_UI of the rate divided by 4, at least one code). A narrower run counts as failing codes, and a
crossing is a run of failing codes between two windows. On the Vref row with most passing codes training
takes the widest usable window with a UI offset no larger than SWEEP_OPTION bits 9:8 and never above 2, the
earliest of equal widths. A window is usable when it opens above code 0 and closes below code 255, or when
it is cut at code 0 and at least half a UI wide. A complete window is set at its centre. A cut window is set
half a UI below the crossing beyond its upper edge where the sweep saw that crossing (a crossing with no
failing code between two windows counts), and a quarter UI (rounded up) below its measured upper edge only
where it did not. From an offset of 3 on, bit 0 of an
isolated read has no strobe edge, because the preamble gives only two edges before it.
If that row holds no such window (the 1 Gb/s case), the code is set half a UI after the row's first
crossing, or half a UI before it if that is out of range. The Vref code is then the centre of the longest
passing Vref range at that delay. For each of the 16 DQS trim codes the rising and falling slicers'
windows are walked out from the chosen code (bit errors on odd and even word bits), and the trim with the
least difference between their centres is kept, with the delay moved to the centre of their overlap. Where
the overlap reaches code 0, the same rule as above sets the code: half a UI below the crossing, moved by the
mean shift of the two slicers' upper edges between the sweep's trim and the chosen one, or a quarter UI
below the overlap's upper edge where no crossing was seen. The trim moves the two slicers' windows in
opposite directions, so the overlap's edge follows one slicer alone, while the mean follows the eye. A last isolated
read at the final codes and UI offset must be error-free, or training fails and every code is kept.

A training time-out or an abort stops the burst engine at once: rx_en falls, rx_clear rises and no further
rd_req leaves, none on the cycle of the abort. Training done (or read done) is set only once the engine is
idle and the last burst it asked for has left the line, counted from that rd_req as the read latency plus
the burst's words and two cycles. The DRAM sends what it was asked for, so a read or write started after
the time-out meets a quiet line. The longest training in the model takes 623,683 cycles (1 Gb/s, all 64
Vref codes, read latency 8), so the default TIMEOUT of 1,048,576 cycles leaves a margin of 1.68.

hs_ctrl and rx_gear pass their own Icarus testbenches (``make hs-ctrl-tb``, 185 checks against a
behavioural stand-in for the link, and ``make rx-gear-tb``, 936 words, on the RTL and on the gate
netlist). The logic bench (bench logic) runs the Verilated hs_ctrl and rx_gear closed around the link model
on the three committed parameter sets, and hs_ctrl with tx_gear in Icarus for the write framing, in the 80
cases below. A row that names several sets, rates or scenarios stands for one case each. It ran in 58 s
on three workers (154 CPU s).

.. list-table::
   :header-rows: 1

   * - Case
     - Set
     - Result
   * - ZQ calibration at each corner lands within one code of the nearest segment match
     - tt, ss, ff
     - pass
   * - ZQ pin open and shorted: failure and time-out status, codes kept
     - tt
     - pass
   * - Training at 2 Gb/s on back-to-back reads finds at least three passing windows
     - tt
     - pass
   * - Training at 2 Gb/s centres inside one window (0.25 UI margin) and reads bit 0 error-free
     - tt, ss, ff
     - pass
   * - A window with UI offset three is never chosen, first bit of each burst checked
     - ss
     - pass
   * - Training at 1 Gb/s where no window opens and closes inside the range
     - ff
     - pass
   * - Training with a dead DQ fails with status
     - tt
     - pass
   * - Idle exit at 2 Gb/s and at 1 Gb/s, no retraining
     - tt
     - pass
   * - 2, 1 and 2 Gb/s again with no retraining
     - tt
     - pass
   * - Register access
     - tt
     - pass
   * - Exact bursts of one, two and four words, two isolated reads each: every word delivered, no error
     - tt, ss, ff at 2 Gb/s and at 1 Gb/s
     - pass
   * - A read at a code half a UI off reports its own errors, the reads around it none
     - tt
     - pass
   * - Idle time-out in the middle of a 15-word read, then idle exit: no error, no stale word
     - tt at 2 Gb/s and at 1 Gb/s
     - pass
   * - Strobe lag moved by -150 and +150 ps: trained, 6,400 bits read with no error
     - ss, ff
     - pass
   * - Refused starts: training during a read, a write and a training; read during a write and a training;
       ZQ during a read; write during a read. Each answered with done and refused, the running sequence
       ending with its own result
     - tt
     - pass
   * - A start refused while the same kind runs (read, write, ZQ): only its repeat bit is set, and the
       running sequence ends with its own done and result
     - tt
     - pass
   * - Trained sample point of each slicer within its own measured eye (from the model's pass masks, not
       the logic's registers): at least 0.25 UI each side and within 0.1 UI of the eye's centre. Worst:
       0.359 UI early margin (ss, 2 Gb/s, -150 ps), 0.033 UI from the centre
     - tt, ss, ff at both rates, strobe lag -150, 0 and +150 ps
     - pass
   * - Training time-out at four points of a training burst (before its rd_req, in the preamble, among the
       words, at the last word), each followed by a read, a write and idle entry: done only after the last
       burst has left the line, the read issues its own rd_req and counts its own words with no error, the
       write's enables come on after the DRAM has released the line, no rd_req or rx_en in sleep
     - tt, ss, ff at both rates
     - pass
   * - BURST written in the middle of a read and of a write: the running sequence keeps its length and
       status, the next one takes the new length
     - tt, ss, ff at both rates
     - pass
   * - Training at BURST 1 and 15 at the default TIMEOUT: trained in the same number of cycles, and a read
       of that length error-free after it
     - tt, ss, ff at both rates
     - pass
   * - Idle time-out in the middle of a read: no rd_req while the abort is raised, and read done only after
       the read's burst has left the line
     - tt at both rates
     - pass
   * - Write framing, bursts of one, two and four words, serializer latency 3.5 to 7.5 ns: no bit outside
       the enable window
     - both rates, both start parities
     - pass

The reset bench (bench reset) holds rst_n low from time zero with every flop unknown, runs clk125 and clk250
with the strobe clocks idle, and checks every output bit of hs_ctrl, rx_gear and tx_gear (reg_rdata at all
32 addresses, 628 bits) in reset, at release, after the first clk125 edge and 16 cycles later. No bit is
unknown (Icarus 13).

6.3 Read and write framing
--------------------------

A read is framed as the DRAM model sends it, in UI from bit 0 of a burst of n bits (UI = 500 ps at 2 Gb/s
and 1 ns at 1 Gb/s). The strobe lags DQ by one to two UI at delay code 0, so strobe edge j samples bit
j + m at UI offset m: the preamble toggle decides bits 0 and 1, and the postamble toggle clocks the last
decisions into the capture flops. The table below gives the read framing.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - rd_req, rx_clear falls
     - LATENCY clk125 cycles before the preamble
   * - rx_en rises, DQS still held high by the termination
     - one clk125 cycle before the preamble
   * - Preamble: DQS driven low
     - -4 UI (one clock)
   * - Preamble toggle: DQS rises, falls
     - -2 UI, -1 UI
   * - Bit k, with a DQS edge (rising for even k)
     - k UI, k = 0 to n - 1
   * - Postamble toggle: DQS rises, falls
     - n UI, n + 1 UI
   * - DQ released to the termination
     - n UI
   * - DQS released to the termination (seen as a rise, ignored by rx_gear)
     - n + 2 UI
   * - rx_en falls, rx_clear rises
     - the clk125 edge after the last word reaches hs_ctrl

Back-to-back reads run seamlessly: when a read's first bit follows the last bit of the one before, neither
the postamble nor the preamble is sent between them. Training uses this for its lead-in reads.

A write is framed by hs_ctrl with tx_gear, in clk125 cycles from the edge that raises wr_req, with the write
latency W (LATENCY bits 15:8) and N words. The first bit and the last bit are at the serializer output; the
serializer adds 3.62, 3.68 and 3.59 ns at tt, ss and ff from the clk250 edge that loads a byte to that
byte's first bit (tx bench, schematic), and hs_ctrl's timing covers 3.5 to 7.5 ns. The times below are at
tt with W = 4 and N = 4.

.. list-table::
   :header-rows: 1

   * - Event
     - clk125 cycles
     - 2 Gb/s (ns)
     - 1 Gb/s (ns)
   * - First word on tx_word, dqs_oe rises, DQS termination off
     - W
     - 32
     - 32
   * - tx_gear takes word 0 (tx_start), tx_en and dq_oe rise, DQ termination off
     - W + 1
     - 40
     - 40
   * - First bit leaves the serializer
     - W + 1.5, plus the serializer latency
     - 47.62
     - 47.62
   * - Last bit ends
     - W + 1.5 + N (2 Gb/s) or W + 1.5 + 2N (1 Gb/s), plus the latency
     - 79.62
     - 111.62
   * - tx_en falls
     - W + 2 + N or W + 2 + 2N
     - 80
     - 112
   * - dq_oe and dqs_oe fall, termination on
     - W + 3 + N or W + 3 + 2N
     - 88
     - 120

dq_oe rises half a clock plus the serializer latency before the first bit and falls one and a half clocks
less the latency after the last (8.38 ns at 3.62 ns, 4.5 ns at 7.5 ns). tx_gear's word phase starts with
tx_start, so a 1 Gb/s write starts at the same time for either parity of the start cycle. tx_en gates the
TX DQS line. With tx_en retimed on the falling edge of the selected strobe clock, as the write-frame
testbench models it, DQS is driven low for 8.37 ns (2 Gb/s) or 9.12 ns (1 Gb/s) and then toggles from
before the first bit, so the DRAM sees 8N + 8 strobe pulses a write at 2 Gb/s and 8N + 4 at 1 Gb/s; after
the last bit it gives 3 more edges at 2 Gb/s and 2 at 1 Gb/s, then low until dqs_oe falls. In the TX DQS
line the retime flop is a kit flop on the falling edge of dqs_ck, and two kit NANDs (nand2_2, then nand2_1)
gate dqs_ck with it ahead of the delay line. The delay line's enable also gates its output, which carries
the last pulse for up to a UI plus the line's insertion delay after the gate closes, so the line stays
enabled for one more strobe cycle. The TX DQS code search runs the same gate and line. The driver's rising
and falling delays differ, so with a balanced gate DQS crossed the DRAM's 0.75 VDDQ reference with 462 to
464 ps of high time at 1 GHz; the gate's weak second stage lengthens the high time at the line output and
puts it at 495, 509 and 490 ps at tt, ss and ff in a strobe deck of the gate, line, driver and channel
(after the first pulses). The same imbalance is in the DQ driver and is not corrected there.

The lane's write decks are framed by the logic. Each deck is one whole four-word write of hs_ctrl with tx_gear
from one Verilated run of two writes back to back (``build/model/write_trace``), from one clk125 cycle before
dqs_oe rises to 2.5 ns after the enables fall. The logic restarts PRBS7 at every write, so the run loads the
second write's generator with the state that the first left, and the lane's 127 bits stay one stream. tx_gear's
logic runs only as its Verilated model, while its eight output flops and the flops of tx_en, dq_oe, dqs_oe,
dq_odt and dqs_odt are kit flops at transistor level (``cells/slice_launch.spice``), each fed its next value
185 ps after the clock edge ahead of the one that takes it. tx_gear's logic is covered by the four
write-framing cases of the logic bench, by the reset test and by the tx bench, which runs its gate netlist.

A one-word write at each rate runs on transistors at tt (``make lane-write-one``, bench lane_write_one). The
DRAM model captures DQ on every strobe edge, and an edge counts as outside when the DQ driver is off or its
termination on at the flops one channel flight earlier. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 Gb/s
     - 1 Gb/s
   * - TX DQS code
     - 19
     - 57
   * - Strobe edges at the DRAM, and those outside the DQ enable window
     - 32, 0
     - 24, 0
   * - Word bits in error, and captures other than the word's 16 bits
     - 0, 16
     - 0, 8
   * - First and last DQS pulse at the DRAM's reference (0.75 VDDQ)
     - 416 ps, 505 ps
     - 958 ps, 1,005 ps

The figures are from one run on this tree's channel and strobe gate. The other captures are the strobe edges before the first bit and after the last, 8N +
8 and 8N + 4 pulses a write as above. The gate opens and closes only while the strobe clock is low, but the first pulse at the
DRAM is the shortest because it rises from the level to which the 8 ns driven-low preamble has settled the
channel; it is listed in ``signoff/pending``. A toggling write preamble would remove it and is not built.

The write-frame testbench (``tb/write_frame_tb.sv``, four cases of the logic bench) runs hs_ctrl with
tx_gear, a behavioural 8:1 serializer and the enables reaching the pad 1.0 ns after their flops, at both
rates, both start parities, bursts of one, two and four words and serializer latencies of 3.5 ns, the tx
bench's three figures and 7.5 ns. No bit leaves while a driver is off or the termination is on, and every
bit leaves in order.

6.4 Logic through the stock flow
--------------------------------

hs_ctrl, rx_gear and tx_gear go through the stock OpenROAD flow for ihp-sg13g2 under one top
(``rtl/hs_logic.sv``), from ``flow/config.mk``, ``flow/hs_logic.sdc`` and the script ``flow/run.py``
(``make flow``, bench flow). The script runs the flow to its final layout with one core (two threads cut
the wall time by an eighth and doubled the CPU), then times the
routed design with its parasitics at the slow and the fast Liberty, one corner at a time, with a 5 %
derate (0.95 early, 1.05 late), and reads the detailed router's violations. The flow's own LVS is not
called, because it fails as installed. The clocks are listed below.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Source
   * - clk125
     - 8 ns
     - Port; hs_ctrl and the receive FIFO's read side
   * - clk250
     - 4 ns
     - Port, from the same source as clk125 with its edges aligned, so the two are timed as related clocks
   * - clk, clkb
     - 1 ns
     - Strobe clocks from the strobe buffer, timed at 2 Gb/s, clkb half a period after clk
   * - word_clk, word_clkb
     - 2 ns
     - rx_gear's dividers, generated at the kit buffer after each divider flop

The crossings are constrained as they are built. clear, words and ui_offset leave hs_ctrl's clk125 flops and
change only while the strobe side is held clear, so they take an 8 ns maximum delay with no hold check.
The FIFO's entries, its Gray write pointer and ended reach clk125 within one clk125 period, the pointer
and ended within 2 ns of their launch into the first synchroniser flop. The pair hand-off from the divided
clocks to the strobe clocks is a two-cycle path. q_rise and q_fall arrive 528 ps (slowest decision at ss)
and 151 ps (fastest clock-to-q at ff) after the strobe edge at the port. The slicer fires on the strobe
ahead of rx_gear's clock tree, so the launch stays at the port's edge and the capture flops' tree latency
counts in full against the 151 ps on hold. Setup takes 40 ps of strobe uncertainty (buffer skew and the
duty-cycle budget), hold 10 ps.

The flow runs CORNERS = slow fast at 45 % utilisation with fanout 8 on the clock tree (clusters of 8,
buffers every 100 um), global routing with less capacity on Metal2 and Metal3, and tracks on the cells'
grid. After the clock tree, flow/post_cts.tcl places a delay cell on each pair flop's input, because the
flow's repair with both corners loaded gives the divided clocks the other corner's latency and misses the
hand-off's hold at slow, and sets both divider flops at double drive. The results of one run on this tree
(``python3 flow/run.py``, 8-core machine with other runs beside it) are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 0.088
     - 0.318
   * - Worst hold slack (ns)
     - 0.154
     - 0.103
   * - Detailed router violations
     - 0
     -
   * - Cells (fill cells left out), core area, die
     - 10,454, 274,925 um2, 567.6 um square
     -
   * - Wall and CPU time, one core
     - 1,261 s, 1,094 s
     -
   * - The same in the clean-clone CI run of 004b006, beside the unit tests and the lane's decks
     - 1,670 s, 1,145 s
     -

The worst setup path at slow is rx_gear's divider of clkb into its closing flop (0.088 ns), with q_rise into
its capture flop next (0.113 ns); the worst hold at fast is within the word window's shift register of
word_clk (0.103 ns), and q_rise's hold into its capture flop at fast is 0.155 ns.

signoff starts the flow bench at each of its three corners, because the area row holds at every corner,
and no transistor corner bears on the flow. The first start runs the flow in ``build/flow/run``; the others
wait on its lock and print the figures it left in ``build/flow/run.record`` with ``reused = 1``. The record
is keyed by a digest of every file in ``flow/`` and ``rtl/``, so a change there runs the flow again, and a
failed run fails every start without being run again. ``.ci/run`` starts the flow in the background after
the build, beside the unit tests and the lane's decks, so that it does not start last in the lane's
sign-off, where the rows' order puts it; CI fails if that run fails.

.. image:: img/logic_layout.png
   :width: 40%

7 Link model
============

7.1 Equations
-------------

The link model (``model/``, built by ``make model`` into ``build/model/hs_link``) clocks the Verilated
hs_ctrl and rx_gear at 125 MHz and simulates the read link bit by bit. The DRAM sends exactly the BURST
words of PRBS7 asked for, from the seed 0x7F, with the framing of section 6.3. Its preamble starts LATENCY
clk125 cycles after rd_req, and bit 0 leaves four UI later. A read whose first bit follows the last bit of
the read before runs on seamlessly, with no postamble or preamble between them. DQ idles high between
bursts.

The DQ voltage at the slicer input is a superposition of the transistor step responses of the read path:

    v(t) = V_H + sum over rising bits k of (r(t - kT) - r(0)) + sum over falling bits k of (f(t - kT) - f(0))

where r and f are the rising and falling step responses (read_rise_v and read_fall_v), V_H = f(0) and T is
the UI. Each table is corrected by a ramp from zero at its start to the other table's start level at its
end, so that r ends at f(0) and f ends at r(0), and a rise and a fall return the line to where it started.
The measured tables end 0.1 mV apart, which would otherwise add 0.1 mV a cycle to a long burst. Over 10^5
alternating bits the level of a high bit moves by less than 10^-10 mV (``hs_link drift``). A strobe edge passes the receiver only after bias_en plus the receiver start-up, and only while
rx_en is high. Edge k samples DQ at

    t_k = kT + s(edge, trim) + d(code) - d(0) + delta + j

where s is the DRAM-edge-to-slicer-clock delay for a rising or falling DQS at the trim code (strobe_rise_s,
strobe_fall_s), d the delay table, delta the shift of the DQS crossing while the DQS reference is still
waking, and j a Gaussian jitter. A rising DQS clocks q_rise and a falling one q_fall. Each slicer decides

    x = v(t_k) + n - Vref(t_k) - offset,   q = 1 if x >= x_min, 0 if x <= -x_min, a fair coin otherwise

with n a Gaussian noise, offset the slicer's own (slicer_offset_v) and x_min the smallest overdrive that
resolves in the time it has (slicer_min_v). After vref_en rises, Vref follows vref_dq_v[code] times the
wake fraction, and a code change follows the same curve scaled from the old value to the new one. Noise and
jitter come from a fixed-seed generator (mt19937_64).

The ZQ comparator decides on the model's divider: with sel low the pin is VDDQ R_ZQ / (R_pu + R_ZQ) and
more conductance is needed when it is below the divider, and with sel high the midpoint is
VDDQ R_pd / (R_pu + R_pd) and more is needed when it is above. The comparator's offset is added with swap
low and subtracted with swap high, and q = more XOR swap.

The model sets the registers as firmware would. VREF_WAIT is the time the wake curve needs to come within a
quarter of a ladder step, plus two cycles. BIAS_WAIT is the receiver start-up plus one cycle. CODES_PER_UI
is the UI divided by the mean delay step, and the Vref sweep covers the taps between the read levels.

7.2 Parameters
--------------

Every parameter is measured on transistors at the corner by the model bench (bench model), which runs the
block runs through the corner's own models, calls the model's ZQ calibration for the codes, runs the blocks
at those codes, writes the set and runs the link. The committed sets ``tests/cases/model_tt.txt``,
``model_ss.txt`` and ``model_ff.txt`` are written by ``make model-cases`` and are read by the logic bench.
The table below lists them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - seg_pu_ohm, seg_pd_ohm
     - One segment at 0.5 VDDQ against code, DC (ZQ tables)
   * - zq_resistor_ohm, zq_divider_v, zq_offset_v
     - Board resistor (240 ohm), the zq level's divider and the comparator's offset, from a short search
   * - read_rise_v, read_fall_v
     - Bench DRAM stepping through the channel into the DQ pad with the termination at the found codes,
       the receiver and slicer inputs on it
   * - write_rise_v, write_fall_v
     - The driver at the found codes stepping into the channel and the DRAM pin (read, not yet used)
   * - vref_dq_v, vref_dqs_v
     - One DC sweep of the ladder codes with the read levels on the pads, and a second with 10 Mohm from
       each output to ground for the ladder's output resistance
   * - vref_wake_frac
     - Ladder output after en rises, as a fraction of its final value
   * - rx_bias_start_s
     - DQS receiver from bias_en to a valid output
   * - strobe_rise_s, strobe_fall_s
     - One run of the whole strobe path (receiver, delay line at code 0, strobe buffer, slicer load) and
       the receiver alone at trim codes 0, 4, 8, 12 and 15, with the other codes from a cubic fit in the
       DQS reference level. The receiver alone is loaded by the delay line's input stage held idle. In
       both runs each reference is the ladder's level behind the ladder's output resistance and decaps
   * - dly_s
     - Six short runs of the delay line (coarse taps from chain-node crossings, fine spans at taps 0 and 30)
   * - slicer_offset_v, slicer_min_v
     - Slicer pair, nominal, with its clocks from the strobe buffer. The offsets are found by bisection
       over 12.5 mV either side of zero to a 49 uV bracket, with the data held over the run, one slicer
       after the other, and the resolution is scored with each slicer's bits centred on the edges
       that its own clock makes
   * - noise_v_rms, jitter_s_rms
     - Stated: 2 mV rms (four times the kT/C noise of the slicer's integrating nodes) and 5 ps rms (the
       DRAM's DQS and the strobe path together)

The delay table agrees with the full sweep of the dly bench within 0.58 ps at ss and 0.48 ps at ff
(``make delay-table-check``), and takes about 110 CPU s a corner. The receiver against trim code, the
strobe path run and the slicer offset search are shortened forms of earlier runs. ``make model-runs-check``
runs each beside its full form at one corner (all sixteen trim codes through the ladder with the whole
delay line as load, the path with its ladder, the search over 50 mV in eleven trials) and fails when a
difference exceeds its tolerance. The table below gives the largest differences, short form less full
form.

.. list-table::
   :header-rows: 1

   * - Difference
     - tt
     - ss
     - ff
     - Tolerance
   * - Strobe table entry, largest of both edges and all codes (ps)
     - -0.89
     - 0.35
     - 1.10
     - 2
   * - Receiver bias start-up (ps)
     - 0.09
     - 0.05
     - -0.11
     - 5
   * - Slicer offset, rise / fall (mV)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0.1
   * - Smallest resolved overdrive
     - equal
     - equal
     - equal
     - equal

With the shortened forms the model bench's block runs took 228, 197 and 221 CPU s of ngspice at tt, ss
and ff, one corner at a time beside other work on the machine. The same bench took 366 CPU s at tt in that
sitting before the shortening, of which the receiver against trim code took 142 s (now 11 s). The link
takes about 5 CPU s. Inside the whole sign-off of the clean-clone CI run of commit b372b2c the block runs
took 214, 210 and 220 CPU s at tt, ss and ff. The figures below are from ``make model-cases`` on this tree
(schematic), whose block runs wrote the committed parameter sets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Read high / low at the DQ pad (mV)
     - 1199.0 / 608.0
     - 1139.0 / 573.1
     - 1258.9 / 632.0
   * - Strobe delay, DRAM edge to slicer clock, rise / fall, code 0 (ps)
     - 1239.2 / 1251.6
     - 1484.7 / 1493.8
     - 1083.0 / 1079.7
   * - Receiver bias start-up, at one UI resolution (ps)
     - 994
     - 971
     - 525
   * - Slicer offset rise / fall, nominal (mV)
     - 2.32 / -2.03
     - 1.64 / 1.68
     - 3.00 / 0.27
   * - Smallest overdrive resolved in time (mV)
     - 1.98
     - 3.97
     - 0.79

7.3 Results
-----------

The link runs ZQ, training at 2 Gb/s and at 1 Gb/s, then idle with the ladder and receiver bias off,
idle exit at 2 Gb/s, idle again, a rate change and idle exit at 1 Gb/s, with no training after the first.
Errors are counted from the first read that hs_ctrl permits. The figures below are from the model bench
at each corner (seed 1, ``make model-cases`` on the tree before the slicer pair was drawn, whose block runs
wrote the committed parameter sets, beside three lane runs), so they rest on the schematic slicer pair. Training takes more cycles than on single reads, for its lead-in reads. They are estimates with 2 mV rms noise and 5 ps rms jitter, and 10^6 bits show
no error rate below about 10^-6.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ZQ codes, pull-up / pull-down
     - 21 / 20
     - 28 / 29
     - 11 / 12
   * - 2 Gb/s: delay code, UI offset, Vref code, DQS trim
     - 78, 2, 35, 8
     - 33, 2, 35, 8
     - 46, 1, 35, 6
   * - 1 Gb/s: delay code, UI offset, Vref code, DQS trim
     - 115, 1, 36, 8
     - 58, 1, 35, 8
     - 185, 1, 35, 6 (crossing rule)
   * - Training time, 2 Gb/s / 1 Gb/s (clk125 cycles)
     - 439,765 / 614,970
     - 440,965 / 602,690
     - 445,668 / 625,204
   * - Errors after idle exit, 2 Gb/s / 1 Gb/s (bits checked at each rate)
     - 0 / 0 (1,000,080)
     - 0 / 0 (1,000,080)
     - 0 / 0 (1,000,080)

The training pass map at tt (link model, 2 Gb/s) is shown below, with the chosen point marked
(``make pass-map``).

.. image:: img/pass_map_tt.png

The model's read eye is compared with the lane's at every corner. ``hs_link eye`` runs at the lane's codes
on the same 127-bit pattern, noiseless and at settled references, and both eyes are taken by one routine
on the same two bursts. The table below gives the result (bench lane, schematic, the run of section 4).
The write path is not simulated by the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Transistor read eye (mV, UI)
     - 314.1, 0.82
     - 295.3, 0.82
     - 330.0, 0.84
     -
   * - Model read eye, same codes and bursts (mV, UI)
     - 305.2, 0.835
     - 290.1, 0.83
     - 324.4, 0.85
     -
   * - Error in height / width (%)
     - 2.82 / 1.83
     - 1.75 / 1.22
     - 1.72 / 1.19
     - 20 at tt

7.4 Read bathtub
----------------

The read bathtub is taken on the link model after training (``hs_link bathtub``, ``make bathtub``). The
delay code is stepped from the trained code to both walls at the trained UI offset, Vref and trim. At each
code 1,000,080 bits of PRBS7 are counted. The bit error ratio is also estimated from each compared bit's
noiseless margin at the slicer, its offset included, over the noise and the jitter times the local slope.
Both are estimates with 2 mV rms noise and 5 ps rms jitter. The table below gives the widths on the
committed parameter sets (seed 1, ``make bathtub`` at tt and ``hs_link bathtub`` at the others).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, 1 Gb/s
   * - Trained delay code (UI offset)
     - 78 (2)
     - 33 (2)
     - 137 (2)
     - 114 (1)
   * - Width at an estimated BER of 1e-12 (UI)
     - 0.700
     - 0.691
     - 0.697
     - 0.889
   * - Width with no counted error in 1,000,080 bits a code (UI)
     - 0.721
     - 0.716
     - 0.740
     - 0.902
   * - Centre of the 1e-12 width from the trained point (UI)
     - +0.013
     - +0.003
     - +0.004
     - +0.005

The widths are narrower than on the earlier channel ladder (0.749, 0.724 and 0.763 UI at 1e-12), as the
lane's read eyes are. At ff the bathtub's own training took the window at UI offset 2 (code 137), where the
model bench's link took offset 1 (code 46); both are windows that the rule allows.
The estimate is first order in the jitter. On the early wall the sample sits on the bend of the bit's own
settling edge, where the slope changes within a few sigma of the jitter, so the estimate is 1.5 to 3 times
below the counted ratio at 10^-4 to 10^-6. Taken over the jitter's distribution instead, the 1e-12 width is
about 0.006 UI smaller (0.694 UI at tt). The bathtub at tt is shown below.

.. image:: img/bathtub_tt.png

8 Open items
============

The rows of the specification that are not met yet, and the parts not built yet, are listed with their
reasons in ``signoff/pending``, which CI prints. The items that bear most on this datasheet are the
slicer's slowest decision, 527 ps at ss against the 470 ps high phase (section 4.2), the flow's time, one
run of about 1,100 CPU s alone and 1,145 CPU s beside the tests and the lane's decks in CI (section 6.4), the
lane's stage in CI, 33 minutes against 30 with the whole run at 39 minutes on eight cores (README), the
kick capacitor's non-quasi-static simulation, which signoff's extraction does not serve (section 4.2), the
gate opened inside the preamble, which fails its edge count (section 4), the open cases of the strobe path's review (S6, S10, and S8's mismatch and insertion), the delay line's fine
steps across a coarse boundary and the return loss at the read's low level at the crossed corners (section
4.1), and the short first write DQS pulse
after the driven-low write preamble (416 ps at 2 Gb/s, section 6.3). The committed parameter sets of the link model and the figures of section 7 come from the model bench on
the schematic slicer pair. Rerun on the drawn pair (``make model-cases``), the sets give slicer offsets
(rise / fall) of -1.15 / -1.15, -1.73 / -0.32 and -0.46 / -0.46 mV at tt, ss and ff, the logic bench
(``make logic``) passes its 39 cases on them, and training lands at delay codes 72, 26 and 130, all at
UI offset 2. The sets were not replaced, so that section 7 and
the sets stay one run. The driver's rising and falling delays
differ enough to shorten DQS's high time at the DRAM's reference by about 35 ps; the strobe gate makes up
for it on DQS, and the DQ bits carry the same imbalance uncorrected, with no write error at any corner.

The TX DQS code is set open loop from the model's delay table, which is measured on the RX line. At tt it
came out 6 codes (about 46 ps) below a search on the TX line itself in an earlier run of the lane, and the
writes still passed at every corner. Write training or a table of the TX line would remove the difference.
