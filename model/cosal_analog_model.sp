* Analog top from stand-ins
.subckt cosal_analog_model in_p in_n clk_smp clk clkb clk_ctl early_q late_q tdc_en code_init
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ cg0 cg1 cg2 cg3 cg4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14
+ vdd vss

* receiver, tap 0 is clk, the mux's tap 0 is mux0
Xrx in_p in_n clk clkb mux0 vdd vss cosal_rx_model

* coarse line and its TDC
Xcoarse clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vdd vss cosal_coarse_model
Xtdc clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clkb tdc_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss cosal_tdc_model

* tap multiplexer, code register, fine stage, output stage
Xmux mux0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ mux_out vdd vss cosal_mux_model
Xcodereg cg0 cg1 cg2 cg3 cg4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14
+ mux_out ld code_init
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11
+ ftq12 ftq13 ftq14
+ vdd vss cosal_codereg_model
Xfine mux_out
+ ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11
+ ftq12 ftq13 ftq14
+ fine_out vdd vss cosal_fine_model
Xoutbuf fine_out clk_smp vdd vss cosal_outbuf_model

* detector and divider
Xpd clkb clk_smp early late vdd vss cosal_pd_model
Xdiv8 clk early late clk_ctl early_q late_q ld vdd vss cosal_div8_model
.ends
