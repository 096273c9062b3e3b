hush-strobe transmit path: tx_gear, serializer and predriver load
* ==============================================================================
* tx.sp: tx_gear and serializer at 2 Gb/s
* ==============================================================================

.include build/tx_gear/tx_gear.spice
.include cells/serializer.spice

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks, rising together
* ------------------------------------------------------------------------------

Vck125 ck125_source 0 pulse(0 {vdd} 1.000n 0.050n 0.050n 3.950n 8.000n)
Xck125_first  ck125_middle ck125_source vdd 0 sg13g2_inv_4
Xck125_second ck125        ck125_middle vdd 0 sg13g2_inv_8

Vck250 ck250_source 0 pulse(0 {vdd} 1.000n 0.050n 0.050n 1.950n 4.000n)
Xck250_first  ck250_middle ck250_source vdd 0 sg13g2_inv_4
Xck250_second ck250        ck250_middle vdd 0 sg13g2_inv_8

Vck500 ck500_source 0 pulse(0 {vdd} 1.000n 0.050n 0.050n 0.950n 2.000n)
Xck500_first  ck500_middle ck500_source vdd 0 sg13g2_inv_4
Xck500_second ck500        ck500_middle vdd 0 sg13g2_inv_4

Vck1g ck1g_source 0 pulse(0 {vdd} 1.000n 0.050n 0.050n 0.450n 1.000n)
Xck1g_first  ck1g_middle ck1g_source vdd 0 sg13g2_inv_4
Xck1g_second ck1g        ck1g_middle vdd 0 sg13g2_inv_4

* ------------------------------------------------------------------------------
* Reset, rate and word
* ------------------------------------------------------------------------------

Vrst_n rst_n_source 0 pwl(0 0 6.500n 0 6.550n {vdd})
Xrst_n_first  rst_n_middle rst_n_source vdd 0 sg13g2_inv_1
Xrst_n_second rst_n        rst_n_middle vdd 0 sg13g2_inv_1
Vhalf_rate half_rate_source 0 pwl(0 0)
Xhalf_rate_first  half_rate_middle half_rate_source vdd 0 sg13g2_inv_1
Xhalf_rate_second half_rate        half_rate_middle vdd 0 sg13g2_inv_1

