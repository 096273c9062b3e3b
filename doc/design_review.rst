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
     - pad bench; not run yet, because the zq block is pending
   * - R2
     - Binary legs behind one resistor give uneven steps, and 1.45 times nominal conductance is too little at
       ss.
     - Blocks the driver rows at ss
     - Every leg has its own resistor, codes span 0.5 to 2.0 times nominal, and the ZQ comparator swaps its
       inputs.
     - ``make segment-sweep`` at ss and ff, run: codes 29/30 at ss and 12/13 at ff, at least 12 steps from
       both ends; pad bench not run yet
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
     - logic bench, not run yet (pending); the planted logic fault is the old rule
   * - R5
     - DQS idles high through the termination, so the first bit of a burst has no strobe edge.
     - Blocks prbs_bits_read
     - The DRAM model drives a two-clock preamble and the receiver enable rises in its low part.
     - lane bench prints bits_read and first_read_bit, run; see S1 for the bit that is still lost
   * - R6
     - 2 nF of decap against 1 nH resonates near 113 MHz and PRBS7 runs pump it.
     - Blocks supply_noise at ff
     - At least 400 pF a buffer, 60 % of it behind a damping resistor near sqrt(L/C).
     - sso bench at every corner, run: 50 to 57 mV peak to peak
   * - R7
     - Replaying pin currents beside a decap copy counts each lane's decap twice.
     - False failure of supply_noise
     - The replay carries the current drawn on the die side of the decap.
     - ``make sso-check`` at tt, run once: 53.5 mV replayed against 51.7 mV from nine transistor lanes (+3.5 %)
   * - R8
     - A fixed DQS reference gives 60 to 80 ps of duty-cycle distortion with the termination at its limits.
     - Degrades read margin
     - 4-bit DQS reference trim set by training.
     - DQS trim is set from the read levels in the lane; its training and the duty-cycle deck at 36 and
       44 ohm are not run yet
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
       redesign the offset is 1 at tt and ff and 2 at ss, and every corner reads from bit 0; logic case
       pending
   * - S2
     - At 1 Gb/s and ff no window both opens and closes inside the delay range.
     - Training fails at 1 Gb/s
     - At 1 Gb/s one crossing is found and the code is set half a UI from it, with a code and UI offset kept
       for each rate.
     - not run yet; the rule is written into the pending row of hs_ctrl
   * - S3
     - The idle-exit row cannot see the Vref and receiver wake-up time.
     - Errors after idle exit
     - Vref and receiver wake-up are measured on transistors and applied in the model, and hs_ctrl waits for
       the slower.
     - not run yet; the ladder settles in 474 ns at ss (vref bench), which the model must apply
   * - S4
     - A single replayed supply current leaves out the 15 mA a low bit sends through VSSQ.
     - supply_noise passes with too little decap
     - VDDQ and VSSQ currents are recorded and replayed separately, each between its die rail and board
       ground.
     - sso and lane benches, run: both fail unless the package carries nine lanes' VSSQ current

2 Redesigned read strobe path
=============================

The DQS receiver, the delay line and the strobe buffer were redesigned to bring the read strobe insertion
under two UI, and the change was reviewed in the same way by a reader who had no part in it. The reader ran
short schematic checks of the new cells. None of the cases below is fixed yet.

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
     - Gate the output with en, change codes only while rx_en is low, raise rx_en a 125 MHz cycle later, and
       reset rx_gear's pointers when rx_en rises.
     - dly case stepping the coarse code by 1, 8 and 31 with en low at ss and ff; not written yet
   * - S6
     - At the 239 to 240 boundary at ss, 13 of 20 mismatch samples fail a step row (steps from -3.4 to
       31.1 ps), from skew between the line's true and complement inputs.
     - Puts both step rows at risk
     - Feed odd and even stages from one net, enlarge the fine loads and centre the boundary step near 8 ps.
     - boundary deck with 20 samples at ss as a make target; not written yet
   * - S7
     - The first strobe edge after rx_en rises is 54 ps early to 147 ps late at ss, because the receiver's
       bias starts from zero.
     - Puts bit 0 of a burst at risk at ss
     - Run the bias from the read command, and let rx_en release only the stage and the line input.
     - dqs_rx case with the preamble and en 0.2, 0.5 and 0.8 ns before the toggle; not written yet
   * - S8
     - The strobe buffer's skew moves about 1.4 ps per fF of clock load (11 ps at 6 fF and -11 ps at 20 fF
       at ss), and 20 samples reach 9 ps at the nominal load.
     - Puts the read eye at risk
     - Identical final inverters for clk and clkb, equal paths ahead of them and weak output ties.
     - strobe bench at 6, 12 and 20 fF with 20 samples; not written yet
   * - S9
     - The receiver's duty-cycle distortion is 60 ps at ss with ref at 0.75 VDDQ, and the top trim code
       (0.80 VDDQ) leaves about 21 ps uncorrected in the worst of 20 samples, before the termination spread.
     - Puts the read eye at ss at risk
     - Centre the DQS trim near 0.78 VDDQ or add a fifth trim bit.
     - dqs_rx at ss with 20 samples and the DRAM at 36 and 44 ohm; not run yet
   * - S10
     - The line's falling edge is 9 to 14 ps slower than its rising edge at ss, which goes untrimmed to the
       DRAM on the write DQS.
     - Minor
     - Resize the pass stage for equal edges, or measure the write DQS duty cycle.
     - dly bench printing the signed edge difference; not written yet
