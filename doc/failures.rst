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

1.3 Line impedance far from 40 ohm below 1 GHz
  In each ladder section the skin branch's first inductor (928 pH in a package section against 359 pH in the
  line) carried the current at low frequency, so the line measured 67, 52, 52 and 50 ohm at 0.1, 0.5, 1
  and 2 GHz, with an S11 of -10.9 dB into 40 ohm. The channel is now a 40 ohm line whose dielectric carries
  most of the loss, and channel_check holds |Z0| at the four frequencies and S11.

1.4 Lossy dielectric that no stable poles fit
  A loss tangent of 0.3 with a constant capacitance is not causal, and the vector fit kept 6 to 10 % rms
  error for any number of poles. The dielectric is a wideband Debye term, whose capacitance falls with
  frequency, and the skin term's internal inductance is sized to offset that fall in |Z0|.

1.5 Step response that creeps past the model's tables
  With the skin resistance rising as the square root of frequency down to DC and the Debye band from
  10 MHz, the read step was still 5.8 mV short of its level 10 ns after the edge, and the model bench
  refused the step tables. The skin term now sets in at 40 MHz and the Debye band starts at 50 MHz, and the
  step settles within 0.4 mV of 0.49 V in 10 ns.

1.6 Matched fit that pulled the read levels together
  The first fitted channel was a matched two-port with 0.99 of S21 at DC, which is an attenuator with a
  path to ground. The read high level fell to 1.168 V and the low level to 0.600 V at tt, and the trained
  DQS trim sat at code 1. The two-port is now scaled to pass DC and the line's 1 ohm of DC resistance
  stands beside it as two series resistors.

1.7 Reference ladder that failed source stepping
  The refit ladder ran on its own but failed source stepping in the lane's read deck while each Debye
  branch had its resistor on the line node. With the capacitor on the line and the resistor to ground it
  converges.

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

4.5 Write DQS duty cycle
  The write at ss had 5 errors in 127 bits. DQS was high at the DRAM's reference for about 340 ps of each
  1 ns at ss, 430 ps at tt and 473 ps at ff. In every slew step the NMOS that turns a pull-up step on was
  four to eight times narrower than the PMOS that turns it off, and the pull-down's turn-off NMOS was as
  narrow, so the pad's falling edge was fast and its rising edge slow. The pull-down gate drive of every
  step is now about twice as strong at about its first PMOS to NMOS ratio, and the pull-up's NMOS side is
  1.2 times. The wduty bench gives 507.7, 496.7 and 508.6 ps at tt, ss and ff.

4.6 Write duty bench too slow
  Every operating point of the wduty deck failed gmin stepping and took about a minute, so a sweep of the
  64 segment codes would have taken an hour. The deck bisects both sides at once with separate code
  sources, 8 points, and goes straight to source stepping.

4.7 Overshoot from widening only the NMOS
  Widening the pull-down stage's NMOS 2.2 times with its PMOS kept gave a high time of 635 ps at tt and
  705 ps at ss, because the high time follows the stage's strength as well as its ratio. The PMOS and NMOS
  of the stage are scaled together.

4.8 One ratio for every corner
  A common 1.35 times NMOS gave +39 ps at tt and 0 at ss, because ss moves about twice as fast as tt. A
  stronger pull-down stage at about its first ratio leaves a 12 ps spread across the corners.

4.9 Too much break-before-make
  The pull-up's NMOS at 0.8 times slowed the pad's rising edge to 115 ps at tt and cut the high time by 30
  to 45 ps. It is 1.2 times.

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

5.25 Gated line output too slow
  The first output NOR of the delay line (2 um signal PMOS, 6 um rail PMOS) slowed the only edge that
  leaves the idle state. At ss the code-0 delay rose by 35 ps and the line's fall minus rise went from
  +7.5 to -12.8 ps. The NOR has a 2.4 um signal PMOS, a 16 um rail PMOS and a 1.1 um NMOS.

5.26 Gated receiver output
  Gating the DQS receiver's output with en through a series PMOS raised its rising delay at ss from 136 to
  148 ps. The receiver keeps its plain output inverter, and the delay line's input gate on the same en
  blocks the strobe.

5.27 Termination lost in the trim deck
  ``alterparam`` followed by ``reset`` restored every altered source, so the termination ran at about
  100 ohm. The DRAM resistor is changed with ``alter`` and no reset.

5.28 Loop state lost between runs
  Vectors made with ``let`` vanish when an analysis starts a new plot. The trim search keeps its state in
  ``set`` variables and reaches plot vectors as ``{$plot}.name``.

5.29 DQS trim range off-centre
  Taps from 113 to 128 of 150 left the tt optimum at 36 ohm on code 3. The taps are 111 to 126 (0.740 to
  0.840 VDDQ), so the best code sits 3 to 8 codes from either end at every corner and termination.

5.30 Coarse code stepped inside one run
  The first short delay table lowered the coarse code one tap a period in one run. At ss that narrowed a
  pulse to about 350 ps, which then shrank about 9 ps a stage until the first stage lost it, and the
  predecode takes about 400 ps. The code never changes inside a run now, and the taps are worked out from
  the crossing times at every chain node.

5.31 Taps worked out from a run at another tap
  An edge injected at a tap slows the first stages below it by 38, 6 and 0.4 ps at ss, so counting only
  the first stage read the taps 5 ps short. The excess is applied over four stages, the odd taps are
  referred to a direct run at tap 15, and the lowest taps, where stage 0 is lighter, are run directly.

5.32 Fine span spread from tap 0
  Tap 0's fine span is about 5 % longer than the others', because its input comes from the inject mux.
  Spreading it over taps 1 to 14 put the table off, so every tap takes the span of the next measured tap
  at or above it.

5.33 Slow operating point of the short delay runs
  The direct operating point failed, and source stepping took 13.5 s of a 20 s run. ``noopiter`` takes
  1.2 s and moves the delays by at most 0.01 ps.

5.34 Matched strobe buffer slower than the paths it replaced (open)
  With identical output inverters behind an input stage and a pass gate or an inverter, the buffer takes
  201 ps at ss into the slice load, against 176 ps for the earlier clkb stage and 149 ps for its two-stage
  clk path, because clk now passes three stages. With the inner stages scaled alike, output inverters of
  8.6/14.6 and 10/17 um were 7 and 12 ps slower than 5.5/9.5 um and 4.5/7.5 um was 3 ps slower, and an
  input stage 17 % wider gained 2 ps, so the sizes stay at the fastest point found. Not mended.

5.35 Ties between the output inverter inputs
  Cross-coupled 0.3/0.5 um inverters between the inputs of the two output inverters slowed both clocks by
  7 ps at ss (213 against 206 ps), because the pass gate and the inverter that drive those nodes are
  small. The ties sit on clk and clkb instead.

