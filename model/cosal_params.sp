* Stand-in parameters, typical corner
* First-cut values from the delay budget. They hold until the fit writes
* parameters from the block benches of each corner.

* bridge edge between stand-ins
.param model_edge=1p

* receiver
.param rx_delay=150p rx_skew=0

* coarse line and TDC
* The TDC clock delay puts the first transition 9 taps past the locked
* coarse code at 500 and 800 MHz, to match the offset register's reset value.
.param coarse_stage=60p
.param tdc_clock_delay=185p tdc_q_delay=80p

* code register, tap multiplexer, fine stage, output stage
.param codereg_delay=100p
.param mux_delay=80p
.param fine_delay=100p fine_lsb=6p
.param outbuf_delay=110p outbuf_edge=80p

* phase detector
.param pd_base=50p pd_offset=0 pd_deadzone=2p pd_delay=80p

* divider
.param div8_clock_delay=250p div8_q_delay=80p
