* Supply jitter measurement on ideal edges

.param period=@period@ settle=@settle@
.csparam period={period}
.csparam supply=1.8
.csparam settle={settle}

* drive the measured nodes
Vinp in_p 0 pwl(@in_p@)
Vinn in_n 0 pwl(@in_n@)
Vclk clk 0 pwl(@clk@)
Vsmp clk_smp 0 pwl(@clk_smp@)

.control
set span = @span@
set millivolts = @millivolts@
save v(in_p) v(in_n) v(clk) v(clk_smp)
tran 1p @stop@ 0 10p
source $ROOT/benches/supply_jitter.ctl
.endc

.end