5.36 Strobe figures read as ranges
  ``meas`` in the control block prints every result under its own name, so each delay measured at four
  loads reached signoff as a range beside the figure of the same name. The measures are written to
  measures.log and only the figures are echoed.

5.37 Mismatch skew of the matched strobe buffer (open)
  20 samples at ss reach 8.2 ps of skew at the slice load, against 9 ps for the earlier cell on a lighter
  load, with a sigma of 2.6 ps on the clk-rise pair and 2.2 ps on the clk-fall pair. The pass gate
  (1.6/2.4 um) and the complement inverter (1.9/4 um) are the smallest devices in either path, and the
  complement NMOS alone moves the clk-fall pair by about 3 ps for 5 % of its drive. Wider middle stages
  would load the input stage and raise the insertion further. On the wider slicer pair (14.9) with the
  pass gate's NMOS at 1.9 um (14.10), 20 samples reach 5.7 ps. Not mended.

5.38 Fall slicer read before it had resolved
  The slicer bench read both outputs at the end of a 3.1 ns run, which falls on the fall slicer's last
  evaluation while its latch is still resolving near the trip point. The fall slicer read about 2 mV
  below the rise slicer at tt with ideal sources on both inputs, and the shift followed the clkb phase
  when the slicers' clocks were swapped. Each decision is now read while its slicer is in reset and the
  SR latch holds it, in the slicer bench and in the model's offset search.

5.39 Slicer offset from the clock kickback on the data input
  With no mismatch the pair read 2.4, 1.0 and 3.2 mV at tt, ss and ff. Ideal sources on both inputs gave
  0 mV and an ideal reference alone 2.9 to 5.4 mV, so the offset came from the gate charge each evaluating
  edge draws from in, which recovers through 20 ohm and 0.8 pF while ref sits on the ladder's capacitor.
  ref now reaches the gates through a copy of the data input's source impedance (20 ohm rsil and a 0.8 pF
  MOS capacitor), which left -0.4, -1.4 and -0.6 mV.

6 Decoupling and simultaneous switching
=======================================

6.1 Replay stopped at the first step
  A current source carrying all 14,000 recorded points, femtosecond-spaced just after zero, stopped the run
  with "timestep too small". The record is thinned to the fewest points within 30 uA a lane.

6.2 Operating point of nine lanes
  ngspice's direct first attempt on nine identical lanes met a singular matrix. The decks use
  ``.option noopiter``.

6.3 Decap channel resistance hidden
  The 10 um decap fingers on the kit's quasi-static model showed none of their channel resistance. With the
  non-quasi-static model (rfmode=1) the old direct part keeps only 82 of its 164 pF at 1 GHz. The cell is
  built from 2 um fingers, every device instanced with rfmode=1.

6.4 Fingers grouped too far
  Ten fingers to one instance tripled the direct part's series resistance at 1 GHz (0.71 against
  0.22 ohm), so fingers are grouped in pairs (ng=2).

6.5 Start-up kick of the non-quasi-static decap (open)
  With rfmode=1 the die rails jump at the first time step of every transient. One cell on the package reads
  4.8 V across the rails at 25 fs, and the package rings for several nanoseconds (15 mV peak to peak between
  2 and 4 ns, 1.2 mV between 6 and 8 ns). A deck of the package and nine cells with nothing else on the
  rails failed with "timestep too small". The kit's compiled PSP restarts its non-quasi-static charge
  states from zero at the first time point, because the initial value of its idt is not passed on, and
  the kick grows with the number of collocation points (2.5, 4.8 and 6.1 V for swnqs 1, 5 and 9, none for
  0). No simulator option, operating-point method or instancing avoids it, because swnqs is fixed at 5 by
  the kit's card. A model card of the project's own with swnqs 0 would remove it and keep the decap's
  impedance within 0.4 %, but is not taken. The decap_start bench (nine cells, gmin 1e-10) gives a peak rail
  deviation of 2.9 to 3.1 mV from 6 to 38 ns at the three corners, where the lane's read bursts run.

6.6 AC measure voided
  ``.meas ac`` with ``vm()`` voided the AC run ("no data saved") unless the nodes were saved. The decap
  bench saves them.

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

8.7 Read replay count
  Checking the package's VDDQ current during a read gave 8.13 lanes, because the rail droops through the
  burst and the decaps supply part of the current. The read check weighs the replayed current against this
  lane's own.

8.8 Read replay skew
  A plain correlation of the read currents read -81 ps on a short window, while the edge crossings showed
  the replayed current 15 to 35 ps early. Nine lanes droop the rail and lower this lane's own current
  against the one-lane record. The read check matches slopes.

8.9 Write decks dearer after the pre-driver balance
  The write decks took 43 % more time points at ss (4,920 against 3,436). Runs of one write half that
  changed one thing each traced this to the balanced pre-driver's faster edges, which need 3 to 15 ps steps
  at every DQ and DQS edge: the earlier pre-driver gave 3,692 points, and the quasi-static decap 5,011 (more,
  not fewer). Looser truncation (trtol 10 or 14, reltol 2e-3, trap) saved up to 31 % but moved the DQS edges
  at the DRAM by about 1.5 ps a unit of trtol, so it was not taken. The write deck enables the TX line 8 ns
  ahead of capture and stops 1.5 ns after the last compared bit, which saves 9 % of its points at ss with
  the write figures unchanged.

8.10 Second write repeated the first write's bits
  hs_prbs reseeds while the write state is idle, so two writes back to back both sent pattern bits 0 to 63
  and the second write deck could not continue the first. The Verilated run that frames the write decks
  loads the generator with the state the first write left, during the second write's latency, and the
  RTL is unchanged.

8.11 Retimed tx_en on the delay line's enable would cut the last pulse
  The delay line's enable also gates its output, and the last pulse is still inside the line for up to a UI
  plus the insertion delay when the retimed enable falls (read from the netlist, not simulated). The
  retimed enable now gates dqs_ck ahead of the line, and a second flop and an OR keep the line enabled one
  strobe cycle longer.

8.12 Strobe gate that lengthened the DQS high time
  A pair of nand2_1 gates ahead of the delay line lengthened the DQS high time at the line output by about
  20 ps (533 ps against 513 ps), because its slow edge shifted the line's input switching point. The second
  stage is a nand2_2, which brings the high time within 9 ps of the ungated line at tt, ss and ff.

8.13 Second write burst matched one edge early
  PRBS7 bit 63 is 0 and follows the preamble's low, so burst b also matched one strobe edge early with no
  error. Burst a is found by its best match and burst b is read at a's position.