* PRBS7 (x^7 + x^6 + 1), 64 bits, word[0] first
Vword_0 word_0_source 0 pwl(0 0)
Xword_0_first  word_0_middle word_0_source vdd 0 sg13g2_inv_1
Xword_0_second word_0        word_0_middle vdd 0 sg13g2_inv_1
Vword_1 word_1_source 0 pwl(0 0 25.300n 0 25.350n {vdd})
Xword_1_first  word_1_middle word_1_source vdd 0 sg13g2_inv_1
Xword_1_second word_1        word_1_middle vdd 0 sg13g2_inv_1
Vword_2 word_2_source 0 pwl(0 0 9.300n 0 9.350n {vdd})
Xword_2_first  word_2_middle word_2_source vdd 0 sg13g2_inv_1
Xword_2_second word_2        word_2_middle vdd 0 sg13g2_inv_1
Vword_3 word_3_source 0 pwl(0 0 25.300n 0 25.350n {vdd})
Xword_3_first  word_3_middle word_3_source vdd 0 sg13g2_inv_1
Xword_3_second word_3        word_3_middle vdd 0 sg13g2_inv_1
Vword_4 word_4_source 0 pwl(0 0 9.300n 0 9.350n {vdd})
Xword_4_first  word_4_middle word_4_source vdd 0 sg13g2_inv_1
Xword_4_second word_4        word_4_middle vdd 0 sg13g2_inv_1
Vword_5 word_5_source 0 pwl(0 0 17.300n 0 17.350n {vdd})
Xword_5_first  word_5_middle word_5_source vdd 0 sg13g2_inv_1
Xword_5_second word_5        word_5_middle vdd 0 sg13g2_inv_1
Vword_6 word_6_source 0 pwl(0 0 1.300n 0 1.350n {vdd} 9.300n {vdd} 9.350n 0)
Xword_6_first  word_6_middle word_6_source vdd 0 sg13g2_inv_1
Xword_6_second word_6        word_6_middle vdd 0 sg13g2_inv_1
Vword_7 word_7_source 0 pwl(0 0 25.300n 0 25.350n {vdd})
Xword_7_first  word_7_middle word_7_source vdd 0 sg13g2_inv_1
Xword_7_second word_7        word_7_middle vdd 0 sg13g2_inv_1
Vword_8 word_8_source 0 pwl(0 0 9.300n 0 9.350n {vdd} 25.300n {vdd} 25.350n 0)
Xword_8_first  word_8_middle word_8_source vdd 0 sg13g2_inv_1
Xword_8_second word_8        word_8_middle vdd 0 sg13g2_inv_1
Vword_9 word_9_source 0 pwl(0 0 9.300n 0 9.350n {vdd} 25.300n {vdd} 25.350n 0)
Xword_9_first  word_9_middle word_9_source vdd 0 sg13g2_inv_1
Xword_9_second word_9        word_9_middle vdd 0 sg13g2_inv_1
Vword_10 word_10_source 0 pwl(0 0 9.300n 0 9.350n {vdd} 25.300n {vdd} 25.350n 0)
Xword_10_first  word_10_middle word_10_source vdd 0 sg13g2_inv_1
Xword_10_second word_10        word_10_middle vdd 0 sg13g2_inv_1
Vword_11 word_11_source 0 pwl(0 0 9.300n 0 9.350n {vdd} 17.300n {vdd} 17.350n 0)
Xword_11_first  word_11_middle word_11_source vdd 0 sg13g2_inv_1
Xword_11_second word_11        word_11_middle vdd 0 sg13g2_inv_1
Vword_12 word_12_source 0 pwl(0 0 1.300n 0 1.350n {vdd} 9.300n {vdd} 9.350n 0 17.300n 0 17.350n {vdd})
Xword_12_first  word_12_middle word_12_source vdd 0 sg13g2_inv_1
Xword_12_second word_12        word_12_middle vdd 0 sg13g2_inv_1
Vword_13 word_13_source 0 pwl(0 0 1.300n 0 1.350n {vdd} 9.300n {vdd} 9.350n 0 25.300n 0 25.350n {vdd})
Xword_13_first  word_13_middle word_13_source vdd 0 sg13g2_inv_1
Xword_13_second word_13        word_13_middle vdd 0 sg13g2_inv_1
Vword_14 word_14_source 0 pwl(0 0 9.300n 0 9.350n {vdd})
Xword_14_first  word_14_middle word_14_source vdd 0 sg13g2_inv_1
Xword_14_second word_14        word_14_middle vdd 0 sg13g2_inv_1
Vword_15 word_15_source 0 pwl(0 0)
Xword_15_first  word_15_middle word_15_source vdd 0 sg13g2_inv_1
Xword_15_second word_15        word_15_middle vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Gearbox and serializer
* ------------------------------------------------------------------------------

Xgear ck125 ck250 rst_n half_rate word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7 word_8 word_9 word_10 word_11 word_12 word_13 word_14 word_15
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 vdd 0 tx_gear

Xserializer d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 ck250 ck500 ck1g q vdd 0 serializer

* gearbox to serializer, estimated wire load
Cwire_d_0 d_0 0 3f
Cwire_d_1 d_1 0 3f
Cwire_d_2 d_2 0 3f
Cwire_d_3 d_3 0 3f
Cwire_d_4 d_4 0 3f
Cwire_d_5 d_5 0 3f
Cwire_d_6 d_6 0 3f
Cwire_d_7 d_7 0 3f

* ------------------------------------------------------------------------------
* Predriver input load
* ------------------------------------------------------------------------------

* The predriver is not built yet. Its input stage is taken as an
* sg13g2_inv_4 behind 10 fF of estimated wire.
Xload load q vdd 0 sg13g2_inv_4
Cwire_q q 0 10f

