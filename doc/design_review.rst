=====================
Plan review findings
=====================

1 Findings
==========

The plan was reviewed before design work by readers who had only the specification and the plan. A second
reading of the plan added cases S1 to S4. The table below gives each failing case, its severity, the fix
taken, the test or run that covers it, and whether that run has been made. A run marked "not yet" belongs to
a part that is still on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ZQ reference made of a kit resistor follows the resistor corner (267 ohm at ss, 215 ohm at ff), so a
       perfect calibration lands outside 36 to 44 ohm.
     - Blocks the driver rows
     - The 240 ohm ZQ resistor is a fixed 1 % board part in the bench, outside the IP.
     - pad bench at tt, ss and ff with a fixed 240 ohm resistor and the codes from the logic on the model,
       run: pull-up 40.07, 40.73 and 40.85 ohm, pull-down 40.84, 40.76 and 41.37 ohm
   * - R2
     - Binary legs behind one resistor give uneven steps, and 1.45 times nominal conductance is too little at
       ss.
     - Blocks the driver rows at ss
     - Every leg has its own resistor, codes span 0.5 to 2.0 times nominal, and the ZQ comparator swaps its
       inputs.
     - ``make segment-sweep`` at ss and ff, run: codes 29/30 at ss and 12/13 at ff, at least 12 steps from
       both ends; ``make zq-comparator-mc20``, run: 8.6 mV raw offset at 3 sigma and 0.004 mV left after
       swapping; pad bench at tt, ss and ff, run: every calibrated resistance within 36 to 44 ohm
   * - R3
     - A complementary DQS receiver has no PMOS headroom at a 0.855 V common mode on 1.14 V.
     - Blocks the read
     - NMOS-input differential pair with a PMOS mirror load and a biased tail.
     - ``make dqs-receiver`` at ss, ff and tt, run: 136/137 ps rise/fall at ss after the redesign (S7 and S9
       open)
   * - R4
     - With a delay range of several UI, the centre of all passing codes falls on a crossing.
     - Blocks the read
     - Training centres on the widest window that opens and closes inside the range and hands its UI offset
       to rx_gear.
     - hs_ctrl unit testbench on a behavioural link, run: four windows, code 101 chosen at offset 1, not 124
       (the centre of all passing codes); logic bench on the model, run: centred inside one window at tt,
       ss and ff, and the training-centre fault caught at ff, where the centre of all passing codes falls in
       the crossing
   * - R5
     - DQS idles high through the termination, so the first bit of a burst has no strobe edge.
     - Blocks prbs_bits_read
     - The DRAM model drives a two-clock preamble and the receiver enable rises in its low part.
     - lane bench prints bits_read and first_read_bit, run; see S1 for the bit that is still lost
   * - R6
     - 2 nF of decap against 1 nH resonates near 113 MHz and PRBS7 runs pump it.
     - Blocks supply_noise at ff
     - At least 400 pF a buffer, 60 % of it behind a damping resistor near sqrt(L/C).
     - sso bench at every corner from 10 ns (T10), run: 48.80, 49.33 and 49.21 mV peak to peak at tt, ss
       and ff
   * - R7
     - Replaying pin currents beside a decap copy counts each lane's decap twice.
     - False failure of supply_noise
     - The replay carries the current drawn on the die side of the decap.
     - ``make sso-check`` at tt on the 10 ns window (T10), run: 48.80 mV replayed against 47.39 mV from
       nine transistor lanes (+2.97 %)
   * - R8
     - A fixed DQS reference gives 60 to 80 ps of duty-cycle distortion with the termination at its limits.
     - Degrades read margin
     - 4-bit DQS reference trim set by training.
     - ``make dqs-trim`` at ss with 20 samples and the DRAM at 36 and 44 ohm, run (see S9); hs_ctrl trims
       on its unit testbench; the lane still sets the trim from the read levels
   * - R9
     - 16 coarse taps leave no margin for the step at a coarse boundary.
     - Puts both delay-step rows at risk
     - 32 coarse taps of about 30 ps at ff, fine stage spanning 0.8 of a tap.
     - dly bench over every code at ss and ff, run: with the injection line, range 1,408 ps at ff and steps
       from 7.1 to 15.1 ps at ss (S6 open)
   * - R10
     - A slicer with 30 mV at 3 sigma fails the 20-sample row about half the time.
     - Row fails by seed
     - Sized for 20 mV at 3 sigma.
     - slicer bench with 20 samples at each corner, run: 23 to 26 mV at 3 sigma; ``make slicer-mc100`` not
       run yet
   * - R11
     - The lane may take ten times the estimated CPU time.
     - CI time-out
     - The lane records its CPU seconds per bit and the bench's minutes follow from it.
     - lane bench prints cpu_s_per_bit, run: 20 to 28 CPU seconds a compared bit, so each direction runs as
       two bursts in four decks side by side, 45 to 51 minutes a corner against the bench's 100
   * - S1
     - Training may pick a window with a UI offset of three, for which bit 0 has no strobe edge.
     - Loses the first bit of every burst
     - UI offset limited to two, earliest complete window preferred.
     - lane bench picks its delay code by that rule and prints first_read_bit, run: after the strobe path's
       redesign the offset is 1 at tt and ff and 2 at ss, and every corner reads from bit 0; hs_ctrl unit
       testbench, run: a wider window at offset 3 is passed over for code 97; hs_train caps the offset at 2,
       and the logic bench's case "UI offset three at ss" checks bit 0 of the burst on the model, held by the
       row training_first_bit, run: pass
   * - S2
     - At 1 Gb/s and ff no window both opens and closes inside the delay range.
     - Training fails at 1 Gb/s
     - At 1 Gb/s one crossing is found and the code is set half a UI from it, with a code and UI offset kept
       for each rate.
     - hs_ctrl unit testbench at 1 Gb/s, run: a window cut at code 0 wider than half a UI is now taken
       (code 64), and the crossing rule where the cut window is narrower (code 209); link model at ff, run:
       no complete window, code 41 in the window cut at code 0 (before the cut-window rule, 182 by the
       crossing rule), 0 errors in 1,000,080 bits after idle exit; the logic bench's case "1 Gb/s window at
       ff" is held by the row training_1g_window, run: pass
   * - S3
     - The idle-exit row cannot see the Vref and receiver wake-up time.
     - Errors after idle exit
     - Vref and receiver wake-up are measured on transistors and applied in the model, and hs_ctrl waits for
       the slower.
     - model bench at tt, ss and ff, run: the ladder's wake curve and the receiver start-up are measured on
       transistors and applied, and 0 errors in 1,000,080 bits at each rate from the first permitted read
   * - S4
     - A single replayed supply current leaves out the 15 mA a low bit sends through VSSQ.
     - supply_noise passes with too little decap
     - VDDQ and VSSQ currents are recorded and replayed separately, each between its die rail and board
       ground.
     - sso and lane benches, run: both fail unless the package carries nine lanes' VSSQ current; sso at
       tt, ss and ff on the 10 ns window (T10), run: within 3 % at each