8.14 Replay count upset by framed writes
  Counting lanes from the package return gave 9.15 and 9.46 at tt once the write started from a quiet
  line, because the decaps carry the burst's first nanoseconds. The write now weighs the replayed current
  against the lane's own, as the read does.

8.15 DQS reference taps above the new read levels
  On the refit channel the read low level fell from 0.57 to 0.507 VDDQ (1 ohm of DC resistance in place of
  12 ohm), and the trained DQS trim sat at codes 0 to 4 of 16. The DQS taps moved down five units of the
  ladder, to 0.707 to 0.807 VDDQ, and training now takes codes 6 to 8.

8.16 First time step lost on the fitted channel
  On the fitted channel some lane decks failed at the first time step (time step too small at 20 fs, the tt
  read deck's operating point with a two-port that passed all of DC, the ss read deck, and with node shunts
  the ff write record deck), where the decaps' non-quasi-static model restarts its charge states. Which
  deck failed moved with the solver's path, and 1e12 ohm node shunts settled one failure and caused
  another. The two-port passes 0.999 of DC, and a deck that fails within its first picosecond is run once
  more with the shunts; a failure at any later time fails the lane, and the lane prints the number of
  retried decks.

9 ZQ
====

9.1 Comparator kickback
  The first comparator (16/0.5 um pair, no gate capacitors, a 3 kohm reference source) kicked its inputs
  by 12 mV on each clock edge, which did not settle within the 4 ns reset phase, and the 1 mV resolve test
  gave a wrong decision. The pair is 8/0.5 um with 0.5 pF of MIM on each gate node, and the divider's
  source is 1 kohm with 1 pF.

9.2 Pull-down code never swept
  In the zq bench the B source ``{1 - sweep_up} * v(x)`` evaluated as ``1 - 0 * v(x)``. The expression is
  parenthesised.

9.3 Comparison in the control block
  ``let d = a > b`` did not give 0 or 1, so the decision-change counter counted 252. The counter uses an
  explicit ``if``.

9.4 Decision sense against the search
  The comparator chose its latch side with swap, and the level put the pin on the plus input, so the
  pull-up search was wrong with swap low and the pull-down search with swap high. q now follows one latch
  side, so it inverts with swap as hs_zq expects, and sel routes the inputs through four pass gates.

9.5 Offset from unequal sources
  The 120 ohm pin against the 1 kohm divider left -1.3 mV that the swap does not cancel. Each arm now
  reaches the comparator through 130 ohm of rppd and 1 pF of MIM, and the divider is 500 + 500 ohm, so
  both inputs see 250 ohm and 1 pF. The mean offset after both swap states is 0.004 mV at tt.

9.6 Slow recovery at 1 kohm
  With both sources at 1.05 kohm a decision still depended on the input of the clock before by up to
  0.7 mV at ss. The sources are 250 ohm.

9.7 Time step too small in the code sweep
  The zq sweep stopped at a clock fall in the pull-down run with swap high. The ZQ decks use Gear.

9.8 Figures split by ngspice notes
  An operating-point note landed inside an echoed impedance line of the pad deck. The deck echoes its
  figures after the last analysis.

9.9 Free-running comparator clock
  Clocked at 125 MHz without pause, kickback built up over successive decisions and moved the ss trip
  point by up to 1.2 mV, one code against the logic. The benches clock once per decision after the settle
  cycles, as hs_zq does, and a faster clocking would have to be checked again.

9.10 Search rounds toward less conductance (open)
  hs_zq keeps the last code that still needs more conductance, so with no offset it lands up to one step
  (about 2.4 %) above 240 ohm: one code below the nearest for the pull-down at tt and the pull-up at ss
  and ff. A threshold half a step toward more conductance would land on the nearest code. It is not
  built, and the pad rows are met without it.

10 Logic
========

10.1 rx_gear divider fanout
  One divider flop driving about 90 flops had 1.53 ns clock to q at the slow Liberty, so its own loop
  failed by 1.0 ns. Yosys merged duplicated divider flops even with ``keep``. The RTL places an
  sg13g2_buf_16 on the divided clock.

10.2 rx_gear word-load decode
  The word-load decode drove 64 mux selects and failed by 1.23 ns. Registering the four enables a cycle
  ahead left -0.148 ns from a NOR4 on the pointer, so the write has a flop of its own.

10.3 Blanket false paths
  False paths between clk125 and the strobe clocks overrode the crossing limits without a warning. They
  are removed, and the limits are set for each clock and pin.

10.4 Last word of a burst
  rx_gear wrote the last word of a burst into its FIFO only if 8 more strobe bits followed it, because each
  slicer output waits for the next edge of its own clock and the postamble gave none, and rx_en reset the
  strobe side before the word was out. With a DRAM that sends exactly the words asked for, every read
  timed out. The DRAM now ends a read with a postamble toggle, rx_gear counts each phase's edges and takes
  the last word from the stopped strobe side (a flush), and its reset is rx_clear, held low until the
  last word has reached hs_ctrl.

10.5 Training at 1 Gb/s chose a cut window
  hs_ctrl's first S2 rule chose code 54, not 224, because row by row the eye narrows into a complete window
  on off-centre Vref rows, and the trim then centred on a window cut at code 0. The window rules are
  applied on the Vref row with the most passing codes.

10.6 hs_ctrl setup at the slow Liberty
  Setup slack was -1.99 ns, because the trim comparison ran in the same cycle as the burst result and a
  time-out compare with a high fanout added to it. The comparison takes two cycles and the time-out is
  registered.

10.7 Extra strobe edges at the start of a burst
  rx_en rose a clk125 cycle before the preamble, while the termination held DQS high, so the gate passed a
  clk rise as rx_en rose and a clkb rise at the preamble's first fall. Training on the model then found one
  window, with bit 0 sampled 2.49 UI late. rx_gear holds each divider until the first edge of its own
  phase, and rx_gear_tb raises rx_en with DQS high.

10.8 Reset race in the gate netlist
  The first repair released an asynchronous reset on the same edge, which races in a zero-delay netlist
  (gate testbench 0 of 216). The hold is synchronous, and the testbench gives the enable path 50 ps.

10.9 Window at UI offset three
  A SWEEP_OPTION of 3 let training choose a window in which bit 0 has no strobe edge. hs_train caps the UI
  offset at 2.

10.10 One passing code taken as a window
  At ff and 1 Gb/s one passing code inside the crossing, from noise, was taken as a complete window, so
  training chose it and then failed at every Vref. A window must be at least a quarter UI wide, and a
  narrower run counts as failing codes.

10.11 hs_ctrl setup after the window rule
  The rate's CODES_PER_UI multiplexer sat in the burst-result path and left 0.007 ns of setup slack at
  the slow Liberty. The width is registered and the crossing terms are computed a cycle ahead (0.122 ns).

