* ==============================================================================
* predriver.spice: POD pre-driver, averaging crossing and slew steps
* ==============================================================================

.subckt predriver d oe odt slew0 slew1 pun pd vdd vss vddq vssq

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------

* core supply, d_n leads d_true by one stage
XMSP1P d_n    d   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMSP1N d_n    d   vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMSP2P d_true d_n vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMSP2N d_true d_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ------------------------------------------------------------------------------
* Averaging crossing
* ------------------------------------------------------------------------------

* Both branches cross from VDD into VDDQ together, one with a rising and one
* with a falling edge. VSSQ bouncing against VSS slows the NMOS edge and
* speeds the PMOS edge by about as much, and the shorted outputs at avg take
* the mean (A 2Gb/s/pin 512Mb Graphics DRAM with Noise-Reduction Techniques,
* Figure 8.2.1). The b branch has one stage more, so it starts from d_n.
XMAP avg     d_true  vddq vddq sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMAN avg     d_true  vssq vssq sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMBP cross_b d_n     vddq vddq sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMBN cross_b d_n     vssq vssq sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMCP avg     cross_b vddq vddq sg13_lv_pmos w=3u   l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMCN avg     cross_b vssq vssq sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* buffer, fan-out to both gates
XMQP data_q avg vddq vddq sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMQN data_q avg vssq vssq sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Static controls
* ------------------------------------------------------------------------------

* oe and odt
XMOEP  oe_n  oe  vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMOEN  oe_n  oe  vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMODTP odt_n odt vddq vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMODTN odt_n odt vssq vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* en_n = !(oe & !odt), off_n = oe | odt
XMENP1  en_n        oe    vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMENP2  en_n        odt_n vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMENN1  en_n        oe    en_n_stack  vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMENN2  en_n_stack  odt_n vssq        vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMOFFP1 off_n       oe_n  vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMOFFP2 off_n       odt_n vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMOFFN1 off_n       oe_n  off_n_stack vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMOFFN2 off_n_stack odt_n vssq        vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* slew code to thermometer steps: step0 = s0 | s1, step1 = s1, step2 = s0 & s1
XMNOR0P1  step0_stack slew0   vddq        vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XMNOR0P2  step0_n     slew1   step0_stack vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XMNOR0N1  step0_n     slew0   vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMNOR0N2  step0_n     slew1   vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT0P     step0_q     step0_n vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT0N     step0_q     step0_n vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT1NP    step1_n     slew1   vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT1NN    step1_n     slew1   vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT1P     step1_q     step1_n vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT1N     step1_q     step1_n vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMNAND2P1 step2_n     slew0   vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNAND2P2 step2_n     slew1   vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNAND2N1 step2_n     slew0   step2_stack vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNAND2N2 step2_stack slew1   vssq        vssq sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMT2P     step2_q     step2_n vddq        vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT2N     step2_q     step2_n vssq        vssq sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Data gating
* ------------------------------------------------------------------------------

* pun_x = !((en_n | data_q) & off_n), sized for the pun branch inputs
XMGUN1 pun_x     off_n  pun_stack vssq sg13_lv_nmos w=12u l=0.13u ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u
XMGUN2 pun_stack data_q vssq      vssq sg13_lv_nmos w=12u l=0.13u ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u
XMGUN3 pun_stack en_n   vssq      vssq sg13_lv_nmos w=12u l=0.13u ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u
XMGUP1 pun_x     off_n  vddq      vddq sg13_lv_pmos w=16u l=0.13u ng=8  as=3.4p  ad=2.72p ps=23.4u  pd=18.72u
XMGUP2 pun_x     data_q pun_top   vddq sg13_lv_pmos w=32u l=0.13u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u
XMGUP3 pun_top   en_n   vddq      vddq sg13_lv_pmos w=32u l=0.13u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u

* pd_x = !(en_n | data_q)
XMGDN1 pd_x   data_q vssq   vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
XMGDN2 pd_x   en_n   vssq   vssq sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
XMGDP1 pd_x   data_q pd_top vddq sg13_lv_pmos w=12u  l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
XMGDP2 pd_top en_n   vddq   vddq sg13_lv_pmos w=12u  l=0.13u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u

