* Code register stand-in
.subckt cosal_codereg_model cg0 cg1 cg2 cg3 cg4 ft0 ft1 ft2 ft3 ft4 ft5 ft6
+ ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 rclk ld init sel0 sel1 sel2 sel3 sel4 sel5
+ sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12
+ ftq13 ftq14 vdd vss

ain [cg0 cg1 cg2 cg3 cg4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11
+ ft12 ft13 ft14 rclk ld] [g0 g1 g2 g3 g4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ f11 f12 f13 f14 rclk_d load] codereg_in
.model codereg_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

.model codereg_and d_and rise_delay=1p fall_delay=1p
.model codereg_or d_or rise_delay=1p fall_delay=1p
.model codereg_xor d_xor rise_delay=1p fall_delay=1p
.model codereg_buffer d_buffer rise_delay=1p fall_delay=1p

* capture both codes on the falling edge of rclk while ld is high
.model codereg_capture d_dff clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
atake_g0 [g0 load] take_g0 codereg_and
akeep_g0 [gh0 ~load] keep_g0 codereg_and
anext_g0 [take_g0 keep_g0] next_g0 codereg_or
ahold_g0 next_g0 ~rclk_d NULL NULL gh0 NULL codereg_capture
atake_g1 [g1 load] take_g1 codereg_and
akeep_g1 [gh1 ~load] keep_g1 codereg_and
anext_g1 [take_g1 keep_g1] next_g1 codereg_or
ahold_g1 next_g1 ~rclk_d NULL NULL gh1 NULL codereg_capture
atake_g2 [g2 load] take_g2 codereg_and
akeep_g2 [gh2 ~load] keep_g2 codereg_and
anext_g2 [take_g2 keep_g2] next_g2 codereg_or
ahold_g2 next_g2 ~rclk_d NULL NULL gh2 NULL codereg_capture
atake_g3 [g3 load] take_g3 codereg_and
akeep_g3 [gh3 ~load] keep_g3 codereg_and
anext_g3 [take_g3 keep_g3] next_g3 codereg_or
ahold_g3 next_g3 ~rclk_d NULL NULL gh3 NULL codereg_capture
atake_g4 [g4 load] take_g4 codereg_and
akeep_g4 [gh4 ~load] keep_g4 codereg_and
anext_g4 [take_g4 keep_g4] next_g4 codereg_or
ahold_g4 next_g4 ~rclk_d NULL NULL gh4 NULL codereg_capture
atake_f0 [f0 load] take_f0 codereg_and
akeep_f0 [fh0 ~load] keep_f0 codereg_and
anext_f0 [take_f0 keep_f0] next_f0 codereg_or
ahold_f0 next_f0 ~rclk_d NULL NULL fh0 NULL codereg_capture
atake_f1 [f1 load] take_f1 codereg_and
akeep_f1 [fh1 ~load] keep_f1 codereg_and
anext_f1 [take_f1 keep_f1] next_f1 codereg_or
ahold_f1 next_f1 ~rclk_d NULL NULL fh1 NULL codereg_capture
atake_f2 [f2 load] take_f2 codereg_and
akeep_f2 [fh2 ~load] keep_f2 codereg_and
anext_f2 [take_f2 keep_f2] next_f2 codereg_or
ahold_f2 next_f2 ~rclk_d NULL NULL fh2 NULL codereg_capture
atake_f3 [f3 load] take_f3 codereg_and
akeep_f3 [fh3 ~load] keep_f3 codereg_and
anext_f3 [take_f3 keep_f3] next_f3 codereg_or
ahold_f3 next_f3 ~rclk_d NULL NULL fh3 NULL codereg_capture
atake_f4 [f4 load] take_f4 codereg_and
akeep_f4 [fh4 ~load] keep_f4 codereg_and
anext_f4 [take_f4 keep_f4] next_f4 codereg_or
ahold_f4 next_f4 ~rclk_d NULL NULL fh4 NULL codereg_capture
atake_f5 [f5 load] take_f5 codereg_and
akeep_f5 [fh5 ~load] keep_f5 codereg_and
anext_f5 [take_f5 keep_f5] next_f5 codereg_or
ahold_f5 next_f5 ~rclk_d NULL NULL fh5 NULL codereg_capture
atake_f6 [f6 load] take_f6 codereg_and
akeep_f6 [fh6 ~load] keep_f6 codereg_and
anext_f6 [take_f6 keep_f6] next_f6 codereg_or
ahold_f6 next_f6 ~rclk_d NULL NULL fh6 NULL codereg_capture
atake_f7 [f7 load] take_f7 codereg_and
akeep_f7 [fh7 ~load] keep_f7 codereg_and
anext_f7 [take_f7 keep_f7] next_f7 codereg_or
ahold_f7 next_f7 ~rclk_d NULL NULL fh7 NULL codereg_capture
atake_f8 [f8 load] take_f8 codereg_and
akeep_f8 [fh8 ~load] keep_f8 codereg_and
anext_f8 [take_f8 keep_f8] next_f8 codereg_or
ahold_f8 next_f8 ~rclk_d NULL NULL fh8 NULL codereg_capture
atake_f9 [f9 load] take_f9 codereg_and
akeep_f9 [fh9 ~load] keep_f9 codereg_and
anext_f9 [take_f9 keep_f9] next_f9 codereg_or
ahold_f9 next_f9 ~rclk_d NULL NULL fh9 NULL codereg_capture
atake_f10 [f10 load] take_f10 codereg_and
akeep_f10 [fh10 ~load] keep_f10 codereg_and
anext_f10 [take_f10 keep_f10] next_f10 codereg_or
ahold_f10 next_f10 ~rclk_d NULL NULL fh10 NULL codereg_capture
atake_f11 [f11 load] take_f11 codereg_and
akeep_f11 [fh11 ~load] keep_f11 codereg_and
anext_f11 [take_f11 keep_f11] next_f11 codereg_or
ahold_f11 next_f11 ~rclk_d NULL NULL fh11 NULL codereg_capture
atake_f12 [f12 load] take_f12 codereg_and
akeep_f12 [fh12 ~load] keep_f12 codereg_and
anext_f12 [take_f12 keep_f12] next_f12 codereg_or
ahold_f12 next_f12 ~rclk_d NULL NULL fh12 NULL codereg_capture
atake_f13 [f13 load] take_f13 codereg_and
akeep_f13 [fh13 ~load] keep_f13 codereg_and
anext_f13 [take_f13 keep_f13] next_f13 codereg_or
ahold_f13 next_f13 ~rclk_d NULL NULL fh13 NULL codereg_capture
atake_f14 [f14 load] take_f14 codereg_and
akeep_f14 [fh14 ~load] keep_f14 codereg_and
anext_f14 [take_f14 keep_f14] next_f14 codereg_or
ahold_f14 next_f14 ~rclk_d NULL NULL fh14 NULL codereg_capture

