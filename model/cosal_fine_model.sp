* Fine stage stand-in
.subckt cosal_fine_model in ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9
+ ftq10 ftq11 ftq12 ftq13 ftq14 out vdd vss

ain [in ftq0 ftq1 ftq2 ftq3 ftq4 ftq5 ftq6 ftq7 ftq8 ftq9 ftq10 ftq11 ftq12
+ ftq13 ftq14] [x0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14] fine_in
.model fine_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* one LSB for each load switched in
* A load may change only while its stage rests low, so a code change never cuts an edge.
.model fine_lsb d_buffer rise_delay={fine_lsb} fall_delay={fine_lsb}
.model fine_nor d_nor rise_delay=1p fall_delay=1p
.model fine_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
.model fine_and d_and rise_delay=1p fall_delay=1p
.model fine_or d_or rise_delay=1p fall_delay=1p
alag0 x0 xl0 fine_lsb
aidle0 [x0 xl0] idle0 fine_nor
ahold0 f0 idle0 NULL NULL fh0 NULL fine_latch
apass0 [x0 ~fh0] pass0 fine_and
aslow0 [xl0 fh0] slow0 fine_and
ajoin0 [pass0 slow0] x1 fine_or

alag1 x1 xl1 fine_lsb
aidle1 [x1 xl1] idle1 fine_nor
ahold1 f1 idle1 NULL NULL fh1 NULL fine_latch
apass1 [x1 ~fh1] pass1 fine_and
aslow1 [xl1 fh1] slow1 fine_and
ajoin1 [pass1 slow1] x2 fine_or

alag2 x2 xl2 fine_lsb
aidle2 [x2 xl2] idle2 fine_nor
ahold2 f2 idle2 NULL NULL fh2 NULL fine_latch
apass2 [x2 ~fh2] pass2 fine_and
aslow2 [xl2 fh2] slow2 fine_and
ajoin2 [pass2 slow2] x3 fine_or

alag3 x3 xl3 fine_lsb
aidle3 [x3 xl3] idle3 fine_nor
ahold3 f3 idle3 NULL NULL fh3 NULL fine_latch
apass3 [x3 ~fh3] pass3 fine_and
aslow3 [xl3 fh3] slow3 fine_and
ajoin3 [pass3 slow3] x4 fine_or

alag4 x4 xl4 fine_lsb
aidle4 [x4 xl4] idle4 fine_nor
ahold4 f4 idle4 NULL NULL fh4 NULL fine_latch
apass4 [x4 ~fh4] pass4 fine_and
aslow4 [xl4 fh4] slow4 fine_and
ajoin4 [pass4 slow4] x5 fine_or

alag5 x5 xl5 fine_lsb
aidle5 [x5 xl5] idle5 fine_nor
ahold5 f5 idle5 NULL NULL fh5 NULL fine_latch
apass5 [x5 ~fh5] pass5 fine_and
aslow5 [xl5 fh5] slow5 fine_and
ajoin5 [pass5 slow5] x6 fine_or

alag6 x6 xl6 fine_lsb
aidle6 [x6 xl6] idle6 fine_nor
ahold6 f6 idle6 NULL NULL fh6 NULL fine_latch
apass6 [x6 ~fh6] pass6 fine_and
aslow6 [xl6 fh6] slow6 fine_and
ajoin6 [pass6 slow6] x7 fine_or

alag7 x7 xl7 fine_lsb
aidle7 [x7 xl7] idle7 fine_nor
ahold7 f7 idle7 NULL NULL fh7 NULL fine_latch
apass7 [x7 ~fh7] pass7 fine_and
aslow7 [xl7 fh7] slow7 fine_and
ajoin7 [pass7 slow7] x8 fine_or

alag8 x8 xl8 fine_lsb
aidle8 [x8 xl8] idle8 fine_nor
ahold8 f8 idle8 NULL NULL fh8 NULL fine_latch
apass8 [x8 ~fh8] pass8 fine_and
aslow8 [xl8 fh8] slow8 fine_and
ajoin8 [pass8 slow8] x9 fine_or

alag9 x9 xl9 fine_lsb
aidle9 [x9 xl9] idle9 fine_nor
ahold9 f9 idle9 NULL NULL fh9 NULL fine_latch
apass9 [x9 ~fh9] pass9 fine_and
aslow9 [xl9 fh9] slow9 fine_and
ajoin9 [pass9 slow9] x10 fine_or

alag10 x10 xl10 fine_lsb
aidle10 [x10 xl10] idle10 fine_nor
ahold10 f10 idle10 NULL NULL fh10 NULL fine_latch
apass10 [x10 ~fh10] pass10 fine_and
aslow10 [xl10 fh10] slow10 fine_and
ajoin10 [pass10 slow10] x11 fine_or

alag11 x11 xl11 fine_lsb
aidle11 [x11 xl11] idle11 fine_nor
ahold11 f11 idle11 NULL NULL fh11 NULL fine_latch
apass11 [x11 ~fh11] pass11 fine_and
aslow11 [xl11 fh11] slow11 fine_and
ajoin11 [pass11 slow11] x12 fine_or

alag12 x12 xl12 fine_lsb
aidle12 [x12 xl12] idle12 fine_nor
ahold12 f12 idle12 NULL NULL fh12 NULL fine_latch
apass12 [x12 ~fh12] pass12 fine_and
aslow12 [xl12 fh12] slow12 fine_and
ajoin12 [pass12 slow12] x13 fine_or

alag13 x13 xl13 fine_lsb
aidle13 [x13 xl13] idle13 fine_nor
ahold13 f13 idle13 NULL NULL fh13 NULL fine_latch
apass13 [x13 ~fh13] pass13 fine_and
aslow13 [xl13 fh13] slow13 fine_and
ajoin13 [pass13 slow13] x14 fine_or

alag14 x14 xl14 fine_lsb
aidle14 [x14 xl14] idle14 fine_nor
ahold14 f14 idle14 NULL NULL fh14 NULL fine_latch
apass14 [x14 ~fh14] pass14 fine_and
aslow14 [xl14 fh14] slow14 fine_and
ajoin14 [pass14 slow14] x15 fine_or

* inverting stage, less the 2 ps of each load select
ainvert x15 y fine_invert
.model fine_invert d_inverter rise_delay={fine_delay-32p} fall_delay={fine_delay-32p}

aout [y] [out] fine_out
.model fine_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