10.12 Bit names lost in the reset testbench
  In Icarus 13, ``?:`` between string operands returned an empty string, so unknown bits were printed
  without names and the log reader refused the lines. The testbench uses if and else there.

10.13 Last clkb decision lost at the gate closing
  The last counted clkb edge takes the last decision of a read into fall_new, and the next clkb rise, made
  by the gate closing, would overwrite it before the flush. The capture flops hold once counting ends (a
  mux on D), which costs 197 ps of the slicer-to-capture path at the slow Liberty and leaves 185 ps.

10.14 Reset race in the rx_gear testbench
  clear started high in its declaration, so the asynchronous reset saw no edge and the strobe flops stayed
  unknown in the first read. The testbench asserts clear and rst_n at 1 ns.

10.15 Multicycle hold on the wrong edge
  ``set_multicycle_path -hold 1`` from word_clk to clk moved the hold check back one launch period and
  reported 2.03 ns of false slack. ``-hold -end 1`` checks against the launching edge (1.03 ns).

10.16 Write enables ended with the last word's load
  dq_oe, dqs_oe and ODT followed the write state, which ended on the edge that loads the last word into
  tx_gear, while that word still had about 12 ns of tx_gear and 3.5 to 7.5 ns of serializer ahead of it.
  In Icarus 30 of 32 bits of a two-word write left with the driver off. A drain state holds tx_en two
  cycles and the drivers three cycles past the last word.

10.17 1 Gb/s write moved by 8 UI with the start parity
  tx_gear's half-rate word phase ran free from reset, so a write started on the other parity was taken a
  clk125 cycle late (first bit at 55.6 ns against 47.6 ns). hs_ctrl's tx_start forces the take of the
  first word.

10.18 Write strobe retime point
  Retiming tx_en into ck1g's low phase would cut the first 1 Gb/s DQS pulse, because ck500 is high then.
  The write-frame testbench retimes on the falling edge of the selected strobe clock, and the lane's TX
  level does not hold the retime flop yet.

10.19 Busy fell a cycle before done
  A write's busy and a training's busy fell one clk125 edge before their done flags were set, so a
  firmware that waits for busy to fall and then reads done saw the flag of the sequence before. Each busy
  bit now holds until its done flag is set.

10.20 Cut window set inside by a rounded-down quarter UI
  With 47 codes in a UI at ss and 150 ps more strobe lag, the cut window was set 11 codes inside its edge,
  0.234 UI. The quarter UI of that rule rounds up (12 codes, 0.255 UI).

11 DQS clock select
===================

11.1 Bench too slow
  The first clksel deck took 19 CPU minutes at tt, because the largest time step equalled the 2 ps print
  step and pulse sources set a breakpoint at every edge. A 10 ps largest step and clocks written as B
  sources brought it to about 2 CPU minutes, with figures within 2 ps.

11.2 Select change read as no pulse
  The first switch test from ck500 to ck1g showed no pulse, because the 0.5 um PMOS that holds the unused
  gate high lifts the released node over about 150 ps. The bench reports the lowest voltage reached.

12 Link model and model bench
=============================

12.1 Ladder table as 80 operating points
  The Vref table as 80 separate operating points took 48 CPU s, and a stepping note printed inside a row
  garbled the table. One DC sweep with the code bits driven from a swept source takes 5 s.

12.2 Read step through the package
  The read step response through the package had not settled after 6 ns, because the die rails keep a
  slow tail of about 10 mV. The step runs use ideal die rails and 10 ns records, and each step must end
  within 2 mV of where the other starts.

12.3 Strobe table as 16 path runs
  Sixteen whole-path runs, one a trim code, took 451 CPU s at tt. One whole-path run is made, and the
  receiver alone is run at each trim with the delay line idle as its load, taken as differences (at most
  1 ps off a fourth edge pair). Each trim run had paid about 8 s for its operating point, so nodesets come
  from one operating point. One long transient stepping the trim was stopped after 4 CPU minutes, and KLU
  gave NaN at the ESD diodes.

12.4 Strobe edge count off by one
  A float floor counted one strobe edge too few. The count is rounded.

12.5 Late fall decisions lost
  A fall decision that resolves after about 450 ps is lost when the StrongARM resets before the SR latch
  turns. This sets slicer_min_v (3.97 mV at ss), still inside the 10 mV resolution of the plan.

12.6 Receiver held low under a waking reference
  The model held the receiver output where an out-of-swing reference put it and looked again only at the
  next DQS change. The ladder wakes from above (its taps rest at VDDQ with en low), so the first preamble
  fall after idle exit was lost and every first burst after idle exit read 125 bits wrong at both rates.
  The receiver output now follows the waking reference across the idle DQS level on every clk125 edge.

12.7 Slicer search on one clock phase
  With the slicer clocks tied to one phase (the slicer_clock_phase fault), the offset search stopped with
  "the trials never bracket the trip point". A fixed Vselect pulse steered the data between the two
  slicers' trial levels, so the fall slicer never saw its own. The offsets are now found with the level
  held over the whole run, one slicer after the other, and the resolution runs are timed from the edges
  that each slicer's own strobe-buffer clock makes.

12.8 Slicer resolution at tt rests on a dynamic offset
  After 12.7, slicer_min_v at tt moved from 3.15 to 1.98 mV for a 0.24 mV move of the fall trip point.
  Only positive fall decisions fail at the alternating levels, so the figure at tt is set by a dynamic
  offset of the fall slicer of 1.6 to 2.5 mV. The figure at ss did not move. Not traced to a device.

12.9 Bathtub wall that ignored the jitter
  On a test set with a single-pole step, doubling the jitter left the estimated 1e-12 edge where it was.
  The step table is flat until the next bit's edge starts, so the local slope is zero there and the jitter
  adds no sigma. The slope-based estimate is kept, and an estimate taken over the jitter's distribution is
  printed beside it (width_1e12_integrated_ui).

12.10 Offset sign hidden by offsets of opposite sign
  The first known-answer test of the bathtub used slicer offsets of +4 and -3 mV and still passed with the
  offset's sign flipped. The test set now uses two positive offsets (30 and 20 mV).

12.11 Last falling-edge decision of a read burst not captured
  With 64 bits in a burst, bit 63 is decided on the last DQS fall. The postamble holds DQS low and the
  return to termination gives only one more clk rise, so fall_new would never take bit 63 and only 126
  bits would be compared at the capture flops. Each read burst of the lane now runs two PRBS7 bits past
  its compared bits, so every compared decision is captured on a strobe edge within its burst.

12.12 Read level drift over long bursts
  The read rise table settled 518.563 mV above its start and the fall table 518.456 mV below, so every
  low-high cycle raised the model's level by 0.107 mV. Each table is corrected by a ramp to end at the
  other's start level.

