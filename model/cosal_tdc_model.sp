* TDC stand-in
.subckt cosal_tdc_model tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 clkb en q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 vdd vss

ain [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 clkb en] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 clock enable] tdc_in
.model tdc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* gate the clock, taking en while clkb is low
agate_latch enable ~clock NULL NULL enable_held NULL tdc_gate_latch
.model tdc_gate_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
agate [clock enable_held] clock_gated tdc_gate
.model tdc_gate d_and rise_delay=1p fall_delay=1p

* clock driver
* Its delay runs from clkb to the sampling instant.
adriver clock_gated clock_late tdc_driver
.model tdc_driver d_buffer rise_delay={tdc_clock_delay-2p} fall_delay={tdc_clock_delay-2p}

* sampling flip-flops
.model tdc_flop d_dff clk_delay={tdc_q_delay-1p} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
aflop0 t0 clock_late NULL NULL s0 NULL tdc_flop
aflop1 t1 clock_late NULL NULL s1 NULL tdc_flop
aflop2 t2 clock_late NULL NULL s2 NULL tdc_flop
aflop3 t3 clock_late NULL NULL s3 NULL tdc_flop
aflop4 t4 clock_late NULL NULL s4 NULL tdc_flop
aflop5 t5 clock_late NULL NULL s5 NULL tdc_flop
aflop6 t6 clock_late NULL NULL s6 NULL tdc_flop
aflop7 t7 clock_late NULL NULL s7 NULL tdc_flop
aflop8 t8 clock_late NULL NULL s8 NULL tdc_flop
aflop9 t9 clock_late NULL NULL s9 NULL tdc_flop
aflop10 t10 clock_late NULL NULL s10 NULL tdc_flop
aflop11 t11 clock_late NULL NULL s11 NULL tdc_flop
aflop12 t12 clock_late NULL NULL s12 NULL tdc_flop
aflop13 t13 clock_late NULL NULL s13 NULL tdc_flop
aflop14 t14 clock_late NULL NULL s14 NULL tdc_flop
aflop15 t15 clock_late NULL NULL s15 NULL tdc_flop
aflop16 t16 clock_late NULL NULL s16 NULL tdc_flop
aflop17 t17 clock_late NULL NULL s17 NULL tdc_flop
aflop18 t18 clock_late NULL NULL s18 NULL tdc_flop
aflop19 t19 clock_late NULL NULL s19 NULL tdc_flop
aflop20 t20 clock_late NULL NULL s20 NULL tdc_flop
aflop21 t21 clock_late NULL NULL s21 NULL tdc_flop
aflop22 t22 clock_late NULL NULL s22 NULL tdc_flop
aflop23 t23 clock_late NULL NULL s23 NULL tdc_flop
aflop24 t24 clock_late NULL NULL s24 NULL tdc_flop
aflop25 t25 clock_late NULL NULL s25 NULL tdc_flop
aflop26 t26 clock_late NULL NULL s26 NULL tdc_flop
aflop27 t27 clock_late NULL NULL s27 NULL tdc_flop
aflop28 t28 clock_late NULL NULL s28 NULL tdc_flop
aflop29 t29 clock_late NULL NULL s29 NULL tdc_flop
aflop30 t30 clock_late NULL NULL s30 NULL tdc_flop
aflop31 t31 clock_late NULL NULL s31 NULL tdc_flop

aout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19
+ s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31] [q0 q1 q2 q3 q4 q5 q6 q7 q8
+ q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ q28 q29 q30 q31] tdc_out
.model tdc_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
