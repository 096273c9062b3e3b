================
Design failures
================

Each failure met while the slice was built is kept here with its cause and its fix, grouped by block.

1 Channel
=========

1.1 Too little loss
  The first ladder gave 2.3 dB at 1 GHz. It had been sized as a low-loss line, but 6 dB within 0.5 ns
  needs about 50 ohm of series resistance at 1 GHz. The skin-effect ladder was fitted to a square-root rise
  and scaled to 6.0 dB.

1.2 Too much loss at DC
  A ladder fitted from 50 MHz gave 16 ohm and 1.6 dB at DC, because the ladder cannot fall below its first
  resistor. It was refitted from 30 MHz, giving 12 ohm and 1.2 dB.

2 Sizing tables
===============

2.1 Device names in the sweep loop
  Text after ``$length`` in a device name was read as part of the variable's name. It is written as
  ``{$length}``.

2.2 Analysis run twice
  ngspice in batch mode set the circuit up again after the control block, and the last measurement failed.
  The transient moved into the control block, which ends with ``quit``.

2.3 Tables lost between corners
  signoff empties a bench's run folder on every run. Each table is made right after its own run.

2.4 Crossing before the start time
  The edge finder accepted the interval holding the start time without checking the crossing itself. It
  now compares the interpolated time with the start time. A unit test caught it.

3 Serializer
============

3.1 Bench too slow
  A step cap of 2 ps on about 2,000 transistors did not finish in 10 minutes. The bench steps at 10 ps.

3.2 Slow mux2
  A clocked inverter into an output inverter put two stages after the clock: 274 ps clock to q and 18 to
  22 ps of distortion at ss. The clocked stacks now drive q directly, with d0 inverted ahead of them
  (212 ps and 6.3 ps).

3.3 Bench clock duty cycle
  An sg13g2_inv_2 into an sg13g2_inv_8 gave ck1g a 510/490 ps duty cycle, which read as 22 ps of serializer
  distortion. Bench clocks use an sg13g2_inv_4 into an sg13g2_inv_4, within 3.4 ps of 500 ps.

3.4 Splitter phases
  The clock splitter's pass gate, first equal to the inverter and then half of it, left the phases 6 to
  11 ps apart. At 0.5/0.25 um a drive unit they stay within 5 ps at every corner.

3.5 Three-stage splitter
  A buffered three-stage splitter took 145 ps of insertion delay at tt. The splitter is two stages.

3.6 Hold at the 1 GHz stage
  With equal splitter drive the 1 GHz stage had 26 ps of hold margin at ff. Lower drive towards the
  250 MHz stage (drives 2, 1 and 3) gives 39 ps.

4 Driver
========

4.1 Pad capacitance
  Receive-mode pad capacitance was 2.3 pF against 1 pF. rppd legs repeated with ``m`` gave about 1.5 pF of
  resistor body, and floating channels hung behind the resistors. rhigh legs are widened, not repeated,
  the switch order is chosen per side and the switch share is 32 %, giving 0.6 pF.

4.2 Slew limited near 3 V/ns
  Stacked tri-state slew branches loaded the gating stage and pun lagged pd. Each slew step has its own
  NAND and NOR in thermometer order, and the pun path is 2.4 times the pd path.

4.3 Measurements read as failed
  After the control block ngspice ran another operating point and evaluated the measurements again. The
  control block ends with ``quit``.

4.4 Sweep table lost
  Vectors made after the first analysis belong to that analysis's plot and were lost. They are made before
  any analysis.

5 Measurements
==============

5.1 Eye coverage check
  Rounding put the stop time a hair short of t0 + n UI, and a waveform that covered every bit was refused.
  The check allows 1e-6 UI at each end.

6 Lane
======

6.1 Vref table too slow
  An operating point for each of the 64 Vref codes took 130 s at tt. The codes are found by a bisection in
  one ngspice run (32 s), since the ladder rises with code.