12.13 Drift read at the end of a burst
  The first drift check compared a high bit early in the burst with the last one and read 0.4 mV for any
  burst length, because the last bit has no following transition whose leading edge reaches back into its
  sample. The check takes both bits a step length away from the ends.

12.14 Floating nets in the shortened receiver run
  With the delay line replaced by its input stage as the receiver's load, the operating point failed by
  source stepping, gmin stepping and a transient start alike, because strobe and vref were left with only
  their wire capacitors and no DC path. The shortened deck leaves those wire loads out.

12.15 Two decisions a slicer trial at ss
  Offset trials of two decisions agreed with the full search at tt within 0.05 mV, but at ss the fall
  slicer's offset moved by 1.07 mV and the smallest resolved overdrive went from 3.97 to 6.3 mV, because
  the first decision after the operating point still weighs on the second. The trials keep three decisions
  and only the search span was narrowed (12.5 mV in nine trials), which gives the full search's figures.

12.16 Probe current on the ladder output
  Drawing 1 uA from vref stopped the DQ code sweep at code 11 on a convergence failure, and 0.1 uA made
  each separate loaded sweep fail source stepping and cost 21 to 30 CPU s. The output resistance comes from
  a 10 Mohm load switched onto the output for a second pass of each sweep, which continues from the
  previous point and matches the 0.1 uA probe within 0.1 %.

13 Crossed corners
==================

13.1 Recovered operating point read as a failure
  The pad bench stopped at ff_hot_low on "singular matrix". The warning came from a direct attempt at an
  operating point that dynamic gmin stepping then resolved, but the log check knew only the source and
  gmin stepping notes. It now also takes "Dynamic gmin stepping completed" after the warning.

13.2 Fine steps across coarse boundaries at crossed corners (open)
  At ff_hot_low the falling edge loses 1.6 ps from tap 1 to tap 2 and the rising edge 1.2 ps from tap 0 to
  tap 1, and at ss_cold the falling edge gains 20.0 ps from tap 1 to tap 2. The boundary steps of the two
  edges alternate from tap to tap, and the sign of that skew reverses between hot and cold, because the
  rise and fall delays of the line's inverting stages track temperature and supply differently. Not
  mended. A line whose taps each hold one rising and one falling transition would remove the skew.

14 Slicer layout
================

14.1 Clock shorted to clkb and vss by the guard ring
  The first LVS run merged clk, clkb and vss. The tie-ring helper drew a closed Metal1 ring around each
  slicer, and where the two slicers meet on the mirror axis its side became a Metal1 bar across the clock
  spines. Each ring is now drawn on three sides, and the shared side is drawn once.

14.2 Minimum area and spacing in Metal1 and Metal2
  DRC reported M1.d on a lone gate contact pad, M2.d on short Metal2 stubs at the latch crossings and
  M2.b between the two q wires, which ran 0.13 um apart. Gate pads are widened to the minimum area, the
  stubs are replaced by straight wires, and the q wires are 0.2 um apart.

14.3 Offset from the latch cross wires beside the clock
  The first extracted pair read -18.5 mV with no mismatch. The PMOS latch's cross wires ran beside the
  clock spine on one side only, so the clock coupled into set and not into clear. The clock spine now
  runs over the reset devices' gate pad, the cross wires are twisted where they cross, and the crossing
  bridges on Metal3.

14.4 Offset from one crossing's extra capacitance
  After 14.3 the pair still read -3.5 mV, from 0.136 fF more on clear than on set at the NMOS latch
  crossing. Both crossings are twisted with their dips in opposite directions and the clear wire drops
  1.1 um further, which balances the two nodes within 0.01 fF.

14.5 Via rules at the NMOS latch twist
  Routing the NMOS latch twist on Metal2 gave M2.d and V1.b errors at the via stacks. set stays on
  Metal1 through the twist and only clear changes layer. A Via1 that ended 0.145 um from its wire end
  broke V1.c1, and the end cap is now 0.145 um beyond the via's enclosure.

14.6 set and clear shorted by a sign error
  One mirrored wire was drawn with the sign of its offset flipped, so set and clear of the fall slicer
  shared a Metal1 track and LVS reported them as one net. The offset now follows the mirror like every
  other wire of that slicer.

14.7 Fall slicer not reset at ss
  With the earlier strobe buffer, clkb at ss rose in 215 ps and the fall slicer's reset devices did not
  pull set and clear back up within the half cycle, so the extracted fall slicer held its last decision.
  The matched strobe buffer (5.34) fixed it.

14.8 Lane operating point lost to the resistor body
  Magic extracts the body of the reference resistor (rsil) as a net of its own, held only by its
  capacitances and the 1e15 ohm tie that the extraction adds. In the lane's read deck at tt, source
  stepping then ended in NaN on every node, and the lane failed, although the same deck with the
  schematic pair and the extracted pair with its capacitors removed both started. A deck whose operating
  point fails is now run once more with 1e12 ohm from every node to ground, like a deck that fails its
  first step (8.16), and counted in the lane's retried decks.

14.9 Slicer offset spread over 20 samples
  Clocked through the strobe buffer with the slice's loads and extracted, the pair's 20 samples at tt
  spread to 35.6 mV at three sigma, against 30 mV, with 8.2 and 10.2 mV sigma on the rise and fall
  slicers. With mismatch left on one group of devices at a time (15 or 16 samples each), the input pair gave
  4.4 mV sigma, the latch NMOS 4.9 mV, the reset PMOS 0.9 mV, the latch PMOS 0.6 mV and the rest 0.4 mV.
  Widening only the input pair to 9 um and the latch NMOS to 6 um cut the schematic's spread to 25.6 mV
  and slowed the 10 mV decision from 290 to 492 ps at tt, most on decisions that follow an opposite one,
  which points at reset devices too small for the larger nodes. Every core device (tail, input pair, both latches and the reset devices) is now twice its
  first width, which keeps every ratio: the schematic's spread fell from 30.2 to 20.7 mV at an unchanged
  290 ps, and the extracted pair's resolve time at ss fell from 559 to 491 ps.

14.10 Strobe skew on the wider slicer pair
  The wider pair raised each clock's load, and clk, which passes the always-on pass gate, rose 5.7 ps
  after clkb fell at ss (0.8 ps before). The pass gate's NMOS went from 1.6 to 1.9 um, which leaves the
  clk-rise and clk-fall pairs within 1.7 ps at tt, ss and ff and took 3.5 ps off the insertion at ss.

15 Logic error paths and the flow
=================================