2 Redesigned read strobe path
=============================

The DQS receiver, the delay line and the strobe buffer were redesigned to bring the read strobe insertion
under two UI, and the change was reviewed in the same way by a reader who had no part in it. The reader ran
short schematic checks of the new cells. S5, S7 and S9 are fixed; S6, S8 and S10 are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - With en low, raising the coarse code at ss sends a pulse of 190 to 1,340 ps to the delay line's
       output and both slicer clocks, because the stages above the old tap settle in the opposite phase.
     - Blocks the read once training moves the code
     - The line's output is a NOR with en, so it stays low while en is low. hs_ctrl changes codes only while
       rx_en is low and raises it a 125 MHz cycle later, and rx_gear resets while rx_en is low.
     - ``make dly-code`` at ss and ff, run: no slicer clock edge for steps of 1, 8 and 31 (4 a step with the
       earlier line), the chain settled 3.6 ns after the step at ss, and the first edge after en a rising
       clk edge; hs_ctrl unit testbench monitors, run
   * - S6
     - At the 239 to 240 boundary at ss, 13 of 20 mismatch samples fail a step row (steps from -3.4 to
       31.1 ps), from skew between the line's true and complement inputs.
     - Puts both step rows at risk
     - Feed odd and even stages from one net, enlarge the fine loads and centre the boundary step near 8 ps.
     - dly at ss with the gated line, run: 15.71 ps at the boundary with no mismatch (15.1 ps before); the
       boundary deck with 20 samples is not written yet
   * - S7
     - The first strobe edge after rx_en rises is 54 ps early to 147 ps late at ss, because the receiver's
       bias starts from zero.
     - Puts bit 0 of a burst at risk at ss
     - The receiver has a bias_en input that runs the bias ahead of rx_en, which releases only the stage and
       the line input.
     - ``make dqs-start`` at tt, ss and ff, run: first-edge error -1.3, -2.0 and -0.9 ps for every lead
       (+71 to -32 ps with the bias started by en), bias settled 0.87 ns after bias_en at ss
   * - S8
     - The strobe buffer's skew moves about 1.4 ps per fF of clock load (11 ps at 6 fF and -11 ps at 20 fF
       at ss), and 20 samples reach 9 ps at the nominal load.
     - Puts the read eye at risk
     - Identical 5.5/9.5 um output inverters behind one input stage, an always-on pass gate ahead of clk's
       inverter against an inverter ahead of clkb's, and 0.3/0.5 um cross-coupled output ties. The load
       part is fixed. The mismatch part and the insertion are still open.
     - ``make strobe`` at tt, ss and ff on the slice load (extracted slicer pair, six flop clock pins and
       20 fF of wire on each clock), run: the clk-rise and clk-fall pairs are skewed by -1.2 and -1.7 ps
       at ss and by at most 2.3 ps with 6, 12 or 20 fF more on both clocks. From 0 to 20 fF the skew moves
       by 2.1, 1.6 and 1.1 ps at ss, tt and ff, against 20.9 ps at tt for the earlier cell on its load.
       Insertion is 212, 152 and 114 ps on the wider slicer pair of section 14.9 of the failure notes,
       against 176, 135 and 101 ps for the earlier cell's slowest edge on the narrower pair.
       ``make strobe-mc``, run: 20 samples at ss reach 5.7 ps at the slice load and 6.9 ps at any of the
       four loads (sigma 2.7 and 2.3 ps).
   * - S9
     - The receiver's duty-cycle distortion is 60 ps at ss with ref at 0.75 VDDQ, and the top trim code
       (0.80 VDDQ) leaves about 21 ps uncorrected in the worst of 20 samples, before the termination spread.
     - Puts the read eye at ss at risk
     - The 16 DQS taps are re-centred to 0.740 to 0.840 VDDQ.
     - ``make dqs-trim``, run: at ss with 20 samples the best code leaves at most 4.8 ps (36 ohm) and 4.5 ps
       (44 ohm), and 2.3 to 3.1 ps at tt and ff
   * - S10
     - The line's falling edge is 9 to 14 ps slower than its rising edge at ss, which goes untrimmed to the
       DRAM on the write DQS.
     - Minor
     - Resize the pass stage for equal edges, or measure the write DQS duty cycle.
     - dly bench printing the signed edge difference; not written yet. The write DQS high time at the
       DRAM is now printed by the lane and held by the project's row write_dqs_high_time

