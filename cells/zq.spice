* ==============================================================================
* zq.spice: ZQ calibration level, segment replicas and comparator
* ==============================================================================

.subckt zq zq sel swap clk pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 q
+ vdd vss vddq vssq

* ------------------------------------------------------------------------------
* Segment gate drive
* ------------------------------------------------------------------------------

* sel low: the pull-up segment drives the ZQ pin. sel high: the pull-up copy
* and the pull-down segment drive mid. The idle arm is switched off, so only
* one arm draws current. Gates swing rail to rail on VDDQ, as from the
* pre-driver, so every switch has the driver's own on-resistance.
XMsel_np     sel_n      sel        vddq       vddq   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static, 130 fF of segment gates
XMsel_nn     sel_n      sel        vssq       vssq   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsel_bp     sel_q      sel_n      vddq       vddq   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsel_bn     sel_q      sel_n      vssq       vssq   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

XSEG_UP   zq  sel_q vssq pu0 pu1 pu2 pu3 pu4 pu5 vssq vssq vssq vssq vssq vssq
+ vddq vssq segment
XSEG_COPY mid sel_n vssq pu0 pu1 pu2 pu3 pu4 pu5 vssq vssq vssq vssq vssq vssq
+ vddq vssq segment
XSEG_DOWN mid vddq  sel_q vssq vssq vssq vssq vssq vssq pd0 pd1 pd2 pd3 pd4 pd5
+ vddq vssq segment

* ------------------------------------------------------------------------------
* VDDQ/2 reference
* ------------------------------------------------------------------------------

* Equal rppd bodies, so the ratio holds at every resistor corner. Both halves
* are decoupled alike, so half follows VDDQ/2 as the arms' midpoints do.
XRtop      vddq  half vssq rppd w=8u l=15.2u b=0 m=1  ; 500 ohm, 250 ohm source so kickback clears within one clock
XRbottom   half  vssq vssq rppd w=8u l=15.2u b=0 m=1
XCtop      vddq  half cap_cmim w=18.3u l=18.3u  ; 0.5 pF each, absorbs the clock kick
XCbottom   half  vssq cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Arm filters
* ------------------------------------------------------------------------------

* Each arm reaches the comparator through the same 250 ohm and 1 pF as the
* divider (120 ohm of segments and 130 ohm of rppd), so clock kickback
* decays alike on both inputs. Bare 120 ohm arms against a 1 kohm divider
* left about -1.3 mV of offset, which the swap does not cancel.
XRzq_arm   zq    zq_f  vssq rppd w=8u l=3.75u b=0 m=1  ; 130 ohm, tracks the divider's rppd
XCzq_top   vddq  zq_f  cap_cmim w=18.3u l=18.3u      ; 0.5 pF each, split as the divider's
XCzq_bot   zq_f  vssq  cap_cmim w=18.3u l=18.3u
XRmid_arm  mid   mid_f vssq rppd w=8u l=3.75u b=0 m=1  ; 130 ohm, tracks the divider's rppd
XCmid_top  vddq  mid_f cap_cmim w=18.3u l=18.3u      ; 0.5 pF each, split as the divider's
XCmid_bot  mid_f vssq  cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Comparator input select
* ------------------------------------------------------------------------------

XMpick_np    pick_n     sel        vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static
XMpick_nn    pick_n     sel        vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpick_bp    pick_b     pick_n     vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpick_bn    pick_b     pick_n     vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sel low: half to plus and the ZQ arm to minus. sel high: the pull-down arm
* to plus and half to minus. With swap low q is then high when the segment
* under test needs more conductance, as hs_zq reads it. Each input has one
* gate on and one off, so both see the same resistance and junction load.
XMhalf_pn    plus       pick_n     half       vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; both halves conduct at 0.57 V on 1.14 V, no DC current
XMhalf_pp    plus       pick_b     half       vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMmid_pn     plus       pick_b     mid_f      vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmid_pp     plus       pick_n     mid_f      vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMzq_mn      minus      pick_n     zq_f       vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMzq_mp      minus      pick_b     zq_f       vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMhalf_mn    minus      pick_b     half       vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhalf_mp    minus      pick_n     half       vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

XCOMP plus minus swap clk q vdd vss zq_comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CZQ_WIRE    zq      vssq 40f  ; estimated wire load, pad to segment
CMID_WIRE   mid     vssq 20f  ; estimated wire load
CPLUS_WIRE  plus    vss  10f  ; estimated wire load
CMINUS_WIRE minus   vss  10f  ; estimated wire load

.ends zq