15.1 Training time-out left its burst running
  With the stop steps switched off in a scratch build, a training time-out at tt let the next read make no
  request, take 8 of 4 words and report 0 errors against 36 wrong bits; a write's drivers came on 35.6 ns
  (86.6 ns at 1 Gb/s) before the DRAM released the line; rd_req and rx_en rose for up to 64 cycles in
  sleep, and done came up to 134.6 ns before the last burst left. A time-out set done while the burst
  engine ran on. The engine now halts at once, and two stop steps hold done until it is idle and a count
  loaded at each rd_req (read latency, the burst's words and two cycles) has run out.

15.2 Gate edge and strobe edge swapped in the model
  Moving the idle abort by one cycle gave 123 bit errors in 240 bits on the first read after idle exit at
  1 Gb/s (tt, seeds 1 and 3). The gate's closing fall and a strobe rise at the same source time left the
  modelled delay line in swapped order, because their delays differ by 5 ps, so the slicer clock stayed
  high and rx_gear dropped the preamble toggle at the next opening. Edges now leave the delay line in the
  order they entered it.

15.3 Setup slack lost to a combinational abort
  Deciding the idle abort from the mode counter's compare and line_busy cut the slow setup slack of hs_ctrl
  from 1.399 to 0.898 ns, and 0.612 ns with the compare registered, because the abort fanned out unbuffered
  into every training step. The abort is now decoded from flops alone.

15.4 PRBS clear and ZQ_CODES write on the old logic
  The new testbench cases fail on the earlier RTL: a clear in the cycle a read's errors arrived kept 0 of
  64 errors, and a ZQ_CODES write on the cycle a waiting result was applied left pu 26 and pd 29 instead of
  the written 44 and 27. The clear now keeps that cycle's count, and the write drops the waiting result.

15.5 Cut window placed by its edge
  A window cut at code 0 was set a quarter UI below its measured edge even where the crossing beyond it was
  seen, before and after the trim sweep. On the placement cases the earlier rule missed four: 0.149 UI off
  centre at ss, 2 Gb/s, +150 ps; 0.248 UI late margin at ss, 1 Gb/s, +150 ps; 0.243 UI late margin at ff,
  1 Gb/s, -150 ps; 0.216 UI off centre at ff, 1 Gb/s. The crossing rule now sets the code in both places.

15.6 Crossing with no failing code
  At 1 Gb/s with 680 to 700 ps of lag the point landed at 0.735 to 0.740 UI (0.255 UI late margin). A
  crossing needed a failing code between its windows, and the check that it lay above the window's edge
  failed where the rounded centre equalled that edge. A crossing now counts whenever the next run starts
  above the window, and the check is inclusive.

15.7 Kept-row enable on one gate
  Dropping a redundant comparison let synthesis put the kept-row enable on one nor2_1 with 52 loads
  (-0.247 ns of setup slack before placement), and a new 9-bit register on the best-trim enable left a
  nor4_1 at 4.8 ns (-0.490 ns). The comparison is kept, and the best trim's edges are derived from the
  overlap edge and the centre difference with no register: +0.688 ns.

15.8 Logic bench stopped by the planted fault
  With the training-centre fault applied, the model exited with an error when a placement file was asked
  for and training had failed, so the bench printed no failures figure. No file is written then, and the
  case reports the failed training.

15.9 Slicer decision past the high phase (open)
  Loaded with the capture stage and with its high phase cut to 470 ps, the extracted pair's slowest 10 mV
  decision takes 528 ps at ss (519 to 535 ps over 20 samples), against 491 ps on the earlier bench's single
  flop. Every slowest case is a falling q, which takes two NAND delays in the SR latch into the mux input
  and 8 fF, and falling outputs are 70 to 105 ps slower than rising ones at every corner. Not mended:
  rx_gear's constraints and the flow take 528 ps, and the item is listed.

15.10 Slicer-clock fault no longer applied cleanly
  The widened pass-gate NMOS of the strobe buffer (14.10) sits in the context of the slicer-clock fault's
  patch, which applied only with fuzz. Its context was refreshed; the planted change is the same.

15.11 Timing-driven global placement stopped
  With two corners loaded, timing-driven global placement stopped on an assertion in the rebuffer's
  required times. Placement is wirelength driven (GPL_TIMING_DRIVEN = 0), and repair runs after the tree.

15.12 Pair hand-off hold at the slow corner
  Timed one corner at a time, fall_pair missed hold by 0.35 ns at slow: word_clk's latency (divider
  clock-to-q, the kit buffer and a 101-sink tree, 1.38 ns) lands after the next clkb capture. With both
  corners loaded the flow gave the divided clock the other corner's latency up to its divider and never
  repaired it. A delay cell is placed on each pair flop's D pin after the tree (flow/post_cts.tcl),
  centred in the single-corner window and kept from the repair; they follow the tree's depths and are
  checked by name and count.

15.13 Divider loop setup at the slow corner
  half_clk missed setup by 0.054 ns: its flop drives the kit buffer and its own XOR at the smallest drive,
  and the repair left it. Both divider flops are placed at double drive and kept.

15.14 Flow runs of three corners in one folder
  signoff starts the flow bench at each corner that a row asks for, side by side; in one work folder two of
  three runs failed on files the third deleted. Each corner's run first had a folder of its own, which ran
  the same flow three times a sign-off (about 1,100 CPU s each) and, its rows being last, ended the lane's
  stage. Now one folder and a lock: the first start runs the flow, the others print its record, keyed by a
  digest of flow/ and rtl/ (section 15.16).

15.15 Logic top behind the controller's ports
  hs_ctrl gained rd_words while its top was written, and the top connects its blocks by name, so the
  flow's elaboration failed on the missing port. The top now carries rd_words to the DRAM side.

15.16 Flow at the end of the lane's sign-off
  In the clean-clone run of the earlier tree the three flow runs were the last jobs to start (the rows'
  order puts the flow rows last) and ran 1,121 to 1,152 s after the rest, so they set the lane stage's
  end. .ci/run now starts the one flow run in the background after the build, on one core, and the flow
  bench waits on its lock. Two threads for the flow were tried first: 1,103 s wall and 2,021 CPU s against
  about 1,094 CPU s on one core, so the flow keeps one core.

16 Slicer pair repairs
======================

16.1 Resistor body extracted as a floating net
  Magic extracted the body of the reference rsil as a net of its own, with 1.32 fF to vss, 0.17 fF to ref,
  0.12 fF to ref_gate and 0.09 fF to in, clk, vdd and tail_rise, held only by those capacitances and the
  1e15 ohm that the extraction adds (review U8). The kit's Magic rules connect a resistor body to no other
  layer and still give it parasitic capacitance. A ref label on the body's PolyRes now joins that net to
  ref, which the body reaches through its own resistance. The extracted netlist has no net held only by
  capacitors, the body's capacitance sits on ref, and LVS still matches.