3 Review of the first lane
==========================

The landed lane was read as a designer reads a first cut, against its netlists, its waveforms at tt and ss,
AC runs of the decoupling cell and a linear calculation of the read eye. The findings and the runs that
cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The NMOS that turns a pull-up step on, and the NMOS that turns a pull-down step off, were four to
       eight times narrower than their PMOS, so DQS was high at the DRAM's reference for 432 ps of each
       1 ns at tt and 340 ps at ss, and the ss write had 5 errors in 127 bits.
     - Blocks prbs at ss
     - The pull-down gate drive of every slew step is about twice as strong at about its first ratio, and
       the pull-up's NMOS side 1.2 times.
     - ``make write-duty``, run: 507.7, 496.7 and 508.6 ps at tt, ss and ff; the lane prints dqs_high_ps,
       held within 500 +- 25 ps by the project's row write_dqs_high_time, run: 501, 489 and 510 ps mean at tt,
       ss and ff, and the ss write error-free
   * - L2
     - 10 um MOS capacitors on the quasi-static model hid their channel resistance.
     - Puts supply_noise at risk
     - 2 um fingers in pairs, every device instanced with rfmode=1 (non-quasi-static PSP).
     - ``make decap-impedance`` at ss, run: 4.39 and 0.90 ohm at 100 MHz and 1 GHz against 4.55 and
       0.95 ohm for the earlier cell as instanced; sso at tt, ss and ff with the new cell and the balanced pre-driver, run: 50.6, 47.8 and 54.3 mV, push-out
       32.2, 41 and 29.2 ps
   * - L3
     - The TX DQS line took ck1g in the 1 Gb/s mode, so DQS had two edges a bit.
     - Blocks the 1 Gb/s write
     - dqs_clock_select ahead of the TX line takes ck500 when half_rate is set, with a TX DQS code for each
       rate.
     - ``make clock-select``, run: under 1 ps of added duty-cycle distortion and the 1 Gb/s centre in range
       at every corner; ``make lane-1g`` at tt, run: 0 errors in 127 written and 127 read bits, DQS high
       1,006 ps
   * - L4
     - Vref was decoupled to VSSQ only, and the read decks had no aggressor lanes.
     - Degrades read margin
     - 0.87 of each Vref capacitor on VDDQ, the other eight lanes' read currents replayed in the read decks,
       and the eye taken on v(dq_in) - v(vref).
     - ``make vref-split``, run: the Vref error under the byte's read current at ss falls from 0.384 to
       0.176 ohm (floor 0.165 ohm); lane read decks with replays, run: 315, 296 and 333 mV on v(dq_in) -
       v(vref) at tt, ss and ff (285 mV at ss against a fixed level before)
   * - L5
     - The read decks carried the whole transmit path, and CI took 53 minutes.
     - CI time-out as the slice grows
     - Each deck holds the blocks its bits pass through and those that load its nets; CI prints each
       stage's wall and CPU time.
     - lane at tt, ss and ff against the earlier lane in one sitting, run: 10.9, 8.9 and 12.8 CPU seconds a
       bit against 16.1, 14.2 and 19.5 (63 to 68 %, the 60 % aim not met, because the write decks take
       43 % more time points); write halves at ss, run: the extra points come from the balanced
       pre-driver's edges, and a later TX enable and an earlier stop take 9 % of them off
   * - L6
     - The averaging crossing's benefit on push-out is claimed but never measured.
     - The design's technique is unproven
     - None to the design.
     - ``make sso-plain`` (sso and sso_plain at ss and ff, schematic), run: push-out 38.91 ps with the
       averaging crossing against 49.80 ps with a single-path crossing of the same width at ss, 29.24
       against 29.50 ps at ff; supply noise 49.33 against 49.25 mV and 49.21 against 49.23 mV

