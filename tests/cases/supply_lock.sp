* Supply lock search on ideal edges

.param period=2n code=1 fine=8 base=@base@ step=@step@ lsb=@lsb@
.csparam period={period}
.csparam supply=1.8

* delay clk_smp from clk by base + code * step + fine * lsb
Vclk clk 0 pulse(0 1.8 0.2n 50p 50p 0.95n {period})
Vsmp clk_smp 0 pulse(0 1.8 {0.2n + base + code * step + fine * lsb} 50p 50p 0.95n {period})

.control
set start_code = @start@
source $ROOT/benches/supply_lock.ctl
let lock_path_ps = $lock_path * 1e12
echo "lock_code = $lock_code"
echo "lock_fine = $lock_fine"
echo "lock_path_ps = $&lock_path_ps"
.endc

.end