16.2 Kick capacitor's channel resistance
  The MOS capacitor on ref_gate had two 5 um long fingers on the quasi-static card, which shows a flat
  0.80 pF. On the kit's non-quasi-static card (rfmode=1) the same device has 134 ohm in series and 0.54 pF
  at 1 GHz at tt (review U7). It is now ten 6.2 um by 1 um fingers, which on that card show 8.7 ohm and
  0.80 pF at 1 GHz with the extracted netlist's parameters. The gate area went from 65 to 62 um2 because
  the card reads 5 % more per area than the quasi-static one. The fingers run on the quasi-static card
  (16.5). The fingers are counted by m, because the card's
  40 ohm gate resistance is divided by m but not by ng (one instance of ng=10 showed 44 ohm). The axis
  between the two slicers grew by 3.04 um to hold the fingers, and the pair by 27.7 um2.

16.3 Non-quasi-static card on the reference input pair
  In the netlist that signoff extracts, rfmode=1 is set on the capacitor's ten fingers and
  also on the four fingers of XMrise_ref and XMfall_ref, which share the gate net ref_gate and have no
  rfmode in the schematic. The ref side of each input pair then runs on the non-quasi-static card and the
  in side on the quasi-static one, and the systematic offset read -2.08, +2.81 and -7.35 mV at tt, ss and
  ff, past the 5 mV row at ff. With rfmode taken off those four fingers by hand, the same decks read
  -0.95 / -1.10 mV (rise / fall) at tt, -1.88 / -3.05 mV at ss and -0.42 mV at ff, against -1.05 / -1.05
  and -2.08 / -3.25 mV at tt and ss before the redraw and -0.66 mV at ff with the capacitor on the
  quasi-static card, and the slowest decision at ss takes 528 ps against 533 ps. The fault lies in
  signoff's extraction and is not worked round (16.5).

16.4 Planted layout fault also broke DRC
  The via of the slicer_latch_gate fault sat on the end of clear's Metal2 jog, with 0.005 um of Metal2
  beyond it on two sides, so the patched layout failed M2.c1 twice in the kit's sg13g2_maximal deck as well
  as LVS (review U5). The via and the start of the faulty Metal1 wire now sit 0.1 um along the Metal2
  track, where the patched layout has no violation in the main deck (front and back end) or in
  sg13g2_maximal, and LVS still fails on set_rise, clear_rise, set_fall and clear_fall.

16.5 Read decks stopped at their operating point by the non-quasi-static card on ref_gate
  With the fingers of 16.2 on the non-quasi-static card, the lane's read decks of both halves failed their
  operating point at tt and ss (source stepping failed, then "Transient solution failed"), while every
  write and record deck started. They started with every rfmode taken off the pair or with vref held
  through 100 ohm, and failed with the card on the capacitor alone or on the input fingers alone, so the
  card's charge restart on ref_gate behind the Vref ladder's high source impedance stops them, and no help
  in the decap cell reaches it. The fingers now run on the quasi-static card, with the ten 1 um fingers
  kept, because their channel is short: the non-quasi-static card gives 0.84 pF within 1 % from 100 MHz
  to 2.1 GHz for the schematic device at tt and 0.9 V, against 0.78 pF on the quasi-static card. On that
  pair signoff run signoff/slicer.toml passes (offset -1.20, -3.34 and -0.66 mV at tt, ss and ff; slowest
  decision 356, 527 and 254 ps; fastest clock-to-q 209, 299 and 152 ps), and every lane deck of both halves,
  cut to its first 0.5 ns, starts at tt and ss. The non-quasi-static simulation of the capacitor asked by
  review U7 stays listed.

17 Lane deck start
==================

17.1 Floating nets hidden by the node-shunt retry
  A lane deck whose operating point or first step failed was run once more with ``.option rshunt=1e12``
  (8.16, 14.8). The shunts give every node a DC path, so the retried deck passed on the very slip that
  a failed start would show, and the retry's pattern missed ngspice's "Transient solution failed", with
  which a run that cannot start may end and still exit 0 (U10). The retry and its count are gone: every
  deck runs once as written, "Transient solution failed", "DC solution failed" and a failed transient
  operating point void any run of the benches, and before each lane deck runs its netlist is flattened
  with its includes and kit subcircuits and checked for nets with no DC path to ground. On the extracted
  slicer pair that check names the rsil's body (xin.xslicer.net_n2_25_4_6, held by seven capacitors and
  the extraction's 1e15 ohm tie) in every write and read deck (U8). On that extraction, cut to their first
  0.5 ns, the record, write and read decks of both halves at tt, ss and ff (and at 1 Gb/s at tt) all
  started without shunts or other help, so the decaps' charge restart (8.16) no longer stops a deck on the
  fitted channel.

18 Lane deck cost
=================

18.1 Replay decaps as one cell
  The replayed lanes' eight decaps were first merged as one decap instance with m=8 on its line. In an AC
  run at tt it gave 8.7 pF where eight cells give 3.56 nF, and plain decap cells in the same deck read the
  same 8.7 pF, so the multiplier reached the kit's MOS subcircuits wrongly and beyond its own instance.
  The cause inside ngspice was not traced. A lanes parameter inside the cell, multiplying its devices'
  m, then held the impedance magnitude equal to eight cells within 1e-12 % from 10 MHz to 3 GHz at tt, ss and ff, but saved
  no CPU that runs pinned to a core could tell from their 10 % spread. With the redrawn slicer pair
  (16.5) the read deck at ss then failed its operating point (source stepping failed, then the ESD
  diodes at the DQ pad stopped the transient operating point), and the same deck cut to 0.1 ns started
  with the eight cells. The replayed lanes keep a decap cell each, and the lanes parameter went.

18.2 Lumped Vref strings off at ss and ff
  vref_taps first lengthened each lumped string by a head length fitted at tt (0.2733 um a joint), and
  its taps came up to 0.37 mV from vref_ladder's at ss and ff (code 63). The kit's contact heads and body have
  their own sheet corners and temperature coefficients, so the length that stands in for a head moves
  from 0.229 um at ss to 0.312 um at ff. The cell now works it out from rsh_rppd and the rppd card's
  coefficients at the deck's temperature, which the deck passes in because temper is unset inside a
  subcircuit. Every tap of the vref_taps bench is within 0.01 mV at the three corners.

19 Lane read gate
=================

