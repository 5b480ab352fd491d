* Receiver settle time measurement on ideal edges

.param period=@period@ hold=@hold@
.csparam period={period}
.csparam supply=1.8
.csparam hold={hold}

* drive the measured nodes
Vinp in_p 0 pwl(@in_p@)
Vinn in_n 0 pwl(@in_n@)
Vclk clk 0 pwl(@clk@)
Vclkb clkb 0 pwl(@clkb@)

.control
set span = @span@
set figure = rx_start_ns
save v(in_p) v(in_n) v(clk) v(clkb)
tran 1p @stop@ 0 10p
source $ROOT/benches/rx_start.ctl
.endc

.end