* convert Gray to binary
abin4 gh4 b4 codereg_buffer
abin3 [b4 gh3] b3 codereg_xor
abin2 [b3 gh2] b2 codereg_xor
abin1 [b2 gh1] b1 codereg_xor
abin0 [b1 gh0] b0 codereg_xor

* decode one-hot
adecode0 [~b0 ~b1 ~b2 ~b3 ~b4] onehot0 codereg_and
adecode1 [b0 ~b1 ~b2 ~b3 ~b4] onehot1 codereg_and
adecode2 [~b0 b1 ~b2 ~b3 ~b4] onehot2 codereg_and
adecode3 [b0 b1 ~b2 ~b3 ~b4] onehot3 codereg_and
adecode4 [~b0 ~b1 b2 ~b3 ~b4] onehot4 codereg_and
adecode5 [b0 ~b1 b2 ~b3 ~b4] onehot5 codereg_and
adecode6 [~b0 b1 b2 ~b3 ~b4] onehot6 codereg_and
adecode7 [b0 b1 b2 ~b3 ~b4] onehot7 codereg_and
adecode8 [~b0 ~b1 ~b2 b3 ~b4] onehot8 codereg_and
adecode9 [b0 ~b1 ~b2 b3 ~b4] onehot9 codereg_and
adecode10 [~b0 b1 ~b2 b3 ~b4] onehot10 codereg_and
adecode11 [b0 b1 ~b2 b3 ~b4] onehot11 codereg_and
adecode12 [~b0 ~b1 b2 b3 ~b4] onehot12 codereg_and
adecode13 [b0 ~b1 b2 b3 ~b4] onehot13 codereg_and
adecode14 [~b0 b1 b2 b3 ~b4] onehot14 codereg_and
adecode15 [b0 b1 b2 b3 ~b4] onehot15 codereg_and
adecode16 [~b0 ~b1 ~b2 ~b3 b4] onehot16 codereg_and
adecode17 [b0 ~b1 ~b2 ~b3 b4] onehot17 codereg_and
adecode18 [~b0 b1 ~b2 ~b3 b4] onehot18 codereg_and
adecode19 [b0 b1 ~b2 ~b3 b4] onehot19 codereg_and
adecode20 [~b0 ~b1 b2 ~b3 b4] onehot20 codereg_and
adecode21 [b0 ~b1 b2 ~b3 b4] onehot21 codereg_and
adecode22 [~b0 b1 b2 ~b3 b4] onehot22 codereg_and
adecode23 [b0 b1 b2 ~b3 b4] onehot23 codereg_and
adecode24 [~b0 ~b1 ~b2 b3 b4] onehot24 codereg_and
adecode25 [b0 ~b1 ~b2 b3 b4] onehot25 codereg_and
adecode26 [~b0 b1 ~b2 b3 b4] onehot26 codereg_and
adecode27 [b0 b1 ~b2 b3 b4] onehot27 codereg_and
adecode28 [~b0 ~b1 b2 b3 b4] onehot28 codereg_and
adecode29 [b0 ~b1 b2 b3 b4] onehot29 codereg_and
adecode30 [~b0 b1 b2 b3 b4] onehot30 codereg_and
adecode31 [b0 b1 b2 b3 b4] onehot31 codereg_and

