* ==============================================================================
* slicer_pair.spice: StrongARM slicers for both strobe edges
* ==============================================================================

.subckt slicer_pair in ref clk clkb q_rise q_fall vdd vss

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

* Each evaluating edge draws the same gate charge from in and from ref. in
* recovers through the 20 ohm of line and ODT beside the pad's 0.8 pF, while
* ref sits on the ladder's 5 pF, so the kick alone read as 1.0 to 3.2 mV of
* offset. ref therefore reaches the gates through a copy of the data input's
* source impedance, which leaves the kick common to both inputs.

* The capacitor is drawn as ten 1 um fingers, because a long channel's
* resistance would break the copy. On the kit's non-quasi-static card two
* 5 um fingers fell to 0.54 pF at 1 GHz, while the ten 1 um fingers hold
* 0.84 pF within 1 % from 100 MHz to 2.1 GHz (AC run at tt, 0.9 V). They
* run on the quasi-static card, because signoff's extraction also carries
* rfmode onto the input pair's ref_gate fingers, and the non-quasi-static
* card on ref_gate stops the lane's read decks at their operating point.
* The fingers are counted by m, as drawn.
XRkick  ref  ref_gate  vss  rsil  w=2u l=4.5u b=0 m=1                           ; 20 ohm with heads (DC run), the line and ODT in parallel
XCkick  vss  ref_gate  vss  vss   sg13_lv_nmos w=6.2u l=1u ng=1 m=10            ; 0.78 pF in inversion at 0.75 VDDQ (tt), near the pad's 0.8 pF

* ------------------------------------------------------------------------------
* Rising-edge slicer (clk)
* ------------------------------------------------------------------------------

* input pair and tail
* The core widths are set by the offset spread over 20 samples: at half these
* widths the latch NMOS and the input pair each gave about 4.5 mV sigma. Tail,
* pair, latches and reset scale together, so the resolve time holds.
XMrise_tail     tail_rise        clk              vss             vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; pair conducts within 40 ps of the clock edge
XMrise_in       drain_in_rise    in               tail_rise       vss sg13_lv_nmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 2.7 mV sigma from 3.9 mV um, long L against the 2 nm dL spread
XMrise_ref      drain_ref_rise   ref_gate         tail_rise       vss sg13_lv_nmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled latch
XMrise_nset     set_rise         clear_rise       drain_in_rise   vss sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; WL 1.2 um2, long L against the dL spread
XMrise_nclear   clear_rise       set_rise         drain_ref_rise  vss sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMrise_pset     set_rise         clear_rise       vdd             vdd sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; catches the output common mode
XMrise_pclear   clear_rise       set_rise         vdd             vdd sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset
XMrise_rset     set_rise         clk              vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long L, reset current mismatch at the clock edge
XMrise_rclear   clear_rise       clk              vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrise_rin      drain_in_rise    clk              vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrise_rref     drain_ref_rise   clk              vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch node buffers
* A NAND input loads its latch node by an amount that depends on the SR state,
* which gave about 10 mV of hysteresis. Each latch node therefore reaches the
* SR latch through two inverters, whose state is the same at every decision.
XMrise_sbn      set_buffer_rise  set_rise         vss             vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; high trip point
XMrise_sbp      set_buffer_rise  set_rise         vdd             vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_cbn      clear_buffer_rise clear_rise       vss             vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrise_cbp      clear_buffer_rise clear_rise       vdd             vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_sln      set_low_rise     set_buffer_rise  vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; low trip point
XMrise_slp      set_low_rise     set_buffer_rise  vdd             vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrise_cln      clear_low_rise   clear_buffer_rise vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_clp      clear_low_rise   clear_buffer_rise vdd             vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND SR latch
XMrise_qps      q_rise           set_low_rise     vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; q rise through one gate
XMrise_qpq      q_rise           qb_rise          vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrise_qns      q_rise           set_low_rise     stack_q_rise    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_qnq      stack_q_rise     qb_rise          vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_bpc      qb_rise          clear_low_rise   vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrise_bpq      qb_rise          q_rise           vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrise_bnc      qb_rise          clear_low_rise   stack_qb_rise   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrise_bnq      stack_qb_rise    q_rise           vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Falling-edge slicer (clkb)
* ------------------------------------------------------------------------------

* input pair and tail
XMfall_tail     tail_fall        clkb             vss             vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfall_in       drain_in_fall    in               tail_fall       vss sg13_lv_nmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMfall_ref      drain_ref_fall   ref_gate         tail_fall       vss sg13_lv_nmos w=12u l=0.35u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled latch
XMfall_nset     set_fall         clear_fall       drain_in_fall   vss sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMfall_nclear   clear_fall       set_fall         drain_ref_fall  vss sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMfall_pset     set_fall         clear_fall       vdd             vdd sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMfall_pclear   clear_fall       set_fall         vdd             vdd sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset
XMfall_rset     set_fall         clkb             vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfall_rclear   clear_fall       clkb             vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfall_rin      drain_in_fall    clkb             vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfall_rref     drain_ref_fall   clkb             vdd             vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch node buffers
XMfall_sbn      set_buffer_fall  set_fall         vss             vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfall_sbp      set_buffer_fall  set_fall         vdd             vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_cbn      clear_buffer_fall clear_fall       vss             vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMfall_cbp      clear_buffer_fall clear_fall       vdd             vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_sln      set_low_fall     set_buffer_fall  vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_slp      set_low_fall     set_buffer_fall  vdd             vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfall_cln      clear_low_fall   clear_buffer_fall vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_clp      clear_low_fall   clear_buffer_fall vdd             vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND SR latch
XMfall_qps      q_fall           set_low_fall     vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMfall_qpq      q_fall           qb_fall          vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMfall_qns      q_fall           set_low_fall     stack_q_fall    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_qnq      stack_q_fall     qb_fall          vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_bpc      qb_fall          clear_low_fall   vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMfall_bpq      qb_fall          q_fall           vdd             vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMfall_bnc      qb_fall          clear_low_fall   stack_qb_fall   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfall_bnq      stack_qb_fall    q_fall           vss             vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