* ------------------------------------------------------------------------------
* Pull-up gate drive
* ------------------------------------------------------------------------------

* Each step has its own NAND and NOR, so a step that is off holds both of
* its output devices off and loads pun_x with small gates only.

* The NMOS of each step is 2.7 to 7 times narrower than its PMOS, so pun
* falls more slowly than it rises and the pull-up turns on a little after it
* turns off. That keeps some break-before-make, and the duty cycle it costs
* is taken back on pd (below).

* base, always on
* pun carries 554 um of PMOS gate and the trunk, 2.4x the pd load
XMUBP pun_base pun_x    vddq vddq sg13_lv_pmos w=3.05u l=0.13u ng=2 as=1.037p ad=0.5185p ps=7.46u  pd=3.73u
XMUBN pun_base pun_x    vssq vssq sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p   ps=3.68u  pd=3.68u
XMUOP pun      pun_base vddq vddq sg13_lv_pmos w=5.6u  l=0.13u ng=3 as=1.269p ad=1.269p  ps=8.827u pd=8.827u
XMUON pun      pun_base vssq vssq sg13_lv_nmos w=2.05u l=0.13u ng=1 as=0.697p ad=0.697p  ps=4.78u  pd=4.78u

* step0
XMU0AP1 pun_p0       pun_x   vddq         vddq sg13_lv_pmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0AP2 pun_p0       step0_q vddq         vddq sg13_lv_pmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0AN1 pun_p0       pun_x   pun_p0_stack vssq sg13_lv_nmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0AN2 pun_p0_stack step0_q vssq         vssq sg13_lv_nmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0BP1 pun_n0       pun_x   pun_n0_stack vddq sg13_lv_pmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0BP2 pun_n0_stack step0_n vddq         vddq sg13_lv_pmos w=3.6u  l=0.13u ng=2 as=1.224p ad=0.612p ps=8.56u  pd=4.28u
XMU0BN1 pun_n0       pun_x   vssq         vssq sg13_lv_nmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u
XMU0BN2 pun_n0       step0_n vssq         vssq sg13_lv_nmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u
XMU0P   pun          pun_p0  vddq         vddq sg13_lv_pmos w=8.95u l=0.13u ng=4 as=2.282p ad=1.522p ps=15.46u pd=10.31u
XMU0N   pun          pun_n0  vssq         vssq sg13_lv_nmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u

* step1
XMU1AP1 pun_p1       pun_x   vddq         vddq sg13_lv_pmos w=5.15u l=0.13u ng=3 as=1.167p ad=1.167p  ps=8.227u pd=8.227u
XMU1AP2 pun_p1       step1_q vddq         vddq sg13_lv_pmos w=5.15u l=0.13u ng=3 as=1.167p ad=1.167p  ps=8.227u pd=8.227u
XMU1AN1 pun_p1       pun_x   pun_p1_stack vssq sg13_lv_nmos w=5.15u l=0.13u ng=3 as=1.167p ad=1.167p  ps=8.227u pd=8.227u
XMU1AN2 pun_p1_stack step1_q vssq         vssq sg13_lv_nmos w=5.15u l=0.13u ng=3 as=1.167p ad=1.167p  ps=8.227u pd=8.227u
XMU1BP1 pun_n1       pun_x   pun_n1_stack vddq sg13_lv_pmos w=4.9u  l=0.13u ng=3 as=1.111p ad=1.111p  ps=7.893u pd=7.893u
XMU1BP2 pun_n1_stack step1_n vddq         vddq sg13_lv_pmos w=4.9u  l=0.13u ng=3 as=1.111p ad=1.111p  ps=7.893u pd=7.893u
XMU1BN1 pun_n1       pun_x   vssq         vssq sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p  ps=3.08u  pd=3.08u
XMU1BN2 pun_n1       step1_n vssq         vssq sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p  ps=3.08u  pd=3.08u
XMU1P   pun          pun_p1  vddq         vddq sg13_lv_pmos w=12.9u l=0.13u ng=6 as=2.924p ad=2.193p  ps=19.92u pd=14.94u
XMU1N   pun          pun_n1  vssq         vssq sg13_lv_nmos w=3.05u l=0.13u ng=2 as=1.037p ad=0.5185p ps=7.46u  pd=3.73u