* ------------------------------------------------------------------------------
* Bit order
* ------------------------------------------------------------------------------

.meas tran sample_0 find v(q) at=16.900n
.meas tran sample_1 find v(q) at=17.400n
.meas tran sample_2 find v(q) at=17.900n
.meas tran sample_3 find v(q) at=18.400n
.meas tran sample_4 find v(q) at=18.900n
.meas tran sample_5 find v(q) at=19.400n
.meas tran sample_6 find v(q) at=19.900n
.meas tran sample_7 find v(q) at=20.400n
.meas tran sample_8 find v(q) at=20.900n
.meas tran sample_9 find v(q) at=21.400n
.meas tran sample_10 find v(q) at=21.900n
.meas tran sample_11 find v(q) at=22.400n
.meas tran sample_12 find v(q) at=22.900n
.meas tran sample_13 find v(q) at=23.400n
.meas tran sample_14 find v(q) at=23.900n
.meas tran sample_15 find v(q) at=24.400n
.meas tran sample_16 find v(q) at=24.900n
.meas tran sample_17 find v(q) at=25.400n
.meas tran sample_18 find v(q) at=25.900n
.meas tran sample_19 find v(q) at=26.400n
.meas tran sample_20 find v(q) at=26.900n
.meas tran sample_21 find v(q) at=27.400n
.meas tran sample_22 find v(q) at=27.900n
.meas tran sample_23 find v(q) at=28.400n
.meas tran sample_24 find v(q) at=28.900n
.meas tran sample_25 find v(q) at=29.400n
.meas tran sample_26 find v(q) at=29.900n
.meas tran sample_27 find v(q) at=30.400n
.meas tran sample_28 find v(q) at=30.900n
.meas tran sample_29 find v(q) at=31.400n
.meas tran sample_30 find v(q) at=31.900n
.meas tran sample_31 find v(q) at=32.400n
.meas tran sample_32 find v(q) at=32.900n
.meas tran sample_33 find v(q) at=33.400n
.meas tran sample_34 find v(q) at=33.900n
.meas tran sample_35 find v(q) at=34.400n
.meas tran sample_36 find v(q) at=34.900n
.meas tran sample_37 find v(q) at=35.400n
.meas tran sample_38 find v(q) at=35.900n
.meas tran sample_39 find v(q) at=36.400n
.meas tran sample_40 find v(q) at=36.900n
.meas tran sample_41 find v(q) at=37.400n
.meas tran sample_42 find v(q) at=37.900n
.meas tran sample_43 find v(q) at=38.400n
.meas tran sample_44 find v(q) at=38.900n
.meas tran sample_45 find v(q) at=39.400n
.meas tran sample_46 find v(q) at=39.900n
.meas tran sample_47 find v(q) at=40.400n
.meas tran sample_48 find v(q) at=40.900n
.meas tran sample_49 find v(q) at=41.400n
.meas tran sample_50 find v(q) at=41.900n
.meas tran sample_51 find v(q) at=42.400n
.meas tran sample_52 find v(q) at=42.900n
.meas tran sample_53 find v(q) at=43.400n
.meas tran sample_54 find v(q) at=43.900n
.meas tran sample_55 find v(q) at=44.400n
.meas tran sample_56 find v(q) at=44.900n
.meas tran sample_57 find v(q) at=45.400n
.meas tran sample_58 find v(q) at=45.900n
.meas tran sample_59 find v(q) at=46.400n
.meas tran sample_60 find v(q) at=46.900n
.meas tran sample_61 find v(q) at=47.400n
.meas tran sample_62 find v(q) at=47.900n
.meas tran sample_63 find v(q) at=48.400n
.meas tran wrong_0 param='(sample_0 > vdd/2) + (sample_1 > vdd/2) + (sample_2 > vdd/2) + (sample_3 > vdd/2) + (sample_4 > vdd/2) + (sample_5 > vdd/2) + (sample_6 < vdd/2) + (sample_7 > vdd/2)'
.meas tran wrong_1 param='(sample_8 > vdd/2) + (sample_9 > vdd/2) + (sample_10 > vdd/2) + (sample_11 > vdd/2) + (sample_12 < vdd/2) + (sample_13 < vdd/2) + (sample_14 > vdd/2) + (sample_15 > vdd/2)'
.meas tran wrong_2 param='(sample_16 > vdd/2) + (sample_17 > vdd/2) + (sample_18 < vdd/2) + (sample_19 > vdd/2) + (sample_20 < vdd/2) + (sample_21 > vdd/2) + (sample_22 > vdd/2) + (sample_23 > vdd/2)'
.meas tran wrong_3 param='(sample_24 < vdd/2) + (sample_25 < vdd/2) + (sample_26 < vdd/2) + (sample_27 < vdd/2) + (sample_28 > vdd/2) + (sample_29 > vdd/2) + (sample_30 < vdd/2) + (sample_31 > vdd/2)'
.meas tran wrong_4 param='(sample_32 > vdd/2) + (sample_33 > vdd/2) + (sample_34 < vdd/2) + (sample_35 > vdd/2) + (sample_36 < vdd/2) + (sample_37 < vdd/2) + (sample_38 > vdd/2) + (sample_39 > vdd/2)'
.meas tran wrong_5 param='(sample_40 < vdd/2) + (sample_41 < vdd/2) + (sample_42 < vdd/2) + (sample_43 > vdd/2) + (sample_44 < vdd/2) + (sample_45 > vdd/2) + (sample_46 < vdd/2) + (sample_47 > vdd/2)'
.meas tran wrong_6 param='(sample_48 > vdd/2) + (sample_49 < vdd/2) + (sample_50 < vdd/2) + (sample_51 < vdd/2) + (sample_52 < vdd/2) + (sample_53 < vdd/2) + (sample_54 > vdd/2) + (sample_55 < vdd/2)'
.meas tran wrong_7 param='(sample_56 > vdd/2) + (sample_57 > vdd/2) + (sample_58 > vdd/2) + (sample_59 > vdd/2) + (sample_60 < vdd/2) + (sample_61 < vdd/2) + (sample_62 < vdd/2) + (sample_63 > vdd/2)'
.meas tran order_errors param='wrong_0 + wrong_1 + wrong_2 + wrong_3 + wrong_4 + wrong_5 + wrong_6 + wrong_7'