4 Review of the plan for logic, model, corners, layout and flow
================================================================

The revised plan was read by a reader with no part in it. The findings and what covers them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A flop-to-flop path in rx_gear's 1 GHz strobe domain costs about 0.61 ns at the slow Liberty with a
       5 % derate, an opposite-phase hand-off gets 485 ps and a mod-8 counter needs 1.13 ns.
     - Blocks flow_setup_slack
     - Same-edge shift registers and a toggle divider for each phase in the strobe domain, word loads and
       FIFO pointers on the divided clock.
     - ``make rx-gear-sta``, run on the Yosys netlist with a 5 % derate: worst setup slack 0.161 ns (slow,
       after the first-edge hold of each divider) and hold slack 0.018 ns (fast); the flow is not run yet
   * - P2
     - A 10 mV decision settles 412 ps after its strobe edge at ss, leaving 73 ps to a capture flop on the
       opposite phase.
     - Degrades margin
     - Each slicer output is captured on the next edge of its own clock, and the SDC's input delay is the
       412 ps resolve time.
     - rx_gear testbench on the RTL and the netlist, run: 216 words at both rates and every UI offset; lane
       bench with rise_new and fall_new in the read decks, run: 0 errors in 127 bits at tt, ss and ff, no flop
       output differing from its slicer decision, and at least 599 ps of setup left (ss), where a standalone
       run of the flop at ss needs about 160 ps
   * - P3
     - The slicer's systematic offset may fail the 5 mV row before any layout.
     - Would block slicer_systematic_offset
     - Checked by a run: 2.5, 1.2 and 3.3 mV at tt, ss and ff with no mismatch; the kickback onto ref is to
       be cut before the pair is drawn.
     - slicer bench; the layout is not drawn yet
   * - P4
     - The model's block runs repeat a 17-minute delay sweep for every bench that needs them.
     - Breaks the CI limit as the slice grows
     - The model takes its delay table from coarse taps and a few fine spans in at most 3 CPU minutes a
       corner.
     - ``make delay-table-check``, run: about 110 CPU s a corner, within 0.58 ps of the full sweep at ss and
       0.48 ps at ff
   * - P5
     - A slicer-clock fault planted in slicer_pair stops reaching the model once the pair is drawn.
     - The circuit fault would stop moving a model row
     - The fault is planted in strobe_buffer.
     - link model with the fall strobe one UI late (unit test), run: training fails and 992,640 of
       1,000,080 bits are wrong; the model bench on the patched cell, run at tt and ss: it ends normally,
       training at 2 Gb/s fails, and 249,540 of 1,000,080 idle-exit bits are wrong at tt and 309,874 at ss,
       so the fault slicer_clock_phase is entered on idle_exit