19.1 Read decks opened the gate inside the preamble (U9)
  The lane's read decks raised rx_en at a typed time 3 UI before the first read bit plus the channel
  delay, inside the driven-low preamble, where no clk125 flop of hs_ctrl can place an edge. The logic
  raises rx_en one clk125 cycle before the preamble, with DQS held high by the termination, and rx_gear
  drops the sclk rise of the opening and the sclkb rise of the preamble's first fall. Neither edge was
  ever run on transistors. With the gate raised at the old time (make lane-gate-preamble, tt) the slicer
  clocks show no rise at all before the preamble toggle, so rx_gear would drop the toggle's edges instead.
  The read decks now take rx_en and rx_clear from a Verilated read of hs_ctrl through kit flops on the
  bench's clk125, and the DRAM's burst follows the traced rd_req by the read latency. Each deck counts
  the slicer clock rises up to the preamble toggle and fails unless they are exactly the two that rx_gear
  drops. At tt, ss and ff both decks show one of each, the opening's sclk rise 1.19 to 1.23 ns after
  rx_en at the trained delay codes, with 0 read errors in 127 bits. The extra 12.1 ns of lead raised the
  read decks' CPU from 714 to 826 s at tt.

21 SSO window and averaging crossing
====================================

21.1 Noise window inside the decap's start-up ringing (T10, V4)
  The sso bench measured the rails and push-out from 2 ns, while the non-quasi-static decaps' start-up
  kick (6.5) rings the package for about 10 ns, so the binding noise figure could take in a simulator
  artefact. Moving only the window to 10 ns would have left out the run of six zeros with which PRBS7
  starts from seed 0x7F, and the ring-out of the seven ones that end its period. The window now starts at
  10 ns and the pattern moves with it. Sixteen lead-in bits of the same sequence run from 2 to 10 ns, and
  the window holds 127 + 13 bits, a whole period and 13 more. The seven ones and the six zeros after them
  (62 to 68.5 ns) lie inside it, with 11.5 ns of bits and the 3 ns tail behind them. Push-out is taken on
  input edges inside the window only, and the pad's mid level on one whole period inside it. Each run now
  lasts 83 ns instead of 68.5 ns. In the clean-clone CI run of 004b006 the old window gave 55.3, 52.9 and
  59.1 mV and 35.3, 39.4 and 30.1 ps at tt, ss and ff. The new one gives 48.8, 49.3 and 49.2 mV and 33.4,
  38.9 and 29.2 ps.

21.2 Averaging crossing never compared (L6)
  The pre-driver's averaging VDD to VDDQ crossing was the design's named technique against push-out, but
  no run showed what a single-path crossing would give. The sso_plain bench runs the sso bench with the
  averaging pair replaced by one inverter of the same total width (make sso-plain). At ss the averaging
  crossing holds push-out to 38.9 ps against 49.8 ps, and without it the stretch row would be missed. At
  ff it gives 29.2 ps against 29.5 ps, no benefit. The per-edge delays of the same runs show why. The
  worst edge at ff is a rising pad edge with the same push-out in both designs, so there it arises after
  the crossing, in the pull-up's gate drive and output stage on the sagging rails. At ss the single-path
  crossing's worst edges are also rising, and the averaging pair brings them to 37.7 ps. Supply noise is
  the same within 0.1 mV at both corners, because the crossing draws little current beside the output
  stage. The design is unchanged.

21.3 Record runs simulated twice
  The sso bench's two record runs and the write DQ phase run of the code search ended their control block
  without quit. ngspice-45 in batch mode then runs the deck's .tran a second time after the control block,
  so each of those transients ran twice. The blocks now end with quit, and the sso bench at tt took 225
  CPU s instead of 405 with the same noise and push-out.

23 Measurements
===============

23.1 .meas reader took a prefix of a value
  spice.measures read the leading digits of any value, so "3.67e-01x" gave 0.367, passed over a value
  that was no number at all, and let a repeated name overwrite the first value. A value must now be one
  whole, finite number, and a repeated name must repeat its value. Repeats are real: in ngspice-45 a
  batch deck with .meas lines, whose control block runs the analysis and ends without quit, runs it a
  second time and prints every result again. The pad bench at tt (signoff sim, schematic) reads its ZQ
  decisions and offset search through the new reader and meets its four rows.

23.2 Logic bench took NaN as a figure
  logic.figures accepted "nan" and "inf" from hs_link. Every case looks for a miss with a comparison,
  which a NaN never meets, so a NaN margin, window count or line gap passed its case. Such a value now
  fails the run.

23.3 Model bench dropped garbled figures
  model.hs_link kept only lines whose value looked numeric and let a repeated name overwrite the first.
  A garbled line was dropped without a word, which the lane then reported as a missing figure at best.
  Every "name = value" line must now give one finite number, once.

23.4 Lane timing on NaN waveforms
  lanemeas.arrival read a NaN sample as a zero bit, indexed_compare dropped a NaN decision time from the
  count, phase_after returned a NaN delay, and best_lag returned the search's end (-300 ps) for a NaN
  current. None of them checked its own inputs. Each now refuses a waveform or edge list that is not
  finite, a pattern other than 0 and 1, and a step or UI that is not positive.

23.5 Replay checks passed a NaN
  lane.replay_count and replay_skew raised only when a figure exceeded its bound, so a NaN count or skew
  passed. A lane current with a mean of zero gave such a NaN. Both now raise unless the figure lies
  within its bound, and replay_count refuses currents that are empty, unmatched, not finite or of zero
  mean.

23.6 Vref taps passed a NaN tap
  vref_taps read "nan" from an operating point print as a voltage, and its limit check compared the
  worst error with the limit by "greater than", so a NaN tap passed. worst_taps now refuses a tap error
  that is not finite and an empty list.

23.7 Group delay off the frequency grid
  channel_check.group_delay took the nearest grid point for a frequency off the grid and failed with an
  index error at either end of it. It now takes the grid check of s21_at and needs a point on each side.
  The bench's 1 GHz lies on the grid, so its figure is unchanged.

23.8 Push-out with a NaN delay
  replay.pushout returned NaN when an edge delay was NaN. It now raises.

23.9 Bathtub header with a NaN sigma
  bathtub_plot.read_tub took "nan" or a negative value for the noise or jitter of the header, which goes
  into the plot's title. It now refuses both.


23.10 Eye and capture reads with a NaN reference
  measure.eye gave a width of 0 UI for a NaN vref and a NaN height for a NaN t0, and blockmeas.flop_bits
  read every capture as 0 for a NaN level, because a comparison with NaN is always false. Both now
  refuse a reference, start or level that is not finite.

23.11 Deck comparison and channel fit passed a NaN
  lane_cost.parse_figures took "nan" as a figure, and compare flagged a difference only when it exceeded
  its tolerance, so a NaN eye or energy passed the reduced deck. channel_fit.fit_problems let a NaN
  peak or fit error through in the same way. parse_figures now refuses a figure that is not finite, and
  fit_problems reports the fit unless its peak and error lie within their limits.
