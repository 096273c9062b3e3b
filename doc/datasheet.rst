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
ZQ-calibrated segments. DQS is a second driver fed from ck1g through a delay line set a quarter clock after
DQ. The receive path takes DQS through an NMOS-input receiver, a delay line and a strobe buffer to two
StrongARM slicers, which capture DQ on both strobe edges against a reference from a 6-bit resistor ladder.
The delay line is one chain of 32 tristate stages into which the strobe is injected at the stage that the
coarse code selects, followed by 3-bit fine loads, so its insertion at code 0 is a single stage.

The design rests on pre-driver slew-rate control, with on-die decoupling for each buffer sized against that
slew rate and against the package resonance, as in the SSO simulation methodology paper (Figure 6), and
damped by a kit resistor. The pre-driver crosses from VDD to VDDQ through averaged NMOS and PMOS paths to cut
delay push-out, as in the graphics DRAM noise-reduction paper (Figures 8.2.1 and 8.2.2).

Every figure in this datasheet comes from ngspice runs of the schematics with the kit's models, junction
areas and estimated wire loads. No block is drawn yet, so nothing here is from an extracted layout, and the
C++ link model is not built, so nothing is from the model.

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
     - 101 kit cells, 1,926 transistors
     - 16:8 gearbox at 250 MHz, synthesised by Yosys to sg13g2 cells
   * - serializer
     - ``cells/serializer.spice``
     - 7 mux2 cells and 3 clock splitters, 240 transistors
     - 8:1 tree, d0 first
   * - predriver
     - ``cells/predriver.spice``
     - 118 transistors
     - Averaging VDD to VDDQ crossing, four slew settings, hi-Z and termination modes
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
     - Two MOS capacitors, one rsil resistor
     - 421 pF, 61 % behind 3 ohm
   * - dqs_receiver
     - ``cells/dqs_receiver.spice``
     - 13 transistors, one rhigh resistor, one MIM capacitor
     - NMOS-input amplifier with mirror load, biased tail and a 60 fF kick capacitor onto the mirror gate
   * - delay_line
     - ``cells/delay_line.spice``
     - 580 transistors
     - 32 injected coarse stages and 3-bit fine loads, code = 8 x coarse + fine
   * - strobe_buffer
     - ``cells/strobe_buffer.spice``
     - 6 transistors
     - clk through two inverters, clkb through one matched inverter
   * - slicer_pair
     - ``cells/slicer_pair.spice``
     - 54 transistors
     - Two StrongARM latches with SR outputs
   * - vref_ladder
     - ``cells/vref_ladder.spice``
     - 333 transistors, 290 rppd, 2 MIM
     - 64 DQ taps from 0.50 to 0.95 VDDQ, 16 DQS taps from 0.70 to 0.80 VDDQ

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

VDDQ and VSSQ each reach the die through 0.5 nH and 0.1 ohm. The channel is the project's own 40 ohm RLGC
ladder with 6.0 dB of loss at 1 GHz and 500 ps of delay. The DRAM end is a bench model with a 40 ohm POD
driver and termination, 60 ps edges and 200 fF pads.

4 Characteristics
=================

The lane figures below come from the lane bench (``benches/lane.py``) run by ``signoff sim`` at each corner,
on the schematics. Each corner writes the 127-bit pattern in two bursts of 64 and 63 bits (compared at the
DRAM model after the pipeline fills) and reads it back in two bursts after a two-clock preamble, each burst
in its own deck. The codes are found in the bench from short block runs at the same corner, as the logic
will later find them on the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Write errors at the DRAM model (bits compared)
     - 0 (127)
     - 5 (127)
     - 0 (127)
     - 0 (127)
   * - Read errors at q_rise and q_fall (bits compared)
     - 0 (127)
     - 0 (127)
     - 0 (127)
     - 0 (127)
   * - First read bit compared
     - 0
     - 0
     - 0
     - 0
   * - UI offset of the read sample
     - 1
     - 2
     - 1
     - at most 2
   * - Read strobe insertion at code 0 (ps)
     - 624
     - 856
     - 470
     -
   * - Read eye height at the slicer input (mV)
     - 307
     - 285
     - 319
     - 150 at ss
   * - Read eye width at the slicer input (UI)
     - 0.875
     - 0.865
     - 0.87
     - 0.6 at ss
   * - Write energy with one eighth of DQS (pJ/bit)
     - 6.17
     - 5.62
     - 6.83
     - 20 at tt
   * - Lane CPU time per compared bit (s)
     - 23.5
     - 20.2
     - 28.0
     -

The write fails at ss because DQS is high at the DRAM's reference for only about 340 ps of each 1 ns. The
pre-driver keeps the segments' pull-down on for about 690 ps and the pull-up for about 410 ps of each cycle
at tt, and the same imbalance moves DQ edges by their direction.

The block figures below come from each block's own bench, on the schematic.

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
     - drv, codes from the DC sweep
   * - Pad slew at setting 2, rise / fall (V/ns)
     - 3.1 / 3.2
     - 2.2 / 2.2
     - 3.8 / 4.4
     - drv
   * - VDDQ to VSSQ noise, byte toggling PRBS7 (mV pp)
     - 53.5
     - 50.5
     - 56.5
     - sso, slew setting 3
   * - Push-out from simultaneous switching (ps)
     - 32.0
     - 39.0
     - 28.4
     - sso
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
   * - Delay-line insertion at code 0, rising edge (ps)
     - 423 (probe deck)
     - 596
     - 316
     - dly
   * - Delay-line range (ps)
     - not run
     - 2,688
     - 1,408
     - dly
   * - Delay-line step, largest / smallest (ps)
     - not run
     - 15.1 / 7.1
     - 6.7 / 1.2
     - dly
   * - DQS receiver delay, rise / fall (ps)
     - 108 / 110
     - 136 / 137
     - 89 / 88
     - dqs_rx, through the channel
   * - Strobe buffer delay / clk to clkb skew (ps)
     - 95 / 0.4
     - 131 / 2.1
     - 71 / 0.3
     - strobe, real slicer load
   * - Slicer offset, mean +- 3 sigma over 20 samples (mV)
     - -9.6 to 23.2
     -
     -
     - slicer
   * - Slicer resolution of 10 mV (ps)
     - 276 to 291
     - 412
     - 231
     - slicer
   * - Vref largest error / kickback ripple (mV)
     - 0.51 / 3.0
     - 0.61 / 2.2
     - 0.53 / 4.1
     - vref
   * - Vref settling after enable (ns)
     - 339
     - 474
     - 246
     - vref

5 Open items
============

The rows of the specification that are not met yet, and the parts not built yet, are listed with their
reasons in ``signoff/pending``, which CI prints. The items that bear most on this datasheet are the write
DQS duty cycle at ss, the open cases of the strobe path's second review (doc/design_review.rst, S5 to S10),
and the missing ZQ block, logic and link model.