5 Review of the logic, the model and the corners
================================================

The landed logic, model and corners were read against a DRAM that sends exactly the words asked for. The
findings on the logic and the model, with the later review of the plan for whole bursts (Q1 to Q3), are
listed below, with T6 (the channel) and T11 (CI time), taken with the transistor lane's whole bursts, and T9
(the slicer bench's clocks), taken with the slicer layout, and T10 (the sso window), whose fix takes in
the later finding V4 on the pattern. T8 belongs to the receiver and stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With a DRAM that sends exactly four words, rx_gear keeps the last word, because it writes a word
       eight strobe bits after its last bit and rx_en resets the strobe side; every read times out.
     - Blocks every read
     - The DRAM sends exactly the words asked for, with a one-and-a-half-clock postamble. rx_gear counts
       each phase's edges and flushes the last word from the stopped strobe side; its reset is rx_clear,
       apart from the receiver gate.
     - logic bench, run: exact bursts of 1, 2 and 4 words, two reads each, at both rates on the tt, ss and
       ff sets, every word delivered with no error; rx_gear testbench, run: 936 words on the RTL and the
       netlist
   * - T2
     - The output enables fall and ODT turns on with the last word's load into tx_gear, so the last bits
       leave with the driver off; at 1 Gb/s the burst moves by 8 UI with the start cycle's parity.
     - Blocks every write
     - A drain state holds tx_en two and the enables three clk125 cycles past the last word, covering
       tx_gear and 3.5 to 7.5 ns of serializer latency (3.59 to 3.68 ns in the tx bench); tx_gear's word
       phase starts with the write (tx_start).
     - logic bench, run: write framing at both rates and both start parities, bursts of 1, 2 and 4 words,
       latencies from 3.5 to 7.5 ns, no bit outside the enable window
   * - T3
     - At ss with 130 ps more strobe lag the kept Vref row passes codes 0 to 40, which is no complete window,
       and training fails.
     - Training fails with 0.26 UI more lag
     - Training reads run as a lead-in read and the compared read back to back, and a window cut at code 0
       that is at least half a UI wide is set a quarter UI (rounded up) below its measured edge.
     - logic bench, run: the ss and ff sets with the strobe lag moved by -150 and +150 ps, trained and 6,400
       bits read with no error; three windows at tt on back-to-back reads
   * - T4
     - A read at a failing code reports 0 errors, because busy falls before the count lands; idle exit books
       each read's errors on the next read.
     - Hides read errors
     - The read's busy holds a cycle longer, until PRBS_ERRORS holds its errors.
     - logic bench, run: a read at a code half a UI off reports its own 9 errors, the reads before and after
       report 0
   * - T5
     - A training start three cycles after a write start is dropped with no status; a read start during a
       write or training is lost the same way.
     - Firmware hangs or takes a refused read as clean
     - Every start that cannot run sets its done bit and a refused bit (SEQUENCE register), and each busy
       bit holds until its done bit is set. ZQ codes reach the segments only while the line is idle, and a
       Vref or trim change waits VREF_WAIT before the next read.
     - logic bench, run: seven refused starts, each answered, the running sequence ending with its own
       result; hs_ctrl testbench cases on the same
   * - T6
     - The channel ladder's skin branch carries the current at low frequency, so the line is 50 to 77 ohm
       below 1 GHz and reflects 0.11 to 0.28 against the 40 ohm ends.
     - Every lane figure on the wrong channel
     - A 40 ohm line whose dielectric carries most of the loss, taken as a vector fit of its loss behind a
       lossless T line, with its 1 ohm of DC resistance as two series resistors (datasheet section 3). The
       fit was taken because it is cheaper than a refit ladder of the same line (236 and 255 CPU s against
       274 and 293 s on the tt read deck, first form of the line).
     - channel_check in the unit tests, run: 6.01 dB at 1 GHz, |Z0| 40.2 to 40.7 ohm at 0.1, 0.5, 1 and
       2 GHz, S11 -39.7 dB; model parameter sets regenerated and the lane, model, pad and sso benches rerun
       in the whole sign-off
   * - T7
     - The read rise table settles 518.563 mV above its start and the fall table 518.456 mV below, so each
       cycle raises the model's level by 0.107 mV.
     - Long bursts drift
     - Each step table is corrected by a ramp to end at the other's start level.
     - unit test, run: 10^5 alternating bits on the tt set and on a set whose tails are 1 mV apart drift by
       less than 0.1 mV
   * - T9
     - The slicer bench clocks both slicers from kit inv_8 cells (46 ps edges at ss), while in the lane clkb
       comes from one small stage with a 215 ps rising edge at ss, so the fall slicer is never measured as
       the lane clocks it.
     - The fall slicer's offset at ss unmeasured
     - clkb's last stage equal to clk's (S8). The slicer bench, its 20 samples and the model's slicer runs
       are clocked through strobe_buffer with six flop clock pins and 20 fF of wire on each clock, and each
       decision is read while its slicer holds it.
     - slicer bench on the extracted pair at tt, ss and ff, run: -1.05, -2.08 and -0.46 mV for the worse
       slicer with no mismatch; 20 samples spread from -18.3 to 12.2, -18.6 to 11.3 and -19.1 to 14.5 mV at
       three sigma
   * - T10
     - The sso bench measured from 2 ns, inside the 10 ns for which the decaps' start-up kick rings the
       package. Moving only the window to 10 ns would drop PRBS7's run of six zeros at the start and the
       ring-out of its seven ones (V4).
     - Noise figure partly a simulator artefact
     - The window starts at 10 ns and the pattern moves with it: 16 lead-in bits of the same sequence, then
       127 + 13 bits, so the window holds a whole period with the seven ones and the six zeros after them.
       Push-out counts input edges inside the window only.
     - sso at tt, ss and ff, run: 48.80, 49.33 and 49.21 mV (limit 100 mV), push-out 33.35, 38.91 and
       29.24 ps (stretch 40 ps); tests/test_sso.py on the window and the pattern
   * - T11
     - CI took 60 minutes with the layout and the flow still to come; crowding more than doubled the lane's
       CPU, and the channel ladder and tx_gear at transistor level cost a quarter and a fifth of a deck.
     - The next landings refused
     - The lane runs two decks at once a corner; the channel is a vector fit; tx_gear's logic runs as its
       Verilated model with its output flops at transistor level; the model's block runs are shortened and
       held to their full forms by make model-runs-check; CI prints each stage's wall and CPU time beside
       its budget.
     - whole sign-off in the clean-clone CI run (README): the lane's CPU a compared bit at every corner
       against 15.9, 12.3 and 15.7 s; make model-runs-check, run at tt, ss and ff
   * - Q1
     - No clk125 edge falls in the half clock between the postamble's last fall and the release to the
       termination, so the gate cannot shut out the release edge.
     - Blocks exact-burst reads and idle exit
     - rx_gear counts 8 x words + 2 edges a phase and ignores the rest; hs_ctrl clears rx_gear at each read
       start and on an abort.
     - logic bench, run: an idle time-out in the middle of a 15-word read at both rates, then idle exit with
       no error in 20,160 bits and a clean next read; rx_gear testbench aborts, run
   * - Q2
     - The read framing was written backwards: a lagging strobe's edge j samples bit j + m, so the preamble
       decides bits 0 and 1 and the postamble only clocks the last decisions into the capture flops.
     - rx_gear and the datasheet would rest on the wrong framing
     - rx_gear, the model and the lane follow the corrected framing (datasheet section 6.3). The lane's read
       decks send whole words (64 and 64 bits) with the postamble toggle and the release, and compare 127 at
       the capture flops.
     - rx_gear testbench at UI offsets 0 to 3, run; the lane at tt, ss and ff, run: 0 errors in 127 read
       bits at UI offsets 2, 2 and 1, no trailing bits
   * - Q3
     - The write enables' fix would be checked in RTL only, without the serializer's latency.
     - A write's last bits can be lost with CI green
     - The logic covers the serializer latency from the tx bench, and the write-frame testbench models the
       serializer and the enables' path to the pad; the retime of tx_en moves to the falling edge of the
       selected strobe clock, since ck1g's low phase would cut the first 1 Gb/s pulse.
     - write-frame testbench, run; the lane's write decks from one Verilated run of hs_ctrl with tx_gear
       through kit flops, with tx_en retimed in the TX DQS line, run at tt, ss and ff: 0 errors in 127
       bits; one-word writes at both rates on transistors (make lane-write-one), run: no strobe edge
       outside the enable window
   * - Q5
     - Halving the lane's CPU a bit was out of reach by moving tx_gear to its Verilated model alone (about
       70 %), and CI would not fit 45 minutes with the slicer's configuration and the flow added.
     - The lane's CPU aim and CI's time out of reach
     - The levers of T11 together: fewer decks at once, the fitted channel, tx_gear's Verilated model and the
       shortened block runs, with a budget by stage.
     - the clean-clone CI run (README), each stage's time against its budget