* ------------------------------------------------------------------------------
* Clock to q
* ------------------------------------------------------------------------------

.meas tran delay_6 trig v(ck1g) val='vdd/2' fall=1 td=19.300n targ v(q) val='vdd/2' rise=1 td=19.300n
.meas tran delay_7 trig v(ck1g) val='vdd/2' rise=1 td=19.800n targ v(q) val='vdd/2' fall=1 td=19.800n
.meas tran delay_12 trig v(ck1g) val='vdd/2' fall=1 td=22.300n targ v(q) val='vdd/2' rise=1 td=22.300n
.meas tran delay_14 trig v(ck1g) val='vdd/2' fall=1 td=23.300n targ v(q) val='vdd/2' fall=1 td=23.300n
.meas tran delay_18 trig v(ck1g) val='vdd/2' fall=1 td=25.300n targ v(q) val='vdd/2' rise=1 td=25.300n
.meas tran delay_19 trig v(ck1g) val='vdd/2' rise=1 td=25.800n targ v(q) val='vdd/2' fall=1 td=25.800n
.meas tran delay_20 trig v(ck1g) val='vdd/2' fall=1 td=26.300n targ v(q) val='vdd/2' rise=1 td=26.300n
.meas tran delay_21 trig v(ck1g) val='vdd/2' rise=1 td=26.800n targ v(q) val='vdd/2' fall=1 td=26.800n
.meas tran delay_24 trig v(ck1g) val='vdd/2' fall=1 td=28.300n targ v(q) val='vdd/2' rise=1 td=28.300n
.meas tran delay_28 trig v(ck1g) val='vdd/2' fall=1 td=30.300n targ v(q) val='vdd/2' fall=1 td=30.300n
.meas tran delay_30 trig v(ck1g) val='vdd/2' fall=1 td=31.300n targ v(q) val='vdd/2' rise=1 td=31.300n
.meas tran delay_31 trig v(ck1g) val='vdd/2' rise=1 td=31.800n targ v(q) val='vdd/2' fall=1 td=31.800n
.meas tran delay_34 trig v(ck1g) val='vdd/2' fall=1 td=33.300n targ v(q) val='vdd/2' rise=1 td=33.300n
.meas tran delay_35 trig v(ck1g) val='vdd/2' rise=1 td=33.800n targ v(q) val='vdd/2' fall=1 td=33.800n
.meas tran delay_36 trig v(ck1g) val='vdd/2' fall=1 td=34.300n targ v(q) val='vdd/2' rise=1 td=34.300n
.meas tran delay_38 trig v(ck1g) val='vdd/2' fall=1 td=35.300n targ v(q) val='vdd/2' fall=1 td=35.300n
.meas tran delay_40 trig v(ck1g) val='vdd/2' fall=1 td=36.300n targ v(q) val='vdd/2' rise=1 td=36.300n
.meas tran delay_43 trig v(ck1g) val='vdd/2' rise=1 td=37.800n targ v(q) val='vdd/2' fall=1 td=37.800n
.meas tran delay_44 trig v(ck1g) val='vdd/2' fall=1 td=38.300n targ v(q) val='vdd/2' rise=1 td=38.300n
.meas tran delay_45 trig v(ck1g) val='vdd/2' rise=1 td=38.800n targ v(q) val='vdd/2' fall=1 td=38.800n
.meas tran delay_46 trig v(ck1g) val='vdd/2' fall=1 td=39.300n targ v(q) val='vdd/2' rise=1 td=39.300n
.meas tran delay_47 trig v(ck1g) val='vdd/2' rise=1 td=39.800n targ v(q) val='vdd/2' fall=1 td=39.800n
.meas tran delay_49 trig v(ck1g) val='vdd/2' rise=1 td=40.800n targ v(q) val='vdd/2' rise=1 td=40.800n
.meas tran delay_54 trig v(ck1g) val='vdd/2' fall=1 td=43.300n targ v(q) val='vdd/2' fall=1 td=43.300n
.meas tran delay_55 trig v(ck1g) val='vdd/2' rise=1 td=43.800n targ v(q) val='vdd/2' rise=1 td=43.800n
.meas tran delay_56 trig v(ck1g) val='vdd/2' fall=1 td=44.300n targ v(q) val='vdd/2' fall=1 td=44.300n
.meas tran delay_60 trig v(ck1g) val='vdd/2' fall=1 td=46.300n targ v(q) val='vdd/2' rise=1 td=46.300n
.meas tran delay_63 trig v(ck1g) val='vdd/2' rise=1 td=47.800n targ v(q) val='vdd/2' fall=1 td=47.800n

