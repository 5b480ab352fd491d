* Cosal analog top
.subckt cosal_analog in_p in_n clk_smp clk clkb clk_ctl early_q late_q tdc_en code_init
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ cg0 cg1 cg2 cg3 cg4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14
+ vdd vss

* receiver, tap 0 is clk, the mux's tap 0 is mux0
Xrx in_p in_n clk clkb mux0 vdd vss cosal_rx

* coarse line and its TDC
Xcoarse clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vdd vss cosal_coarse
Xtdc clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clkb tdc_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss cosal_tdc

* tap multiplexer, code register, fine stage, output stage
Xmux mux0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ mux_out vdd vss cosal_mux
Xcodereg cg0 cg1 cg2 cg3 cg4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14
+ mux_out ld code_init
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11
+ ftq12 ftq13 ftq14
+ vdd vss cosal_codereg
Xfine mux_out
+ ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11
+ ftq12 ftq13 ftq14
+ fine_out vdd vss cosal_fine
Xoutbuf fine_out clk_smp vdd vss cosal_outbuf

* detector and divider
Xpd clkb clk_smp early late vdd vss cosal_pd
Xdiv8 clk early late clk_ctl early_q late_q ld vdd vss cosal_div8

* clock wires from the receiver, equal on both halves
Cwclk clk vss 12f
Cwclkb clkb vss 12f
Cwmux0 mux0 vss 6f

* balance clk against the detector's reference input and its wire on clkb
XMbalance_p balance clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMbalance_n balance clk vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwbalance clk vss 4f

* balance the TDC's clock load on clkb with what clk lacks of it
* The TDC gate's NMOS is 1.2 um wider than the first line stage's, and its gate
* latch puts 0.84 um of PMOS and 0.42 um of NMOS gate on clkb. The latch clock
* inverter matches the TDC's bit 0 input on clk.
XMbalance_tdc_p balance_tdc clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the gate latch's PMOS on clkb
XMbalance_tdc_n balance_tdc clk vss vss sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ 1.2 um of gate NMOS and the latch keeper's 0.42 um

* balance the divider's clock input on clk with a dummy on clkb
XMbalance_div_p balance_div clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbalance_div_n balance_div clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampler clock route
Cwsmp clk_smp vss 20f

* detector wires, kept here because the detector is drawn
Cwref clkb vss 4f
Cwfb clk_smp vss 4f
Cwearly early vss 5f
Cwlate late vss 5f
.ends