6 Review of whole bursts, the channel and the slicer layout
===========================================================

The landed slice with whole bursts, the 40 ohm channel and the drawn slicer pair was read for the logic's
error paths, the drawn pair and the lane's decks. Every finding is listed below with its fix. The parts
still open are on the pending list: the capacitor's non-quasi-static simulation (U7), the preamble-gate case
(U9) and the lane stage's time (U11).

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A training that timed out left its last burst running: the next read issued no rd_req and reported
       the training burst's words, a write's drivers came on while the DRAM still drove, and idle entry
       passed through with rd_req and rx_en rising in sleep.
     - A later read reports the wrong burst, a write drives into the DRAM's burst
     - A time-out or abort stops the burst engine at once (no rd_req on the abort's cycle) and sets done
       only once the engine is idle and the last burst asked for has left the line. The idle abort is
       decided from flops alone.
     - logic bench, run: time-outs at four points of a training burst, then a read, a write and idle entry,
       at both rates on the three sets (6 cases), and the abort's line release at both rates (2 cases);
       hs_ctrl testbench, run: 225 checks
   * - U2
     - A window cut at code 0 was set a quarter UI below its measured edge even where the crossing beyond it
       was seen, and the trim sweep returned the code to that rule: 0.709 UI at 1 Gb/s on ff, 0.243 UI late
       margin.
     - Half the late margin gone at 1 Gb/s
     - Half a UI below the crossing where the sweep saw it, before and after the trim sweep (after it, moved
       by the mean shift of the two slicers' upper edges); a quarter UI inside the edge only where no
       crossing was seen. A crossing with no failing code between its windows counts.
     - logic bench, run: the trained phase and both margins of each slicer from the model's own pass masks
       at both rates, on three sets and three lags (18 cases), every point at least 0.359 UI from each
       edge and within 0.033 UI of its eye's centre; the old rule fails 4 of them
   * - U3
     - BURST was followed live: a register write during a read changed its word count, rx_gear's edge count
       and its status.
     - A register write corrupts a running read
     - The burst length is taken when a read, write or training starts, and each read request carries its
       length to the DRAM (rd_words).
     - logic bench, run: BURST written during a read and during a write at both rates on the three sets
       (6 cases)
   * - U4
     - The default TIMEOUT was shorter than a training at BURST 15 and 1 Gb/s on the ss set.
     - Training fails at a legal setting
     - Training reads are four words whatever BURST holds; the default TIMEOUT (1,048,576 cycles) is 1.68
       times the longest training in the model (623,683 cycles).
     - logic bench, run: training at BURST 1 and 15 at the default TIMEOUT at both rates on the three sets
       (6 cases), equal cycle counts
   * - Also
     - A PRBS_ERRORS clear dropped the count that arrived in the same cycle; a ZQ_CODES write lost to a
       waiting ZQ result; a start refused while the same kind ran could not be told from the running
       sequence's done.
     - Lost counts and codes, ambiguous status
     - The clear keeps that cycle's count; the write drops the waiting result; SEQUENCE bits 6 to 9 flag a
       same-kind refusal alone.
     - hs_ctrl testbench, run (the PRBS and ZQ cases fail on the old RTL); logic bench, run: read during a
       read, write during a write, ZQ during ZQ
   * - U5
     - The planted layout fault's via sat where a Metal2 jog ends, so the patched layout failed DRC (M2.c1)
       as well as LVS.
     - The LVS catch was not shown alone
     - The via moves 0.1 um along clear's Metal2 track.
     - kit DRC of the patched layout (main deck front and back end, sg13g2_maximal), run once: 0 violations;
       signoff run signoff/slicer.toml, run: the fault caught by LVS on set and clear of both slicers
   * - U6
     - The slicer bench loaded each output with one flop's D, where the lane gives a mux input and 8 fF, so
       its 10 mV resolve time at ss (491 ps) was about 40 ps short.
     - rx_gear's input delay optimistic
     - The bench loads the outputs with the capture stage and times the slowest decision with the high phase
       cut to 470 ps, and the fastest clock-to-q at full swing; both go into sta/rx_gear.sdc and the flow's
       SDC, which counts the capture flops' tree latency against the fastest clock-to-q.
     - slicer bench at tt, ss and ff, extracted pair, run: slowest decision 355, 528 and 253 ps, fastest
       clock-to-q 151 ps at ff; make rx-gear-sta, run: 0.069 ns setup slack at the slow Liberty; the
       flow; the decision past 470 ps stays listed (slicer_decision)
   * - U7
     - The kick-matching MOS capacitor on ref_gate had a 5 um channel, whose resistance the quasi-static
       card hides (0.54 pF and 134 ohm at 1 GHz on the non-quasi-static card).
     - Offset moved toward its row
     - Ten 6.2 by 1 um fingers, counted by m as drawn: 0.84 pF within 1 % to 2.1 GHz on the
       non-quasi-static card. They run on the quasi-static card, because signoff's extraction carries
       rfmode onto the input pair's ref_gate fingers (-7.35 mV at ff) and the read decks at tt and ss could
       not start with that card on ref_gate. The non-quasi-static simulation stays listed.
     - signoff run signoff/slicer.toml, run: offset -1.20, -3.34 and -0.66 mV; the 20-sample run in the
       lane's sign-off
   * - U8
     - Magic extracted the reference rsil's body as a net held only by capacitance and a 1e15 ohm tie, and
       the lane retried a deck whose start failed on it with node shunts.
     - A floating net in every lane deck
     - A ref label on the body joins it to ref, and each lane deck is checked for nets with no DC path to
       ground before it runs.
     - the deck check on signoff's extraction, run: the body net before the label, none after it;
       tests/test_floating.py, run
   * - U9
     - The read decks raised rx_en inside the preamble's low clock, where no clk125 flop of the logic can.
     - The gate's opening and rx_gear's dropped edges never ran on transistors
     - rx_en and rx_clear from a Verilated read of hs_ctrl through kit flops, the gate opening a clk125 cycle
       before the preamble; each deck fails unless the slicer clocks show exactly the two edges rx_gear
       drops. The old placement is kept as make lane-gate-preamble, which fails (no edge before the
       toggle) and is listed.
     - lane_read at tt, ss and ff and lane_1g_read at tt, ss and ff, run: one sclk and one sclkb rise in
       each deck, 0 errors in 127 bits; the lane's sign-off at every corner; dqs_rx_start at every corner
   * - U10
     - The node-shunt retry missed "Transient solution failed", and a retried deck passed with no row
       holding it.
     - A floating node from a design slip would pass
     - No retry and no global shunt: every lane deck runs once after the deck check, and a failed operating
       point, a time step too small or a failed transient solution voids a run.
     - tests/test_floating.py and tests/test_lane_run.py, run: nets behind a capacitor, a MOS gate and a
       1e15 ohm tie, one two subcircuits down, a missing include, and a read deck with a floating net
   * - U11
     - The read deck's static Vref selector and strings took about a fifth of its CPU.
     - The lane's stage over its CI budget
     - The read deck takes the Vref ladder cut to its trained taps' strings, gates and decoupling. The
       replay decaps stay one cell a lane, because one cell of eight lanes saved no measurable CPU and
       stopped the ss read deck at its operating point.
     - make lane-cost at tt and lane_read_cost at ss and ff, run: eye within 0.48 mV and 0 UI, read decks
       17 to 21 % less CPU; vref_taps at three corners, run: taps within 0.01 mV; the lane's stage is still
       over its budget (ci_time)
   * - Docs
     - The documents omitted that ZQ must run again after supply or temperature moves, which slew setting
       carries 2 Gb/s, and the return loss's pad level.
     - Use outside the limits
     - Stated in the datasheet and README
     - No run
