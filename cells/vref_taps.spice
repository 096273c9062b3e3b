* ==============================================================================
* vref_taps.spice: Vref ladders reduced to the selected taps
* ==============================================================================

.subckt vref_taps v0 v1 v2 v3 v4 v5 t0 t1 t2 t3 en vref vref_dqs vddq vssq
+ code=0 trim=0 temp=27

* The read deck's stand-in for vref_ladder at one DQ code and one DQS trim.
* Each string keeps the kit resistance above and below its selected tap, the
* selected path keeps its six or four transmission gates, and the enable
* switch and decoupling are those of the full ladder. The unselected taps and
* selector branches carry no current and no signal, and are left out.

* ------------------------------------------------------------------------------
* Enable switch
* ------------------------------------------------------------------------------

XMenable           ladder_bottom  en        vssq           vssq  sg13_lv_nmos w=40u l=0.13u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; as vref_ladder, 15 ohm in the strings' path

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

XMv0_n             v0_b           v0        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as vref_ladder, static
XMv0_p             v0_b           v0        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv1_n             v1_b           v1        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv1_p             v1_b           v1        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv2_n             v2_b           v2        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv2_p             v2_b           v2        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv3_n             v3_b           v3        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv3_p             v3_b           v3        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv4_n             v4_b           v4        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv4_p             v4_b           v4        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv5_n             v5_b           v5        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv5_p             v5_b           v5        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0_n             t0_b           t0        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt0_p             t0_b           t0        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt1_n             t1_b           t1        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt1_p             t1_b           t1        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt2_n             t2_b           t2        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2_p             t2_b           t2        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3_n             t3_b           t3        vssq           vssq  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3_p             t3_b           t3        vddq           vddq  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Strings
* ------------------------------------------------------------------------------

* The DQ string holds 140 units of rppd w=1u l=0.6u and code c taps it 70 + c
* units up. The DQS string holds 150 and trim t taps it 106 + t units up. The
* kit adds its contact heads to each resistor once, so a lumped string is
* lengthened by head for each joint between units it replaces. head is the
* body length whose resistance equals a unit's two heads at temp (deg C),
* from the kit's rppd card: heads of 35 ohm um / w each with tc1rc, and a body
* of rsh_rppd with tc1 and tc2 over an effective width of 1.012 um. A DC run
* of the kit's rppd gives 256.8 ohm/um and 70.2 ohm of heads at tt (0.2733
* um). The vref_taps bench holds every tap within 0.01 mV of vref_ladder's at
* tt, ss and ff. temper is unset inside a subcircuit, so the deck passes temp.

.param head = {70 * (1 - 950e-6 * (temp - 27)) * 1.012u
+ / (rsh_rppd * (1 + 170e-6 * (temp - 27) + 0.4e-6 * (temp - 27) ** 2))}

XRdq_below   ladder_bottom  dq_tap   vssq rppd w=1u l={(70 + code) * 0.6u + (69 + code) * head} b=0 m=1  ; 70 + c units
XRdq_above   dq_tap         vddq     vssq rppd w=1u l={(70 - code) * 0.6u + (69 - code) * head} b=0 m=1  ; 70 - c units
XRdqs_below  ladder_bottom  dqs_tap  vssq rppd w=1u l={(106 + trim) * 0.6u + (105 + trim) * head} b=0 m=1  ; 106 + t units
XRdqs_above  dqs_tap        vddq     vssq rppd w=1u l={(44 - trim) * 0.6u + (43 - trim) * head} b=0 m=1  ; 44 - t units

* ------------------------------------------------------------------------------
* Selected paths
* ------------------------------------------------------------------------------

* Each level holds both gates of its pair between the same two nodes, one
* driven by the code bit and one by its inverse, so exactly one conducts at
* any code and the cell needs the code only for its taps. The off gate loads
* the path as the unselected branch does in the full selector.

XMdq_level0_0n     dq_tap         v0_b      dq_path1       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as vref_ladder, six in series
XMdq_level0_0p     dq_tap         v0        dq_path1       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level0_1n     dq_tap         v0        dq_path1       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level0_1p     dq_tap         v0_b      dq_path1       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level1_0n     dq_path1       v1_b      dq_path2       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level1_0p     dq_path1       v1        dq_path2       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level1_1n     dq_path1       v1        dq_path2       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level1_1p     dq_path1       v1_b      dq_path2       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level2_0n     dq_path2       v2_b      dq_path3       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level2_0p     dq_path2       v2        dq_path3       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level2_1n     dq_path2       v2        dq_path3       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level2_1p     dq_path2       v2_b      dq_path3       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level3_0n     dq_path3       v3_b      dq_path4       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level3_0p     dq_path3       v3        dq_path4       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level3_1n     dq_path3       v3        dq_path4       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level3_1p     dq_path3       v3_b      dq_path4       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level4_0n     dq_path4       v4_b      dq_path5       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level4_0p     dq_path4       v4        dq_path5       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level4_1n     dq_path4       v4        dq_path5       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level4_1p     dq_path4       v4_b      dq_path5       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level5_0n     dq_path5       v5_b      vref           vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level5_0p     dq_path5       v5        vref           vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdq_level5_1n     dq_path5       v5        vref           vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdq_level5_1p     dq_path5       v5_b      vref           vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMdqs_level0_0n    dqs_tap        t0_b      dqs_path1      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as vref_ladder, four in series
XMdqs_level0_0p    dqs_tap        t0        dqs_path1      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level0_1n    dqs_tap        t0        dqs_path1      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level0_1p    dqs_tap        t0_b      dqs_path1      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level1_0n    dqs_path1      t1_b      dqs_path2      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level1_0p    dqs_path1      t1        dqs_path2      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level1_1n    dqs_path1      t1        dqs_path2      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level1_1p    dqs_path1      t1_b      dqs_path2      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level2_0n    dqs_path2      t2_b      dqs_path3      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level2_0p    dqs_path2      t2        dqs_path3      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level2_1n    dqs_path2      t2        dqs_path3      vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level2_1p    dqs_path2      t2_b      dqs_path3      vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level3_0n    dqs_path3      t3_b      vref_dqs       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level3_0p    dqs_path3      t3        vref_dqs       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdqs_level3_1n    dqs_path3      t3        vref_dqs       vssq  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdqs_level3_1p    dqs_path3      t3_b      vref_dqs       vddq  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

XCvref_up       vref      vddq  cap_cmim w=54u   l=54u    ; as vref_ladder, 4.38 pF
XCvref_down     vref      vssq  cap_cmim w=21u   l=21u    ; as vref_ladder, 0.67 pF
XCvref_dqs_up   vref_dqs  vddq  cap_cmim w=24.3u l=24.3u  ; as vref_ladder, 0.89 pF
XCvref_dqs_down vref_dqs  vssq  cap_cmim w=9.6u  l=9.6u   ; as vref_ladder, 0.14 pF

.ends vref_taps
