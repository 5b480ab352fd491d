* Divide-by-8 stand-in
.subckt cosal_div8_model in early late clk_ctl early_q late_q ld vdd vss

ain [in early late] [clock e l] div8_in
.model div8_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* capture instant
* The decisions are taken div8_sample after the clock edge, so the later of
* the clock and the decisions is delayed by its size.
aclock clock tick div8_clock_shift
.model div8_clock_shift d_buffer rise_delay={max(div8_sample,0)+1p} fall_delay={max(div8_sample,0)+1p}
aearly_in e es div8_decision_shift
alate_in l ls div8_decision_shift
.model div8_decision_shift d_buffer rise_delay={max(-div8_sample,0)+1p}
+ fall_delay={max(-div8_sample,0)+1p}

* Johnson counter, states 0 to 7 are abcd = 1000 1100 1110 1111 0111 0011 0001 0000
acount_a dn tick NULL NULL a NULL div8_count
acount_b a tick NULL NULL b NULL div8_count
acount_c b tick NULL NULL c NULL div8_count
acount_d c tick NULL NULL d dn div8_count
.model div8_count d_dff clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0

* controller clock, high in states 0 to 3
actl a ctl div8_ctl
.model div8_ctl d_buffer rise_delay={div8_clock_delay-max(div8_sample,0)-4p-model_edge/2}
+ fall_delay={div8_clock_delay-max(div8_sample,0)-4p-model_edge/2}

* ld in state 2
aload [c ~d] load_state div8_and
aload_out load_state load div8_ld
.model div8_ld d_buffer rise_delay={div8_ld_rise-max(div8_sample,0)-5p-model_edge/2}
+ fall_delay={div8_ld_fall-max(div8_sample,0)-5p-model_edge/2}

* capture the decision on the edge that enters state 6
awindow [~b c] window div8_and
atake_e [es window] take_e div8_and
akeep_e [eq ~window] keep_e div8_and
anext_e [take_e keep_e] next_e div8_or
aearly next_e tick NULL NULL eq NULL div8_capture
atake_l [ls window] take_l div8_and
akeep_l [lq ~window] keep_l div8_and
anext_l [take_l keep_l] next_l div8_or
alate next_l tick NULL NULL lq NULL div8_capture
.model div8_and d_and rise_delay=1p fall_delay=1p
.model div8_or d_or rise_delay=1p fall_delay=1p
.model div8_capture d_dff clk_delay={div8_q_delay-max(div8_sample,0)-2p-model_edge/2}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

aout [ctl eq lq load] [clk_ctl early_q late_q ld] div8_out
.model div8_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
