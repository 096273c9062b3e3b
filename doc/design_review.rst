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
     - ``make dqs-receiver`` at ss and ff, run: the receiver works at 0.855 V common mode, but takes 309 ps
       at ss against 150 ps (open)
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
     - dly bench over every code at ss and ff, run: range 1,127 ps at ff, largest step 14.0 ps at ss, but
       the smallest step is -1.8 ps at ss (open)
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
     - lane bench prints cpu_s_per_bit, run; the write and read decks run side by side
   * - S1
     - Training may pick a window with a UI offset of three, for which bit 0 has no strobe edge.
     - Loses the first bit of every burst
     - UI offset limited to two, earliest complete window preferred.
     - lane bench picks its delay code by that rule and prints first_read_bit, run: the read strobe path's
       insertion leaves no window with an offset of two or less, so the case still fails (open); logic case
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
