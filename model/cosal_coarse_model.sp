* Coarse line stand-in
.subckt cosal_coarse_model tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21
+ tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vdd vss

ain [tap0] [d0] coarse_in
.model coarse_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* 31 buffer stages, stage k from the tap table's entry k
* The first stage absorbs the bridges, so tap k lags tap 0 by stages 1 to k.
.model coarse_stage1 d_buffer rise_delay={coarse_rise1-1p-model_edge/2}
+ fall_delay={coarse_fall1-1p-model_edge/2}
.model coarse_stage2 d_buffer rise_delay={coarse_rise2} fall_delay={coarse_fall2}
.model coarse_stage3 d_buffer rise_delay={coarse_rise3} fall_delay={coarse_fall3}
.model coarse_stage4 d_buffer rise_delay={coarse_rise4} fall_delay={coarse_fall4}
.model coarse_stage5 d_buffer rise_delay={coarse_rise5} fall_delay={coarse_fall5}
.model coarse_stage6 d_buffer rise_delay={coarse_rise6} fall_delay={coarse_fall6}
.model coarse_stage7 d_buffer rise_delay={coarse_rise7} fall_delay={coarse_fall7}
.model coarse_stage8 d_buffer rise_delay={coarse_rise8} fall_delay={coarse_fall8}
.model coarse_stage9 d_buffer rise_delay={coarse_rise9} fall_delay={coarse_fall9}
.model coarse_stage10 d_buffer rise_delay={coarse_rise10} fall_delay={coarse_fall10}
.model coarse_stage11 d_buffer rise_delay={coarse_rise11} fall_delay={coarse_fall11}
.model coarse_stage12 d_buffer rise_delay={coarse_rise12} fall_delay={coarse_fall12}
.model coarse_stage13 d_buffer rise_delay={coarse_rise13} fall_delay={coarse_fall13}
.model coarse_stage14 d_buffer rise_delay={coarse_rise14} fall_delay={coarse_fall14}
.model coarse_stage15 d_buffer rise_delay={coarse_rise15} fall_delay={coarse_fall15}
.model coarse_stage16 d_buffer rise_delay={coarse_rise16} fall_delay={coarse_fall16}
.model coarse_stage17 d_buffer rise_delay={coarse_rise17} fall_delay={coarse_fall17}
.model coarse_stage18 d_buffer rise_delay={coarse_rise18} fall_delay={coarse_fall18}
.model coarse_stage19 d_buffer rise_delay={coarse_rise19} fall_delay={coarse_fall19}
.model coarse_stage20 d_buffer rise_delay={coarse_rise20} fall_delay={coarse_fall20}
.model coarse_stage21 d_buffer rise_delay={coarse_rise21} fall_delay={coarse_fall21}
.model coarse_stage22 d_buffer rise_delay={coarse_rise22} fall_delay={coarse_fall22}
.model coarse_stage23 d_buffer rise_delay={coarse_rise23} fall_delay={coarse_fall23}
.model coarse_stage24 d_buffer rise_delay={coarse_rise24} fall_delay={coarse_fall24}
.model coarse_stage25 d_buffer rise_delay={coarse_rise25} fall_delay={coarse_fall25}
.model coarse_stage26 d_buffer rise_delay={coarse_rise26} fall_delay={coarse_fall26}
.model coarse_stage27 d_buffer rise_delay={coarse_rise27} fall_delay={coarse_fall27}
.model coarse_stage28 d_buffer rise_delay={coarse_rise28} fall_delay={coarse_fall28}
.model coarse_stage29 d_buffer rise_delay={coarse_rise29} fall_delay={coarse_fall29}
.model coarse_stage30 d_buffer rise_delay={coarse_rise30} fall_delay={coarse_fall30}
.model coarse_stage31 d_buffer rise_delay={coarse_rise31} fall_delay={coarse_fall31}
astage1 d0 d1 coarse_stage1
astage2 d1 d2 coarse_stage2
astage3 d2 d3 coarse_stage3
astage4 d3 d4 coarse_stage4
astage5 d4 d5 coarse_stage5
astage6 d5 d6 coarse_stage6
astage7 d6 d7 coarse_stage7
astage8 d7 d8 coarse_stage8
astage9 d8 d9 coarse_stage9
astage10 d9 d10 coarse_stage10
astage11 d10 d11 coarse_stage11
astage12 d11 d12 coarse_stage12
astage13 d12 d13 coarse_stage13
astage14 d13 d14 coarse_stage14
astage15 d14 d15 coarse_stage15
astage16 d15 d16 coarse_stage16
astage17 d16 d17 coarse_stage17
astage18 d17 d18 coarse_stage18
astage19 d18 d19 coarse_stage19
astage20 d19 d20 coarse_stage20
astage21 d20 d21 coarse_stage21
astage22 d21 d22 coarse_stage22
astage23 d22 d23 coarse_stage23
astage24 d23 d24 coarse_stage24
astage25 d24 d25 coarse_stage25
astage26 d25 d26 coarse_stage26
astage27 d26 d27 coarse_stage27
astage28 d27 d28 coarse_stage28
astage29 d28 d29 coarse_stage29
astage30 d29 d30 coarse_stage30
astage31 d30 d31 coarse_stage31

aout [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20
+ d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31] [tap1 tap2 tap3 tap4 tap5 tap6
+ tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31]
+ coarse_out
.model coarse_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