* step2
XMU2AP1 pun_p2       pun_x   vddq         vddq sg13_lv_pmos w=8.05u  l=0.13u ng=4 as=2.053p ad=1.369p ps=14.12u pd=9.41u
XMU2AP2 pun_p2       step2_q vddq         vddq sg13_lv_pmos w=8.05u  l=0.13u ng=4 as=2.053p ad=1.369p ps=14.12u pd=9.41u
XMU2AN1 pun_p2       pun_x   pun_p2_stack vssq sg13_lv_nmos w=8.05u  l=0.13u ng=4 as=2.053p ad=1.369p ps=14.12u pd=9.41u
XMU2AN2 pun_p2_stack step2_q vssq         vssq sg13_lv_nmos w=8.05u  l=0.13u ng=4 as=2.053p ad=1.369p ps=14.12u pd=9.41u
XMU2BP1 pun_n2       pun_x   pun_n2_stack vddq sg13_lv_pmos w=4.55u  l=0.13u ng=3 as=1.031p ad=1.031p ps=7.427u pd=7.427u
XMU2BP2 pun_n2_stack step2_n vddq         vddq sg13_lv_pmos w=4.55u  l=0.13u ng=3 as=1.031p ad=1.031p ps=7.427u pd=7.427u
XMU2BN1 pun_n2       pun_x   vssq         vssq sg13_lv_nmos w=1.15u  l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u  pd=2.98u
XMU2BN2 pun_n2       step2_n vssq         vssq sg13_lv_nmos w=1.15u  l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u  pd=2.98u
XMU2P   pun          pun_p2  vddq         vddq sg13_lv_pmos w=20.15u l=0.13u ng=9 as=3.806p ad=3.806p ps=25.79u pd=25.79u
XMU2N   pun          pun_n2  vssq         vssq sg13_lv_nmos w=2.9u   l=0.13u ng=2 as=0.986p ad=0.493p ps=7.16u  pd=3.58u

* ------------------------------------------------------------------------------
* Pull-down gate drive
* ------------------------------------------------------------------------------

* Both edges of the POD pad follow pd more than pun, because the DRAM's
* termination lifts the pad as soon as the pull-down lets go. The high time
* at the DRAM depends on both the PMOS to NMOS ratio of this stage and its
* strength, so the two were set together with the wduty bench at tt, ss and
* ff. Each step's PMOS is 4.8 to 8.1 times its NMOS (3.2 in the base). At half
* these widths DQS is high for 340 ps of 1 ns at ss, and with a ratio near 2
* it is high for over 600 ps at tt.

* base, always on
* pd carries 227 um of NMOS gate and the trunk
XMDBP pd_base pd_x    vddq vddq sg13_lv_pmos w=2.35u l=0.13u ng=2 as=0.799p ad=0.3995p ps=6.06u  pd=3.03u
XMDBN pd_base pd_x    vssq vssq sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p  ps=3.08u  pd=3.08u
XMDOP pd      pd_base vddq vddq sg13_lv_pmos w=4.5u  l=0.13u ng=2 as=1.53p  ad=0.765p  ps=10.36u pd=5.18u
XMDON pd      pd_base vssq vssq sg13_lv_nmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p  ps=3.48u  pd=3.48u

* step0
XMD0AP1 pd_p0       pd_x    vddq        vddq sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.4845p ps=7.06u  pd=3.53u
XMD0AP2 pd_p0       step0_q vddq        vddq sg13_lv_pmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.4845p ps=7.06u  pd=3.53u
XMD0AN1 pd_p0       pd_x    pd_p0_stack vssq sg13_lv_nmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.4845p ps=7.06u  pd=3.53u
XMD0AN2 pd_p0_stack step0_q vssq        vssq sg13_lv_nmos w=2.85u l=0.13u ng=2 as=0.969p ad=0.4845p ps=7.06u  pd=3.53u
XMD0BP1 pd_n0       pd_x    pd_n0_stack vddq sg13_lv_pmos w=2.5u  l=0.13u ng=2 as=0.85p  ad=0.425p  ps=6.36u  pd=3.18u
XMD0BP2 pd_n0_stack step0_n vddq        vddq sg13_lv_pmos w=2.5u  l=0.13u ng=2 as=0.85p  ad=0.425p  ps=6.36u  pd=3.18u
XMD0BN1 pd_n0       pd_x    vssq        vssq sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p  ps=1.88u  pd=1.88u
XMD0BN2 pd_n0       step0_n vssq        vssq sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p  ps=1.88u  pd=1.88u
XMD0P   pd          pd_p0   vddq        vddq sg13_lv_pmos w=7.2u  l=0.13u ng=4 as=1.836p ad=1.224p  ps=12.84u pd=8.56u
XMD0N   pd          pd_n0   vssq        vssq sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p   ps=3.68u  pd=3.68u