.meas tran q_fall_on_fall param='max(max(max(max(delay_14, delay_28), delay_38), delay_54), delay_56)'
.meas tran q_rise_on_fall param='max(max(max(max(max(max(max(max(max(max(max(delay_6, delay_12), delay_18), delay_20), delay_24), delay_30), delay_34), delay_36), delay_40), delay_44), delay_46), delay_60)'
.meas tran q_fall_on_rise param='max(max(max(max(max(max(max(max(delay_7, delay_19), delay_21), delay_31), delay_35), delay_43), delay_45), delay_47), delay_63)'
.meas tran q_rise_on_rise param='max(delay_49, delay_55)'
.meas tran clk_to_q_ps param='1e12 * max(max(max(q_fall_on_fall, q_rise_on_fall), q_fall_on_rise), q_rise_on_rise)'

* ------------------------------------------------------------------------------
* Duty-cycle distortion
* ------------------------------------------------------------------------------

.meas tran width_6 trig v(q) val='vdd/2' rise=1 td=19.300n targ v(q) val='vdd/2' fall=1 td=19.800n
.meas tran width_18 trig v(q) val='vdd/2' rise=1 td=25.300n targ v(q) val='vdd/2' fall=1 td=25.800n
.meas tran width_19 trig v(q) val='vdd/2' fall=1 td=25.800n targ v(q) val='vdd/2' rise=1 td=26.300n
.meas tran width_20 trig v(q) val='vdd/2' rise=1 td=26.300n targ v(q) val='vdd/2' fall=1 td=26.800n
.meas tran width_30 trig v(q) val='vdd/2' rise=1 td=31.300n targ v(q) val='vdd/2' fall=1 td=31.800n
.meas tran width_34 trig v(q) val='vdd/2' rise=1 td=33.300n targ v(q) val='vdd/2' fall=1 td=33.800n
.meas tran width_35 trig v(q) val='vdd/2' fall=1 td=33.800n targ v(q) val='vdd/2' rise=1 td=34.300n
.meas tran width_43 trig v(q) val='vdd/2' fall=1 td=37.800n targ v(q) val='vdd/2' rise=1 td=38.300n
.meas tran width_44 trig v(q) val='vdd/2' rise=1 td=38.300n targ v(q) val='vdd/2' fall=1 td=38.800n
.meas tran width_45 trig v(q) val='vdd/2' fall=1 td=38.800n targ v(q) val='vdd/2' rise=1 td=39.300n
.meas tran width_46 trig v(q) val='vdd/2' rise=1 td=39.300n targ v(q) val='vdd/2' fall=1 td=39.800n
.meas tran width_54 trig v(q) val='vdd/2' fall=1 td=43.300n targ v(q) val='vdd/2' rise=1 td=43.800n
.meas tran width_55 trig v(q) val='vdd/2' rise=1 td=43.800n targ v(q) val='vdd/2' fall=1 td=44.300n

