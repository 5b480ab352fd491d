* Fine stage stand-in
.subckt cosal_fine_model in ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9
+ ftq10 ftq11 ftq12 ftq13 ftq14 out vdd vss

ain [in ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12
+ ftq13 ftq14] [x f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14] fine_in
.model fine_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* one path for each code, from the fine table
.model fine_code0 d_buffer rise_delay={fine_rise0-4p-model_edge/2} fall_delay={fine_fall0-4p-model_edge/2}
.model fine_code1 d_buffer rise_delay={fine_rise1-4p-model_edge/2} fall_delay={fine_fall1-4p-model_edge/2}
.model fine_code2 d_buffer rise_delay={fine_rise2-4p-model_edge/2} fall_delay={fine_fall2-4p-model_edge/2}
.model fine_code3 d_buffer rise_delay={fine_rise3-4p-model_edge/2} fall_delay={fine_fall3-4p-model_edge/2}
.model fine_code4 d_buffer rise_delay={fine_rise4-4p-model_edge/2} fall_delay={fine_fall4-4p-model_edge/2}
.model fine_code5 d_buffer rise_delay={fine_rise5-4p-model_edge/2} fall_delay={fine_fall5-4p-model_edge/2}
.model fine_code6 d_buffer rise_delay={fine_rise6-4p-model_edge/2} fall_delay={fine_fall6-4p-model_edge/2}
.model fine_code7 d_buffer rise_delay={fine_rise7-4p-model_edge/2} fall_delay={fine_fall7-4p-model_edge/2}
.model fine_code8 d_buffer rise_delay={fine_rise8-4p-model_edge/2} fall_delay={fine_fall8-4p-model_edge/2}
.model fine_code9 d_buffer rise_delay={fine_rise9-4p-model_edge/2} fall_delay={fine_fall9-4p-model_edge/2}
.model fine_code10 d_buffer rise_delay={fine_rise10-4p-model_edge/2} fall_delay={fine_fall10-4p-model_edge/2}
.model fine_code11 d_buffer rise_delay={fine_rise11-4p-model_edge/2} fall_delay={fine_fall11-4p-model_edge/2}
.model fine_code12 d_buffer rise_delay={fine_rise12-4p-model_edge/2} fall_delay={fine_fall12-4p-model_edge/2}
.model fine_code13 d_buffer rise_delay={fine_rise13-4p-model_edge/2} fall_delay={fine_fall13-4p-model_edge/2}
.model fine_code14 d_buffer rise_delay={fine_rise14-4p-model_edge/2} fall_delay={fine_fall14-4p-model_edge/2}
.model fine_code15 d_buffer rise_delay={fine_rise15-4p-model_edge/2} fall_delay={fine_fall15-4p-model_edge/2}
apath0 x p0 fine_code0
apath1 x p1 fine_code1
apath2 x p2 fine_code2
apath3 x p3 fine_code3
apath4 x p4 fine_code4
apath5 x p5 fine_code5
apath6 x p6 fine_code6
apath7 x p7 fine_code7
apath8 x p8 fine_code8
apath9 x p9 fine_code9
apath10 x p10 fine_code10
apath11 x p11 fine_code11
apath12 x p12 fine_code12
apath13 x p13 fine_code13
apath14 x p14 fine_code14
apath15 x p15 fine_code15

* hold the code while the input and every path rest low, so a change never cuts an edge
.model fine_nor d_nor rise_delay=1p fall_delay=1p
.model fine_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
aidle [x p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15] idle fine_nor
ahold0 f0 idle NULL NULL h0 NULL fine_latch
ahold1 f1 idle NULL NULL h1 NULL fine_latch
ahold2 f2 idle NULL NULL h2 NULL fine_latch
ahold3 f3 idle NULL NULL h3 NULL fine_latch
ahold4 f4 idle NULL NULL h4 NULL fine_latch
ahold5 f5 idle NULL NULL h5 NULL fine_latch
ahold6 f6 idle NULL NULL h6 NULL fine_latch
ahold7 f7 idle NULL NULL h7 NULL fine_latch
ahold8 f8 idle NULL NULL h8 NULL fine_latch
ahold9 f9 idle NULL NULL h9 NULL fine_latch
ahold10 f10 idle NULL NULL h10 NULL fine_latch
ahold11 f11 idle NULL NULL h11 NULL fine_latch
ahold12 f12 idle NULL NULL h12 NULL fine_latch
ahold13 f13 idle NULL NULL h13 NULL fine_latch
ahold14 f14 idle NULL NULL h14 NULL fine_latch

* pick the path of the held thermometer code
.model fine_and d_and rise_delay=1p fall_delay=1p
.model fine_or d_or rise_delay=1p fall_delay=1p
apick0 [p0 ~h0] q0 fine_and
apick1 [p1 h0 ~h1] q1 fine_and
apick2 [p2 h1 ~h2] q2 fine_and
apick3 [p3 h2 ~h3] q3 fine_and
apick4 [p4 h3 ~h4] q4 fine_and
apick5 [p5 h4 ~h5] q5 fine_and
apick6 [p6 h5 ~h6] q6 fine_and
apick7 [p7 h6 ~h7] q7 fine_and
apick8 [p8 h7 ~h8] q8 fine_and
apick9 [p9 h8 ~h9] q9 fine_and
apick10 [p10 h9 ~h10] q10 fine_and
apick11 [p11 h10 ~h11] q11 fine_and
apick12 [p12 h11 ~h12] q12 fine_and
apick13 [p13 h12 ~h13] q13 fine_and
apick14 [p14 h13 ~h14] q14 fine_and
apick15 [p15 h14] q15 fine_and
ajoin [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] y fine_or

* inverting stage
ainvert y z fine_invert
.model fine_invert d_inverter rise_delay=1p fall_delay=1p

aout [z] [out] fine_out
.model fine_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
