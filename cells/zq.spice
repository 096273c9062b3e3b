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
XRtop      vddq  half vssq rppd w=2u l=16u b=0 m=1  ; 2 kohm, 0.3 mA from VDDQ, wide against rsh mismatch
XRbottom   half  vssq vssq rppd w=2u l=16u b=0 m=1
XCtop      vddq  half cap_cmim w=18.3u l=18.3u  ; 0.5 pF each, kickback settles in 4 ns
XCbottom   half  vssq cap_cmim w=18.3u l=18.3u

* ------------------------------------------------------------------------------
* Comparator input select
* ------------------------------------------------------------------------------

XMpick_np    pick_n     sel        vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static
XMpick_nn    pick_n     sel        vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpick_bp    pick_b     pick_n     vdd        vdd    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpick_bn    pick_b     pick_n     vss        vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMpass_zq_n  sense      pick_n     zq         vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; both halves conduct at 0.57 V on 1.14 V, no DC current
XMpass_zq_p  sense      pick_b     zq         vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpass_mid_n sense      pick_b     mid        vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpass_mid_p sense      pick_n     mid        vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The reference passes through one gate that is always on and one that is
* always off, so both comparator inputs see the same series resistance and
* junction load, and the clock kickback stays common mode.
XMpass_ref_n reference  vdd        half       vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches the sense path
XMpass_ref_p reference  vss        half       vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdummy_n    reference  vss        half       vss    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; off
XMdummy_p    reference  vdd        half       vdd    sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

XCOMP sense reference swap clk q vdd vss zq_comparator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CZQ_WIRE  zq        vssq 40f  ; estimated wire load, pad to segment
CMID_WIRE mid       vssq 20f  ; estimated wire load
CREF_WIRE reference vss  10f  ; estimated wire load
CSNS_WIRE sense     vss  10f  ; estimated wire load

.ends zq
