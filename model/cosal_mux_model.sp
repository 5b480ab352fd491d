* Tap multiplexer stand-in
.subckt cosal_mux_model tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 out vdd vss

ain [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25
+ tap26 tap27 tap28 tap29 tap30 tap31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20
+ sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31] [t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
+ s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31]
+ mux_in
.model mux_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* select the tap
.model mux_and d_and rise_delay=1p fall_delay=1p
agate0 [t0 s0] a0 mux_and
agate1 [t1 s1] a1 mux_and
agate2 [t2 s2] a2 mux_and
agate3 [t3 s3] a3 mux_and
agate4 [t4 s4] a4 mux_and
agate5 [t5 s5] a5 mux_and
agate6 [t6 s6] a6 mux_and
agate7 [t7 s7] a7 mux_and
agate8 [t8 s8] a8 mux_and
agate9 [t9 s9] a9 mux_and
agate10 [t10 s10] a10 mux_and
agate11 [t11 s11] a11 mux_and
agate12 [t12 s12] a12 mux_and
agate13 [t13 s13] a13 mux_and
agate14 [t14 s14] a14 mux_and
agate15 [t15 s15] a15 mux_and
agate16 [t16 s16] a16 mux_and
agate17 [t17 s17] a17 mux_and
agate18 [t18 s18] a18 mux_and
agate19 [t19 s19] a19 mux_and
agate20 [t20 s20] a20 mux_and
agate21 [t21 s21] a21 mux_and
agate22 [t22 s22] a22 mux_and
agate23 [t23 s23] a23 mux_and
agate24 [t24 s24] a24 mux_and
agate25 [t25 s25] a25 mux_and
agate26 [t26 s26] a26 mux_and
agate27 [t27 s27] a27 mux_and
agate28 [t28 s28] a28 mux_and
agate29 [t29 s29] a29 mux_and
agate30 [t30 s30] a30 mux_and
agate31 [t31 s31] a31 mux_and
ajoin [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19
+ a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31] joined mux_or
.model mux_or d_or rise_delay={mux_delay-3p} fall_delay={mux_delay-3p}

aout [joined] [out] mux_out
.model mux_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
