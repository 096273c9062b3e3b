* ==============================================================================
* zq_comparator.spice: PMOS-input StrongARM with input swap
* ==============================================================================

.subckt zq_comparator inp inn swap clk q vdd vss

* ------------------------------------------------------------------------------
* Clock and swap buffers
* ------------------------------------------------------------------------------

* The latch evaluates while clk is high and resets while it is low.
XMclock_p      clock_n    clk        vdd        vdd    sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; tail and reset gates, about 30 fF
XMclock_n      clock_n    clk        vss        vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

XMswap_np      swap_n     swap       vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum
XMswap_nn      swap_n     swap       vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMswap_bp      swap_b     swap_n     vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMswap_bn      swap_b     swap_n     vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

* swap low: inp to gate_a, inn to gate_b. swap high: the other way round.
* swap must change only while clk is low.
XMpass_ia_n    gate_a     swap_n     inp        vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; both halves conduct at 0.57 V on 1.14 V, wide so a gate node settles in one reset phase
XMpass_ia_p    gate_a     swap_b     inp        vdd    sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpass_nb_n    gate_b     swap_n     inn        vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpass_nb_p    gate_b     swap_b     inn        vdd    sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpass_na_n    gate_a     swap_b     inn        vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpass_na_p    gate_a     swap_n     inn        vdd    sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpass_ib_n    gate_b     swap_b     inp        vss    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpass_ib_p    gate_b     swap_n     inp        vdd    sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Kickback capacitors
* ------------------------------------------------------------------------------

XCgate_a gate_a vss cap_cmim w=18.3u l=18.3u  ; 0.5 pF, 15 times the pair's gate, keeps the clock kick common mode
XCgate_b gate_b vss cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

XMtail         tail       clock_n    vdd        vdd    sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.02 V drop, the pair keeps 0.58 V of Vsg at tt
XMpair_a       drain_a    gate_a     tail       tail   sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1.6 mV sigma of dVt from 2.2 mV um, long L against the 2 nm dL spread, gm/ID near 9
XMpair_b       drain_b    gate_b     tail       tail   sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------

XMlatch_pa     out_a      out_b      drain_a    vdd    sg13_lv_pmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; its offset is divided by the pair's gain, long L against dL
XMlatch_pb     out_b      out_a      drain_b    vdd    sg13_lv_pmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatch_na     out_a      out_b      vss        vss    sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; its offset is divided by the pair's gain, long L against dL
XMlatch_nb     out_b      out_a      vss        vss    sg13_lv_nmos w=3u l=0.35u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

XMreset_da     drain_a    clock_n    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the nodes well inside the 4 ns reset phase
XMreset_db     drain_b    clock_n    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_oa     out_a      clock_n    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreset_ob     out_b      clock_n    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Latch node buffers and NAND SR latch
* ------------------------------------------------------------------------------

* Each latch node drives one inverter, whose input load is the same in every
* SR state, so the latch carries no memory of the last decision.
XMbuffer_ap    clear_n    out_a      vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, light latch load
XMbuffer_an    clear_n    out_a      vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbuffer_bp    set_n      out_b      vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbuffer_bn    set_n      out_b      vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMsr_qps       latch_q    set_n      vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, holds for one 8 ns cycle
XMsr_qpq       latch_q    latch_qb   vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_qns       latch_q    set_n      stack_q    vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_qnq       stack_q    latch_qb   vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_bpc       latch_qb   clear_n    vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_bpq       latch_qb   latch_q    vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_bnc       latch_qb   clear_n    stack_qb   vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr_bnq       stack_qb   latch_q    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* q follows latch_q in both swap states, so q inverts with swap. hs_zq reads
* its decision as q xor swap, and a side select here would cancel that.
XMout_p        q          latch_qb   vdd        vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; route and one flop D pin
XMout_n        q          latch_qb   vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_p       load_q     latch_q    vdd        vdd    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; dummy, same load on both SR outputs
XMload_n       load_q     latch_q    vss        vss    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwire_gate_a gate_a vss 3f   ; estimated wire load
Cwire_gate_b gate_b vss 3f   ; estimated wire load
Cwire_q      q      vss 5f   ; estimated wire load, route to the logic

.ends zq_comparator