.meas tran high_pulse_on_fall param='(width_6 + width_18 + width_20 + width_30 + width_34 + width_44 + width_46) / 7'
.meas tran high_pulse_on_rise param='(width_55) / 1'
.meas tran low_pulse_on_fall param='(width_54) / 1'
.meas tran low_pulse_on_rise param='(width_19 + width_35 + width_43 + width_45) / 4'
.meas tran dcd_ps param='0.5e12 * (max(max(max(high_pulse_on_fall, high_pulse_on_rise), low_pulse_on_fall), low_pulse_on_rise) - min(min(min(high_pulse_on_fall, high_pulse_on_rise), low_pulse_on_fall), low_pulse_on_rise))'

* ------------------------------------------------------------------------------
* Gearbox clock to d
* ------------------------------------------------------------------------------

.meas tran gear_delay_0 trig v(ck250) val='vdd/2' rise=1 td=24.800n targ v(d_0) val='vdd/2' rise=1 td=24.800n
.meas tran gear_delay_1 trig v(ck250) val='vdd/2' rise=1 td=24.800n targ v(d_1) val='vdd/2' rise=1 td=24.800n
.meas tran gear_delay_2 trig v(ck250) val='vdd/2' rise=1 td=20.800n targ v(d_2) val='vdd/2' rise=1 td=20.800n
.meas tran gear_delay_3 trig v(ck250) val='vdd/2' rise=1 td=24.800n targ v(d_3) val='vdd/2' rise=1 td=24.800n
.meas tran gear_delay_4 trig v(ck250) val='vdd/2' rise=1 td=16.800n targ v(d_4) val='vdd/2' rise=1 td=16.800n
.meas tran gear_delay_5 trig v(ck250) val='vdd/2' rise=1 td=16.800n targ v(d_5) val='vdd/2' rise=1 td=16.800n
.meas tran gear_delay_6 trig v(ck250) val='vdd/2' rise=1 td=12.800n targ v(d_6) val='vdd/2' rise=1 td=12.800n
.meas tran gear_delay_7 trig v(ck250) val='vdd/2' rise=1 td=36.800n targ v(d_7) val='vdd/2' rise=1 td=36.800n
.meas tran gear_d_min_ps param='1e12 * min(min(min(min(min(min(min(gear_delay_0, gear_delay_1), gear_delay_2), gear_delay_3), gear_delay_4), gear_delay_5), gear_delay_6), gear_delay_7)'
.meas tran gear_d_max_ps param='1e12 * max(max(max(max(max(max(max(gear_delay_0, gear_delay_1), gear_delay_2), gear_delay_3), gear_delay_4), gear_delay_5), gear_delay_6), gear_delay_7)'

