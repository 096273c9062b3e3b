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

4.5 Write DQS duty cycle (open)
  The write at ss has 5 errors in 127 bits. DQS is high at the DRAM's reference for about 340 ps of each
  1 ns at ss, 430 ps at tt and 473 ps at ff. With a clean 1 GHz clock into the driver alone at tt, the
  pre-driver keeps the pull-down on for about 690 ps and the pull-up for about 410 ps of each cycle at the
  lane's slew setting, and the pad is high for 375 ps. At the slowest setting the pre-driver nodes no longer
  swing at 1 GHz. The same imbalance moves DQ edges by their direction. Not fixed yet: the pre-driver's
  turn-on and turn-off paths need balancing for both edges.

5 Strobe path
=============

5.1 Delay line shorted to its code inputs
  Rail nets were named c0 to c4, the names of the code ports. The rails are named pos and neg.

5.2 Coarse steps alternating at ss
  Selector inputs loaded one rail at each stage, and rising and falling crossings differ, so coarse steps
  alternated by 8 to 15 ps. A disabled dummy selector input sits on the unused rail, and stage PMOS is 2.4
  times the NMOS.

5.3 Steps alternating through the tap selector
  One select polarity came straight from the code input and the other through an inverter (3 to 6 ps).
  Both polarities are buffered inside the cell.

5.4 Fine span not tracking the coarse tap
  An NMOS-only switch is weak at ss, so the fine span's ss/ff ratio was 1.77 against the tap's 1.97. The
  switch is a transmission gate onto an inverter-shaped MOS load.

5.5 Uneven first taps
  The two rails start one gate apart and take about six stages to settle. The first tap is at stage 6.

5.6 Delay sweep too slow
  256 separate transients cost 10 to 40 s a code. The dly bench runs one transient a coarse code, with the
  fine bits stepped between edge pairs of a 1 GHz clock.

5.7 Edge history in the delay
  The first edge out of a settled line is about 30 ps slower. The first edge pair of each run is dropped.
  The second was still about 4 ps off, part of the boundary-step error (-1.8 ps) that failed the monotonic
  row at ss with the first line. The injection line (5.21) meets the row.

5.8 Strobe buffer skew
  A two-stage path against a three-stage path gave 10 to 20 ps of skew. Cross-coupled pairs bring it under
  3 ps into 25 fF, but with the real slicer load it was 21 ps at ss.

5.9 DQS receiver delay
  About 300 uA of tail at ss (a DC run gives 75 uA of bias, not the 35 uA first written), a slow mirror pole
  on the rising edge and two restoring inverters gave 309 ps at ss against 150 ps, with the rising edge
  about 110 ps behind the falling one at tt. At 1 GHz the output pulses shrank to 250 ps at ss.

5.10 Slicer offset from the SR latch
  The fall slicer read -35 mV and the rise slicer +1 mV at nominal, because a NAND SR input loads its latch
  node differently in each SR state (about 10 mV of hysteresis). Two inverters sit between each latch node
  and the SR latch.

5.11 Slicer offset spread
  Sigma was 10 to 13 mV. Minimum-length devices carry the kit's fixed length spread, and the reset PMOS
  currents mismatched at the clock edge. Input pair 6/0.35 um, latch 3/0.2 and 1.5/0.2 um, reset 2/0.26 um
  give 5 to 6 mV.

5.12 Slicer resolution at ss (open)
  10 mV resolves in 412 ps at ss against the plan's 300 ps. At 1.14 V and 95 C the two thresholds nearly
  fill the supply, so the latch outputs sag to about 0.55 V where both pairs are barely on. Size sweeps
  moved it by less than 10 %. The decision still lands inside the 500 ps evaluation half-cycle.

5.13 Vref low at the top code
  A PMOS enable switch at the top of the ladder dropped 6 mV at 73 uA. It was removed, and one 40 um NMOS at
  the bottom is the enable (0.6 mV error).

5.14 Vref settling
  The 0.5/1 um gate tree was about 16 kohm and settling took about 380 ns with 4 pF. The gates are 1/2 um.

5.15 Vref ripple at ff
  The ff capacitor corner gives 3.65 pF of 4 pF, and ripple reached 5.25 mV. The decoupling is 5 pF
  (4.08 mV).

5.16 Offset printed once per search run
  ngspice runs every ``.meas tran`` line after every transient, so the search printed many offsets. The
  figures are echoed from the control block once the search ends.

5.17 Strobe buffer too slow
  The two- and three-stage paths with cross-coupled pairs took 172 ps at tt and 240 ps at ss, because the
  pairs fight every edge. clk now has two stages and clkb one smaller stage sized to match into the slicer
  load, with no cross-coupling (95 ps at tt, skew under 3 ps). A cross-coupled output pair was tried on the
  new paths and raised the skew to 14 to 27 ps, since it holds clkb against its small driver.