* step1
XMD1AP1 pd_p1       pd_x    vddq        vddq sg13_lv_pmos w=4.1u   l=0.13u ng=2 as=1.394p ad=0.697p ps=9.56u  pd=4.78u
XMD1AP2 pd_p1       step1_q vddq        vddq sg13_lv_pmos w=4.1u   l=0.13u ng=2 as=1.394p ad=0.697p ps=9.56u  pd=4.78u
XMD1AN1 pd_p1       pd_x    pd_p1_stack vssq sg13_lv_nmos w=4.1u   l=0.13u ng=2 as=1.394p ad=0.697p ps=9.56u  pd=4.78u
XMD1AN2 pd_p1_stack step1_q vssq        vssq sg13_lv_nmos w=4.1u   l=0.13u ng=2 as=1.394p ad=0.697p ps=9.56u  pd=4.78u
XMD1BP1 pd_n1       pd_x    pd_n1_stack vddq sg13_lv_pmos w=3.4u   l=0.13u ng=2 as=1.156p ad=0.578p ps=8.16u  pd=4.08u
XMD1BP2 pd_n1_stack step1_n vddq        vddq sg13_lv_pmos w=3.4u   l=0.13u ng=2 as=1.156p ad=0.578p ps=8.16u  pd=4.08u
XMD1BN1 pd_n1       pd_x    vssq        vssq sg13_lv_nmos w=0.8u   l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMD1BN2 pd_n1       step1_n vssq        vssq sg13_lv_nmos w=0.8u   l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMD1P   pd          pd_p1   vddq        vddq sg13_lv_pmos w=10.35u l=0.13u ng=5 as=2.111p ad=2.111p ps=14.46u pd=14.46u
XMD1N   pd          pd_n1   vssq        vssq sg13_lv_nmos w=2.1u   l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u  pd=4.88u

* step2
XMD2AP1 pd_p2       pd_x    vddq        vddq sg13_lv_pmos w=6.45u l=0.13u ng=3 as=1.462p ad=1.462p ps=9.96u  pd=9.96u
XMD2AP2 pd_p2       step2_q vddq        vddq sg13_lv_pmos w=6.45u l=0.13u ng=3 as=1.462p ad=1.462p ps=9.96u  pd=9.96u
XMD2AN1 pd_p2       pd_x    pd_p2_stack vssq sg13_lv_nmos w=6.45u l=0.13u ng=3 as=1.462p ad=1.462p ps=9.96u  pd=9.96u
XMD2AN2 pd_p2_stack step2_q vssq        vssq sg13_lv_nmos w=6.45u l=0.13u ng=3 as=1.462p ad=1.462p ps=9.96u  pd=9.96u
XMD2BP1 pd_n2       pd_x    pd_n2_stack vddq sg13_lv_pmos w=3.1u  l=0.13u ng=2 as=1.054p ad=0.527p ps=7.56u  pd=3.78u
XMD2BP2 pd_n2_stack step2_n vddq        vddq sg13_lv_pmos w=3.1u  l=0.13u ng=2 as=1.054p ad=0.527p ps=7.56u  pd=3.78u
XMD2BN1 pd_n2       pd_x    vssq        vssq sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMD2BN2 pd_n2       step2_n vssq        vssq sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMD2P   pd          pd_p2   vddq        vddq sg13_lv_pmos w=16.2u l=0.13u ng=8 as=3.443p ad=2.754p ps=23.65u pd=18.92u
XMD2N   pd          pd_n2   vssq        vssq sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

.ends predriver