* ------------------------------------------------------------------------------
* Stage hold margins
* ------------------------------------------------------------------------------

.meas tran hold_250_0 trig v(xserializer.clk250) val='vdd/2' rise=1 td=12.800n targ v(d_6) val='vdd/2' cross=1 td=12.800n
.meas tran hold_250_1 trig v(xserializer.clk250) val='vdd/2' rise=1 td=16.800n targ v(d_4) val='vdd/2' cross=1 td=16.800n
.meas tran hold_250_2 trig v(xserializer.clk250) val='vdd/2' rise=1 td=16.800n targ v(d_5) val='vdd/2' cross=1 td=16.800n
.meas tran hold_250_3 trig v(xserializer.clk250) val='vdd/2' rise=1 td=16.800n targ v(d_6) val='vdd/2' cross=1 td=16.800n
.meas tran hold_250_4 trig v(xserializer.clk250) val='vdd/2' rise=1 td=20.800n targ v(d_2) val='vdd/2' cross=1 td=20.800n
.meas tran hold_250_5 trig v(xserializer.clk250) val='vdd/2' rise=1 td=20.800n targ v(d_5) val='vdd/2' cross=1 td=20.800n
.meas tran hold_250_6 trig v(xserializer.clk250) val='vdd/2' rise=1 td=24.800n targ v(d_0) val='vdd/2' cross=1 td=24.800n
.meas tran hold_250_7 trig v(xserializer.clk250) val='vdd/2' rise=1 td=24.800n targ v(d_1) val='vdd/2' cross=1 td=24.800n
.meas tran hold_250_8 trig v(xserializer.clk250) val='vdd/2' rise=1 td=24.800n targ v(d_3) val='vdd/2' cross=1 td=24.800n
.meas tran hold_250_9 trig v(xserializer.clk250) val='vdd/2' rise=1 td=24.800n targ v(d_4) val='vdd/2' cross=1 td=24.800n
.meas tran hold_250_10 trig v(xserializer.clk250) val='vdd/2' rise=1 td=24.800n targ v(d_6) val='vdd/2' cross=1 td=24.800n
.meas tran hold_250_11 trig v(xserializer.clk250) val='vdd/2' rise=1 td=28.800n targ v(d_0) val='vdd/2' cross=1 td=28.800n
.meas tran hold_250_ps param='1e12 * min(min(min(min(min(min(min(min(min(min(min(hold_250_0, hold_250_1), hold_250_2), hold_250_3), hold_250_4), hold_250_5), hold_250_6), hold_250_7), hold_250_8), hold_250_9), hold_250_10), hold_250_11)'