5.18 Two-stage DQS receiver
  An NMOS pair with diode loads followed by a self-biased complementary stage did not toggle at ss, because
  the diode loads left its outputs near 0.4 to 0.5 V. The receiver is one mirror stage with ref on the
  mirror side, so that one inverter follows.

5.19 DQS receiver edges unequal
  With equal mirror and load widths the falling delay trailed the rising one by about 100 ps at ss. The
  load is 1.3 times the mirror.

5.20 DQS receiver stuck near 160 ps at ss
  More tail current did not help, because the mirror pole limits the pull-up of the output node. A 60 fF
  MIM capacitor from the input to the mirror gate kicks the load, giving 136 ps at ss.

5.21 NAND-pair delay line
  An injection line of NAND pairs is monotonic by construction, but a pair took 63 ps at ff and 122 ps at
  ss, twice the tap that three fine bits can split into steps under 14 ps. The line is one tristate mux a
  stage, with the edge injected at the selected stage.

5.22 Odd and even taps alternating
  Stages invert, so neighbouring taps inject from the true and the complement input and meet rise and fall
  in turn. Taps alternated by up to 35 ps at ss. The PMOS are 2.2 times (pass) and 2 times (inject) the
  NMOS and the two input drivers are trimmed, leaving about 1 ps at ss and 3.4 ps at tt.

5.23 Long first tap
  A doubled stage 0 carrying half the fine loads made the step from code 0 to 8 about 100 ps at ff. The
  fine loads moved to two inverters after stage 0, which is now an ordinary stage.

5.24 Fine span short in the sweep
  The largest step was 17.0 ps at ss with a 0.147 um fine unit, where a static-code probe had predicted
  13.6 ps, because the fine span in the switching sweep is about 4 % below the static one. The unit is
  0.156/0.229 um (15.1 ps).

6 Decoupling and simultaneous switching
=======================================

6.1 Replay stopped at the first step
  A current source carrying all 14,000 recorded points, femtosecond-spaced just after zero, stopped the run
  with "timestep too small". The record is thinned to the fewest points within 30 uA a lane.

6.2 Operating point of nine lanes
  ngspice's direct first attempt on nine identical lanes met a singular matrix. The decks use
  ``.option noopiter``.

7 Measurements
==============

7.1 Eye coverage check
  Rounding put the stop time a hair short of t0 + n UI, and a waveform that covered every bit was refused.
  The check allows 1e-6 UI at each end.

8 Lane
======

8.1 Vref table too slow
  An operating point for each of the 64 Vref codes took 130 s at tt. The codes are found by a bisection in
  one ngspice run (32 s), since the ladder rises with code.

8.2 Operating points of the lane decks
  The operating point of the read strobe deck took 49 s, because ngspice's direct attempt and gmin stepping
  both failed before source stepping converged. The lane decks go straight to source stepping
  (``noopiter gminsteps=0``), 8 s.

8.3 Read strobe insertion
  The read strobe path (receiver, delay line at code 0, strobe buffer) took 1.38 ns at tt against the
  plan's 400 ps. No code put the sample half a UI into a bit with a UI offset of two or less, so the lane
  took an offset of three and bit 0 of a burst had no strobe edge (plan review S1). The delay line's
  selector alone took about 520 ps at tt. The three blocks were redesigned (5.17 to 5.24), and the path now
  takes 624 ps at tt, 856 ps at ss and 470 ps at ff at code 0, so every corner reads from bit 0.

8.4 Lane bench past its time limit
  In CI the three corners' lane benches ran beside the short benches, and the typical write deck had not
  finished after the bench's 100 minutes. Every bench source's PWL or PULSE corner was an ngspice
  breakpoint, after which the step is cut tenfold and the order drops to one. In a 12 ns slice of the read
  deck the sources' breakpoints cost 22 % of the time points (1,402 against 1,097), and in the first 26 ns
  of the write deck the replay sources' points cost 26 % (3,423 against 2,525). Bench waveforms and replay
  currents are now pwl() of B sources, which set no breakpoints, and the lane decks keep only their probes.
  Looser tolerances were tried and dropped: trtol=20 and reltol=2e-3 saved a quarter of the steps but moved
  the slicer clock edges by up to 20 ps and 14 ps. KLU was slower than the default solver on these decks.

8.5 pwl() past its last point
  The first lane run with B sources lost its receiver enable 3.5 ns after it rose, because pwl() carries the
  last segment's slope on past the last point. Every pwl() waveform now ends with a point at 1 s that
  repeats the last value, and the unit tests check the held value in ngspice.

8.6 Singular matrix while stepping the operating point
  With the new strobe path, one strobe run at tt printed a singular-matrix warning during source stepping
  and then completed the stepping. The bench had voided every run that printed the words. A singular-matrix
  warning now voids a run only when no completed stepping follows it, and unit tests hold both cases.
