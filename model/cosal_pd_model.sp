* Phase detector stand-in
.subckt cosal_pd_model ref fb early late vdd vss

ain [ref fb] [r f] pd_in
.model pd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* data paths
arefdata r rd pd_data
afbdata f fd pd_data
.model pd_data d_buffer rise_delay={pd_base} fall_delay={pd_base}

* clock paths shifted by the offset and half the dead zone
arefclock r rc pd_ref_clock
.model pd_ref_clock d_buffer rise_delay={pd_base+pd_offset-pd_deadzone/2} fall_delay={pd_base+pd_offset-pd_deadzone/2}
afbclock f fc pd_fb_clock
.model pd_fb_clock d_buffer rise_delay={pd_base-pd_offset-pd_deadzone/2} fall_delay={pd_base-pd_offset-pd_deadzone/2}

* early when fb is already high at the shifted ref edge, late the other way round
aearly fd rc NULL NULL e NULL pd_latch
alate rd fc NULL NULL l NULL pd_latch
.model pd_latch d_dff clk_delay={pd_delay-2p} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0

aout [e l] [early late] pd_out
.model pd_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
