* Coarse line stand-in
.subckt cosal_coarse_model tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd vss

ain [tap0] [d0] coarse_in
.model coarse_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* 31 buffer stages
* The first stage absorbs the bridge delays, so tap k lags tap 0 by k stages.
.model coarse_first d_buffer rise_delay={coarse_stage-2p} fall_delay={coarse_stage-2p}
.model coarse_stage d_buffer rise_delay={coarse_stage} fall_delay={coarse_stage}
astage1 d0 d1 coarse_first
astage2 d1 d2 coarse_stage
astage3 d2 d3 coarse_stage
astage4 d3 d4 coarse_stage
astage5 d4 d5 coarse_stage
astage6 d5 d6 coarse_stage
astage7 d6 d7 coarse_stage
astage8 d7 d8 coarse_stage
astage9 d8 d9 coarse_stage
astage10 d9 d10 coarse_stage
astage11 d10 d11 coarse_stage
astage12 d11 d12 coarse_stage
astage13 d12 d13 coarse_stage
astage14 d13 d14 coarse_stage
astage15 d14 d15 coarse_stage
astage16 d15 d16 coarse_stage
astage17 d16 d17 coarse_stage
astage18 d17 d18 coarse_stage
astage19 d18 d19 coarse_stage
astage20 d19 d20 coarse_stage
astage21 d20 d21 coarse_stage
astage22 d21 d22 coarse_stage
astage23 d22 d23 coarse_stage
astage24 d23 d24 coarse_stage
astage25 d24 d25 coarse_stage
astage26 d25 d26 coarse_stage
astage27 d26 d27 coarse_stage
astage28 d27 d28 coarse_stage
astage29 d28 d29 coarse_stage
astage30 d29 d30 coarse_stage
astage31 d30 d31 coarse_stage

aout [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20
+ d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31] [tap1 tap2 tap3 tap4 tap5 tap6
+ tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31]
+ coarse_out
.model coarse_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
