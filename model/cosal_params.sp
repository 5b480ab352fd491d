* Stand-in parameters, typical corner
* First-cut values from the delay budget, for the behavioural loop without a
* fit. The model bench writes its own file from the block benches of each corner.

* bridge edge between stand-ins
.param model_edge=1p

* receiver
.param rx_delay=150p rx_skew=0

* coarse line, every stage alike
.param coarse_stage=60p
.param coarse_rise1={coarse_stage} coarse_rise2={coarse_stage} coarse_rise3={coarse_stage} coarse_rise4={coarse_stage}
.param coarse_rise5={coarse_stage} coarse_rise6={coarse_stage} coarse_rise7={coarse_stage} coarse_rise8={coarse_stage}
.param coarse_rise9={coarse_stage} coarse_rise10={coarse_stage} coarse_rise11={coarse_stage} coarse_rise12={coarse_stage}
.param coarse_rise13={coarse_stage} coarse_rise14={coarse_stage} coarse_rise15={coarse_stage} coarse_rise16={coarse_stage}
.param coarse_rise17={coarse_stage} coarse_rise18={coarse_stage} coarse_rise19={coarse_stage} coarse_rise20={coarse_stage}
.param coarse_rise21={coarse_stage} coarse_rise22={coarse_stage} coarse_rise23={coarse_stage} coarse_rise24={coarse_stage}
.param coarse_rise25={coarse_stage} coarse_rise26={coarse_stage} coarse_rise27={coarse_stage} coarse_rise28={coarse_stage}
.param coarse_rise29={coarse_stage} coarse_rise30={coarse_stage} coarse_rise31={coarse_stage}
.param coarse_fall1={coarse_stage} coarse_fall2={coarse_stage} coarse_fall3={coarse_stage} coarse_fall4={coarse_stage}
.param coarse_fall5={coarse_stage} coarse_fall6={coarse_stage} coarse_fall7={coarse_stage} coarse_fall8={coarse_stage}
.param coarse_fall9={coarse_stage} coarse_fall10={coarse_stage} coarse_fall11={coarse_stage} coarse_fall12={coarse_stage}
.param coarse_fall13={coarse_stage} coarse_fall14={coarse_stage} coarse_fall15={coarse_stage} coarse_fall16={coarse_stage}
.param coarse_fall17={coarse_stage} coarse_fall18={coarse_stage} coarse_fall19={coarse_stage} coarse_fall20={coarse_stage}
.param coarse_fall21={coarse_stage} coarse_fall22={coarse_stage} coarse_fall23={coarse_stage} coarse_fall24={coarse_stage}
.param coarse_fall25={coarse_stage} coarse_fall26={coarse_stage} coarse_fall27={coarse_stage} coarse_fall28={coarse_stage}
.param coarse_fall29={coarse_stage} coarse_fall30={coarse_stage} coarse_fall31={coarse_stage}

* TDC
* The clock delay puts the first transition 9 taps past the locked coarse code
* at 500 and 800 MHz, to match the offset register's reset value.
.param tdc_clock_delay=185p tdc_q_delay=80p

* code register
.param codereg_delay=100p

* multiplexer, every code alike
.param mux_delay=80p
.param mux_rise0={mux_delay} mux_rise1={mux_delay} mux_rise2={mux_delay} mux_rise3={mux_delay}
.param mux_rise4={mux_delay} mux_rise5={mux_delay} mux_rise6={mux_delay} mux_rise7={mux_delay}
.param mux_rise8={mux_delay} mux_rise9={mux_delay} mux_rise10={mux_delay} mux_rise11={mux_delay}
.param mux_rise12={mux_delay} mux_rise13={mux_delay} mux_rise14={mux_delay} mux_rise15={mux_delay}
.param mux_rise16={mux_delay} mux_rise17={mux_delay} mux_rise18={mux_delay} mux_rise19={mux_delay}
.param mux_rise20={mux_delay} mux_rise21={mux_delay} mux_rise22={mux_delay} mux_rise23={mux_delay}
.param mux_rise24={mux_delay} mux_rise25={mux_delay} mux_rise26={mux_delay} mux_rise27={mux_delay}
.param mux_rise28={mux_delay} mux_rise29={mux_delay} mux_rise30={mux_delay} mux_rise31={mux_delay}
.param mux_fall0={mux_delay} mux_fall1={mux_delay} mux_fall2={mux_delay} mux_fall3={mux_delay}
.param mux_fall4={mux_delay} mux_fall5={mux_delay} mux_fall6={mux_delay} mux_fall7={mux_delay}
.param mux_fall8={mux_delay} mux_fall9={mux_delay} mux_fall10={mux_delay} mux_fall11={mux_delay}
.param mux_fall12={mux_delay} mux_fall13={mux_delay} mux_fall14={mux_delay} mux_fall15={mux_delay}
.param mux_fall16={mux_delay} mux_fall17={mux_delay} mux_fall18={mux_delay} mux_fall19={mux_delay}
.param mux_fall20={mux_delay} mux_fall21={mux_delay} mux_fall22={mux_delay} mux_fall23={mux_delay}
.param mux_fall24={mux_delay} mux_fall25={mux_delay} mux_fall26={mux_delay} mux_fall27={mux_delay}
.param mux_fall28={mux_delay} mux_fall29={mux_delay} mux_fall30={mux_delay} mux_fall31={mux_delay}

* fine stage, one LSB a code
.param fine_delay=100p fine_lsb=6p
.param fine_rise0={fine_delay+0*fine_lsb} fine_rise1={fine_delay+1*fine_lsb} fine_rise2={fine_delay+2*fine_lsb} fine_rise3={fine_delay+3*fine_lsb}
.param fine_rise4={fine_delay+4*fine_lsb} fine_rise5={fine_delay+5*fine_lsb} fine_rise6={fine_delay+6*fine_lsb} fine_rise7={fine_delay+7*fine_lsb}
.param fine_rise8={fine_delay+8*fine_lsb} fine_rise9={fine_delay+9*fine_lsb} fine_rise10={fine_delay+10*fine_lsb} fine_rise11={fine_delay+11*fine_lsb}
.param fine_rise12={fine_delay+12*fine_lsb} fine_rise13={fine_delay+13*fine_lsb} fine_rise14={fine_delay+14*fine_lsb} fine_rise15={fine_delay+15*fine_lsb}
.param fine_fall0={fine_delay+0*fine_lsb} fine_fall1={fine_delay+1*fine_lsb} fine_fall2={fine_delay+2*fine_lsb} fine_fall3={fine_delay+3*fine_lsb}
.param fine_fall4={fine_delay+4*fine_lsb} fine_fall5={fine_delay+5*fine_lsb} fine_fall6={fine_delay+6*fine_lsb} fine_fall7={fine_delay+7*fine_lsb}
.param fine_fall8={fine_delay+8*fine_lsb} fine_fall9={fine_delay+9*fine_lsb} fine_fall10={fine_delay+10*fine_lsb} fine_fall11={fine_delay+11*fine_lsb}
.param fine_fall12={fine_delay+12*fine_lsb} fine_fall13={fine_delay+13*fine_lsb} fine_fall14={fine_delay+14*fine_lsb} fine_fall15={fine_delay+15*fine_lsb}

* output stage
.param outbuf_delay=110p outbuf_fall=110p outbuf_edge=80p outbuf_edge_fall=80p

* phase detector
.param pd_base=50p pd_offset=0 pd_deadzone=2p pd_delay=80p

* divider
.param div8_sample=0 div8_clock_delay=250p div8_ld_rise=250p div8_ld_fall=250p
.param div8_q_delay=80p
