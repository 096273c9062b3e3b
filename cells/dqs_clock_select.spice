* ==============================================================================
* dqs_clock_select.spice: TX DQS clock choice by data rate
* ==============================================================================

.subckt dqs_clock_select ck1g ck500 half_rate out vdd vss

* ------------------------------------------------------------------------------
* Select phases
* ------------------------------------------------------------------------------
* half_rate must change only while tx_en is low. A change while the clocks run
* can leave a runt at out, which the delay line stops only while disabled.
XNsel        half_rate_n half_rate vss        vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum size
XPsel        half_rate_n half_rate vdd        vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static, minimum size

* ------------------------------------------------------------------------------
* Clock gates
* ------------------------------------------------------------------------------
* A rising clock edge crosses an NMOS stack and then one PMOS of the output
* NAND, and a falling edge one PMOS and then the output stack. Both edges pass
* the same device types, so a corner that skews NMOS against PMOS moves them
* alike. The gates are kept at the output NAND's fanout for the same reason.
* The clock device sits at the top of its stack, where it meets a discharged
* inner node.
XNgate1g     gated_1g   ck1g       stack_1g   vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ stack of two, 0.73 um inverter, fanout of the output NAND
XNen1g       stack_1g   half_rate_n vss       vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ equal to the clock device it carries
XPgate1g     gated_1g   ck1g       vdd        vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ twice the stack's inverter NMOS
XPen1g       gated_1g   half_rate_n vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ only holds the idle gate high
XNgate500    gated_500  ck500      stack_500  vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ equal to the 1 GHz gate
XNen500      stack_500  half_rate  vss        vss sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ equal to the clock device it carries
XPgate500    gated_500  ck500      vdd        vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u  $ equal to the 1 GHz gate
XPen500      gated_500  half_rate  vdd        vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ only holds the idle gate high

* ------------------------------------------------------------------------------
* Output NAND
* ------------------------------------------------------------------------------
* Two stacks in opposite order, so both clocks see the same stack position and
* the two rates get the same delay.
XNouta       out        gated_1g   out_a      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two stacks, 1 um inverter, drives the delay line input and wire
XNoutab      out_a      gated_500  vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stack devices all equal
XNoutb       out        gated_500  out_b      vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror of the first stack
XNoutba      out_b      gated_1g   vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror of the first stack
XPout1g      out        gated_1g   vdd        vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the NMOS, as in the delay line output
XPout500     out        gated_500  vdd        vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ equal to the 1 GHz pull-up

.ends dqs_clock_select
