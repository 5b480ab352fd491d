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

* select the tap, each code with its own delay from the tap table's time of its tap
.model mux_or d_or rise_delay=1p fall_delay=1p
.model mux_gate0 d_and rise_delay={mux_rise0-2p-model_edge/2} fall_delay={mux_fall0-2p-model_edge/2}
.model mux_gate1 d_and rise_delay={mux_rise1-2p-model_edge/2} fall_delay={mux_fall1-2p-model_edge/2}
.model mux_gate2 d_and rise_delay={mux_rise2-2p-model_edge/2} fall_delay={mux_fall2-2p-model_edge/2}
.model mux_gate3 d_and rise_delay={mux_rise3-2p-model_edge/2} fall_delay={mux_fall3-2p-model_edge/2}
.model mux_gate4 d_and rise_delay={mux_rise4-2p-model_edge/2} fall_delay={mux_fall4-2p-model_edge/2}
.model mux_gate5 d_and rise_delay={mux_rise5-2p-model_edge/2} fall_delay={mux_fall5-2p-model_edge/2}
.model mux_gate6 d_and rise_delay={mux_rise6-2p-model_edge/2} fall_delay={mux_fall6-2p-model_edge/2}
.model mux_gate7 d_and rise_delay={mux_rise7-2p-model_edge/2} fall_delay={mux_fall7-2p-model_edge/2}
.model mux_gate8 d_and rise_delay={mux_rise8-2p-model_edge/2} fall_delay={mux_fall8-2p-model_edge/2}
.model mux_gate9 d_and rise_delay={mux_rise9-2p-model_edge/2} fall_delay={mux_fall9-2p-model_edge/2}
.model mux_gate10 d_and rise_delay={mux_rise10-2p-model_edge/2} fall_delay={mux_fall10-2p-model_edge/2}
.model mux_gate11 d_and rise_delay={mux_rise11-2p-model_edge/2} fall_delay={mux_fall11-2p-model_edge/2}
.model mux_gate12 d_and rise_delay={mux_rise12-2p-model_edge/2} fall_delay={mux_fall12-2p-model_edge/2}
.model mux_gate13 d_and rise_delay={mux_rise13-2p-model_edge/2} fall_delay={mux_fall13-2p-model_edge/2}
.model mux_gate14 d_and rise_delay={mux_rise14-2p-model_edge/2} fall_delay={mux_fall14-2p-model_edge/2}
.model mux_gate15 d_and rise_delay={mux_rise15-2p-model_edge/2} fall_delay={mux_fall15-2p-model_edge/2}
.model mux_gate16 d_and rise_delay={mux_rise16-2p-model_edge/2} fall_delay={mux_fall16-2p-model_edge/2}
.model mux_gate17 d_and rise_delay={mux_rise17-2p-model_edge/2} fall_delay={mux_fall17-2p-model_edge/2}
.model mux_gate18 d_and rise_delay={mux_rise18-2p-model_edge/2} fall_delay={mux_fall18-2p-model_edge/2}
.model mux_gate19 d_and rise_delay={mux_rise19-2p-model_edge/2} fall_delay={mux_fall19-2p-model_edge/2}
.model mux_gate20 d_and rise_delay={mux_rise20-2p-model_edge/2} fall_delay={mux_fall20-2p-model_edge/2}
.model mux_gate21 d_and rise_delay={mux_rise21-2p-model_edge/2} fall_delay={mux_fall21-2p-model_edge/2}
.model mux_gate22 d_and rise_delay={mux_rise22-2p-model_edge/2} fall_delay={mux_fall22-2p-model_edge/2}
.model mux_gate23 d_and rise_delay={mux_rise23-2p-model_edge/2} fall_delay={mux_fall23-2p-model_edge/2}
.model mux_gate24 d_and rise_delay={mux_rise24-2p-model_edge/2} fall_delay={mux_fall24-2p-model_edge/2}
.model mux_gate25 d_and rise_delay={mux_rise25-2p-model_edge/2} fall_delay={mux_fall25-2p-model_edge/2}
.model mux_gate26 d_and rise_delay={mux_rise26-2p-model_edge/2} fall_delay={mux_fall26-2p-model_edge/2}
.model mux_gate27 d_and rise_delay={mux_rise27-2p-model_edge/2} fall_delay={mux_fall27-2p-model_edge/2}
.model mux_gate28 d_and rise_delay={mux_rise28-2p-model_edge/2} fall_delay={mux_fall28-2p-model_edge/2}
.model mux_gate29 d_and rise_delay={mux_rise29-2p-model_edge/2} fall_delay={mux_fall29-2p-model_edge/2}
.model mux_gate30 d_and rise_delay={mux_rise30-2p-model_edge/2} fall_delay={mux_fall30-2p-model_edge/2}
.model mux_gate31 d_and rise_delay={mux_rise31-2p-model_edge/2} fall_delay={mux_fall31-2p-model_edge/2}
agate0 [t0 s0] a0 mux_gate0
agate1 [t1 s1] a1 mux_gate1
agate2 [t2 s2] a2 mux_gate2
agate3 [t3 s3] a3 mux_gate3
agate4 [t4 s4] a4 mux_gate4
agate5 [t5 s5] a5 mux_gate5
agate6 [t6 s6] a6 mux_gate6
agate7 [t7 s7] a7 mux_gate7
agate8 [t8 s8] a8 mux_gate8
agate9 [t9 s9] a9 mux_gate9
agate10 [t10 s10] a10 mux_gate10
agate11 [t11 s11] a11 mux_gate11
agate12 [t12 s12] a12 mux_gate12
agate13 [t13 s13] a13 mux_gate13
agate14 [t14 s14] a14 mux_gate14
agate15 [t15 s15] a15 mux_gate15
agate16 [t16 s16] a16 mux_gate16
agate17 [t17 s17] a17 mux_gate17
agate18 [t18 s18] a18 mux_gate18
agate19 [t19 s19] a19 mux_gate19
agate20 [t20 s20] a20 mux_gate20
agate21 [t21 s21] a21 mux_gate21
agate22 [t22 s22] a22 mux_gate22
agate23 [t23 s23] a23 mux_gate23
agate24 [t24 s24] a24 mux_gate24
agate25 [t25 s25] a25 mux_gate25
agate26 [t26 s26] a26 mux_gate26
agate27 [t27 s27] a27 mux_gate27
agate28 [t28 s28] a28 mux_gate28
agate29 [t29 s29] a29 mux_gate29
agate30 [t30 s30] a30 mux_gate30
agate31 [t31 s31] a31 mux_gate31
ajoin [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19
+ a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31] joined mux_or

aout [joined] [out] mux_out
.model mux_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
