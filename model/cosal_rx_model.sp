* Receiver stand-in
.subckt cosal_rx_model in_p in_n clk clkb mux0 vdd vss

* sense the differential zero crossing
acompare [%vd(in_p in_n)] [cross] rx_compare
.model rx_compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* drive the true and complement halves
atrue cross true rx_true
.model rx_true d_buffer rise_delay={rx_delay-2p} fall_delay={rx_delay-2p}
acomplement cross complement rx_complement
.model rx_complement d_inverter rise_delay={rx_delay+rx_skew-2p} fall_delay={rx_delay+rx_skew-2p}

aout [true true complement] [clk mux0 clkb] rx_out
.model rx_out dac_bridge out_low=0 out_high={vdd} t_rise={model_edge} t_fall={model_edge}
.ends