* retime on the next falling edge of rclk
* Tap 0 starts selected, so rclk runs before the first code arrives.
.model codereg_retime d_dff clk_delay={codereg_delay-3p} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
.model codereg_retime_set d_dff clk_delay={codereg_delay-3p} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=1
aretime_sel0 onehot0 ~rclk_d NULL NULL sq0 NULL codereg_retime_set
aretime_sel1 onehot1 ~rclk_d NULL NULL sq1 NULL codereg_retime
aretime_sel2 onehot2 ~rclk_d NULL NULL sq2 NULL codereg_retime
aretime_sel3 onehot3 ~rclk_d NULL NULL sq3 NULL codereg_retime
aretime_sel4 onehot4 ~rclk_d NULL NULL sq4 NULL codereg_retime
aretime_sel5 onehot5 ~rclk_d NULL NULL sq5 NULL codereg_retime
aretime_sel6 onehot6 ~rclk_d NULL NULL sq6 NULL codereg_retime
aretime_sel7 onehot7 ~rclk_d NULL NULL sq7 NULL codereg_retime
aretime_sel8 onehot8 ~rclk_d NULL NULL sq8 NULL codereg_retime
aretime_sel9 onehot9 ~rclk_d NULL NULL sq9 NULL codereg_retime
aretime_sel10 onehot10 ~rclk_d NULL NULL sq10 NULL codereg_retime
aretime_sel11 onehot11 ~rclk_d NULL NULL sq11 NULL codereg_retime
aretime_sel12 onehot12 ~rclk_d NULL NULL sq12 NULL codereg_retime
aretime_sel13 onehot13 ~rclk_d NULL NULL sq13 NULL codereg_retime
aretime_sel14 onehot14 ~rclk_d NULL NULL sq14 NULL codereg_retime
aretime_sel15 onehot15 ~rclk_d NULL NULL sq15 NULL codereg_retime
aretime_sel16 onehot16 ~rclk_d NULL NULL sq16 NULL codereg_retime
aretime_sel17 onehot17 ~rclk_d NULL NULL sq17 NULL codereg_retime
aretime_sel18 onehot18 ~rclk_d NULL NULL sq18 NULL codereg_retime
aretime_sel19 onehot19 ~rclk_d NULL NULL sq19 NULL codereg_retime
aretime_sel20 onehot20 ~rclk_d NULL NULL sq20 NULL codereg_retime
aretime_sel21 onehot21 ~rclk_d NULL NULL sq21 NULL codereg_retime
aretime_sel22 onehot22 ~rclk_d NULL NULL sq22 NULL codereg_retime
aretime_sel23 onehot23 ~rclk_d NULL NULL sq23 NULL codereg_retime
aretime_sel24 onehot24 ~rclk_d NULL NULL sq24 NULL codereg_retime
aretime_sel25 onehot25 ~rclk_d NULL NULL sq25 NULL codereg_retime
aretime_sel26 onehot26 ~rclk_d NULL NULL sq26 NULL codereg_retime
aretime_sel27 onehot27 ~rclk_d NULL NULL sq27 NULL codereg_retime
aretime_sel28 onehot28 ~rclk_d NULL NULL sq28 NULL codereg_retime
aretime_sel29 onehot29 ~rclk_d NULL NULL sq29 NULL codereg_retime
aretime_sel30 onehot30 ~rclk_d NULL NULL sq30 NULL codereg_retime
aretime_sel31 onehot31 ~rclk_d NULL NULL sq31 NULL codereg_retime
aretime_ftq0 fh0 ~rclk_d NULL NULL fq0 NULL codereg_retime
aretime_ftq1 fh1 ~rclk_d NULL NULL fq1 NULL codereg_retime
aretime_ftq2 fh2 ~rclk_d NULL NULL fq2 NULL codereg_retime
aretime_ftq3 fh3 ~rclk_d NULL NULL fq3 NULL codereg_retime
aretime_ftq4 fh4 ~rclk_d NULL NULL fq4 NULL codereg_retime
aretime_ftq5 fh5 ~rclk_d NULL NULL fq5 NULL codereg_retime
aretime_ftq6 fh6 ~rclk_d NULL NULL fq6 NULL codereg_retime
aretime_ftq7 fh7 ~rclk_d NULL NULL fq7 NULL codereg_retime
aretime_ftq8 fh8 ~rclk_d NULL NULL fq8 NULL codereg_retime
aretime_ftq9 fh9 ~rclk_d NULL NULL fq9 NULL codereg_retime
aretime_ftq10 fh10 ~rclk_d NULL NULL fq10 NULL codereg_retime
aretime_ftq11 fh11 ~rclk_d NULL NULL fq11 NULL codereg_retime
aretime_ftq12 fh12 ~rclk_d NULL NULL fq12 NULL codereg_retime
aretime_ftq13 fh13 ~rclk_d NULL NULL fq13 NULL codereg_retime
aretime_ftq14 fh14 ~rclk_d NULL NULL fq14 NULL codereg_retime

aout [sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15
+ sq16 sq17 sq18 sq19 sq20 sq21 sq22 sq23 sq24 sq25 sq26 sq27 sq28 sq29 sq30
+ sq31 fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 fq8 fq9 fq10 fq11 fq12 fq13 fq14] [sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26
+ sel27 sel28 sel29 sel30 sel31 ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8
+ ftq9 ftq10 ftq11 ftq12 ftq13 ftq14] codereg_out
.model codereg_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
