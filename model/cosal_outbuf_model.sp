* Output stage stand-in
.subckt cosal_outbuf_model in out vdd vss

ain [in] [x] outbuf_in
.model outbuf_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* delay to the 50% point of the output ramp
ainvert x y outbuf_invert
.model outbuf_invert d_inverter rise_delay={outbuf_delay-outbuf_edge/2-1p}
+ fall_delay={outbuf_fall-outbuf_edge_fall/2-1p}

aout [y] [out] outbuf_out
.model outbuf_out dac_bridge out_low=0 out_high={vdd} t_rise={outbuf_edge} t_fall={outbuf_edge_fall}
.ends