.meas tran hold_500_0 trig v(xserializer.clk500) val='vdd/2' rise=1 td=16.800n targ v(xserializer.pair26) val='vdd/2' cross=1 td=16.800n
.meas tran hold_500_1 trig v(xserializer.clk500) val='vdd/2' rise=1 td=20.800n targ v(xserializer.pair04) val='vdd/2' cross=1 td=20.800n
.meas tran hold_500_2 trig v(xserializer.clk500) val='vdd/2' rise=1 td=20.800n targ v(xserializer.pair15) val='vdd/2' cross=1 td=20.800n
.meas tran hold_500_3 trig v(xserializer.clk500) val='vdd/2' rise=1 td=18.800n targ v(xserializer.pair26) val='vdd/2' cross=1 td=18.800n
.meas tran hold_500_4 trig v(xserializer.clk500) val='vdd/2' rise=1 td=22.800n targ v(xserializer.pair04) val='vdd/2' cross=1 td=22.800n
.meas tran hold_500_5 trig v(xserializer.clk500) val='vdd/2' rise=1 td=24.800n targ v(xserializer.pair04) val='vdd/2' cross=1 td=24.800n
.meas tran hold_500_6 trig v(xserializer.clk500) val='vdd/2' rise=1 td=22.800n targ v(xserializer.pair15) val='vdd/2' cross=1 td=22.800n
.meas tran hold_500_7 trig v(xserializer.clk500) val='vdd/2' rise=1 td=22.800n targ v(xserializer.pair26) val='vdd/2' cross=1 td=22.800n
.meas tran hold_500_8 trig v(xserializer.clk500) val='vdd/2' rise=1 td=24.800n targ v(xserializer.pair26) val='vdd/2' cross=1 td=24.800n
.meas tran hold_500_9 trig v(xserializer.clk500) val='vdd/2' rise=1 td=28.800n targ v(xserializer.pair04) val='vdd/2' cross=1 td=28.800n
.meas tran hold_500_10 trig v(xserializer.clk500) val='vdd/2' rise=1 td=26.800n targ v(xserializer.pair15) val='vdd/2' cross=1 td=26.800n
.meas tran hold_500_11 trig v(xserializer.clk500) val='vdd/2' rise=1 td=28.800n targ v(xserializer.pair15) val='vdd/2' cross=1 td=28.800n
.meas tran hold_500_ps param='1e12 * min(min(min(min(min(min(min(min(min(min(min(hold_500_0, hold_500_1), hold_500_2), hold_500_3), hold_500_4), hold_500_5), hold_500_6), hold_500_7), hold_500_8), hold_500_9), hold_500_10), hold_500_11)'

.meas tran hold_1g_0 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=18.800n targ v(xserializer.even) val='vdd/2' cross=1 td=18.800n
.meas tran hold_1g_1 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=19.800n targ v(xserializer.even) val='vdd/2' cross=1 td=19.800n
.meas tran hold_1g_2 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=21.800n targ v(xserializer.even) val='vdd/2' cross=1 td=21.800n
.meas tran hold_1g_3 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=21.800n targ v(xserializer.odd) val='vdd/2' cross=1 td=21.800n
.meas tran hold_1g_4 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=22.800n targ v(xserializer.even) val='vdd/2' cross=1 td=22.800n
.meas tran hold_1g_5 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=22.800n targ v(xserializer.odd) val='vdd/2' cross=1 td=22.800n
.meas tran hold_1g_6 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=24.800n targ v(xserializer.even) val='vdd/2' cross=1 td=24.800n
.meas tran hold_1g_7 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=26.800n targ v(xserializer.even) val='vdd/2' cross=1 td=26.800n
.meas tran hold_1g_8 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=27.800n targ v(xserializer.even) val='vdd/2' cross=1 td=27.800n
.meas tran hold_1g_9 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=27.800n targ v(xserializer.odd) val='vdd/2' cross=1 td=27.800n
.meas tran hold_1g_10 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=29.800n targ v(xserializer.even) val='vdd/2' cross=1 td=29.800n
.meas tran hold_1g_11 trig v(xserializer.clk1g) val='vdd/2' rise=1 td=29.800n targ v(xserializer.odd) val='vdd/2' cross=1 td=29.800n
.meas tran hold_1g_ps param='1e12 * min(min(min(min(min(min(min(min(min(min(min(hold_1g_0, hold_1g_1), hold_1g_2), hold_1g_3), hold_1g_4), hold_1g_5), hold_1g_6), hold_1g_7), hold_1g_8), hold_1g_9), hold_1g_10), hold_1g_11)'

* ------------------------------------------------------------------------------
* Clock duty cycle
* ------------------------------------------------------------------------------

.meas tran ck1g_high trig v(ck1g) val='vdd/2' rise=1 td=20.500n targ v(ck1g) val='vdd/2' fall=1 td=21.000n
.meas tran ck1g_high_ps param='1e12 * ck1g_high'

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 10p 49.500n

.end
