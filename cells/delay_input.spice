* ==============================================================================
* delay_input.spice: delay line input split and enable
* ==============================================================================

.subckt delay_input in en in_p in_n vdd vss

* en low holds in_p low and in_n high, so the chain sits with x0 high.
* The true path has two stages and the complement three, pulled into step
* by cross-coupled pairs as in the strobe buffer.
XNtrue1a     true1      in        true1_m    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two in series, twice a stage NMOS
XNtrue1b     true1_m    en        vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtrue1a     true1      in        vdd        vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPtrue1b     true1      en        vdd        vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNcomp1a     comp1      in        comp1_m    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNcomp1b     comp1_m    en        vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcomp1a     comp1      in        vdd        vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPcomp1b     comp1      en        vdd        vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNcomp2      comp2      comp1     vss        vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcomp2      comp2      comp1     vdd        vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNdrvp       in_p       true1     vss        vss sg13_lv_nmos w=1.82u l=0.13u ng=1 as=0.6188p ad=0.6188p ps=4.32u pd=4.32u  $ 16 inject gates and wire, about 40 fF
XPdrvp       in_p       true1     vdd        vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNdrvn       in_n       comp2     vss        vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u  $ drivers trimmed so in_p and in_n cross together at ss
XPdrvn       in_n       comp2     vdd        vdd sg13_lv_pmos w=4.45u l=0.13u ng=1 as=1.513p ad=1.513p ps=9.58u pd=9.58u  $ 0.1 um here shifts odd against even taps by several ps
* phase ties
XNtiein1     comp2      true1     vss        vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ about a third of the path drive
XPtiein1     comp2      true1     vdd        vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNtiein2     true1      comp2     vss        vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPtiein2     true1      comp2     vdd        vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNtieout1    in_n       in_p      vss        vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPtieout1    in_n       in_p      vdd        vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNtieout2    in_p       in_n      vss        vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPtieout2    in_p       in_n      vdd        vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cin_p        in_p       vss 12f  $ estimated wire load
Cin_n        in_n       vss 12f  $ estimated wire load

.ends delay_input
